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
