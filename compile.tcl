#!/usr/bin/env tclsh
# compile.tcl rows cols style ?-out DIR? ?-views LIST?
#
# Builds a readout array from one list of instances (lib/floorplan.tcl):
#   <top>.inst.tcl   the instance list itself
#   <top>.spice      schematic, X-prefixed devices (ngspice benches, netgen)
#   <top>.cdl        schematic for the kit's KLayout LVS deck (M/C/D devices)
#   <top>.gds        layout (Magic, kit device generators, tiles by abutment)
#   <top>.lvs.spice  Magic extraction for netgen
#   <top>.pex.spice  Magic extraction with parasitic capacitance per RC corner
#                    (<top>.pex.<corner>.spice, the style the spec pairs with it)
# Views: netlist (first three) and layout (the rest); default both.
# Output goes to a temporary folder that is renamed into place at the end, so
# a failed build leaves nothing half-written.
source [file join [file dirname [info script]] lib zt.tcl]
source [file join $zt::root lib floorplan.tcl]
source [file join $zt::root lib netlist.tcl]
source [file join $zt::root lib cdl.tcl]

proc usage {} { zt::die "usage: compile.tcl rows cols style ?-out DIR? ?-views netlist,layout?" }

set pos {}; set out [file join $zt::root build]; set views {netlist layout}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -out   { set out [lindex $argv [incr i]]; if {$out eq ""} usage }
        -views { set views [split [lindex $argv [incr i]] ,] }
        default {
            if {[string match -* $a] && ![string is integer -strict $a]} { zt::die "unknown option $a" }
            lappend pos $a
        }
    }
}
if {[llength $pos] != 3} usage
lassign $pos rows cols style
set why [zt::floorplan::validate $rows $cols $style]
if {$why ne ""} { zt::die $why }
foreach v $views { if {$v ni {netlist layout}} { zt::die "unknown view '$v' (views: netlist, layout)" } }
set kit [zt::kit]
if {"layout" in $views} { zt::need_tool magic }

# The output folder: an existing folder that can be written, or one to make
# (and take away again if the build fails); anything else is one line and
# exit 2, with nothing written.
set made_out 0
if {[file exists $out]} {
    if {![file isdirectory $out]} { zt::die "output folder $out is a file, not a folder" }
    if {![file writable $out]} { zt::die "output folder $out cannot be written" }
} else {
    set up $out
    while {![file exists $up] && [file dirname $up] ne $up} { set up [file dirname $up] }
    if {![file isdirectory $up]} { zt::die "output folder $out cannot be made: $up is a file" }
    if {![file writable $up]} { zt::die "output folder $out cannot be made: $up cannot be written" }
    if {[catch {file mkdir $out} err]} { zt::die "output folder $out cannot be made: $err" }
    set made_out 1
}
set top [zt::floorplan::top_name $rows $cols $style]
set final [file normalize [file join $out $top]]
set tmp [file normalize [file join $out .tmp-$top-[pid]]]
file delete -force $tmp
file mkdir $tmp

proc fail {msg} {
    global tmp made_out out
    file delete -force $tmp
    if {$made_out && ![llength [glob -nocomplain -directory $out *]]} { file delete $out }
    zt::die $msg 1
}

if {[catch {
    zt::write_file [file join $tmp $top.inst.tcl] [zt::floorplan::instfile_text $rows $cols $style]
    set spice [zt::netlist::spice $rows $cols $style]
    zt::write_file [file join $tmp $top.spice] $spice
    zt::write_file [file join $tmp $top.cdl] [zt::cdl::from_spice $spice]
} err]} { fail "netlist: $err" }

if {"layout" in $views} {
    set rcs {}
    dict for {c cd} [dict get [zt::spec] corners] {
        if {$c in [dict get [zt::spec] ci_corners]} { lappend rcs $c [dict get $cd rc] }
    }
    set env(ZT_ROOT) $zt::root
    set env(ZT_INSTFILE) [file join $tmp $top.inst.tcl]
    set env(ZT_GDS) [file join $tmp $top.gds]
    set env(ZT_EXTDIR) $tmp
    set env(ZT_RC) $rcs
    set env(PDK) ihp-sg13g2
    # Magic's own DRC, a second opinion, on arrays small enough to check quickly
    set env(ZT_MAGIC_DRC) [expr {$rows * $cols <= 16 ? 1 : 0}]
    set rc [file join $kit libs.tech magic ihp-sg13g2.magicrc]
    set log [file join $tmp magic.out]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc [file join $zt::root scripts magic_layout.tcl] \
            < /dev/null > $log 2>@1} err]} {
        set lines [split [string trim [zt::read_file $log]] \n]
        set own [lsearch -all -inline $lines {magic_layout: *}]
        set why [expr {[llength $own] ? [lindex $own end] : [join [lrange $lines end-2 end] { | }]}]
        fail "layout: $why"
    }
    foreach f [list $top.gds $top.lvs.spice] {
        if {![file exists [file join $tmp $f]]} { fail "layout: magic wrote no $f (see [file tail $log])" }
    }
}

file delete -force $final
file mkdir [file dirname $final]
file rename $tmp $final
puts "compiled $top -> $final"
