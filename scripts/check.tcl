#!/usr/bin/env tclsh
# check.tcl RESULTDIR: print every spec row's verdict and the UNMET list.
# Exit 0 before the first release (a miss stands in UNMET); once the spec says
# released, any UNMET row exits 1.
source [file join [file dirname [info script]] .. lib zt.tcl]
source [file join $zt::root lib checker.tcl]
if {[llength $argv] != 1} { zt::die "usage: check.tcl RESULTDIR" }
set dir [lindex $argv 0]
if {![file isdirectory $dir]} { zt::die "no result folder: $dir" }
set spec [zt::spec]
set v [zt::check::verdicts $spec [zt::check::load_results $dir]]
puts -nonewline [zt::check::report $spec $v]
if {[dict get $spec released] && [llength [zt::check::unmet $spec $v]]} { exit 1 }
exit 0
