#!/usr/bin/env tclsh
# row.tcl NETLIST ROW CORNERS ?-out DIR? ?-top NAME? ?-samples N? ?-seeds N? ?-second?
#
# One spec row's bench on a compiled slice's schematic at the named corners,
# the row held against its spec limit at those corners (and only those).
#   NETLIST  a compiled schematic (<top>.spice), or the build folder holding it
#   ROW      a spec row; its measure (the spec's row-to-bench map) says which
#            bench runs, with what it needs first:
#              bench_settling   alone
#              bench_inl        after bench_read
#              bench_droop      after bench_read and bench_inl
#              bench_noise      after bench_read
#              bench_mc         bench_read, bench_inl (the chain's gain), then
#                               the Monte Carlo offset bench
#   CORNERS  spec corners or grid points, comma-separated (tt,ss or ff_hot)
#   -out     run folders and results/ (default build/row/<top>_<row>, made fresh)
#   -top     the top subckt (default the netlist's file name less .spice)
#   -samples the noise bench's CDS samples (default the spec's benches noise samples)
#   -seeds   the Monte Carlo seeds of offset_sigma (default the row's seeds_ci)
#   -second  hold each figure against its second opinion (the independent
#            computation its bench records beside it, raw `second`; spec
#            second_tol) in place of the limit
# Prints the figure at each corner (and its second opinion where the bench
# gives one) and a last line with the verdict.
# Exit 0 when the row passes, 1 when it fails (a figure past the limit or a
# bench that gave none); with -second, 0 when every figure agrees with its
# second opinion, 1 when one does not; 2 on bad input, when a run gives no
# result or (-second) when the row's bench records no second opinion.
source [file join [file dirname [info script]] .. lib zt.tcl]
foreach f {floorplan netlist bench checker runner mc} { source [file join $zt::root lib $f.tcl] }
# the noise and droop figures set beside the hand analysis' hold cap (kT/C, I t / C)
source [file join $zt::root hand hand.tcl]

set usage "usage: row.tcl NETLIST ROW CORNERS ?-out DIR? ?-top NAME? ?-samples N? ?-seeds N? ?-second?"
set pos {}; set opt [dict create]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-second"} {
        dict set opt -second 1
    } elseif {$a in {-out -top -samples -seeds}} {
        if {$i + 1 >= [llength $argv]} { zt::die "$a wants a value; $usage" }
        dict set opt $a [lindex $argv [incr i]]
    } elseif {[string match -* $a]} {
        zt::die "unknown option $a; $usage"
    } else {
        lappend pos $a
    }
}
if {[llength $pos] != 3} { zt::die $usage }
lassign $pos netlist row corners
set spec [zt::spec]
if {![dict exists $spec rows $row]} { zt::die "no row '$row' in the spec" }
# the benches this script runs; the row's measure picks one
set runs {bench_settling settling bench_inl inl bench_droop droop bench_noise noise bench_mc mc}
set bench [zt::measure $row]
if {![dict exists $runs $bench]} {
    set can {}; dict for {b -} $runs { lappend can {*}[zt::rows_of $b] }
    zt::die "row '$row' is measured by $bench, which this script does not run (rows: [join $can {, }])"
}
if {[file isdirectory $netlist]} { set netlist [file join $netlist [file tail [file normalize $netlist]].spice] }
if {![file isfile $netlist]} { zt::die "no netlist $netlist" }
set netlist [file normalize $netlist]
set top [expr {[dict exists $opt -top] ? [dict get $opt -top] : [file rootname [file tail $netlist]]}]
if {[catch {zt::bench::top_ports $netlist $top} err]} { zt::die $err }
set corners [split $corners ,]
if {![llength $corners] || "" in $corners} { zt::die "CORNERS wants one or more corner names, comma-separated" }
foreach c $corners { if {[catch {zt::corner $c} err]} { zt::die $err } }
foreach k {-samples -seeds} {
    if {[dict exists $opt $k] && (![string is integer -strict [dict get $opt $k]] || [dict get $opt $k] < 2)} {
        zt::die "$k wants a whole number of at least 2, got '[dict get $opt $k]'"
    }
}
if {[dict exists $opt -samples] && $bench ne "bench_noise"} { zt::die "-samples is for a row of bench_noise only" }
if {[dict exists $opt -seeds] && $bench ne "bench_mc"} { zt::die "-seeds is for a row of bench_mc only" }
zt::kit
zt::need_tool ngspice
set out [expr {[dict exists $opt -out] ? [dict get $opt -out] : [file join $zt::root build row ${top}_$row]}]
set out [zt::fresh_dir $out]
set res [file join $out results]
file mkdir $res

set pairs {}; foreach c $corners { lappend pairs $c $netlist }
if {[catch {
    switch -- [dict get $runs $bench] {
        settling { zt::bench::run_settling $netlist $top schematic $corners $out/sim $res }
        inl      { zt::cds::run_view $pairs $top schematic {read inl} $out/sim $res [dict create at [list inl $corners]] }
        droop    { zt::cds::run_view $pairs $top schematic {read inl droop} $out/sim $res [dict create at [list inl {} droop $corners]] }
        noise {
            set o [dict create at [list noise $corners]]
            if {[dict exists $opt -samples]} { dict set o noise_samples [dict get $opt -samples] }
            zt::cds::run_view $pairs $top schematic {noise} $out/sim $res $o
        }
        mc {
            set n [expr {[dict exists $opt -seeds] ? [dict get $opt -seeds] : [dict get $spec rows $row cond seeds_ci]}]
            # the read chain's gain at each corner, from the nominal INL bench
            set nom [zt::cds::run_view $pairs $top schematic {read inl} $out/nominal/sim $out/nominal/results \
                [dict create at [list inl $corners]]]
            foreach c $corners {
                zt::mc::run_offset $netlist $top schematic $c $n [zt::mc::inputs $nom $c gain] $out/sim $res
            }
        }
    }
} err]} { zt::die "$row bench: [lindex [split $err \n] 0]" }

# the row at the named corners only, against its own limit
set r [dict get $spec rows $row]
dict set r cond corners $corners
set results [zt::check::load_results $res]
set u [dict get $r unit]
foreach x $results {
    if {[dict exists $x figures $row]} {
        set fs [zt::check::fmt [dict get $x figures $row]]
        if {[dict exists $x figures ${row}_se]} { append fs " +- [zt::check::fmt [dict get $x figures ${row}_se]]" }
        puts [format "%s %s %s: %s %s (limit %s)" $row [dict get $x corner] [dict get $x view] $fs $u [dict get $r limit]]
        # why a bench gave no figure, where it says
        if {[dict exists $x figures ${row}_note]} { puts "  note: [dict get $x figures ${row}_note]" }
        # a figure with a second opinion in its raw result: both, and their
        # ratio (zt::check::second)
        set so [zt::check::second_of $x $row]
        if {$so ne ""} {
            set sd [zt::check::second [dict get $x figures $row] $so]
            puts [format "  second opinion: %s %s, ratio %s (within %s each way: %s)" [zt::check::fmt $so] $u \
                [zt::check::fmt [dict get $sd ratio]] [dict get $sd tol] [expr {[dict get $sd ok] ? "yes" : "no"}]]
        }
    }
}
if {[dict exists $opt -second]} {
    # each figure of the row at the named corners against its second opinion
    set n 0; set bad {}
    foreach x $results {
        if {![dict exists $x figures $row] || [dict get $x corner] ni $corners} continue
        set at "[dict get $x corner] [dict get $x view]"
        set so [zt::check::second_of $x $row]
        if {$so eq ""} { zt::die "$row at $at: its bench records no second opinion" }
        set s2 [zt::check::second [dict get $x figures $row] $so]
        puts [format "%s %s: figure %s, second opinion %s %s, ratio %s (within %s each way): %s" $row $at \
            [zt::check::fmt [dict get $x figures $row]] [zt::check::fmt $so] $u \
            [zt::check::fmt [dict get $s2 ratio]] [dict get $s2 tol] [expr {[dict get $s2 ok] ? "agree" : "DISAGREE"}]]
        incr n
        if {![dict get $s2 ok]} { lappend bad $at }
    }
    if {!$n} { zt::die "$row at [join $corners ,]: no figure to hold against a second opinion" }
    set line "$row second opinion at [join $corners ,]: [expr {[llength $bad] ? "FAIL (disagree at [join $bad {, }])" : "PASS"}]"
    puts $line
    exit [expr {[llength $bad] ? 1 : 0}]
}
set v [zt::check::row_verdict $row $r $results]
set line [format "%s at %s: %s (worst %s %s%s; limit %s %s)" $row [join $corners ,] [string toupper [dict get $v verdict]] \
    [zt::check::figure $v] $u [expr {[dict get $v corner] ne "" ? " at [dict get $v corner]" : ""}] \
    [dict get $r limit] $u]
switch -- [dict get $v verdict] {
    pass { puts $line; exit 0 }
    fail { puts $line; exit 1 }
    default { zt::die "$line: no figure at [join [dict get $v missing] ,]" }
}
