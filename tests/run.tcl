#!/usr/bin/env tclsh
# run.tcl ?LEVEL ...?: zinnia-tiler's tests, ordered by level: leaf, column,
# array, top. Each test asserts; nothing is skipped. Prints one line per test
# and ends with "N passed, N failed"; exits 1 on any failure.
# Shared work (a compiled slice, bench runs) is made once per run in a fresh
# run folder (runs/test) and reused by the tests that need it.
source [file join [file dirname [info script]] .. lib zt.tcl]
foreach f {floorplan netlist cdl bench checker flow runner mc grid plot} { source [file join $zt::root lib $f.tcl] }
source [file join $zt::root hand hand.tcl]
# Inside the tests a fatal error (no kit, a missing tool) fails the test that
# met it, with its one-line message, instead of ending the run.
proc zt::die {msg {code 2}} { error "error: $msg" }

set ::T(pass) 0; set ::T(fail) 0; set ::T(failed) {}; set ::T(ran) [dict create]; set ::T(times) {}
set ::T(start) [clock milliseconds]
set ::T(run) [zt::fresh_dir [file join $zt::root runs test]]

# An assertion: raise a test failure with msg when cond is false.
proc expect {cond msg} {
    if {![uplevel 1 [list expr $cond]]} { error "expected: $msg" {} ZT_EXPECT }
}
proc test {name body} {
    set t0 [clock milliseconds]
    set code [catch {uplevel 1 $body} err]
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    dict set ::T(ran) $name [expr {$code == 1 ? "fail" : "pass"}]
    lappend ::T(times) [list $name $dt]
    if {$code == 1} {
        incr ::T(fail); lappend ::T(failed) $name
        puts "FAIL $name (${dt}s): [lindex [split $err \n] 0]"
        if {$::errorCode ne "ZT_EXPECT"} { puts "  [join [lrange [split $::errorInfo \n] 0 4] "\n  "]" }
    } else {
        incr ::T(pass)
        puts "PASS $name (${dt}s)"
    }
    flush stdout
}
# Memoised shared work: the first caller computes, later ones reuse.
proc fixture {key script} {
    if {![info exists ::FIX($key)]} { set ::FIX($key) [uplevel 1 $script] }
    return $::FIX($key)
}
# Run a command; return {exit-code output}.
proc run_cmd {args} {
    set code [catch {exec {*}$args 2>@1} out opts]
    if {$code} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
        regsub {\n?child process exited abnormally$} $out "" out
        return [list $rc $out]
    }
    return [list 0 $out]
}

# The hand analysis's operating points (hand/rows.tcl), run once: leaf and
# column tests hold its figures against benches.
# Per style (default the spec's first): the hand analysis of that style's column.
proc hand_style {style script} {
    if {$style eq ""} { set style [first_style] }
    set zt::hand::rows::style $style
    try { return [uplevel 1 $script] } finally { set zt::hand::rows::style "" }
}
proc hand_ops {{style ""}} {
    if {$style eq ""} { set style [first_style] }
    return [fixture hand_ops/$style {
        hand_style $style { zt::hand::rows::run $zt::hand::rows::corners [srun hand $style] }
    }]
}
proc hand_an {{style ""}} {
    if {$style eq ""} { set style [first_style] }
    return [fixture hand_an/$style { hand_style $style { zt::hand::rows::analyse [hand_ops $style] } }]
}

# The built styles (spec `styles`): the tests that compile, lay out, run DRC,
# both LVS and the CDS benches walk every one, so a style added to the spec
# is covered with no test edit. A style's 2x2 top name, and its own run
# folders: <run>/<what>/<style>. Its results go to <run>/results/<style>; the
# run's report holds each row over every style's results (and the results
# no style owns, in <run>/results).
proc styles {} { return [zt::floorplan::styles] }
proc top_of {style} { return [zt::floorplan::top_name 2 2 $style] }
proc srun {what style} { return [file join $::T(run) $what $style] }
proc results_of {style} {
    set d [file join $::T(run) results $style]
    file mkdir $d
    return $d
}
proc all_results {} {
    set res [zt::check::load_results [file join $::T(run) results]]
    foreach style [styles] { lappend res {*}[zt::check::load_results [file join $::T(run) results $style]] }
    return $res
}
# The style the planted faults, the LVS tolerance cases and the single-style
# checks (a row script's bad input) run on: the spec's first.
proc first_style {} { return [lindex [styles] 0] }

# A style's compiled 2x2 schematic, bench_settling and the CDS read benches on
# it, and the CI Monte Carlo: made once per style, by whichever level asks
# first (so a level also runs alone).
proc slice_netlist {style} {
    return [fixture slice_netlist/$style {
        set out [srun build $style]
        lassign [run_cmd tclsh [file join $zt::root compile.tcl] 2 2 $style -views netlist -out $out] rc msg
        if {$rc} { error "compile failed: $msg" }
        file join $out [top_of $style] [top_of $style].spice
    }]
}
# bench_settling on it at the CI corners (the column level's figures; the
# array level holds the extracted ones against them)
proc settling_schematic {style} {
    return [fixture settling_schematic/$style {
        zt::bench::run_settling [slice_netlist $style] [top_of $style] schematic [dict get [zt::spec] ci_corners] \
            [srun sim $style] [results_of $style]
    }]
}
proc cds_corners {} { return [zt::cds::corners] }
# The rows the read benches yield (the spec's measure): {row bench key ...},
# key the runner's name for the bench.
proc cds_rows {} {
    set out {}
    foreach b {inl droop noise} { foreach row [zt::rows_of bench_$b] { lappend out $row bench_$b $b } }
    return $out
}
proc cds_schematic {style} {
    return [fixture cds_schematic/$style {
        set pairs {}
        foreach c [cds_corners] { lappend pairs $c [slice_netlist $style] }
        zt::cds::run_view $pairs [top_of $style] schematic {read inl buffer droop noise} \
            [srun cds $style] [results_of $style]
    }]
}
proc mc_n {} { return [dict get [zt::row offset_sigma] cond seeds_ci] }
proc mc_where {} { return [dict get [zt::spec] mismatch corners_ci] }
proc mc_ci {style} {
    return [fixture mc_ci/$style {
        zt::mc::run_all [slice_netlist $style] [top_of $style] schematic [mc_n] [mc_where] [cds_schematic $style] \
            [srun mc $style] [results_of $style]
    }]
}

# the planted faults: patches applied to copies of the project (tests/faults/)
source [file join $zt::root tests faults.tcl]

set levels [expr {[llength $argv] ? $argv : {leaf column array top}}]
foreach level $levels {
    set f [file join $zt::root tests test_$level.tcl]
    if {![file exists $f]} { puts "FAIL level.$level: no tests/test_$level.tcl"; incr ::T(fail); continue }
    puts "== $level"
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
