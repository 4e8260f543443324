# make_signoff_cases.tcl OUTDIR
#
# Writes the sign-off fixture cell, drawn with Magic from the kit's device
# generator, and its schematics, into OUTDIR (GDS is never committed):
#
#   zt_nfet.gds          clean cell: one sg13_lv_nmos w=1 l=0.13 in a p+ guard
#                        ring (the substrate tap), source strapped to the ring,
#                        ports d g s as Metal1 labels (port make)
#   zt_nfet_drc.gds      case (a): same cell plus a Metal1 box 0.175 um from the
#                        ring's Metal1 (M1.b asks 0.18 um): one DRC violation
#   zt_nfet_drc_ok.gds   just inside: that box at 0.18 um, exactly M1.b: clean
#   zt_nfet_layout.spice Magic extraction of the clean cell (netgen's layout side)
#   zt_nfet.spice/.cdl   the matching schematic (ngspice/netgen form, KLayout CDL)
#   zt_nfet_w.spice/.cdl case (b): the device width changed 1u -> 1.2u;
#                        must fail LVS in both tools
#
# Exit 0 on success; on any error one line on stderr and exit 2
# ("nokit" when $PDK_ROOT/ihp-sg13g2 is missing).

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root lib cdl.tcl]

proc fail {msg} {
    puts stderr "make_signoff_cases: $msg"
    exit 2
}

if {[llength $argv] != 1 || [string match -* [lindex $argv 0]]} {
    fail "usage: tclsh make_signoff_cases.tcl OUTDIR"
}
set out [file normalize [lindex $argv 0]]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "nokit: PDK_ROOT is not set (want \$PDK_ROOT/ihp-sg13g2)"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set rc [file join $kit libs.tech magic ihp-sg13g2.magicrc]
if {![file isdirectory $kit]} { fail "nokit: no kit at $kit" }
if {![file isfile $rc]} { fail "nokit: no Magic startup file $rc" }
if {[auto_execok magic] eq ""} { fail "missing tool: magic not on PATH" }
if {[catch {file mkdir $out [file join $out magic]} err]} { fail "cannot make $out: $err" }

# The schematic: the device's bulk is its source (tap strapped to source).
set schem {* zt_nfet: sign-off fixture, one NMOS with its bulk tied to its source.
.subckt zt_nfet d g s
XM1 d g s s sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends zt_nfet
}
set schem_w [string map {w=1u w=1.2u} $schem]

# Magic script. Coordinates are those the kit's generator gives this device
# (w 1, l 0.13, guard ring, no vias) placed at the origin. The extra Metal1
# pads over the two gate contacts give them the M1.d minimum area (0.09 um2);
# the pads under the d/g/s labels are in the top cell so that Magic's own
# hierarchical extraction attaches the labels to the nets.
set mscript [string map [list @OUT@ $out] {
if {[catch {
    set c [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1 l 0.13 nf 1 m 1 guard 1 viasrc 0 viadrn 0 viagate 0]
    load zt_nfet
    box 0 0 0 0
    getcell $c
    box 0.55um 0.265um 0.98um 0.475um
    paint metal1
    box 0.38um 0.66um 0.64um 1.52um
    paint metal1
    label d c metal1
    port make
    box 0.55um 1.705um 0.98um 1.915um
    paint metal1
    label g c metal1
    port make
    box 0.89um 0.95um 1.50um 1.25um
    paint metal1
    label s c metal1
    port make
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "ZT_DRC_CLEAN [drc list count total]"
    gds write @OUT@/zt_nfet.gds
    extract all
    ext2spice lvs
    ext2spice -o @OUT@/zt_nfet_layout.spice
    # just inside: the same box at 0.18 um, M1.b's minimum exactly: clean
    box 1.79um 0.50um 2.29um 1.00um
    paint metal1
    gds write @OUT@/zt_nfet_drc_ok.gds
    erase metal1
    # case (a): Metal1 at 0.175 um from the guard ring's Metal1 (x = 1.61)
    box 1.785um 0.50um 2.285um 1.00um
    paint metal1
    select top cell
    drc check
    drc catchup
    puts "ZT_DRC_BAD [drc list count total]"
    gds write @OUT@/zt_nfet_drc.gds
    puts "ZT_MAGIC_DONE"
} err]} {
    puts "ZT_MAGIC_ERROR $err"
}
quit -noprompt
}]

set ms [file join $out magic make_zt_nfet.tcl]
set f [open $ms w]; puts $f $mscript; close $f
foreach g {zt_nfet.gds zt_nfet_drc.gds zt_nfet_drc_ok.gds zt_nfet_layout.spice} {
    file delete -force [file join $out $g]
}
set t0 [clock milliseconds]
set cwd [pwd]
cd [file join $out magic]
set code [catch {exec magic -dnull -noconsole -rcfile $rc $ms < /dev/null 2>@1} log]
cd $cwd
set f [open [file join $out magic magic.log] w]; puts $f $log; close $f
if {[regexp {ZT_MAGIC_ERROR ([^\n]*)} $log -> e]} { fail "Magic script failed: $e" }
if {![string match *ZT_MAGIC_DONE* $log]} {
    fail "Magic did not finish (see [file join $out magic magic.log])"
}
foreach g {zt_nfet.gds zt_nfet_drc.gds zt_nfet_drc_ok.gds zt_nfet_layout.spice} {
    if {![file isfile [file join $out $g]]} { fail "Magic wrote no $g" }
}
# Magic's own full DRC must find the clean cell clean and the bad one not.
regexp {ZT_DRC_CLEAN (\d+)} $log -> nclean
regexp {ZT_DRC_BAD (\d+)} $log -> nbad
if {![info exists nclean] || $nclean != 0} { fail "clean cell has Magic DRC errors" }
if {![info exists nbad] || $nbad == 0} { fail "case (a) has no Magic DRC error" }
set f [open [file join $out zt_nfet_layout.spice]]; set ext [read $f]; close $f
if {![regexp -line {^\.subckt zt_nfet d g s$} $ext]} {
    fail "Magic extraction lost the ports d g s"
}

foreach {name text} [list zt_nfet $schem zt_nfet_w $schem_w] {
    set f [open [file join $out $name.spice] w]; puts -nonewline $f $text; close $f
    set f [open [file join $out $name.cdl] w]; puts -nonewline $f [zt::cdl::from_spice $text]; close $f
}
puts "make_signoff_cases: wrote $out (magic [expr {([clock milliseconds] - $t0) / 1000.0}] s)"
exit 0
