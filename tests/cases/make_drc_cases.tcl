# make_drc_cases.tcl OUTDIR
#
# Writes the DRC gate's planted cases, one small layout per part of the
# kit's deck that scripts/drc.tcl runs, drawn through KLayout's Python module
# ($PYTHON_EXE) into OUTDIR (GDS is never committed):
#
#   drc_ok.gds    top zt_drc_ok: every case below just inside its rule:
#                 clean on the full deck
#   drc_<part>.gds top zt_drc_<part>: the same layout with that part's cases
#                 just past their rules (the other parts' just inside), so
#                 the gate must fail it naming exactly that part's rules
#   drc_cases.tcl the manifest the tests read: a Tcl dict
#                   ok {gds G top T}
#                   parts {<part> {gds G top T rules {...}} ...}
#                   cases {{part P rule R what W inside I past X} ...}
#
# The parts (what the gate's command runs, read from run_drc.py and the
# decks under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc):
#   feol      the main deck's front-end tables (rule_decks/feol; --no_feol)
#   beol      the main deck's back-end tables (rule_decks/beol; --no_beol),
#             with one recommended rule (TM2.bR; --no_recommended)
#   extra     the maximal deck, rule_decks/sg13g2_maximal.drc (the "extra"
#             rules; --disable_extra_rules)
#   antenna   rule_decks/antenna.drc (only with --antenna)
#   geometry  the main deck's geometry tables (rule_decks/geometry: offgrid,
#             --no_offgrid; angle, --no_angle)
#
# Each case is drawn in a slot of its own, the slots 20 um apart (the widest
# case, TM2.bR's, is 13 um wide), so that a layout's outcome is its cases'
# own: drc_ok passes, and each drc_<part> names its part's rules and no
# other (tests/test_array_drc.tcl holds both). "inside" is the rule's limit
# or the nearest value on the 5 nm grid that keeps it, "past" one grid step
# beyond (one database unit, 1 nm, for the offgrid case).
#
# Exit 0 on success; on any error one line on stderr and exit 2.

proc fail {msg} {
    puts stderr "make_drc_cases: $msg"
    exit 2
}
if {[llength $argv] != 1 || [string match -* [lindex $argv 0]]} {
    fail "usage: tclsh make_drc_cases.tcl OUTDIR"
}
set out [file normalize [lindex $argv 0]]

# Layers (GDS layer/datatype of the kit's layers_def.drc).
array set L {
    activ {1 0} gatpoly {5 0} metal1 {8 0} metal2 {10 0} psd {14 0}
    metal3 {30 0} nwell {31 0} topmetal1 {126 0} topmetal2 {134 0}
}
# A box as a shape: layer x0 y0 x1 y1 (um, from the slot's origin).
proc box {layer x0 y0 x1 y1} { return [list $layer [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1]] }

# The cases: part, rule (the name the kit's report gives), what is drawn,
# the value just inside and just past, and the proc drawing it at a value.
set cases {
    {part feol rule Act.b what "two Activ strips 0.5 x 2 um under one pSD, Activ to Activ (min space 0.21 um)"
     inside 0.21 past 0.205 draw draw_act_space}
    {part feol rule Gat.b what "two GatPoly strips 0.2 x 2 um on field, GatPoly to GatPoly (min space 0.18 um)"
     inside 0.18 past 0.175 draw draw_gat_space}
    {part feol rule NW.b1 what "two unconnected NWell boxes 1 x 2 um, the PWell between them (min 1.80 um, different nets)"
     inside 1.80 past 1.795 draw draw_nw_space}
    {part beol rule M3.b what "two Metal3 strips 0.3 x 2 um, Metal3 to Metal3 (min space 0.21 um)"
     inside 0.21 past 0.205 draw draw_m3_space}
    {part beol rule TM1.b what "two TopMetal1 strips 1.64 x 5 um, TopMetal1 to TopMetal1 (min space 1.64 um)"
     inside 1.64 past 1.635 draw draw_tm1_space}
    {part beol rule TM2.bR what "a TopMetal2 line 6 um wide beside one 2 um wide, both 60 um long (recommended min space 5.00 um past 50 um of parallel run when one is wider than 5 um)"
     inside 5.0 past 4.995 draw draw_tm2_wide_space}
    {part extra rule Act.d what "a lone Activ square under pSD, 0.35 um wide, its height (min Activ area 0.122 um2: 0.35 x 0.35 = 0.1225, 0.35 x 0.345 = 0.12075)"
     inside 0.35 past 0.345 draw draw_act_area}
    {part extra rule M2.d what "a lone Metal2 box, 0.36 um wide, its height (min Metal2 area 0.144 um2: 0.36 x 0.40 = 0.144, 0.36 x 0.395 = 0.1422)"
     inside 0.40 past 0.395 draw draw_m2_area}
    {part antenna rule Ant.a what "an NMOS gate 0.13 x 0.3 um (0.039 um2) whose GatPoly runs on field into a pad 1 um wide, the pad's height (max field GatPoly to gate area 200: 7.710 gives 7.7984 um2, ratio 199.96; 7.715 gives 7.8034 um2, ratio 200.09)"
     inside 7.710 past 7.715 draw draw_ant_poly}
    {part geometry rule metal1_drw_Offgrid what "a Metal1 square 0.5 um, its x offset from the 5 nm grid"
     inside 0.0 past 0.001 draw draw_offgrid}
    {part geometry rule metal2_drw_Angle45 what "a Metal2 square 1 um with one corner cut, the cut's height for a 0.2 um width (0.2: a 45 degree edge; 0.205: 45.7 degrees, not 0, 45 or 90)"
     inside 0.2 past 0.205 draw draw_angle}
}

proc draw_act_space {d} {
    list [box psd -0.5 -0.5 [expr {1.5 + $d}] 2.5] [box activ 0 0 0.5 2.0] \
        [box activ [expr {0.5 + $d}] 0 [expr {1.0 + $d}] 2.0]
}
proc draw_gat_space {d} {
    list [box gatpoly 0 0 0.2 2.0] [box gatpoly [expr {0.2 + $d}] 0 [expr {0.4 + $d}] 2.0]
}
proc draw_nw_space {d} {
    list [box nwell 0 0 1.0 2.0] [box nwell [expr {1.0 + $d}] 0 [expr {2.0 + $d}] 2.0]
}
proc draw_m3_space {d} {
    list [box metal3 0 0 0.3 2.0] [box metal3 [expr {0.3 + $d}] 0 [expr {0.6 + $d}] 2.0]
}
proc draw_tm1_space {d} {
    list [box topmetal1 0 0 1.64 5.0] [box topmetal1 [expr {1.64 + $d}] 0 [expr {3.28 + $d}] 5.0]
}
proc draw_tm2_wide_space {d} {
    list [box topmetal2 0 0 6.0 60.0] [box topmetal2 [expr {6.0 + $d}] 0 [expr {8.0 + $d}] 60.0]
}
proc draw_act_area {h} {
    list [box psd -0.5 -0.5 0.85 0.85] [box activ 0 0 0.35 $h]
}
proc draw_m2_area {h} {
    list [box metal2 0 0 0.36 $h]
}
# NMOS: Activ 0.59 x 0.3 (0.23 um source and drain beside the gate), GatPoly
# 0.13 wide with a 0.18 um end cap below, 0.5 um up to a pad 1 um wide of
# height h; a substrate tie (pSD Activ 0.5 um square) 2 um to the right.
proc draw_ant_poly {h} {
    list [box activ 0 0 0.59 0.3] [box gatpoly 0.23 -0.18 0.36 0.8] \
        [box gatpoly -0.205 0.8 0.795 [expr {0.8 + $h}]] \
        [box psd 2.0 -0.5 3.5 1.0] [box activ 2.5 0 3.0 0.5]
}
proc draw_offgrid {dx} {
    list [box metal1 $dx 0 [expr {0.5 + $dx}] 0.5]
}
proc draw_angle {dy} {
    list [list metal2 [list 0 0 1.0 0 1.0 [expr {1.0 - $dy}] 0.8 1.0 0 1.0]]
}

set parts {feol beol extra antenna geometry}
foreach c $cases {
    if {[dict get $c part] ni $parts} { fail "case [dict get $c rule]: unknown part [dict get $c part]" }
}
if {[catch {file mkdir $out} err]} { fail "cannot make $out: $err" }

# The shapes file the Python writer reads: "cell NAME" starts a layout,
# then "LAYER DATATYPE x y x y ..." one polygon a line (um).
set lines {}
set manifest [dict create]
foreach layout [concat ok $parts] {
    set top zt_drc_$layout
    set gds [file join $out drc_$layout.gds]
    lappend lines "cell $top $gds"
    set i 0
    set rules {}
    foreach c $cases {
        set past [expr {[dict get $c part] eq $layout}]
        if {$past} { lappend rules [dict get $c rule] }
        set v [dict get $c [expr {$past ? "past" : "inside"}]]
        set x0 [expr {20.0 * $i}]
        foreach s [[dict get $c draw] $v] {
            lassign $s layer pts
            set xy {}
            foreach {x y} $pts { lappend xy [format %.4f [expr {$x + $x0}]] [format %.4f $y] }
            lappend lines "$L($layer) $xy"
        }
        incr i
    }
    if {$layout eq "ok"} {
        dict set manifest ok [dict create gds $gds top $top]
    } else {
        dict set manifest parts $layout [dict create gds $gds top $top rules $rules]
    }
}
dict set manifest cases [lmap c $cases { dict remove $c draw }]

set shapes [file join $out drc_cases.shapes]
set f [open $shapes w]; puts $f [join $lines \n]; close $f

set code {
import sys, klayout.db as db
layouts = []
for line in open(sys.argv[1]):
    w = line.split()
    if not w:
        continue
    if w[0] == "cell":
        ly = db.Layout()
        ly.dbu = 0.001
        layouts.append((ly, ly.create_cell(w[1]), w[2]))
        continue
    ly, cell, _ = layouts[-1]
    li = ly.layer(int(w[0]), int(w[1]))
    xy = [float(v) for v in w[2:]]
    pts = [db.Point(round(xy[k] * 1000), round(xy[k + 1] * 1000)) for k in range(0, len(xy), 2)]
    cell.shapes(li).insert(db.Polygon(pts))
for ly, cell, path in layouts:
    ly.write(path)
    print("WROTE", path)
}
set py python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} { set py $env(PYTHON_EXE) }
if {[auto_execok $py] eq ""} { fail "missing tool: python ($py) not found" }
if {[catch {exec $py -c $code $shapes 2>@1} res]} {
    fail "KLayout's Python did not write the layouts: [lindex [split $res \n] end]"
}
foreach layout [concat ok $parts] {
    set g [file join $out drc_$layout.gds]
    if {![file isfile $g] || [file size $g] == 0} { fail "no $g written" }
}
set f [open [file join $out drc_cases.tcl] w]; puts $f $manifest; close $f
puts "make_drc_cases: wrote $out ([llength $cases] cases, [llength $parts] parts)"
exit 0
