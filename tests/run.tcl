#!/usr/bin/env tclsh
# run.tcl ?LEVEL ...?: zinnia-tiler's tests, ordered by level: leaf, column,
# array, top. Each test asserts; nothing is skipped. Prints one line per test
# and ends with "N passed, N failed"; exits 1 on any failure.
# Shared work (a compiled slice, bench runs) is made once per run in a fresh
# run folder (runs/test) and reused by the tests that need it
# (tests/harness.tcl); the longest of it starts in the background first.
source [file join [file dirname [info script]] harness.tcl]

set levels [expr {[llength $argv] ? $argv : {leaf column array top}}]
foreach level $levels {
    set f [file join $zt::root tests test_$level.tcl]
    if {![file exists $f]} { puts "FAIL level.$level: no tests/test_$level.tcl"; incr ::T(fail); continue }
    puts "== $level"
    if {[catch {bg_ahead $level $levels} err]} { puts "FAIL run.background_start_$level: [lindex [split $err \n] 0]"; incr ::T(fail) }
    source $f
    # a level's further files: tests/test_<level>_<topic>.tcl
    foreach g [lsort [glob -nocomplain -directory [file join $zt::root tests] test_${level}_*.tcl]] { source $g }
}
# Every built deliverable's tests of the levels this run ran did run.
test run.deliverables_tests_ran {
    set missing {}
    dict for {id it} [dict get [zt::spec] deliverables] {
        if {[dict get $it status] ni {built miss}} continue
        foreach t [dict get $it tests] {
            set lv [lindex [split $t .] 0]
            if {$lv in $levels && ![dict exists $::T(ran) $t]} { lappend missing "$id: $t" }
        }
    }
    expect {![llength $missing]} "every test a built item names ran ([join $missing {; }])"
}
# The spec over everything this run measured, with the UNMET list: printed
# whatever level ran (rows no level measured stand in it as unmeasured).
set spec [zt::spec]
puts -nonewline [zt::check::report $spec [zt::check::verdicts $spec [all_results]] $::T(ran)]
# The ten slowest tests (a test's time holds the shared work it was the first to ask for).
puts "ten slowest tests (wall time, [zt::bench::jobs] runs at once):"
puts [format "  %-52s %9s" test seconds]
foreach x [lrange [lsort -real -decreasing -index 1 $::T(times)] 0 9] { puts [format "  %-52s %9s" {*}$x] }
puts [format "  %-52s %9.1f" "all tests" [expr {([clock milliseconds] - $::T(start)) / 1000.0}]]
puts "$::T(pass) passed, $::T(fail) failed"
exit [expr {$::T(fail) ? 1 : 0}]
