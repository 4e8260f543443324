# stats.tcl: the statistics the bench figures use: a least-squares line
# with its largest deviation (INL), the sample standard deviation, and the rms
# over several series with its standard error (noise).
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

# The rms of samples taken in several series (one per column), each series'
# own mean removed, with its standard error: {rms se n dof rho1}. The rms is
# sqrt(sum of squared residuals / (n - series)); its standard error for
# Gaussian samples is rms / sqrt(2 dof), widened by sqrt((1 + r^2) / (1 - r^2))
# for the pooled lag-1 correlation r of the residuals within each series
# (consecutive reads share the slow part of the 1/f noise: for a first-order
# autoregressive series the variance estimate's variance grows by that factor).
proc zt::cds::rms_se {series} {
    set ss 0.0; set n 0; set lag 0.0; set k 0
    foreach xs $series {
        set m [expr {[tcl::mathop::+ 0.0 {*}$xs] / [llength $xs]}]
        set prev ""
        foreach x $xs {
            set r [expr {$x - $m}]
            set ss [expr {$ss + $r * $r}]
            if {$prev ne ""} { set lag [expr {$lag + $r * $prev}] }
            set prev $r
            incr n
        }
        incr k
    }
    set dof [expr {$n - $k}]
    if {$dof < 2 || $ss <= 0} { error "rms_se: [expr {$n}] samples in $k series" }
    set rms [expr {sqrt($ss / $dof)}]
    set rho [expr {$lag / $ss}]
    set r2 [expr {min(0.9, $rho * $rho)}]
    set se [expr {$rms / sqrt(2.0 * $dof) * sqrt((1 + $r2) / (1 - $r2))}]
    return [dict create rms $rms se $se n $n dof $dof rho1 $rho]
}
