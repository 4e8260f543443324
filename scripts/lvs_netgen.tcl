# lvs_netgen.tcl LAYOUT_SPICE SCHEM_SPICE TOP RUNDIR ?PINS?
#
# Runs netgen LVS with the kit's setup:
#   netgen -batch lvs "LAYOUT_SPICE TOP" "SCHEM_SPICE TOP" \
#          $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl RUNDIR/netgen.out
# netgen exits 0 whatever happens, so the verdict is read from netgen.out:
# match only if the text after the last "Final result:" says
# "Circuits match uniquely." (not "... with port errors"), nothing in the
# file says "Property errors were found" / "with property errors", and the
# top cell's pin table has no "**Mismatch**" ("Top level cell failed pin
# matching" fails too). No "Final result:" at all is a tool error.
#
# PINS is "order" (the default) or "names". netgen pairs the top cell's pins
# by name, so it does not see two of them swapped on the .subckt line; with
# "order" the script also holds the schematic's top .subckt pin order to the
# layout netlist's (Magic writes the top's ports in the order the layout made
# them, the instance list's) and a difference is a mismatch: a user
# instantiates the block by position. "names" leaves the order out: a leaf
# cell's Magic ports come in the order its drawing made them (vss first),
# and the array's netlist instantiates the leaf by the schematic's order,
# which the top's LVS holds. A top .subckt line with no ports is a tool error.
#
# Both netlists are SPICE with the kit devices as X-lines (the form Magic's
# ext2spice writes and ngspice reads); a CDL M/C/D device line is refused.
# netgen picks the reader by file extension: .cdl is not read.
#
# Prints one line:  LVS-netgen <top> match|mismatch (reason) (T s)
# Writes RUNDIR/lvs_summary.tcl (result, reason, top, files, seconds).
# Exit: 0 match, 1 mismatch, 2 tool error / bad arguments / no kit (one line
# on stderr; it says "nokit" when $PDK_ROOT/ihp-sg13g2 is absent).

source [file join [file dirname [info script]] .. lib gate.tcl]
set zt::gate::name lvs_netgen.tcl
interp alias {} fail {} zt::gate::fail
interp alias {} slurp {} zt::gate::slurp

set usage "usage: tclsh lvs_netgen.tcl LAYOUT_SPICE SCHEM_SPICE TOP RUNDIR ?order|names?"
lassign [zt::gate::args $argv 4 $usage 1] lay sch top rundir pinmode
if {$pinmode eq ""} { set pinmode order }
if {$pinmode ni {order names}} { fail "bad PINS '$pinmode' (order or names); $usage" }

set setup [zt::gate::kit_file libs.tech netgen ihp-sg13g2_setup.tcl]
if {[auto_execok netgen] eq ""} { fail "missing tool: netgen not on PATH" }

set lay [file normalize $lay]
set sch [file normalize $sch]
foreach {what p} [list layout $lay schematic $sch] {
    if {![file isfile $p]} { fail "no such $what netlist: $p" }
    if {[string tolower [file extension $p]] eq ".cdl"} {
        fail "$what netlist $p: netgen does not read .cdl files (use SPICE with X devices)"
    }
    set text [slurp $p]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+[string map {. \\.} $top](\\s|$)" $text]} {
        fail "$what netlist $p has no .subckt $top"
    }
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^[mcd]} [lindex $w 0]]} continue
        set plain {}
        foreach t [lrange $w 1 end] { if {[string first = $t] < 0} { lappend plain $t } }
        if {[regexp -nocase {^(sg13_(lv|hv)_(n|p)mos|cap_cmim|dantenna|dpantenna)$} [lindex $plain end]]} {
            fail "$what netlist $p is CDL ('[lindex $w 0] ... [lindex $plain end]'); netgen wants the X-line form"
        }
    }
    if {$pinmode eq "order" && [catch {zt::gate::subckt_ports $text $top} port($what)]} {
        fail "$what netlist $p: cannot read the pins of $top: $port($what)"
    }
}

set rundir [file normalize $rundir]
if {[catch {file mkdir $rundir} err]} { fail "cannot make $rundir: $err" }
set outf [file join $rundir netgen.out]
set logf [file join $rundir netgen.log]
foreach f [list $outf $logf [file join $rundir lvs_summary.tcl]] { file delete -force $f }

set t0 [clock milliseconds]
set cwd [pwd]
cd $rundir
set code [catch {exec netgen -batch lvs "$lay $top" "$sch $top" $setup $outf \
                     < /dev/null > $logf 2>@1} err opts]
cd $cwd
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
if {$code} {
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] ne "CHILDSTATUS"} { fail "netgen did not run: $err" }
}

set log [slurp $logf]
if {![file isfile $outf]} {
    set hint ""
    foreach l [split $log \n] {
        if {[regexp {Cannot find cell|don't know type|No such file|[Ee]rror} $l]} { set hint ": [string trim $l]"; break }
    }
    fail "tool error: netgen wrote no $outf$hint (see $logf)"
}
set out [slurp $outf]
set i [string last "Final result:" $out]
if {$i < 0} { fail "tool error: no \"Final result:\" in $outf" }
set final [string range $out $i end]

set why {}
set unique [expr {[string first "Circuits match uniquely." $final] >= 0}]
if {!$unique} {
    set first [string trim [lindex [split [string range $final 13 end] \n] 0]]
    if {$first eq ""} {
        set first [string trim [lindex [split [string trim [string range $final 13 end]] \n] 0]]
    }
    lappend why "final result: $first"
}
if {[string first "with port errors" $final] >= 0} { lappend why "port errors" }
if {[regexp {Property errors were found|with property errors} $out]} {
    # the first differing property, e.g. "w circuit1: 1e-06 circuit2: 1.2e-06"
    set p "property errors"
    if {[regexp -line {^\s*(\S+\s+circuit1:.*)$} $out -> pl]} {
        append p ": [regsub -all {\s+} [string trim $pl] { }]"
    }
    lappend why $p
}
# The top cell's pin table is the last one in the file.
set pinpos [string last "Subcircuit pins:" $out]
if {$pinpos >= 0} {
    set pins [string range $out $pinpos end]
    set pend [string first "\nCell pin lists" $pins]
    if {$pend > 0} { set pins [string range $pins 0 $pend] }
    set bad {}
    foreach l [split $pins \n] {
        if {[string first "**Mismatch**" $l] >= 0} {
            set sides {}
            foreach side [split [string map {"**Mismatch**" ""} $l] |] {
                lappend sides [string trim $side]
            }
            lappend bad [join $sides " vs "]
        }
    }
    if {[llength $bad]} { lappend why "pins: [join $bad {, }]" }
}
if {[regexp {The following subcells failed to match:\s*\n((?:\s+\S+\n?)+)} $final -> cells]} {
    lappend why "subcells failed: [join [regexp -all -inline {\S+} $cells] { }]"
}
if {$pinmode eq "order"} {
    set po [zt::gate::pin_order $port(schematic) $port(layout)]
    if {$po ne ""} { lappend why $po }
}

set result [expr {[llength $why] == 0 ? "match" : "mismatch"}]
set reason [join $why "; "]
set line "LVS-netgen $top $result"
if {$reason ne ""} { append line " ($reason)" }
append line " ($secs s)"
puts $line
set f [open [file join $rundir lvs_summary.tcl] w]
puts $f [list result $result reason $reason top $top layout $lay schematic $sch \
             out $outf pins $pinmode seconds $secs]
close $f
exit [expr {$result eq "match" ? 0 : 1}]
