#!/usr/bin/env tclsh
# settle_resolution.tcl ?-out DIR?: the settling figures against their second
# opinions and what each bench resolves (hand/README.md, "Settling figures
# against second opinions", is written from its output).
#
# On the spec's first style's compiled 2x2 slice (all views), at the CI
# corners:
#   1. bench_settling (schematic) as it runs, at reltol 1e-6 and with a
#      0.5 ns largest time step; the extracted as it runs
#   2. its second opinion, the leaf chain (lib/settle_chain.tcl), as it runs
#      (schematic and extracted), at reltol 1e-5 and 1e-6 and with 5 ns and
#      0.5 ns largest time steps
#   3. bench_buffer (schematic: the read and INL benches first, for the
#      photocurrent at the range) as it runs, at reltol 1e-6 and with a 1 ns
#      largest time step
#   4. its second opinion, the buffer chain, as it runs, at reltol 1e-6 and
#      with a 1 ns largest time step
#   5. bench_settling and the leaf chain at the settling row's grid_held
#      points (schematic), where the reset PMOS that bench_settling steps pd
#      through is known to lag
# Prints Markdown tables: each edge's (each read's) error and settling time,
# the second opinion's, their ratio; each setting's errors beside the
# figures as run. -out: run folders (default runs/settle_resolution, made
# fresh). ZT_JOBS runs at once (default the machine's cores).
source [file join [file dirname [info script]] .. lib zt.tcl]
foreach f {floorplan netlist bench flow runner grid settle_chain} { source [file join $zt::root lib $f.tcl] }

set out [file join $zt::root runs settle_resolution]
foreach {k v} $argv {
    switch -- $k {
        -out { set out [file normalize $v] }
        default { zt::die "usage: settle_resolution.tcl ?-out DIR?" }
    }
}
zt::kit
zt::fresh_dir $out
set style [lindex [zt::floorplan::styles] 0]
set top [zt::floorplan::top_name 2 2 $style]
set corners [dict get [zt::spec] ci_corners]
set t0 [clock seconds]

# the slice, all views
set bd [file join $out build]
set rc [catch {exec tclsh [file join $zt::root compile.tcl] 2 2 $style -out $bd 2>@1} msg]
if {$rc} { zt::die "compile failed: $msg" }
set build [file join $bd $top]
set net [file join $build $top.spice]
set ports [zt::bench::top_ports $net $top]
set rows [zt::bench::rows_of $ports]
set cols [zt::bench::cols_of $ports]

# 1. bench_settling
puts stderr "bench_settling"
set bs [dict create]
foreach {name opts} {run {} reltol_1e-6 {reltol 1e-6} tmax_0.5ns {tmax 0.5e-9}} {
    dict set bs schematic/$name [zt::bench::run_settling $net $top schematic $corners [file join $out settling_$name] "" $opts]
}
dict set bs extracted/run [zt::flow::settling_extracted $build $top $corners [file join $out settling_ext] ""]

# 2. the leaf chain
puts stderr "the leaf chain"
set xc [dict create]
foreach c $corners { dict set xc $c [zt::chain::extracted_caps [zt::flow::pex_netlist $build $top $c] $cols] }
set ch [dict create]
set keep [list $zt::chain::reltol $zt::chain::tmax]
foreach {name rt tm} [list run {*}$keep reltol_1e-5 1e-5 [lindex $keep 1] reltol_1e-6 1e-6 [lindex $keep 1] \
        tmax_5ns [lindex $keep 0] 5e-9 tmax_0.5ns [lindex $keep 0] 0.5e-9] {
    set zt::chain::reltol $rt; set zt::chain::tmax $tm
    dict set ch schematic/$name [zt::chain::run_settling $corners schematic $rows $cols [file join $out chain_$name] {} $style]
}
lassign $keep zt::chain::reltol zt::chain::tmax
dict set ch extracted/run [zt::chain::run_settling $corners extracted $rows $cols [file join $out chain_ext] $xc $style]

# 3. bench_buffer: the read and INL benches for the photocurrent, then the
#    buffer bench as run and at each setting
puts stderr "bench_buffer"
set pairs {}
foreach c $corners { lappend pairs $c $net }
set rv [zt::cds::run_view $pairs $top schematic {read inl buffer} [file join $out cds] ""]
set nwin [dict get [zt::spec] benches buffer nwin]
set bb [dict create]
set holds [dict create]
dict for {c d} [dict get $rv buffer] { dict set bb run $c [dict get $d raw]; dict set holds $c [dict get $d raw hold] }
set tasks {}
foreach {name opts} {reltol_1e-6 {reltol 1e-6} tmax_1ns {tmax 1e-9}} {
    foreach c $corners {
        set ib [zt::cds::iph_at_range [dict get $rv inl $c raw]]
        lappend tasks [list $name/$c [file join $out buffer_${name}_$c] [zt::cds::buffer_deck $c schematic $ib $nwin $opts] \
            [zt::cds::run_files $c schematic $net $top [list buf $nwin]]]
    }
}
dict for {key r} [zt::bench::pool $tasks] {
    lassign [split $key /] name c
    dict set bb $name $c [zt::cds::buffer_figures [zt::read_file [file join [dict get $r rundir] ngspice.out]]]
}

# 4. the buffer chain
puts stderr "the buffer chain"
set bc [dict create]
set keepb [list $zt::chain::reltol $zt::chain::buffer_tmax]
foreach {name rt tm} [list run {*}$keepb reltol_1e-6 1e-6 [lindex $keepb 1] tmax_1ns [lindex $keepb 0] 1e-9] {
    set zt::chain::reltol $rt; set zt::chain::buffer_tmax $tm
    dict set bc $name [zt::chain::run_buffer $holds schematic $cols [file join $out bufchain_$name] $style]
}
lassign $keepb zt::chain::reltol zt::chain::buffer_tmax

# 5. the grid_held points
puts stderr "grid_held points"
set held [zt::grid::held_points bench_settling]
set hb [zt::bench::run_settling $net $top schematic $held [file join $out settling_held] ""]
set hc [zt::chain::run_settling $held schematic $rows $cols [file join $out chain_held] {} $style]

# the tables
proc g {v} { return [format %.4g $v] }
# the same scaled by k, "-" for no number (a bench that gave none)
proc gs {v k} { return [expr {[string is double -strict $v] ? [format %.4g [expr {$v * $k}]] : "-"}] }
proc ratio {a b} { return [expr {$b > 0 ? [format %.4f [expr {double($a) / $b}]] : "-"}] }
puts "## bench_settling against the leaf chain (errors in mV, times in ns)\n"
puts "| view | corner | edge | bench error | chain error | ratio | bench time | chain time | ratio |"
puts "|---|---|---|---|---|---|---|---|---|"
foreach view {schematic extracted} {
    foreach c $corners {
        set r [dict get $bs $view/run $c raw]; set k [dict get $ch $view/run $c]
        foreach e {fall rise} {
            set eb [expr {1e3 * [dict get $r err_$e]}]; set ec [dict get $k err_$e]
            puts "| $view | $c | $e | [g $eb] | [g $ec] | [ratio $eb $ec] | [g [expr {1e9 * [dict get $r ts_$e]}]] | [g [expr {1e9 * [dict get $k ts_$e]}]] | [ratio [dict get $r ts_$e] [dict get $k ts_$e]] |"
        }
    }
}
puts "\n## Each setting's errors (mV), schematic\n"
puts "| bench | setting | [join [lmap c $corners { string cat "$c fall | $c rise" }] { | }] |"
puts "|---|---|[string repeat ---|---| [llength $corners]]"
foreach name {run reltol_1e-6 tmax_0.5ns} {
    set l {}
    foreach c $corners { foreach e {fall rise} { lappend l [g [expr {1e3 * [dict get $bs schematic/$name $c raw err_$e]}]] } }
    puts "| bench_settling | $name | [join $l { | }] |"
}
foreach name {run reltol_1e-5 reltol_1e-6 tmax_5ns tmax_0.5ns} {
    set l {}
    foreach c $corners { foreach e {fall rise} { lappend l [g [dict get $ch schematic/$name $c err_$e]] } }
    puts "| leaf chain | $name | [join $l { | }] |"
}
puts "\n## bench_buffer against the buffer chain, schematic (errors at t_buf in mV, settled times in ns)\n"
puts "| corner | read | bench error | chain error | ratio | bench time | chain time | ratio |"
puts "|---|---|---|---|---|---|---|---|"
foreach c $corners {
    foreach w {s r} {
        set f [dict get $bb run $c $w]; set k [dict get $bc run $c $w]
        puts "| $c | [expr {$w eq "s" ? "vs" : "vr"} ] | [g [dict get $f err_mv]] | [g [dict get $k err_mv]] | [ratio [dict get $f err_mv] [dict get $k err_mv]] | [g [dict get $f ts_ns]] | [g [dict get $k ts_ns]] | [ratio [dict get $f ts_ns] [dict get $k ts_ns]] |"
    }
}
puts "\n## Each setting's errors at t_buf (mV), schematic\n"
puts "| bench | setting | [join [lmap c $corners { string cat "$c vs | $c vr" }] { | }] |"
puts "|---|---|[string repeat ---|---| [llength $corners]]"
foreach {what d} [list bench_buffer $bb "buffer chain" $bc] {
    foreach name [dict keys $d] {
        set l {}
        foreach c $corners { foreach w {s r} { lappend l [g [dict get $d $name $c $w err_mv]] } }
        puts "| $what | $name | [join $l { | }] |"
    }
}
puts "\n## The settling row's grid_held points, schematic (errors in mV, times in ns)\n"
puts "| point | edge | bench error | chain error | bench time | chain time |"
puts "|---|---|---|---|---|---|"
foreach c $held {
    foreach e {fall rise} {
        set r [dict get $hb $c raw]; set k [dict get $hc $c]
        puts "| $c | $e | [gs [dict get $r err_$e] 1e3] | [gs [dict get $k err_$e] 1] | [gs [dict get $r ts_$e] 1e9] | [gs [dict get $k ts_$e] 1e9] |"
    }
}
puts "\nwall time [expr {[clock seconds] - $t0}] s, [zt::bench::jobs] runs at once"
