# lvs_leaves.tcl BUILD TOP RUNDIR
#
# The leaf LVS: each leaf cell the instance list uses (BUILD/TOP.inst.tcl),
# through both LVS tools against its own subcircuit of the compiled netlist,
# as OpenRAM checks every module:
#   KLayout: the leaf cell of BUILD/TOP.gds (the compiled GDS holds each leaf
#            as a cell of its name) against the leaf's .subckt cut from
#            BUILD/TOP.cdl (scripts/lvs_klayout.tcl, top cell = the leaf);
#   netgen:  Magic's flat extraction of the leaf cell, BUILD/<leaf>.lvs.spice
#            (lib/layout.tcl extract_leaves), against the leaf's .subckt cut
#            from BUILD/TOP.spice (scripts/lvs_netgen.tcl, pins by name: a
#            leaf's Magic ports come in the order its drawing made them).
# The top's LVS sees the leaves only flattened into the array, so it misses a
# fault that leaves the flat array as it was, e.g. a leaf's port renamed on its
# .subckt line and inside it: both tools pair a top cell's pins by name, and
# here each leaf is a top cell.
#
# Every input is read before any tool runs: a missing instance list, leaf
# extraction or leaf subcircuit, or a garbled one (no ports, no .ends), is a
# tool error, never a pass. The leaf runs go at once (zt::flow::parallel,
# ZT_JOBS at most), one thread each.
#
# Writes RUNDIR/<leaf>/<leaf>.spice and .cdl (the leaf's subcircuit), the
# tools' run folders RUNDIR/<leaf>/klayout and RUNDIR/<leaf>/netgen, and
# RUNDIR/lvs_summary.tcl (a Tcl dict: result, top, leaves, and per leaf and
# tool its result and line).
# Prints one line per leaf and tool, then
#   LVS-leaves <top> match|mismatch (what failed) (T s)
# Exit: 0 every leaf matches in both tools, 1 a mismatch, 2 a tool error,
# bad input or no kit (one line on stderr; it says "nokit" when
# $PDK_ROOT/ihp-sg13g2 is absent).

source [file join [file dirname [info script]] .. lib gate.tcl]
set zt::gate::name lvs_leaves.tcl
interp alias {} fail {} zt::gate::fail
interp alias {} slurp {} zt::gate::slurp
source [file join [file dirname [info script]] .. lib zt.tcl]
source [file join $zt::root lib flow.tcl]

set usage "usage: tclsh lvs_leaves.tcl BUILD TOP RUNDIR"
lassign [zt::gate::args $argv 3 $usage] build top rundir
# both tools' kit files, so a missing kit says nokit before anything is read
zt::gate::kit_file libs.tech klayout tech lvs run_lvs.py
zt::gate::kit_file libs.tech netgen ihp-sg13g2_setup.tcl
set build [file normalize $build]
if {![file isdirectory $build]} { fail "no such build folder: $build" }
set gds [file join $build $top.gds]
set inst [file join $build $top.inst.tcl]
foreach {what p} [list layout $gds "instance list" $inst schematic $build/$top.spice \
                      "schematic CDL" $build/$top.cdl] {
    if {![file isfile $p]} { fail "no $what $p" }
}

# The leaves the instance list uses, in the order of first use.
set i [interp create -safe]
if {[catch {$i eval [slurp $inst]; $i eval {set zt_instances}} insts]} {
    interp delete $i
    fail "cannot read the instance list $inst: $insts"
}
interp delete $i
set leaves {}
foreach x $insts {
    if {[catch {dict get $x leaf} leaf] || $leaf eq ""} { fail "instance list $inst: an instance names no leaf" }
    if {$leaf ni $leaves} { lappend leaves $leaf }
}
if {![llength $leaves]} { fail "instance list $inst uses no leaf" }

# Each leaf's inputs: its extraction and its subcircuit in both schematic views.
set stext [slurp $build/$top.spice]
set ctext [slurp $build/$top.cdl]
set rundir [file normalize $rundir]
foreach leaf $leaves {
    set ext [file join $build $leaf.lvs.spice]
    if {![file isfile $ext]} { fail "no leaf extraction $ext (Magic's flat extraction of $leaf)" }
    foreach {view text} [list $top.spice $stext $top.cdl $ctext] {
        if {[catch {zt::gate::subckt_text $text $leaf} sub($leaf,$view)]} {
            fail "$view: leaf $leaf: $sub($leaf,$view)"
        }
        if {[catch {zt::gate::subckt_ports $sub($leaf,$view) $leaf} err]} {
            fail "$view: leaf $leaf: $err"
        }
    }
}
if {[catch {file mkdir $rundir} err]} { fail "cannot make $rundir: $err" }
file delete -force [file join $rundir lvs_summary.tcl]
set jobs [dict create]
foreach leaf $leaves {
    set d [file join $rundir $leaf]
    file delete -force $d
    file mkdir $d
    zt::write_file [file join $d $leaf.spice] $sub($leaf,$top.spice)
    zt::write_file [file join $d $leaf.cdl] $sub($leaf,$top.cdl)
    dict set jobs $leaf/klayout [list $d/klayout \
        [zt::flow::lvsk_cmd $gds $leaf [file join $d $leaf.cdl] $d/klayout]]
    dict set jobs $leaf/netgen [list $d/netgen \
        [zt::flow::lvsn_cmd [file join $build $leaf.lvs.spice] [file join $d $leaf.spice] $leaf $d/netgen names]]
}

set t0 [clock milliseconds]
set res [zt::flow::parallel $jobs]
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
set bad {}
set errs {}
set per [dict create]
dict for {k v} $res {
    lassign [split $k /] leaf tool
    set line [lindex [split [string trim [dict get $v out]] \n] end]
    set verdict [zt::flow::verdict [dict get $v rc]]
    dict set per $leaf $tool [dict create result $verdict line $line]
    puts "  $leaf $tool: $line"
    if {$verdict eq "fail"} { lappend bad "$leaf $tool" }
    if {$verdict eq "error"} { lappend errs "$leaf $tool: $line" }
}
set result [expr {[llength $errs] ? "error" : [llength $bad] ? "mismatch" : "match"}]
set f [open [file join $rundir lvs_summary.tcl] w]
puts $f [list result $result top $top leaves $leaves per $per seconds $secs]
close $f
if {[llength $errs]} { fail "tool error: [join $errs {; }]" }
set line "LVS-leaves $top $result"
if {[llength $bad]} { append line " ([join $bad {, }])" } else { append line " ([llength $leaves] leaves, both tools)" }
puts "$line ($secs s)"
exit [expr {$result eq "match" ? 0 : 1}]
