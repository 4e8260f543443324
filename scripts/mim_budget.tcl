#!/usr/bin/env tclsh
# mim_budget.tcl ?-out DIR?: the MIM area of each size of the spec's `sizes`
# in every built style against the kit's MIM.gR (the case c-mim-budget;
# `make mim`). Each size's netlist view is compiled (no layout: a second for
# all of them) and its cap_cmim plates summed (lib/mim.tcl); the figure is
# the one the kit's full DRC deck applies (zt::mim::gr reads the rule, its
# key, its layer and its value in the deck and its rule files). Prints one
# line per size and style: the area, its share of the figure, the area by
# leaf a column, and the verdict of zt::mim::held (pass; miss: over the
# figure and listed in the spec as a miss naming it; FAIL). For a size over
# the figure it also prints what would fit at its rows: the most columns,
# and the hold caps' area a column beside the pixels' caps as they are
# (analysis only; nothing is resized).
# Exit 0 when every size passes or is a listed miss, 1 otherwise, 2 when the
# kit's deck cannot be read (missing or garbled) or on bad arguments.
source [file join [file dirname [info script]] .. lib zt.tcl]
foreach f {floorplan netlist mim} { source [file join $zt::root lib $f.tcl] }

set out [file join $zt::root build mim]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-out"} {
    set out [lindex $argv 1]
} elseif {[llength $argv]} {
    zt::die "usage: mim_budget.tcl ?-out DIR?"
}
set kit [zt::kit]
if {[catch {zt::mim::gr $kit} gr]} { zt::die $gr }
set spec [zt::spec]
set out [zt::fresh_dir $out]
set limit [dict get $gr limit]
set rule [dict get $gr rule]
puts "$rule [zt::mim::fmt $limit] um2 ([dict get $gr deck]:[dict get $gr line], [dict get $gr key] in [join [lmap f [dict get $gr files] {file tail $f}] { and }]; the deck sums layer [join [dict get $gr layer] /] and flags an area over it)"
set bad 0
foreach sz [dict get $spec sizes] {
    lassign $sz rows cols
    set size ${rows}x$cols
    foreach style [zt::floorplan::styles] {
        if {[catch {zt::mim::size_area $rows $cols $style $out} a]} {
            puts "$size $style FAIL: $a"
            incr bad
            continue
        }
        set area [dict get $a area]
        set h [zt::mim::held $spec $size $area $gr]
        set percol [expr {$area / $cols}]
        set parts {}
        dict for {leaf la} [dict get $a by] { if {$la > 0} { lappend parts "$leaf [zt::mim::fmt [expr {$la / $cols}]]" } }
        puts [format "%-6s %-6s MIM %10s um2 (%d plates) %6.1f %% of %s  %-4s  a column %s um2 (%s)" $size $style \
            [zt::mim::fmt $area] [dict get $a plates] [dict get $h pct] $rule [string toupper [dict get $h verdict]] \
            [zt::mim::fmt $percol] [join $parts {, }]]
        if {[dict get $h verdict] ne "pass"} { puts "       [dict get $h why]" }
        if {[dict get $h verdict] eq "fail"} { incr bad }
        if {[dict get $h over]} {
            # what fits at these rows: the columns, and the hold caps' share of a column
            set fit [expr {int(floor($limit / $percol))}]
            set caps [zt::floorplan::tile_leaf $style caps]
            set capcol [expr {[dict exists $a by $caps] ? [dict get $a by $caps] / $cols : 0.0}]
            set room [expr {$limit / $cols - ($percol - $capcol)}]
            puts [format "       within %s um2: %d columns at %d rows; at %d columns %s um2 a column, %s um2 of it for %s beside the rest's %s (%.0f %% of its %s um2 today)" \
                [zt::mim::fmt $limit] $fit $rows $cols [zt::mim::fmt [expr {$limit / $cols}]] [zt::mim::fmt $room] $caps \
                [zt::mim::fmt [expr {$percol - $capcol}]] [expr {100.0 * $room / $capcol}] [zt::mim::fmt $capcol]]
        }
    }
}
exit [expr {$bad ? 1 : 0}]
