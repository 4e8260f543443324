# lvs_klayout.tcl GDS TOPCELL SCHEM_CDL RUNDIR ?ORDER_SPICE?
#
# Runs the IHP SG13G2 KLayout LVS (the kit's run_lvs.py --run_mode=deep, in
# its strict port mode: never --ignore_top_ports_mismatch) and reads the
# verdict from the deck's log, since run_lvs.py exits 0 on a mismatch:
#   "INFO : Congratulations! Netlists match."  -> match
#   "ERROR : Netlists don't match"             -> mismatch
#   neither                                    -> tool error
# The reason for a mismatch is read from the .lvsdb cross-reference.
#
# SCHEM_CDL must be CDL (devices as M/C/D lines, see lib/cdl.tcl) with a
# .subckt named TOPCELL; a kit device left as an X-line would be read as an
# empty subcircuit, so that is refused as a bad input.
#
# ORDER_SPICE (optional): Magic's extraction of the same layout
# (<top>.lvs.spice). The deck pairs the top cell's pins by name and does not
# see two of them swapped on the schematic's .subckt line; with ORDER_SPICE
# the script also holds the CDL's top .subckt pin order to that netlist's
# (Magic writes the top's ports in the order the layout made them, the
# instance list's) and a difference is a mismatch: a user instantiates the
# block by position. KLayout's own extracted netlist cannot serve: it lists
# the top's pins in its net order (cds_caps comes out "vss vs vr"), which
# nothing in the GDS defines (a GDS text has no port order). Without it the
# order is not checked (the leaf LVS: a leaf's Magic ports come in the order
# its drawing made them). Unreadable pins on either side are a tool error.
#
# Prints one line:  LVS-KLayout <top> match|mismatch (reason) (T s)
# Writes RUNDIR/lvs_summary.tcl, a Tcl dict:
#   result match|mismatch reason R top T gds G schematic S log L lvsdb D seconds S
# Exit: 0 match, 1 mismatch, 2 tool error / bad arguments / no kit (one line
# on stderr; it says "nokit" when $PDK_ROOT/ihp-sg13g2 is absent).

source [file join [file dirname [info script]] .. lib gate.tcl]
set zt::gate::name lvs_klayout.tcl
interp alias {} fail {} zt::gate::fail
interp alias {} slurp {} zt::gate::slurp

set usage "usage: tclsh lvs_klayout.tcl GDS TOPCELL SCHEM_CDL RUNDIR ?ORDER_SPICE?"
lassign [zt::gate::args $argv 4 $usage 1] gds top cdl rundir order

set runlvs [zt::gate::kit_file libs.tech klayout tech lvs run_lvs.py]

set gds [file normalize $gds]
set cdl [file normalize $cdl]
if {![file isfile $gds]} { fail "no such layout file: $gds" }
if {![file isfile $cdl]} { fail "no such schematic file: $cdl" }
if {[string first .gds $gds] < 0 && [string first .oas $gds] < 0} {
    fail "layout $gds: run_lvs.py takes only paths containing .gds or .oas"
}
if {[auto_execok klayout] eq ""} { fail "missing tool: klayout not on PATH" }
set py [zt::gate::python_exe]

# Schematic sanity: the top subckt exists, and no kit device is an X-line.
set ctext [slurp $cdl]
if {![regexp -nocase -line "^\\s*\\.subckt\\s+[string map {. \\.} $top](\\s|$)" $ctext]} {
    fail "schematic $cdl has no .subckt $top (the deck pairs the top cell by name)"
}
foreach line [split $ctext \n] {
    set w [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $w 0]]} continue
    set plain {}
    foreach t [lrange $w 1 end] { if {[string first = $t] < 0} { lappend plain $t } }
    set model [string tolower [lindex $plain end]]
    if {[regexp {^(sg13_(lv|hv)_(n|p)mos|cap_cmim|dantenna|dpantenna)$} $model]} {
        fail "schematic is not CDL: '[lindex $w 0] ... $model' is an X-line (convert with zt::cdl::from_spice)"
    }
}

# The pin order's two sides, read before the deck runs.
if {$order ne ""} {
    set order [file normalize $order]
    if {![file isfile $order]} { fail "no such pin-order netlist: $order" }
    if {[catch {zt::gate::subckt_ports $ctext $top} sch_ports]} {
        fail "schematic $cdl: cannot read the pins of $top: $sch_ports"
    }
    if {[catch {zt::gate::subckt_ports [slurp $order] $top} lay_ports]} {
        fail "pin-order netlist $order: cannot read the pins of $top: $lay_ports"
    }
}

zt::gate::need_top $py $gds $top

set rundir [file normalize $rundir]
if {[catch {file mkdir $rundir} err]} { fail "cannot make $rundir: $err" }
foreach f [concat [glob -nocomplain -directory $rundir *.lvsdb] \
              [glob -nocomplain -directory $rundir *.log] \
              [glob -nocomplain -directory $rundir *_extracted.cir] \
              [list [file join $rundir lvs_summary.tcl] [file join $rundir run_lvs.out]]] {
    file delete -force $f
}

set cmd [list $py $runlvs --layout=$gds --netlist=$cdl --topcell=$top \
             --run_dir=$rundir --run_mode=deep]
set outf [file join $rundir run_lvs.out]
set t0 [clock milliseconds]
set rc 0
if {[catch {exec {*}$cmd > $outf 2>@1} err opts]} {
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} {
        set rc [lindex $ec 2]
    } else {
        fail "run_lvs.py did not run: $err"
    }
}
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
if {$rc != 0} {
    set first ""
    foreach l [split [slurp $outf] \n] {
        if {[regexp {^ERROR: (.*)$} $l -> first]} break
    }
    if {$first ne ""} { set first ": $first" }
    fail "tool error: run_lvs.py exit $rc$first (see $outf)"
}

# run_lvs.py names its outputs after the layout file name up to its first dot.
set stem [lindex [split [file tail $gds] .] 0]
set logf [file join $rundir $stem.log]
set dbf [file join $rundir $stem.lvsdb]
if {![file isfile $logf]} { fail "tool error: no deck log $logf (see $outf)" }
set log [slurp $logf]
set ok [expr {[string first "Congratulations! Netlists match." $log] >= 0}]
set bad [expr {[string first "ERROR : Netlists don't match" $log] >= 0}]
if {$ok == $bad} { fail "tool error: no verdict in $logf" }
if {![file isfile $dbf]} { fail "tool error: no $dbf" }

# Reason from the cross-reference: circuits that did not match and how many
# of their devices, nets and pins are unpaired or mismatched.
set code {
import sys, klayout.db as db
l = db.LayoutVsSchematic()
l.read(sys.argv[1])
x = l.xref()
OK = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
def nm(o):
    return o.name if o is not None else "-"
def dev(d, side):
    ps = []
    for pd in d.device_class().parameter_definitions():
        if pd.is_primary:
            ps.append("%s=%.6g" % (pd.name, d.parameter(pd.id())))
    return "%s %s %s %s" % (side, d.expanded_name(), d.device_class().name, " ".join(ps))
for cp in x.each_circuit_pair():
    bad = {"devices": 0, "nets": 0, "pins": 0, "subcircuits": 0}
    for k, it in (("devices", x.each_device_pair), ("nets", x.each_net_pair),
                  ("pins", x.each_pin_pair), ("subcircuits", x.each_subcircuit_pair)):
        for p in it(cp):
            if p.status() not in OK:
                bad[k] += 1
                if k == "devices":
                    if p.first() is not None:
                        print("DEVICE\t" + dev(p.first(), "layout"))
                    if p.second() is not None:
                        print("DEVICE\t" + dev(p.second(), "schematic"))
    print("CIRCUIT\t%s\t%s\t%s\t%d\t%d\t%d\t%d" % (nm(cp.first()), nm(cp.second()), cp.status(),
          bad["devices"], bad["nets"], bad["pins"], bad["subcircuits"]))
}
if {[catch {exec $py -c $code $dbf 2>@1} res]} {
    fail "tool error: cannot read $dbf: [lindex [split $res \n] end]"
}
set why {}
set devs {}
foreach line [split $res \n] {
    set p [split $line \t]
    if {[lindex $p 0] eq "DEVICE"} { lappend devs [lindex $p 1]; continue }
    if {[lindex $p 0] ne "CIRCUIT"} continue
    lassign $p - lay sch st nd nn np ns
    if {$st eq "Match" || $st eq "MatchWithWarning"} continue
    set d "circuit $lay/$sch $st"
    foreach {n what} [list $nd devices $nn nets $np pins $ns subcircuits] {
        if {$n > 0} { append d " $n $what" }
    }
    lappend why $d
}
# The deck's own messages (e.g. "Port mismatch 'd' vs. 'G'"), errors only.
set msgs {}
foreach {- m} [regexp -all -inline {M\(E B\('((?:[^'\\]|\\.)*)'\)\)} [slurp $dbf]] {
    lappend msgs [string map {\\' '} $m]
}
set po ""
if {$order ne ""} { set po [zt::gate::pin_order $sch_ports $lay_ports] }
if {$ok && $po eq ""} {
    set result match
    set reason ""
} elseif {$ok} {
    set result mismatch
    set reason $po
} else {
    set result mismatch
    if {[llength $why]} {
        set reason [join $why "; "]
    } else {
        set reason "circuits pair up, ports do not: a top-level port is missing, unlabelled or mislabelled in the layout"
    }
    if {[llength $devs]} {
        append reason "; unpaired: [join [lrange $devs 0 3] {, }]"
        if {[llength $devs] > 4} { append reason ", ..." }
    }
    if {[llength $msgs]} {
        append reason "; [join [lrange $msgs 0 2] {; }]"
        if {[llength $msgs] > 3} { append reason "; ..." }
    }
    if {$po ne ""} { append reason "; $po" }
}
set line "LVS-KLayout $top $result"
if {$reason ne ""} { append line " ($reason)" }
append line " ($secs s)"
puts $line
set f [open [file join $rundir lvs_summary.tcl] w]
puts $f [list result $result reason $reason top $top gds $gds schematic $cdl \
             log $logf lvsdb $dbf order $order seconds $secs]
close $f
exit [expr {$result eq "match" ? 0 : 1}]
