#!/usr/bin/env tclsh
# signoff.tcl rows cols style: compile an array with all its views, run DRC
# and both LVS gates, bench_settling on the schematic and on the extracted
# netlist (each CI corner with its paired RC extraction), hold every figure
# against the spec, and write a one-page report: build/<top>/signoff/signoff.md.
# Exit 0 when every gate ran and passed (rows in UNMET do not fail it before
# the first release), 1 otherwise.
source [file join [file dirname [info script]] .. lib zt.tcl]
foreach f {floorplan netlist bench checker flow} { source [file join $zt::root lib $f.tcl] }
source [file join $zt::root hand hand.tcl]

if {[llength $argv] != 3} { zt::die "usage: signoff.tcl rows cols style" }
lassign $argv rows cols style
set why [zt::floorplan::validate $rows $cols $style]
if {$why ne ""} { zt::die $why }
zt::kit
set spec [zt::spec]
set top [zt::floorplan::top_name $rows $cols $style]
set times {}
proc timed {name script} {
    set t0 [clock milliseconds]
    set r [uplevel 1 $script]
    lappend ::times $name [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $r
}

set build [timed compile { zt::flow::compile $rows $cols $style [file join $zt::root build] }]
set so [zt::fresh_dir [file join $build signoff]]
file mkdir $so/results
set gates [timed "drc+lvs (parallel)" { zt::flow::gates $build $top $so }]
set corners [dict get $spec ci_corners]
set sch [timed "settling schematic" {
    zt::bench::run_settling $build/$top.spice $top schematic $corners $so/sim $so/results }]
set ext [timed "settling extracted" {
    zt::flow::settling_extracted $build $top $corners $so/sim $so/results }]
set height [zt::flow::cell_height $build $so/results]
set v [zt::check::verdicts $spec [zt::check::load_results $so/results]]

# the one-page report
set t "# Sign-off: $top\n\n"
append t "Built [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC from [file tail $zt::root].\n\n"
append t "## Gates\n\n| gate | verdict | detail |\n|---|---|---|\n"
set ok 1
dict for {g d} $gates {
    append t "| $g | [string toupper [dict get $d verdict]] | [string map {| /} [dict get $d line]] |\n"
    if {[dict get $d verdict] ne "pass"} { set ok 0 }
}
set mdrc [file join $build magic_drc.txt]
if {[file exists $mdrc]} { append t "| magic drc(full) (second opinion) | - | [string trim [zt::read_file $mdrc]] |\n" }
append t "\n## Settling (bench_settling, 0.5 V column step, error at 1 us)\n\n"
append t "| corner | view | error fall / rise (mV) | figure (mV) | step (V) | ts fall / rise (ns) | current (uA/column) |\n|---|---|---|---|---|---|---|\n"
foreach {view res} [list schematic $sch extracted $ext] {
    dict for {c d} $res {
        set raw [dict get $d raw]; set f [dict get $d figures]
        set ts [expr {[dict exists $raw ts_fall] ? [format "%.0f / %.0f" [expr {[dict get $raw ts_fall] * 1e9}] [expr {[dict get $raw ts_rise] * 1e9}]] : "-"}]
        append t "| $c | $view | [format %.4f [expr {[dict get $raw err_fall] * 1e3}]] / [format %.4f [expr {[dict get $raw err_rise] * 1e3}]] | [zt::check::fmt [dict get $f settling]] | [zt::check::fmt [dict get $raw step]] | $ts | [zt::check::fmt [dict get $f current]] |\n"
    }
}
append t "\n## Hand analysis beside it\n\n```\n[zt::hand::full_report [file join $so hand]]```\n"
append t "\n## Spec\n\n```\n[zt::check::report $spec $v]```\n"
append t "\n## Wall time (this machine, [exec nproc] cores)\n\n"
foreach {k s} $times { append t "- $k: $s s\n" }
zt::write_file $so/signoff.md $t
puts $t
exit [expr {$ok ? 0 : 1}]
