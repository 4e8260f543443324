#!/usr/bin/env tclsh
# corners.tcl rows cols style: every bench over the spec's full grid (make
# corners) on the array's schematic, all points at once on all cores; writes
# build/corners/<top>/grid.md (a table per row, the grid's worst point held
# against the limit, the CI corners beside it) and prints it with the wall
# time. Exit 0 when every bench ran (a row missed at the grid's worst point
# is reported; it fails the exit only once the spec is released), 1 otherwise.
source [file join [file dirname [info script]] .. lib zt.tcl]
foreach f {floorplan netlist bench checker flow runner grid} { source [file join $zt::root lib $f.tcl] }

if {[llength $argv] != 3} { zt::die "usage: corners.tcl rows cols style" }
lassign $argv rows cols style
set why [zt::floorplan::validate $rows $cols $style]
if {$why ne ""} { zt::die $why }
zt::kit
zt::need_tool ngspice
set t0 [clock seconds]
set top [zt::floorplan::top_name $rows $cols $style]
set out [file join $zt::root build corners]
set build [zt::flow::compile $rows $cols $style $out netlist]
set run [zt::fresh_dir [file join $build grid]]
puts stderr "corners: $top over [llength [zt::grid_points]] grid points, [zt::bench::jobs] runs at once"
zt::grid::run $build/$top.spice $top $run/sim $run/results
set res [zt::check::load_results $run/results]
# the CI corners' results of the last sign-off, when there is one
set ci [zt::check::load_results [file join $zt::root build $top signoff results]]
set t "# Full grid: $top\n\nBuilt [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC.\n\n"
append t [zt::grid::report $res $ci]
set dt [expr {[clock seconds] - $t0}]
append t "\nWall time: $dt s on [exec nproc] cores ([zt::bench::jobs] runs at once).\n"
zt::write_file $build/grid.md $t
puts $t
set fails 0
foreach row [zt::grid::rows] {
    set tb [zt::grid::row_table $row $res]
    if {[llength [dict get $tb missing]] || [llength [dict get $tb bad]]} { puts stderr "corners: $row has no figure at [join [concat [dict get $tb missing] [dict get $tb bad]] {, }]"; set fails 1 }
    if {[zt::grid::verdict $row $tb] ne "pass" && [dict get [zt::spec] released]} { set fails 1 }
}
exit $fails
