# plot.tcl: PNG plots for the sign-off report, drawn by gnuplot from the
# waveform files the benches write (ngspice wrdata: time/value column pairs).
namespace eval zt::plot {}

# The CDS read's waveform (bench_read's probe read): column, held nodes and
# pd above, the four controls below (each offset so they do not overlap).
# Returns the PNG path, or "" with the reason when gnuplot is missing.
proc zt::plot::read_wave {wave png title} {
    if {[auto_execok gnuplot] eq ""} { return "" }
    set g "set terminal png size 900,640 noenhanced\nset output '[file normalize $png]'\n"
    append g "set multiplot layout 2,1 title '[string map {' {}} $title]'\n"
    append g "set xlabel 'time (us)'\nset ylabel 'V'\nset grid\nset key outside right\n"
    append g "set lmargin 10\nset rmargin 22\n"
    set w [file normalize $wave]
    append g "plot '$w' u (\$1*1e6):2 w l lw 2 t 'column', '' u (\$1*1e6):4 w l lw 2 t 'vr (held)', "
    append g "'' u (\$1*1e6):6 w l lw 2 t 'vs (held)', '' u (\$1*1e6):8 w l t 'pd'\n"
    append g "set ylabel 'control (V, offset)'\nset ytics ('shs' 0, 'shr' 1.5, 'rst_n' 3, 'sel_n' 4.5)\n"
    append g "plot '$w' u (\$1*1e6):10 w l t 'shs', '' u (\$1*1e6):(\$12+1.5) w l t 'shr', "
    append g "'' u (\$1*1e6):(\$14+3) w l t 'rst_n', '' u (\$1*1e6):(\$16+4.5) w l t 'sel_n'\n"
    append g "unset multiplot\n"
    set gp [file rootname $png].gp
    zt::write_file $gp $g
    if {[catch {exec gnuplot $gp 2>@1} msg]} { error "gnuplot $gp: $msg" }
    return $png
}

# A histogram of values (a Monte Carlo's samples), bins of width w, with
# the mean and mean +/- 3 sigma marked. Returns the PNG path ("" without gnuplot).
proc zt::plot::histogram {values png title xlabel} {
    if {[auto_execok gnuplot] eq ""} { return "" }
    set n [llength $values]
    set m 0.0; foreach v $values { set m [expr {$m + $v}] }; set m [expr {$m / $n}]
    set s 0.0; foreach v $values { set s [expr {$s + ($v - $m) ** 2}] }; set s [expr {sqrt($s / ($n - 1))}]
    set lo [tcl::mathfunc::min {*}$values]; set hi [tcl::mathfunc::max {*}$values]
    set w [expr {($hi - $lo) > 0 ? ($hi - $lo) / 20.0 : 1e-3}]
    set dat [file rootname $png].dat
    zt::write_file $dat "[join $values \n]\n"
    set g "set terminal png size 800,480 noenhanced\nset output '[file normalize $png]'\n"
    append g "set title '[string map {' {}} $title] (n $n, mean [format %.4g $m], sigma [format %.4g $s])'\n"
    append g "set xlabel '[string map {' {}} $xlabel]'\nset ylabel 'count'\nset grid\nset style fill solid 0.5 border\n"
    append g "set boxwidth [expr {0.9 * $w}]\nset yrange \[0:*\]\n"
    append g "set xrange \[[expr {min($lo, $m - 3.5 * $s)}]:[expr {max($hi, $m + 3.5 * $s)}]\]\n"
    append g "bin(x) = $w * floor(x / $w) + $w / 2.0\n"
    foreach {x lab} [list $m mean [expr {$m - 3 * $s}] "-3 sigma" [expr {$m + 3 * $s}] "+3 sigma"] {
        append g "set arrow from $x, graph 0 to $x, graph 1 nohead dt 2 lw 2 front\nset label '$lab' at $x, graph 0.95 offset 0.5,0 front\n"
    }
    append g "plot '[file normalize $dat]' u (bin(\$1)):(1.0) smooth freq w boxes t ''\n"
    set gp [file rootname $png].gp
    zt::write_file $gp $g
    if {[catch {exec gnuplot $gp 2>@1} msg]} { error "gnuplot $gp: $msg" }
    return $png
}
