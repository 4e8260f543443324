#!/usr/bin/env tclsh
# row_corners.tcl RESULTDIR ?VIEWS?
#
# The specification's CI check holds each measured figure "at typical and at
# least two extreme corners": for each binding row, the corners the spec
# holds it at (its cond corners and grid_held; ZT_SPEC names another spec
# file) and, for each view (VIEWS, comma-separated, default
# schematic,extracted), those where RESULTDIR holds a result of the row's
# bench. Each corner is typical, extreme, between or outside the row's own
# condition (zt::check::corner_kind: the spec's nominal and row_fixes, the
# grid's edges); a set passes with a typical corner and two extreme points.
# Prints a line per row and set, and a last line with the verdict.
# Exit 0 when every binding row passes, 1 when one does not, 2 on bad input
# (no folder, no result file in it, a result file that does not parse).
source [file join [file dirname [info script]] .. lib zt.tcl]
source [file join $zt::root lib checker.tcl]
set usage "usage: row_corners.tcl RESULTDIR ?VIEWS?"
if {[llength $argv] < 1 || [llength $argv] > 2} { zt::die $usage }
set dir [lindex $argv 0]
set views [expr {[llength $argv] == 2 ? [split [lindex $argv 1] ,] : {schematic extracted}}]
foreach v $views { if {$v ni {schematic extracted}} { zt::die "unknown view '$v' (schematic, extracted)" } }
if {![file isdirectory $dir]} { zt::die "no result folder: $dir" }
if {![llength [glob -nocomplain -directory $dir *.tcl]]} { zt::die "no result files in $dir" }
if {[catch {zt::check::load_results $dir} res]} { zt::die "results in $dir: [lindex [split $res \n] 0]" }
foreach r $res f [lsort [glob -directory $dir *.tcl]] {
    if {[catch {foreach k {bench corner view figures} { dict get $r $k }}]} { zt::die "result file [file tail $f] does not parse (a dict with bench, corner, view, figures)" }
}
if {[catch {zt::spec} spec]} { zt::die "spec: [lindex [split $spec \n] 0]" }
if {[catch {zt::check::corner_cover $spec $res $views} cover]} { zt::die "corners: [lindex [split $cover \n] 0]" }
set bad {}
dict for {row d} $cover {
    foreach k [concat spec $views] {
        set by [dict get $d $k]
        puts [format "%-13s %-10s typical %-14s extreme %-36s%s" $row $k [join [dict get $by typical] ,] [join [dict get $by extreme] ,] \
            [expr {[llength [dict get $by outside]] ? " outside [join [dict get $by outside] ,]" : ""}]]
    }
    if {[dict get $d verdict] ne "pass"} { lappend bad $row; foreach w [dict get $d why] { puts "  $row: $w" } }
}
puts "rows at a typical and two extreme corners ([join $views ,]): [expr {[llength $bad] ? "FAIL ([join $bad {, }])" : "PASS"}]"
exit [expr {[llength $bad] ? 1 : 0}]
