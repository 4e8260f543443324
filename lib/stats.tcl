# stats.tcl: the statistics the bench figures use: a least-squares line
# with its largest deviation (INL), and the sample standard deviation (noise).
namespace eval zt::cds {}

# Least-squares line through {x y} pairs: {slope intercept max|dev|}.
proc zt::cds::fit {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set b [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set a [expr {($sy - $b * $sx) / $n}]
    set m 0.0
    foreach x $xs y $ys { set m [expr {max($m, abs($y - $a - $b * $x))}] }
    return [list $b $a $m]
}

proc zt::cds::rms {xs} {
    set n [llength $xs]
    set m 0.0; foreach x $xs { set m [expr {$m + $x}] }; set m [expr {$m / $n}]
    set v 0.0; foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
    return [expr {sqrt($v / ($n - 1))}]
}
