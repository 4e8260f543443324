# col_bias.tcl: Magic layout of the column current-sink tile (subckt col_bias only;
# col_bias_ref in the same file is bench-only and is not laid out).
#
# Device (size read from col_bias.spice, drawn by the kit generator with its guard ring,
# the tile's substrate tie), rotated 90 degrees so W runs across the column:
#   Msink  sg13_lv_nmos  col vbn vss vss
#
# Tile 10.0 x 3.5 um (the guard ring inside the FEOL margins, so it follows L):
#   Metal2  col at x=5.0, full height (pixels above, switches below); Via1 onto the drain
#   Metal3  vbn rail across the tile at the device centre (Via2 on the generator's gate
#           Via1 pads at both gate ends); vss half-rails
#   Metal4  vdd at x=7.5, full height, not connected here: carries the pixels' vdd
#           down to the switch tiles
#   Metal1  source bar strapped to the guard ring; ring tied to the vss edge tracks
#
#   y 3.5 ┌──────────── vss ─────────────┐
#         │ ┌ring──────────────────────┐ │
#         │ │   ===== D (col) =====    │ │
#         │ │ G ----- gate ------ G    │ │ vbn rail (M3)
#         │ │   ===== S (vss) =====    │ │
#         │ └──────────────────────────┘ │
#   y 0.0 └──────────── vss ─────────────┘

namespace eval zt::lay::col_bias {
    variable rules [zt::layout::cdict {
        m3_space    0.24   ;# M3.e  Metal3 space to the 0.8 um vss rails
        rail_w      0.30   ;# Metal3 rail width (> M3.a 0.20)
        m4_w        0.30   ;# Metal4 vdd track width (> M4.a 0.20)
    }]
    variable params [zt::layout::cdict {
        width       10.0
        height      auto   ;# set by draw: min_height, or more if the device needs it
        min_height  3.0
        vdd_m4_x    7.5    ;# Metal4 vdd pass-through track (the pixels' vdd track)
        strap_in    0.4    ;# source-to-ring strap inset from the source bar ends
    }]
}

proc zt::lay::col_bias::draw {root} {
    variable rules
    variable params
    dict with rules {}
    set W [dict get $params width]
    set edge $zt::layout::edge
    set tw [dict get $edge trk_width]
    set colx [dict get $edge trk_col]
    set fm [dict get $edge feol_margin]

    set g [zt::layout::guarded_mos $root col_bias XMsink]
    set cell [dict get $g cell]
    set ring [dict get $g ringbox]
    set ringc [dict get $g ringcont]

    # Rotated 90 (x,y) -> (y,-x): drain (left contact) on top, source at the bottom,
    # gate contacts at the left and right ends.  Centred in the tile, whose height is
    # the guard ring inside the FEOL margins (at least min_height).
    set rr [zt::layout::xform $ring 90 0 0]
    set H [expr {max([dict get $params min_height], [lindex $rr 3] - [lindex $rr 1] + 2*$fm)}]
    set H [format %.1f [expr {ceil($H * 10.0 - 1e-6) / 10.0}]]
    dict set params height $H
    zt::layout::fresh_cell col_bias
    zt::layout::vss_frame col_bias $W $H
    set ox [expr {$colx - [zt::layout::cx $rr]}]
    set oy [expr {$H / 2.0 - [zt::layout::cy $rr]}]
    set rr [zt::layout::shift $rr $ox $oy]
    lassign $rr rx0 ry0 rx1 ry1
    if {$rx0 < $fm - 1e-6 || $rx1 > $W - $fm + 1e-6} {
        error "col_bias layout: device with guard ring ($rr) is wider than the column (W too large for ng=1)"
    }
    zt::layout::put $cell Msink $ox $oy 90
    set d  [zt::layout::xform [dict get $g d] 90 $ox $oy]
    set s  [zt::layout::xform [dict get $g s] 90 $ox $oy]
    set gl [zt::layout::xform [dict get $g gb] 90 $ox $oy]
    set gr [zt::layout::xform [dict get $g gt] 90 $ox $oy]
    set rc [zt::layout::xform $ringc 90 $ox $oy]
    if {[zt::layout::cy $d] < [zt::layout::cy $s]} {error "col_bias layout: drain expected on top"}

    # col: Metal2 track, Via1 onto the drain bar at x = 5.0
    zt::layout::rect m2 [expr {$colx - $tw/2}] 0 [expr {$colx + $tw/2}] $H
    zt::layout::crect via1 $colx [zt::layout::cy $d] 0.2 0.2
    zt::layout::pin col_bias col m2 [expr {$colx - $tw/2}] 0 [expr {$colx + $tw/2}] $H

    # source bar strapped down to the ring's bottom side (both vss)
    set si [dict get $params strap_in]
    zt::layout::rect m1 [expr {[lindex $s 0] + $si}] [expr {[lindex $rc 1] + 0.02}] \
        [expr {[lindex $s 2] - $si}] [lindex $s 3]

    # vbn: Via2 on the generator's gate Via1/Metal2 pads, both ends, onto the rail
    set yv [zt::layout::cy $gl]
    if {$yv - $rail_w/2 < [dict get $edge vss_m3_half] + $m3_space - 1e-6} {
        error "col_bias layout: vbn rail too close to the vss rail"
    }
    foreach gg [list $gl $gr] {
        zt::layout::crect via2 [zt::layout::cx $gg] $yv 0.2 0.2
    }
    zt::layout::rect m3 0 [expr {$yv - $rail_w/2}] $W [expr {$yv + $rail_w/2}]
    zt::layout::pin col_bias vbn m3 0 [expr {$yv - $rail_w/2}] $W [expr {$yv + $rail_w/2}]

    # ring to the vss edge tracks (left and right), at the device centre
    zt::layout::vss_tie_m1 $W $yv [expr {[lindex $rc 0] + 0.08}] [expr {[lindex $rc 2] - 0.08}] both

    # vdd pass-through on Metal4
    set x [dict get $params vdd_m4_x]
    zt::layout::rect m4 [expr {$x - $m4_w/2}] 0 [expr {$x + $m4_w/2}] $H
    return
}
