#!/usr/bin/env tclsh
# milestone.tcl: the spec table as fixed at the first milestone.
#   tclsh scripts/milestone.tcl check   compare spec/spec.tcl with the record (exit 1 on any difference)
# The record holds, per row, every field a limit is made of (limit, side,
# unit, kind, cond), each the specification's, and the hand analysis behind
# the row (field hand). None of them may change, but for corners added to a
# row's (cond_equal).
source [file join [file dirname [info script]] .. lib zt.tcl]

namespace eval zt::milestone {
    variable fields {limit side unit kind cond}
}
proc zt::milestone::path {} { return [file join $::zt::root spec milestone.tcl] }

# The fixed part of a spec: row -> {field value ...}
proc zt::milestone::table {spec} {
    variable fields
    set out [dict create]
    dict for {name row} [dict get $spec rows] {
        foreach f $fields { dict set out $name $f [dict get $row $f] }
    }
    return $out
}
proc zt::milestone::record {} {
    set zt_milestone ""
    source [path]
    return $zt_milestone
}
# Differences between a spec and the record, one line each ("" when none).
proc zt::milestone::diff {spec rec} {
    variable fields
    set out {}
    set t [table $spec]
    dict for {name row} [dict get $rec rows] {
        if {![dict exists $t $name]} { lappend out "row $name is gone"; continue }
        foreach f $fields {
            if {![dict exists $row $f]} { lappend out "row $name: the record has no $f"; continue }
            set a [dict get $row $f]; set b [dict get $t $name $f]
            set same [expr {[string is double -strict $a] && [string is double -strict $b] ? $a == $b : $a eq $b}]
            if {$f eq "cond"} { set same [cond_equal $a $b] }
            if {!$same} { lappend out "row $name: $f is '$b', fixed at '$a'" }
        }
    }
    dict for {name row} $t {
        if {![dict exists $rec rows $name]} { lappend out "row $name is new since the milestone" }
    }
    # every row of the record keeps the hand analysis behind it
    dict for {name row} [dict get $rec rows] {
        if {![dict exists $row hand] || [string length [dict get $row hand]] < 20} {
            lappend out "row $name: the record has no hand analysis"
        }
    }
    return $out
}
# Conditions compare key by key, numbers as numbers; a row's corners may
# grow (a row held at more corners than the record, as the specification's
# CI check asks a typical and two extreme ones, eases nothing) but never
# lose one: b's corners hold every corner of a's.
proc zt::milestone::cond_equal {a b} {
    if {[dict size $a] != [dict size $b]} { return 0 }
    dict for {k v} $a {
        if {![dict exists $b $k]} { return 0 }
        set w [dict get $b $k]
        if {$k eq "corners"} {
            foreach c $v { if {$c ni $w} { return 0 } }
        } elseif {[string is double -strict $v] && [string is double -strict $w]} {
            if {$v != $w} { return 0 }
        } elseif {$v ne $w} { return 0 }
    }
    return 1
}

if {[info exists argv0] && [file tail $argv0] eq "milestone.tcl"} {
    set cmd [lindex $argv 0]
    if {$cmd eq "check"} {
        set d [zt::milestone::diff [zt::spec] [zt::milestone::record]]
        if {[llength $d]} { puts [join $d \n]; exit 1 }
        puts "spec matches the milestone record ([dict size [dict get [zt::milestone::record] rows]] rows)"
    } else {
        zt::die "usage: milestone.tcl check"
    }
}
