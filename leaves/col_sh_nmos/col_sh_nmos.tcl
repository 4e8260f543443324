# col_sh_nmos.tcl: Magic layout of the NMOS sampling-switch tile (subckt col_sh_nmos).
#
# Device (size read from col_sh_nmos.spice, drawn by the kit generator with its guard
# ring, which is the tile's substrate tie to vss):
#   Msw  sg13_lv_nmos  in g out vss
#
# Tile 10.0 x 4.0 um (taller only if the netlist grows the device), drawn unflipped;
# the compiler mirrors the lower switch of a column about x = 5.0 so the same tile
# drives its output on the other track:
#   Metal2  in  x=5.0 full height (the column line passes through to the next tile)
#           out x=2.5 from the device down to the bottom edge
#           pass x=7.5 full height, not connected here (carries the other switch's
#                output past this tile)
#   Metal3  g rail across the tile at the gate-contact height; vss half-rails
#   Metal1  device, guard ring, ring-to-edge vss ties
#
#   y 4.0 ┌──────── vss ────────┐
#         │  │   [ring: Msw ]│  │ g rail (M3)
#         │ out──D   S────in  pass
#         │  │   [         ]│  │
#   y 0.0 └──────── vss ────────┘
#        x=0 2.5     5.0   7.5  10

namespace eval zt::lay::col_sh_nmos {
    variable rules [zt::layout::cdict {
        m2_space    0.21   ;# M2.b  Metal2 space (between the D and S Via1 pads)
        m3_space    0.24   ;# M3.e  Metal3 space to the 0.8 um vss rails
        rail_w      0.30   ;# Metal3 rail width (> M3.a 0.20)
        pad_h       0.50   ;# Metal2 pad height on the D/S vias (M2.d area 0.144)
    }]
    variable params [zt::layout::cdict {
        width       10.0
        height      auto   ;# set by draw: min_height, or more if the device needs it
        min_height  4.0
        dev_x       3.75   ;# device centre: halfway between the out and in tracks
    }]
}

proc zt::lay::col_sh_nmos::draw {root} {
    variable rules
    variable params
    dict with rules {}
    set W [dict get $params width]
    set edge $zt::layout::edge
    set tw [dict get $edge trk_width]
    set xo_trk [dict get $edge trk_out]
    set xi_trk [dict get $edge trk_col]
    set xp_trk [dict get $edge trk_pass]
    set fm [dict get $edge feol_margin]

    set g [zt::layout::guarded_mos $root col_sh_nmos XMsw]
    set cell [dict get $g cell]
    set ring [dict get $g ringbox]
    set ringc [dict get $g ringcont]

    # Height: the guard ring inside the FEOL margins, and the g rail (at the top gate
    # contact) clear of the top vss rail; device centred on the tile height.
    set gdy [expr {[zt::layout::cy [dict get $g gt]] - [zt::layout::cy $ring]}]
    set H [expr {max([dict get $params min_height], \
                     [lindex $ring 3] - [lindex $ring 1] + 2*$fm, \
                     2*($gdy + $rail_w/2 + [dict get $edge vss_m3_half] + $m3_space))}]
    set H [format %.1f [expr {ceil($H * 10.0 - 1e-6) / 10.0}]]
    dict set params height $H
    zt::layout::fresh_cell col_sh_nmos
    zt::layout::vss_frame col_sh_nmos $W $H

    set ox [dict get $params dev_x]
    set oy [expr {$H / 2.0 - [zt::layout::cy $ring]}]
    zt::layout::put $cell Msw $ox $oy
    set d  [zt::layout::shift [dict get $g d] $ox $oy]
    set s  [zt::layout::shift [dict get $g s] $ox $oy]
    set gt [zt::layout::shift [dict get $g gt] $ox $oy]
    set rg [zt::layout::shift $ringc $ox $oy]

    # D/S contacts up to Metal2, then out to the tracks.
    set yc [zt::layout::cy $d]
    set xl [zt::layout::cx $d]
    set xr [zt::layout::cx $s]
    if {($xr - 0.15) - ($xl + 0.15) < $m2_space - 1e-6} {
        error "col_sh_nmos layout: D/S Via1 pads too close (L too short for this wiring)"
    }
    foreach x [list $xl $xr] {
        zt::layout::crect via1 $x $yc 0.2 0.2
        zt::layout::crect m2 $x $yc 0.3 $pad_h
    }
    # out: left contact -> Metal2 stub -> out track down to the bottom edge
    zt::layout::rect m2 [expr {$xo_trk - $tw/2}] [expr {$yc - 0.15}] [expr {$xl + 0.15}] [expr {$yc + 0.15}]
    zt::layout::rect m2 [expr {$xo_trk - $tw/2}] 0 [expr {$xo_trk + $tw/2}] [expr {$yc + 0.15}]
    zt::layout::pin col_sh_nmos out m2 [expr {$xo_trk - $tw/2}] 0 [expr {$xo_trk + $tw/2}] [expr {$yc + 0.15}]
    # in: right contact -> Metal2 stub -> in track (full height)
    zt::layout::rect m2 [expr {$xr - 0.15}] [expr {$yc - 0.15}] [expr {$xi_trk + $tw/2}] [expr {$yc + 0.15}]
    zt::layout::rect m2 [expr {$xi_trk - $tw/2}] 0 [expr {$xi_trk + $tw/2}] $H
    zt::layout::pin col_sh_nmos in m2 [expr {$xi_trk - $tw/2}] 0 [expr {$xi_trk + $tw/2}] $H
    # pass-through track
    zt::layout::rect m2 [expr {$xp_trk - $tw/2}] 0 [expr {$xp_trk + $tw/2}] $H

    # g: the generator's gate Via1 (it fits the via between the contacts and the ring,
    # which a separate Metal1 pad would not) -> Via2 -> g rail
    set yg [zt::layout::cy $gt]
    zt::layout::crect m2 [zt::layout::cx $gt] $yg 0.5 0.3
    # the bottom gate contact's Via1 pad alone is below the Metal2 minimum area (M2.d)
    set gb [zt::layout::shift [dict get $g gb] $ox $oy]
    zt::layout::crect m2 [zt::layout::cx $gb] [zt::layout::cy $gb] 0.5 0.3
    zt::layout::crect via2 [zt::layout::cx $gt] $yg 0.2 0.2
    zt::layout::rect m3 0 [expr {$yg - $rail_w/2}] $W [expr {$yg + $rail_w/2}]
    zt::layout::pin col_sh_nmos g m3 0 [expr {$yg - $rail_w/2}] $W [expr {$yg + $rail_w/2}]

    # Guard ring (bulk) to the vss edge tracks on Metal1, both sides, at the device centre.
    zt::layout::vss_tie_m1 $W $yc [expr {[lindex $rg 0] + 0.08}] [expr {[lindex $rg 2] - 0.08}] both
    return
}
