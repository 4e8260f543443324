# netlist.tcl: the schematic views of an array, from the floorplan's instances.
#   <top>.spice  X-prefixed devices: ngspice benches and netgen read it
#   <top>.cdl    M/C/D primitives: the kit's KLayout LVS deck reads it
# Leaf subcircuits are copied from leaves/<leaf>/<leaf>.spice, the one place
# device sizes live.
namespace eval zt::netlist {}
source [file join [file dirname [info script]] leafspice.tcl]

# The text of one .subckt block (through .ends) from a SPICE file.
proc zt::netlist::subckt_text {path name} {
    set out ""; set on 0
    foreach raw [split [zt::read_file $path] \n] {
        set l [string trim $raw]
        if {!$on && [regexp -nocase "^\\.subckt\\s+$name\\s" "$l "]} { set on 1 }
        if {$on} { append out $raw \n }
        if {$on && [regexp -nocase {^\.ends} $l]} { return $out }
    }
    error "subckt $name not found in $path"
}

# Schematic SPICE of the array: used leaves, then the top subckt.
proc zt::netlist::spice {rows cols style} {
    set top [zt::floorplan::top_name $rows $cols $style]
    set insts [zt::floorplan::instances $rows $cols $style]
    set t "* $top: schematic written by zinnia-tiler compile.tcl from the instance list\n"
    set leaves {}
    foreach i $insts { if {[dict get $i leaf] ni $leaves} { lappend leaves [dict get $i leaf] } }
    foreach leaf $leaves {
        append t "\n" [subckt_text [zt::leafspice::leaf_path $::zt::root $leaf] $leaf]
    }
    append t "\n.subckt $top [join [zt::floorplan::ports $rows $cols] { }]\n"
    foreach i $insts {
        set leaf [dict get $i leaf]
        set ports [dict get [zt::leafspice::parse [zt::leafspice::leaf_path $::zt::root $leaf]] $leaf ports]
        set nets {}
        foreach p $ports { lappend nets [dict get $i conn $p] }
        append t "X[dict get $i name] [join $nets { }] $leaf\n"
    }
    append t ".ends $top\n"
    return $t
}
