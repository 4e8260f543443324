# caps.tcl: the hold caps as the kit and the leaf give them: the MIM area
# density of cap_cmim at a cornerCAP.lib section (read from the kit), and the
# cap on each node of cds_caps from its leaf netlist at that density. The
# droop and noise figures and the hand analysis take the hold cap from here;
# the noise figure the capacitance the column builds on its buffer's output.
namespace eval zt::caps {}
if {[info commands ::zt::leafspice::parse] eq ""} { source [file join [file dirname [info script]] leafspice.tcl] }
if {[info commands ::zt::floorplan::shared] eq ""} { source [file join [file dirname [info script]] floorplan.tcl] }

# Area density of cap_cmim in a cornerCAP.lib section, read from the kit
# (cap_carea is F/um^2; the edge term is the model's CJSW, 40 aF/um, in
# hold_cap).
proc zt::caps::mim_density {section} {
    set lib [file join [zt::kit] libs.tech ngspice models cornerCAP.lib]
    set on 0
    foreach l [split [zt::read_file $lib] \n] {
        if {[regexp -nocase {^\.LIB\s+(\S+)} $l -> s]} { set on [expr {$s eq $section}] }
        if {$on && [regexp {cap_carea\s*=\s*(\S+)} $l -> e]} {
            return [expr [string map {E e} $e]]
        }
    }
    error "cap_carea not found for $section"
}

# The MIM caps of a leaf's subckt at a cap corner: a list of {nets F}.
proc zt::caps::mim_caps {leaf sub {section cap_typ}} {
    set carea [mim_density $section]
    set d [zt::leafspice::parse [zt::leafspice::leaf_path $::zt::root $leaf]]
    set out {}
    foreach dev [dict get $d $sub devices] {
        if {![string equal -nocase [dict get $dev model] cap_cmim]} continue
        set w [zt::leafspice::um [dict get $dev params w]]
        set l [zt::leafspice::um [dict get $dev params l]]
        lappend out [list [dict get $dev nets] [expr {$carea * $w * $l + 40e-18 * 2 * ($w + $l)}]]
    }
    return $out
}

# Hold cap of each node of cds_caps (dict node -> F), from its leaf netlist,
# at a cap corner.
proc zt::caps::hold_cap {{section cap_typ}} {
    set c [dict create]
    foreach x [mim_caps cds_caps cds_caps $section] {
        lassign $x nets v
        set node [lindex $nets 0]
        if {![dict exists $c $node]} { dict set c $node 0.0 }
        dict set c $node [expr {[dict get $c $node] + $v}]
    }
    return $c
}

# The capacitance the column builds on its buffer's output (F, MIM caps of
# the buffer leaf on its port out), at a cap corner: a band limit of the
# column's own, which the load's full-band sample sees beside the load.
proc zt::caps::buffer_out_cap {{section cap_typ}} {
    set leaf [zt::floorplan::shared buffer]
    set v 0.0
    foreach x [mim_caps $leaf $leaf $section] {
        lassign $x nets c
        if {"out" in $nets} { set v [expr {$v + $c}] }
    }
    return $v
}
