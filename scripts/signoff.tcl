#!/usr/bin/env tclsh
# signoff.tcl rows cols style: compile an array with all its views, run DRC
# and both LVS gates, every row's bench on the schematic and on the extracted
# netlist (each corner with its paired RC extraction), hold every figure
# against the spec, and write a one-page report: build/<top>/signoff/signoff.md.
# `make` runs it; it keeps its time down (README gives a measured run) by taking the short
# forms of the two statistical benches: the CDS noise over the spec's
# samples_ci samples (at the row's corners on both views, as CI's extraction), and the Monte
# Carlo of the offset row only (the row whose figure is itself a Monte
# Carlo). The long forms are their own targets: make cds (the noise over
# samples on the schematic), make mc (every row's Monte Carlo), make corners
# (the grid); CI runs the noise over samples_ci too, and every row's 40-seed
# Monte Carlo. Exit 0 when every gate ran and passed and every binding row has a
# result at a typical corner and two extreme ones in both views (rows in
# UNMET do not fail it before the first release), 1 otherwise.
source [file join [file dirname [info script]] .. lib zt.tcl]
foreach f {floorplan netlist bench checker flow runner mc grid plot report} { source [file join $zt::root lib $f.tcl] }
source [file join $zt::root hand hand.tcl]

if {[llength $argv] != 3} { zt::die "usage: signoff.tcl rows cols style" }
lassign $argv rows cols style
set why [zt::floorplan::validate $rows $cols $style]
if {$why ne ""} { zt::die $why }
zt::kit
set spec [zt::spec]
set top [zt::floorplan::top_name $rows $cols $style]
set times {}
# Each step announced as it starts (step k of the steps) and timed; the
# runners inside print a progress line at least every 30 s.
set nsteps 9
set t_start [clock milliseconds]
proc timed {name script} {
    set k [expr {[llength $::times] / 2 + 1}]
    puts stderr "signoff: [clock format [clock seconds] -format %H:%M:%S] step $k of $::nsteps: $name"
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
# bench_settling at the CI corners, its rows' own corners (the current row's
# at 1.32 V) and the grid points the spec holds them at (grid_held), both views
set scorners $corners
foreach p [concat [zt::bench_corners bench_settling] [zt::grid::held_points bench_settling]] { if {$p ni $scorners} { lappend scorners $p } }
set sch [timed "settling schematic" {
    zt::bench::run_settling $build/$top.spice $top schematic $scorners $so/sim $so/results }]
set ext [timed "settling extracted" {
    zt::flow::settling_extracted $build $top $scorners $so/sim $so/results }]
# the CDS read benches at every corner their rows name, schematic and extracted
set cdsc [zt::cds::corners]
set inlc [zt::bench_corners bench_inl]
foreach p [zt::grid::held_points bench_inl] { if {$p ni $inlc} { lappend inlc $p } }
set pairs {}; foreach c [lsort -unique [concat $cdsc $inlc]] { lappend pairs $c $build/$top.spice }
set cds [dict create]
# the noise's short form: samples_ci samples (at the row's corners, both views)
set nshort [dict get $spec benches noise samples_ci]
dict set cds schematic [timed "cds read benches schematic (noise over $nshort samples)" {
    zt::cds::run_view $pairs $top schematic {read inl buffer droop noise} $so/sim $so/results \
        [dict create at [list inl $inlc] noise_samples $nshort] }]
dict set cds extracted [timed "cds read benches extracted (noise over $nshort samples)" {
    zt::flow::cds_extracted $build $top $cdsc {inl buffer droop noise} $so/sim $so/results [list noise [zt::bench_corners bench_noise]] \
        [dict create noise_samples $nshort] }]
# the offset row's Monte Carlo (the CI seeds, its corners, both views), the
# offset's histogram; the INL and droop rows' Monte Carlo: CI and make mc
set n [dict get $spec rows offset_sigma cond seeds_ci]
set where [dict create offset_sigma [dict get $spec mismatch corners_ci offset_sigma]]
set mc [timed "monte carlo schematic ($n seeds)" {
    zt::mc::run_all $build/$top.spice $top schematic $n $where [dict get $cds schematic] $so/mc $so/results }]
set mcx [timed "monte carlo extracted offset ($n seeds)" {
    set r [dict create]
    foreach c [dict get $where offset_sigma] {
        dict set r $c [zt::mc::run_offset [zt::flow::pex_netlist $build $top $c] $top extracted $c $n \
            [zt::mc::inputs [dict get $cds schematic] $c gain] $so/mc $so/results]
    }
    set r }]
set c0 [lindex [dict get $where offset_sigma] 0]
set hpng [zt::plot::histogram [zt::mc::offset_samples [dict get $mc offset_sigma $c0]] $so/mc_offset.png \
    "column offset after CDS through the buffer, $c0 schematic, $n seeds" "offset (mV)"]
set png ""
if {[dict exists $cds schematic read ss]} {
    set png [zt::plot::read_wave [file join [dict get $cds schematic read ss rundir] read_wave.txt] \
        $so/read_ss.png "CDS read of row 0, SS 1.08 V 125 C, schematic, probe photocurrent"]
}
# the hand's figure of each row at its corners; the noise row's at the
# buffer's output (the built buffer alone, hand/bufnoise.tcl)
set an [timed "hand analysis of the rows" {
    set an [zt::hand::rows::analyse [zt::hand::rows::run [zt::hand::rows::held_corners] $so/hand_rows]]
    set hand [zt::hand::report_cells $an [zt::hand::bufnoise::output [zt::hand::bufnoise::run $an $so/hand_bufnoise built] $an]]
    set an }]
set height [zt::flow::cell_height $build $so/results]
set v [zt::check::verdicts $spec [zt::check::load_results $so/results]]

# the one-page report
set t "# Sign-off: $top\n\n"
append t "[zt::report::first_line $zt::root]\n\n"
append t "Short forms (this report's own wall time is at its end): the CDS noise over [dict get $spec benches noise samples_ci] samples "
append t "(the schematic and the extraction at the row's corners); the Monte Carlo of the offset row only. "
append t "The long forms: `make cds` (the noise over [dict get $spec benches noise samples] samples), `make mc` (every row's Monte Carlo), `make corners` (the full grid); "
append t "CI runs the noise over [dict get $spec benches noise samples_ci] samples too, on both views at the row's corners, and every row's [dict get $spec rows offset_sigma cond seeds_ci]-seed Monte Carlo.\n\n"
append t "## Gates\n\n| gate | verdict | detail |\n|---|---|---|\n"
set ok 1
dict for {g d} $gates {
    append t "| $g | [string toupper [dict get $d verdict]] | [string map {| /} [dict get $d line]] |\n"
    if {[dict get $d verdict] ne "pass"} { set ok 0 }
}
set mdrc [file join $build magic_drc.txt]
if {[file exists $mdrc]} { append t "| magic drc(full) (second opinion) | - | [string trim [zt::read_file $mdrc]] |\n" }
append t "\n## Extraction\n\n[zt::report::extraction_note [zt::report::pex_netlists $build $top]]\n"
append t "\n## Settling (bench_settling, 0.5 V column step, error at 1 us)\n\n"
append t "| corner | view | error fall / rise (mV) | figure (mV) | step (V) | ts fall / rise (ns) | current (uA/column) |\n|---|---|---|---|---|---|---|\n"
foreach {view res} [list schematic $sch extracted $ext] {
    dict for {c d} $res {
        set raw [dict get $d raw]; set f [dict get $d figures]
        set ts [expr {[dict exists $raw ts_fall] ? [format "%.0f / %.0f" [expr {[dict get $raw ts_fall] * 1e9}] [expr {[dict get $raw ts_rise] * 1e9}]] : "-"}]
        append t "| $c | $view | [format %.4f [expr {[dict get $raw err_fall] * 1e3}]] / [format %.4f [expr {[dict get $raw err_rise] * 1e3}]] | [zt::check::fmt [dict get $f settling]] | [zt::check::fmt [dict get $raw step]] | $ts | [zt::check::fmt [dict get $f current]] |\n"
    }
}
# the current row's figure is the supplies over the slice's columns; per
# column, the share of both references for one column and for the widest array
set cr [dict get $spec rows current]
foreach c [dict get $cr cond corners] {
    if {![dict exists $sch $c raw ibuf]} continue
    set raw [dict get $sch $c raw]
    set nc $cols
    set per [expr {([dict get $raw isink] + [dict get $raw ibuf]) / $nc}]
    set refs [expr {[dict get $spec column iref] + [dict get $spec buffer iref]}]
    set maxc [tcl::mathfunc::max {*}[lmap z [dict get $spec sizes] {lindex $z 1}]]
    append t [format "\nCurrent at %s (%.2f V), schematic: sink and buffer %.3f uA a column (buffer %.3f); with both references (%.2f uA) for one column %.3f uA, shared by %d columns %.3f uA (limit %s uA).\n" \
        $c [dict get [zt::corner $c] vdd] [expr {1e6 * $per}] [expr {1e6 * [dict get $raw ibuf] / $nc}] [expr {1e6 * $refs}] \
        [expr {1e6 * ($per + $refs)}] $maxc [expr {1e6 * ($per + $refs / $maxc)}] [dict get $cr limit]]
}
# each row the read benches yield (the spec's measure), under its bench's heading
append t [zt::report::cds_sections $spec $cds $hand]
append t "\n## Column buffer (bench_buffer: vs then vr read onto [expr {1e15 * [dict get $spec buffer load_f]}] fF, window [expr {1e9 * [dict get $spec buffer t_buf]}] ns each, full CDS range)\n\n"
append t "Gate: within the settling row's [dict get $spec rows settling limit] mV of the window's final level at t_buf (a window [dict get $spec benches buffer nwin] t_buf long gives the final level).\n\n"
append t "| corner | view | vs read: error at t_buf (mV) / settled (ns) | vr read: error (mV) / settled (ns) / slew (V/us) | time margin (ns) | buffer current (uA) |\n|---|---|---|---|---|---|\n"
foreach view {schematic extracted} {
    if {![dict exists $cds $view buffer]} continue
    dict for {c d} [dict get $cds $view buffer] {
        set f [dict get $d raw]
        if {[dict get $f err_mv] eq "failed"} { append t "| $c | $view | no figure | | | |\n"; continue }
        append t [format "| %s | %s | %.4f / %.0f | %.4f / %.0f / %.2f | %.0f | %s |\n" $c $view \
            [dict get $f s err_mv] [dict get $f s ts_ns] [dict get $f r err_mv] [dict get $f r ts_ns] [dict get $f r slew] \
            [expr {1e9 * [dict get $spec buffer t_buf] - [dict get $f ts_ns]}] [expr {[dict exists $f ibuf] ? [format %.3f [dict get $f ibuf]] : "-"}]]
    }
}
append t "\n## Monte Carlo of the offset row ($n seeds, CI's set)\n\n"
append t [zt::mc::report $mc $n $hpng]
dict for {c r} $mcx {
    append t [format "\nExtracted (%s): offset sigma %s mV through the buffer.\n" $c [zt::check::fmt [dict get $r figures offset_sigma]]]
}
set gridmd [file join $zt::root build corners $top grid.md]
if {[file exists $gridmd]} {
    set g [zt::read_file $gridmd]
    append t "\n[string range $g [string first "## The full grid" $g] end]"
} else {
    append t "\n## The full grid\n\nNot run here: `make corners` writes build/corners/$top/grid.md and the next sign-off shows it.\n"
}
if {$png ne ""} { append t "\n## The read (bench_read at SS)\n\n!\[CDS read at SS\]([file tail $png])\n" }
# each binding row at a typical corner and two extreme ones, both views
# (zt::check::corner_cover, as scripts/row_corners.tcl and CI hold it)
set cover [zt::check::corner_cover $spec [zt::check::load_results $so/results]]
append t "\n## Corners each binding row is held at\n\nThe specification's CI check holds each figure at typical and at least two extreme corners: each binding row's corners (spec), and those with a result in each view, typical / extreme inside the row's own condition.\n\n"
append t "| row | spec | schematic | extracted | verdict |\n|---|---|---|---|---|\n"
dict for {row d} $cover {
    set cells {}
    foreach k {spec schematic extracted} { lappend cells "[join [dict get $d $k typical] ,] / [join [dict get $d $k extreme] ,]" }
    append t "| $row | [join $cells { | }] | [dict get $d verdict][expr {[llength [dict get $d why]] ? ": [join [dict get $d why] {; }]" : ""}] |\n"
    if {[dict get $d verdict] ne "pass"} { set ok 0 }
}
append t "\n## Hand analysis beside it\n\nThe hand figure of each row is in its table's hand column (hand/rows.tcl at the same corners; the CDS noise's at the buffer's output, hand/bufnoise.tcl, with its part at the hold caps beside it). `make hand` writes the whole hand analysis: the headroom grid, the noise budget, the sampling forms, the milestone table.\n"
append t "\n## Spec\n\n```\n[zt::check::report $spec $v]```\n"
if {[llength $times] != 2 * $nsteps} { error "signoff: [expr {[llength $times] / 2}] steps timed, $nsteps announced" }
append t "\n## Wall time (this machine, [exec nproc] cores, [zt::bench::jobs] runs at once)\n\n"
foreach {k s} $times { append t "- $k: $s s\n" }
append t [format "- all: %.1f s\n" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
zt::write_file $so/signoff.md $t
puts $t
exit [expr {$ok ? 0 : 1}]
