#!/usr/bin/env tclsh
# mc.tcl rows cols style ?seeds?: the Monte Carlo (make mc): the offset row,
# CDS INL and droop over the kit's mismatch at every corner their rows name,
# seeds from the spec's seed0 (default: the offset row's seeds_full), one
# ngspice run a seed on all cores. Writes build/mc/<top>/mc.md with the
# offset's histogram (PNG) and prints it with the wall time. Exit 0 when every
# seed ran (a row missed is reported; it fails the exit once the spec is
# released), 1 otherwise.
source [file join [file dirname [info script]] .. lib zt.tcl]
foreach f {floorplan netlist bench checker flow runner mc plot} { source [file join $zt::root lib $f.tcl] }

if {[llength $argv] ni {3 4}} { zt::die "usage: mc.tcl rows cols style ?seeds?" }
lassign $argv rows cols style n
set why [zt::floorplan::validate $rows $cols $style]
if {$why ne ""} { zt::die $why }
set spec [zt::spec]
if {$n eq ""} { set n [dict get $spec rows offset_sigma cond seeds_full] }
if {![string is integer -strict $n] || $n < 2} { zt::die "seeds must be a whole number of at least 2, got '$n'" }
zt::kit
zt::need_tool ngspice
set t0 [clock seconds]
set top [zt::floorplan::top_name $rows $cols $style]
set build [zt::flow::compile $rows $cols $style [file join $zt::root build mc] netlist]
set run [zt::fresh_dir [file join $build mc]]
set where [dict create]
foreach row {offset_sigma cds_inl droop} { dict set where $row [dict get $spec rows $row cond corners] }
# the nominal run the seeds take their photocurrents from
set pairs {}
foreach c [lsort -unique [concat [dict get $where cds_inl] [dict get $where droop]]] { lappend pairs $c $build/$top.spice }
puts stderr "mc: nominal read, INL and droop at [dict keys $pairs]"
set nominal [zt::cds::run_view $pairs $top schematic {read inl droop} $run/nominal $run/nominal/results]
puts stderr "mc: $n seeds: offset at [dict get $where offset_sigma], INL at [dict get $where cds_inl], droop at [dict get $where droop]"
set all [zt::mc::run_all $build/$top.spice $top schematic $n $where $nominal $run/sim $run/results]
set c0 [lindex [dict get $where offset_sigma] 0]
set png [zt::plot::histogram [zt::mc::offset_samples [dict get $all offset_sigma $c0]] $build/mc_offset.png \
    "column offset after CDS through the buffer, $c0, $n seeds" "offset (mV)"]
set t "# Monte Carlo: $top\n\nBuilt [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC.\n\n"
append t [zt::mc::report $all $n $png]
set v [zt::check::verdicts $spec [zt::check::load_results $run/results]]
set dt [expr {[clock seconds] - $t0}]
append t "\nWall time: $dt s on [exec nproc] cores ([zt::bench::jobs] runs at once).\n"
zt::write_file $build/mc.md $t
puts $t
set fails 0
dict for {row byc} $all {
    dict for {c r} $byc {
        set f [dict get $r figures $row]
        if {![string is double -strict $f]} { puts stderr "mc: $row at $c gave no figure"; set fails 1; continue }
        if {[zt::check::worse [dict get $spec rows $row side] $f [dict get $spec rows $row limit]] && [dict get $spec released]} { set fails 1 }
    }
}
exit $fails
