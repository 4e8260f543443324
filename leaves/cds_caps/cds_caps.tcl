# cds_caps.tcl: Magic layout of the CDS hold-capacitor tile (subckt cds_caps).
#
# Devices (count and sizes read from cds_caps.spice, one kit cap_cmim cell per size):
#   XCr*  cap_cmim  vr vss     reset-level hold cap (plates in parallel)
#   XCs*  cap_cmim  vs vss     signal-level hold cap
# The plates are stacked in one column, grouped by top-plate net in netlist order
# (vr group on top, where vr and vs enter).  Bottom plates (Metal5, MINUS) are vss;
# top plates (TopMetal1 over Vmim, PLUS) of a group are strapped together.
#
# Tile 10.0 um wide; its height follows the plates, count and size (draw sets params height:
# 601.5 um for 2 x 8 plates of 7 x 36 um, i.e. 37.24 um per plate plus the gap/stacks):
#   Metal2    vr enters at x=2.5 on the top edge and drops at once to a stack up to
#             TopMetal1 above the vr group; vs enters at x=7.5 and runs down under the
#             vr group (shielded by its vss Metal5 plates) to a stack in the gap
#             between the groups
#   Metal3/4  vss: bottom band (Via3/Via4 rows up to Metal5); stack pads only otherwise
#   Metal5    bottom plates (vss), merged in each group, bridged across the group gap,
#             and a full-width band at the bottom (vss across columns)
#   TopMetal1 top plates; straps between plates of a group; vr/vs stack pads
#   Metal1    substrate tap strip at the bottom, tied to the vss edge tracks
# Magic's drc(full) flags MIM.e where a TopMetal1 strap leaves a plate; KLayout's deck
# (the sign-off) does not, since the strap is the plate's own net crossing its edge.
#
#   y  H    ┌── vss ──┐   vr(2.5)  vs(7.5) enter on Metal2
#           │ vr stack│
#           │ [Cr0]   │  vs on Metal2 under the vr plates
#           │  ...    │
#           │ [Cr7]   │
#           │ gap: vs stack, Metal5 bridge
#           │ [Cs0]   │
#           │  ...    │
#           │ [Cs7]   │
#   y 0     └ tap, vss band ┘

namespace eval zt::lay::cds_caps {
    variable rules [zt::layout::cdict {
        mim_tm1     0.60   ;# MIM.e   TopMetal1 space to MIM (other group's plate)
        tm1_space   1.64   ;# TM1.b   TopMetal1 space
        tm1_w       1.64   ;# TM1.a   TopMetal1 width (straps between plates)
        m5_space    0.30   ;# M5.e    Metal5 space (0.24 for wide lines), kept at 0.30
        m3_space    0.24   ;# M3.e    Metal3 space to the 0.8 um vss rail
        tap_w       0.30   ;# p-tap Activ height: Cont 0.16 (Cnt.a) + 2 x 0.07 (Cnt.c)
        cont        0.16   ;# Cnt.a
        cont_enc    0.07   ;# Cnt.c
        via_pitch   1.00   ;# Via3/Via4 row pitch in the bottom band (> V3.b/V4.b 0.22)
    }]
    variable params [zt::layout::cdict {
        width       10.0
        height      auto   ;# set by draw: the plate stack plus the vr stack, to 0.1 um
        top_clear   0.1    ;# extra height above the vr stack's TopMetal1 pad
        band_top    1.6    ;# top of the bottom vss band (Metal5 band joins the lowest plate)
        m3_band     1.3    ;# Metal3 band height at the bottom (vss)
        m4_band_y0  0.6    ;# Metal4 band (vss) from here to m3_band
        via_row_y   0.95   ;# Via3/Via4 row
        tap_y       0.6    ;# p-tap strip centre
        gap_bridge  6.7    ;# Metal5 vss bridge across the group gap spans x 0.9..this
    }]
}

# Key of a cap device's size in the generated-cell table.
proc zt::lay::cds_caps::plate_key {dev} {
    set p [dict get $dev params]
    return [zt::layout::snap [zt::leafspice::um [dict get $p w]]],[zt::layout::snap [zt::leafspice::um [dict get $p l]]]
}

# TopMetal1 strap from the top edge of a group's top-plate area `plate` up through the
# 1.64 um pad of a stack at (x, y).  Where the pad hangs over the plate's edge the
# strap reaches TM1.a in from that edge: otherwise the pad's far edge and the plate's
# edge meet at a corner less than TM1.a apart (a width error).
proc zt::lay::cds_caps::strap_up {plate x y w} {
    lassign $plate px0 py0 px1 py1
    set x0 [expr {$x - $w/2.0}]
    set x1 [expr {$x + $w/2.0}]
    # widened (not moved) so it also covers the pad: a small step outside the MIM
    # would be a TopMetal1 edge within MIM.e of the plate
    if {$x0 < $px0} {set x1 [expr {max($x1, $px0 + $w)}]}
    if {$x1 > $px1} {set x0 [expr {min($x0, $px1 - $w)}]}
    zt::layout::rect m6 $x0 $py1 $x1 [expr {$y + $w/2.0}]
}

proc zt::lay::cds_caps::draw {root} {
    variable rules
    variable params
    dict with rules {}
    set W [dict get $params width]
    set H 0.0 ;# known once the plates are stacked
    set edge $zt::layout::edge
    set tw [dict get $edge trk_width]
    set xr_trk [dict get $edge trk_out]
    set xs_trk [dict get $edge trk_pass]
    set fm [dict get $edge feol_margin]
    set t3 [dict get $edge vss_m3_half]
    set xc [expr {$W / 2.0}]

    # --- devices, grouped by top-plate net in netlist order
    set d [zt::leafspice::parse [zt::leafspice::leaf_path $root cds_caps]]
    set ports [dict get $d cds_caps ports]
    set groups [dict create]
    foreach dev [dict get $d cds_caps devices] {
        if {[dict get $dev model] ne "cap_cmim"} {error "cds_caps layout: unexpected device [dict get $dev name]"}
        lassign [dict get $dev nets] plus minus
        if {$minus ne "vss"} {error "cds_caps layout: [dict get $dev name] bottom plate must be vss"}
        dict lappend groups $plus $dev
    }
    if {[dict keys $groups] ne {vr vs}} {
        error "cds_caps layout: expects a vr group then a vs group, got [dict keys $groups]"
    }
    # one generated cell per distinct size; measure its plates
    set geo [dict create]
    foreach dev [dict get $d cds_caps devices] {
        set p [dict get $dev params]
        lassign [split [plate_key $dev] ,] w l
        if {[dict exists $geo $w,$l]} continue
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
        set m5 [zt::layout::find $cell m5 {-100 -100 100 100}]
        set mim [zt::layout::find $cell mimcap {-100 -100 100 100}]
        set top [zt::layout::find $cell mimcc {-100 -100 100 100}]
        if {[lindex $m5 2] - [lindex $m5 0] > $W - 2*[dict get $edge vss_m2_half] - 0.5} {
            error "cds_caps layout: cap w=$w too wide for the column"
        }
        dict set geo $w,$l [dict create cell $cell m5 $m5 mim $mim top $top]
    }

    zt::layout::fresh_cell cds_caps

    # --- bottom band: p-tap strip, Metal3/Metal4/Metal5 vss bands with via rows
    set ty [dict get $params tap_y]
    zt::layout::rect psd $fm [expr {$ty - $tap_w/2}] [expr {$W - $fm}] [expr {$ty + $tap_w/2}]
    zt::layout::rect psc [expr {$fm + $cont_enc}] [expr {$ty - $cont/2}] \
        [expr {$W - $fm - $cont_enc}] [expr {$ty + $cont/2}]
    zt::layout::rect m1 [expr {$fm + $cont_enc - 0.05}] [expr {$ty - 0.13}] \
        [expr {$W - $fm - $cont_enc + 0.05}] [expr {$ty + 0.13}]
    zt::layout::vss_tie_m1 $W $ty [expr {$fm + 0.1}] [expr {$W - $fm - 0.1}] both 0.13
    set bt [dict get $params band_top]
    set b3 [dict get $params m3_band]
    set b4 [dict get $params m4_band_y0]
    set vy [dict get $params via_row_y]
    zt::layout::rect m3 0 0 $W $b3
    zt::layout::rect m4 $b4 $b4 [expr {$W - $b4}] $b3
    zt::layout::rect m5 0 $b4 $W $bt
    for {set x [expr {$b4 + 0.35}]} {$x < $W - $b4 - 0.3} {set x [expr {$x + $via_pitch}]} {
        zt::layout::crect via3 $x $vy 0.2 0.2
        zt::layout::crect via4 $x $vy 0.2 0.2
    }

    # --- plates, bottom up: vs group, gap, vr group.  Within a group the plates'
    # TopMetal1 areas are kept TM1.b apart and joined by a 1.64 um strap (as the kit's
    # arrayed cap_cmim does); any gap this opens between the Metal5 plates is filled.
    set y $bt
    set gi 0
    set plates [dict create]
    foreach net [lreverse [dict keys $groups]] {
        if {$gi == 1} {
            # Group gap holding the vs stack: its Metal5 island is M5-spaced above the
            # vs plates; its TopMetal1 pad keeps TM1.b to the vr plates' TopMetal1.
            set y_b $y
            set gfirst [dict get $geo [plate_key [lindex [dict get $groups $net] end]]]
            set inset [expr {[lindex [dict get $gfirst top] 1] - [lindex [dict get $gfirst m5] 1]}]
            set isl_y [expr {$y_b + $m5_space + 0.41}]
            set y [zt::layout::snap [expr {max($isl_y + 0.82 + $tm1_space - $inset, $isl_y + 0.41 + $m5_space)}]]
            if {$y + ([lindex [dict get $gfirst mim] 1] - [lindex [dict get $gfirst m5] 1]) - ($isl_y + $tm1_w/2) < $mim_tm1 - 1e-6} {
                error "cds_caps layout: vs pad within MIM.e of the vr plates"
            }
            set vs_isl [list $xs_trk $isl_y]
            # Metal5 vss bridge across the gap, left of the island
            zt::layout::rect m5 [expr {$xc - 4.1}] $y_b [dict get $params gap_bridge] $y
        }
        set prev_top {}
        foreach dev [lreverse [dict get $groups $net]] {
            set gg [dict get $geo [plate_key $dev]]
            set m5 [dict get $gg m5]
            set tp [dict get $gg top]
            if {$prev_top ne {}} {
                set ymin [expr {[lindex $prev_top 3] + $tm1_space - ([lindex $tp 1] - [lindex $m5 1])}]
                set ynew [zt::layout::snap [expr {max($y, $ymin)}]]
                if {$ynew > $y} {
                    zt::layout::rect m5 [expr {$xc + [lindex $m5 0]}] [expr {$y - 0.01}] \
                        [expr {$xc + [lindex $m5 2]}] [expr {$ynew + 0.01}]
                }
                set y $ynew
            }
            set oy [expr {$y - [lindex $m5 1]}]
            zt::layout::put [dict get $gg cell] [string range [dict get $dev name] 1 end] $xc $oy
            set top [zt::layout::shift $tp $xc $oy]
            if {$prev_top ne {}} {
                zt::layout::rect m6 [expr {$xc - $tm1_w/2}] [lindex $prev_top 3] \
                    [expr {$xc + $tm1_w/2}] [lindex $top 1]
            }
            set prev_top $top
            set y [expr {$oy + [lindex $m5 3]}]
        }
        dict set plates $net top $prev_top
        incr gi
    }
    set y_p1 $y

    # --- tile height: the vr stack above the plates, its Metal3 pad clear of the
    # top vss rail (M3.e) and its TopMetal1 pad inside the tile
    set vr_y [expr {$y_p1 + $m5_space + 0.41}]
    set H [expr {max($vr_y + 0.82, $vr_y + 0.25 + $t3 + $m3_space) + [dict get $params top_clear]}]
    set H [format %.1f [expr {ceil($H * 10.0 - 1e-6) / 10.0}]]
    dict set params height $H
    zt::layout::vss_frame cds_caps $W $H

    # --- vr: Metal2 from the top edge to a stack above the vr group
    zt::layout::via_stack $xr_trk $vr_y 2 6 v
    strap_up [dict get $plates vr top] $xr_trk $vr_y $tm1_w
    zt::layout::rect m2 [expr {$xr_trk - $tw/2}] [expr {$vr_y - 0.15}] [expr {$xr_trk + $tw/2}] $H
    zt::layout::pin cds_caps vr m2 [expr {$xr_trk - $tw/2}] [expr {$vr_y - 0.15}] [expr {$xr_trk + $tw/2}] $H

    # --- vs: Metal2 from the top edge down to the stack in the group gap
    lassign $vs_isl xs ys
    zt::layout::via_stack $xs $ys 2 6 v
    strap_up [dict get $plates vs top] $xs $ys $tm1_w
    zt::layout::rect m2 [expr {$xs - $tw/2}] [expr {$ys - 0.15}] [expr {$xs + $tw/2}] $H
    zt::layout::pin cds_caps vs m2 [expr {$xs - $tw/2}] [expr {$ys - 0.15}] [expr {$xs + $tw/2}] $H
    return
}
