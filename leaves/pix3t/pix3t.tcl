# pix3t.tcl: Magic layout of the 3T pixel tile (subckt pix3t in pix3t.spice).
#
# Devices (sizes read from pix3t.spice, drawn by the kit generators):
#   Mrst  sg13_lv_pmos  pd rst_n vrst vdd   reset (gate contact below), in the NWell
#   Msel  sg13_lv_pmos  mid sel_n vdd vdd   row select in the follower's drain, same NWell
#   Msf   sg13_lv_nmos  mid pd col vss      source follower; with ng=2 two fingers around one
#                                           shared source column on the col track (ng=1:
#                                           its left column on the track)
#   Dpd   dantenna      vss pd              photodiode; its p+ ring is the pixel's substrate tie
#   Cpd   cap_cmim      pd vss              pd hold cap over the transistors: top plate
#                                           (TopMetal1, PLUS) pd, bottom plate (Metal5,
#                                           MINUS) vss, as in cds_caps; left of it, clear
#                                           of the diode junction, its pd stack
# The NWell (both PMOS, bulk vdd) has an n-tap row at its bottom, on the vdd rail.
#
# Tile (10.0 x 6.1 um; the cap fits the height the transistors and rails set), Metal use:
#   Metal1  device wiring; pd runs on M1 along the Msf gate contacts (top), mid joins
#           the two outer Msf columns below the device (ng=2) and runs to the Msel drain
#   Metal2  col at x=5.0 (full height, Via1s down the shared source column), vss edge
#           half-tracks, the pd riser from the diode with a jog at y=4.3 to the cap's
#           pd stack, via-stack pads
#   Metal3  rails across the tile: vdd, sel_n, rst_n, vrst; vss half-rails top/bottom;
#           the pd stack's pad between rst_n and vrst
#   Metal4  vrst (x=2.5) and vdd (x=7.5) vertical, full height, so every pixel row's
#           supplies join by abutment (vdd also runs on down to the S/H switches); the
#           pd strip from the stack up to the cap's TopVia1; vss via pads on the bottom
#           half-rail
#   Metal5  Cpd's bottom plate (vss), with a tab down over Via3/Via4 pairs to the bottom
#           vss half-rail (the MIM kept Magic's MIM.i 0.81 from those Via4s); the pd
#           island under TopVia1
#   TopMetal1 Cpd's top plate, strapped left (1.64 wide, MIM.e from the MIM corners)
#           to the pd TopVia1 pad
#
#   y (um)  6.1 ┌──────────────── vss M3 half-rail ──────────────┐
#               │ ── pd (M1) ──┬─gates─┬── [Mrst] ─ vrst rail 5.05│
#               │  riser─jog─stack     │           rst_n rail 3.6│
#               │  ┌─────┐  pad=strap=[Cpd over Msf, Msel, Mrst]  │
#               │  │ Dpd │     │ (2 fingers)  mid─[Msel]  NWell │
#               │  └─────┘     └─mid──┘     n-tap, vdd rail 0.96│
#           0.0 └──────── vss M3 half-rail (Cpd's vss vias) ─────┘
#              x=0             5.0                          10.0
#   Cpd: Metal5 4.53..9.73 x 0.56..5.76 (tab down to 0.1), MIM 5.13..9.13 x 1.16..5.16;
#   pd pad (TopMetal1) from x=3.0, right of the junction (0.95..2.95)

namespace eval zt::lay::pix3t {
    # Design rules this script spaces things by (IHP SG13G2 layout rules; the kit's
    # generators own the rules inside each device).
    variable rules [zt::layout::cdict {
        nw_nact     0.31   ;# NW.d    NWell space to external N+Activ (the Msf diffusion)
        nw_enc_tap  0.31   ;# NW.e    NWell enclosure of the n-tap (0.24), kept at NW.c 0.31
        psd_ntap    0.03   ;# pSD.d1  pSD (of Msel) space to the n-tap's N+Activ in NWell
        tap_w       0.30   ;# n-tap Activ height: Cont 0.16 (Cnt.a) + 2 x 0.07 (Cnt.c)
        cont        0.16   ;# Cnt.a   contact size
        cont_enc    0.07   ;# Cnt.c   Activ enclosure of Cont
        m1_w        0.16   ;# M1.a    Metal1 width (pd line)
        m1_space    0.18   ;# M1.b    Metal1 space (mid bar below the Msf source column)
        m3_space    0.21   ;# M3.b    Metal3 space between rails
        m3_wide     0.24   ;# M3.e    Metal3 space to the 0.8 um vss rails
        rail_w      0.30   ;# Metal3 rail width (> M3.a 0.20)
        m4_w        0.30   ;# Metal4 supply track width (> M4.a 0.20)
        v1_pitch    0.45   ;# Via1 pitch down the col column (>= V1.b 0.22 + cut 0.19)
        m2_space    0.21   ;# M2.b    Metal2 space (pd stack to the col track)
        m4_space    0.21   ;# M4.b    Metal4 space (pd strip to the vrst track)
        m5_space    0.30   ;# M5.b/M5.e Metal5 space 0.21 (0.24 wide), kept at 0.30 as in
                           ;#         cds_caps: pd island to the vss plate, plate to the next pixel's
        m5_enc_v4   0.05   ;# M5.c1   Metal5 endcap enclosure of Via4 (plate tab over the vss vias)
        mim_v4      0.81   ;# MIM.i   Via4 space to MIM (Magic's deck only; kept so Magic's
                           ;#         second opinion flags nothing but its known MIM.e)
        tm1_w       1.64   ;# TM1.a   TopMetal1 width (pd pad and strap into the top plate)
        tm1_space   1.64   ;# TM1.b   TopMetal1 space (top plate to the next pixel's)
        mim_tm1     0.60   ;# MIM.e   TopMetal1 space to MIM: the strap keeps this from the MIM corners
        tv1_pad     0.82   ;# Metal5 island under TopVia1 (as zt::layout::via_stack draws it)
    }]
    # Placement, in um from the tile's lower-left corner.
    variable params [zt::layout::cdict {
        width       10.0
        height      6.1
        pd_y        5.05   ;# pd line = Msf gate-contact centre = Mrst contacts = vrst rail
        mid_bar_w   0.20   ;# M1 bar joining the outer (mid) Msf columns below the device
        mid_y       1.80   ;# mid line to the Msel drain = Msel contact centre
        nw_extra    0.04   ;# extra gap Msf diffusion-NWell beyond NW.d
        tap_y       0.96   ;# n-tap row centre = vdd rail centre
        sel_rail    2.85   ;# sel_n rail (M3) centre, above the Msel gate contact
        rstn_rail   3.60   ;# rst_n rail centre, below the Mrst gate contact
        vrst_via_x  8.9    ;# M1->M3 stack for vrst (right of Mrst)
        tap_via_x   9.0    ;# M1->M3 stack from the n-tap to the vdd rail
        diode_dx    0.04   ;# diode ring clearance beyond the FEOL margin, left edge
        diode_dy    0.04   ;# diode ring clearance beyond the FEOL margin, bottom edge
        pd_riser_dy 0.6    ;# Via1 on the diode contact, above its centre
        vrst_m4_x   2.5    ;# Metal4 vrst track
        vdd_m4_x    7.5    ;# Metal4 vdd track
        cap_dx      0.05   ;# pd pad (TopMetal1) clearance right of the diode junction: the
                           ;# cap, its pad and strap stay off the photodiode
        pd_stack_y  4.30   ;# pd Metal2->Metal4 stack: its Metal3 pad between rst_n and vrst
        cap_via_in  0.50   ;# vss Via3/Via4 pairs this far in from the plate's sides
    }]
}

proc zt::lay::pix3t::draw {root} {
    variable rules
    variable params
    set W  [dict get $params width]
    set H  [dict get $params height]
    set edge $zt::layout::edge
    set colx [dict get $edge trk_col]
    set tw   [dict get $edge trk_width]
    set fm   [dict get $edge feol_margin]
    dict with rules {}
    set ypd  [dict get $params pd_y]
    set ymid [dict get $params mid_y]
    set ytap [dict get $params tap_y]

    # --- devices, sized from the netlist
    set devs [zt::layout::spice_devices $root pix3t pix3t]
    set rst [zt::layout::need_dev $devs XMrst pix3t]
    set sel [zt::layout::need_dev $devs XMsel pix3t]
    set sf  [zt::layout::need_dev $devs XMsf pix3t ""]
    set sfa [zt::layout::mos_args $sf]
    if {[dict get $sfa nf] ni {1 2} || [dict get $sfa m] != 1} {
        error "pix3t layout: XMsf must have ng=1 or 2 and m=1 (got ng=[dict get $sfa nf] m=[dict get $sfa m])"
    }
    set dpd [zt::layout::need_dev $devs XDpd pix3t ""]
    foreach {d want} [list $rst sg13_lv_pmos $sel sg13_lv_pmos $sf sg13_lv_nmos] {
        if {[dict get $d model] ne $want} {
            error "pix3t layout: [dict get $d name] must be $want (got [dict get $d model])"
        }
    }
    set common {guard 0 viasrc 0 viadrn 0 viagate 0}
    set gsf  [zt::layout::mos sg13_lv_nmos {*}$sfa {*}$common topc 1 botc 0]
    set gsel [zt::layout::mos sg13_lv_pmos {*}[zt::layout::mos_args $sel] {*}$common topc 1 botc 0]
    set grst [zt::layout::mos sg13_lv_pmos {*}[zt::layout::mos_args $rst] {*}$common topc 0 botc 1]
    set dp [dict get $dpd params]
    set dcell [magic::gencell_makecell sg13g2::dantenna \
                   w [zt::layout::snap [zt::leafspice::um [dict get $dp w]]] \
                   l [zt::layout::snap [zt::leafspice::um [dict get $dp l]]]]
    set dring [zt::layout::find $dcell psd {-50 -50 50 50}]
    set dcont [zt::layout::find $dcell ndic {-50 -50 50 50}]
    set djunc [zt::layout::find $dcell ndiode {-50 -50 50 50}]
    # Cpd: kit cap_cmim, top plate (PLUS, TopMetal1) pd, bottom plate (MINUS, Metal5) vss
    set cpd [zt::layout::need_dev $devs XCpd pix3t ""]
    if {[dict get $cpd model] ne "cap_cmim" || [dict get $cpd nets] ne {pd vss}} {
        error "pix3t layout: XCpd must be cap_cmim from pd (top plate) to vss (got [dict get $cpd nets] [dict get $cpd model])"
    }
    set cp [dict get $cpd params]
    set ccell [magic::gencell_makecell sg13g2::cap_cmim \
                   w [zt::layout::snap [zt::leafspice::um [dict get $cp w]]] \
                   l [zt::layout::snap [zt::leafspice::um [dict get $cp l]]]]
    set cm5  [zt::layout::find $ccell m5 {-100 -100 100 100}]
    set cmim [zt::layout::find $ccell mimcap {-100 -100 100 100}]
    set ctop [zt::layout::find $ccell mimcc {-100 -100 100 100}]
    set nwrst [zt::layout::find [dict get $grst cell] nwell {-50 -50 50 50}]
    set nwsel [zt::layout::find [dict get $gsel cell] nwell {-50 -50 50 50}]
    set actsf [zt::layout::find [dict get $gsf cell] ndiff {-50 -50 50 50}]
    set actsel [zt::layout::find [dict get $gsel cell] pdiff {-50 -50 50 50}]
    set polsel [zt::layout::find [dict get $gsel cell] poly {-50 -50 50 50}]
    set polrst [zt::layout::find [dict get $grst cell] poly {-50 -50 50 50}]

    zt::layout::fresh_cell pix3t
    zt::layout::vss_frame pix3t $W $H

    # --- Msf: the source column (the shared middle one with two fingers) on the col
    # track, the drain (mid) column(s) beside it; gate contacts at pd_y
    set cols [dict get $gsf cols]
    set two [expr {[llength $cols] == 3}]
    if {$two} {lassign $cols c0 c1 c2} else {lassign $cols c1 c2}
    set ox_sf [expr {$colx - [zt::layout::cx $c1]}]
    set oy_sf [expr {$ypd - [zt::layout::cy [lindex [dict get $gsf gts] 0]]}]
    if {$oy_sf + [lindex [dict get $gsf bbox] 1] < $fm - 1e-6} {
        error "pix3t layout: Msf (W per finger too large) crosses the bottom margin"
    }
    zt::layout::put [dict get $gsf cell] Msf $ox_sf $oy_sf
    set cols [lmap c $cols {zt::layout::shift $c $ox_sf $oy_sf}]
    set c1 [zt::layout::shift $c1 $ox_sf $oy_sf]
    set c2 [zt::layout::shift $c2 $ox_sf $oy_sf]
    set sf_x1 [expr {$ox_sf + [lindex $actsf 2]}]

    # col: Metal2 track (full height), Via1s down the shared source column
    zt::layout::rect m2 [expr {$colx - $tw/2}] 0 [expr {$colx + $tw/2}] $H
    for {set y [expr {[lindex $c1 1] + 0.15}]} {$y <= [lindex $c1 3] - 0.15 + 1e-6} {set y [expr {$y + $v1_pitch}]} {
        zt::layout::crect via1 $colx $y 0.2 0.2
    }
    zt::layout::pin pix3t col m2 [expr {$colx - $tw/2}] 0 [expr {$colx + $tw/2}] $H

    # mid (two fingers): the outer columns joined by a Metal1 bar below the source column
    if {$two} {
        set c0 [lindex $cols 0]
        set yb1 [expr {[lindex $c1 1] - $m1_space}]
        set yb0 [expr {$yb1 - [dict get $params mid_bar_w]}]
        zt::layout::rect m1 [expr {[lindex $c0 0] - 0.05}] $yb0 [expr {[lindex $c2 2] + 0.05}] $yb1
        foreach c [list $c0 $c2] {
            zt::layout::rect m1 [expr {[lindex $c 0] - 0.05}] $yb0 [expr {[lindex $c 2] + 0.05}] [lindex $c 3]
        }
    }

    # --- NWell right of Msf: Msel (lower, at mid_y) and Mrst (upper, at pd_y)
    set x_nw0 [expr {$sf_x1 + $nw_nact + [dict get $params nw_extra]}]
    set x_nw1 [expr {$W - $fm}]
    set ox_s [expr {$x_nw0 - [lindex $nwsel 0]}]
    set oy_s [expr {$ymid - [zt::layout::cy [dict get $gsel d]]}]
    zt::layout::put [dict get $gsel cell] Msel $ox_s $oy_s
    set s_d [zt::layout::shift [dict get $gsel d] $ox_s $oy_s]
    set s_s [zt::layout::shift [dict get $gsel s] $ox_s $oy_s]
    set s_g [zt::layout::shift [dict get $gsel gt] $ox_s $oy_s]
    set ox_p [expr {$x_nw0 - [lindex $nwrst 0]}]
    set oy_p [expr {$ypd - [zt::layout::cy [dict get $grst d]]}]
    zt::layout::put [dict get $grst cell] Mrst $ox_p $oy_p
    set p_d [zt::layout::shift [dict get $grst d] $ox_p $oy_p]
    set p_s [zt::layout::shift [dict get $grst s] $ox_p $oy_p]
    set p_g [zt::layout::shift [dict get $grst gb] $ox_p $oy_p]
    if {$oy_s + [lindex $polsel 3] + 0.18 > $oy_p + [lindex $polrst 1] + 1e-6} {
        error "pix3t layout: Msel and Mrst gates overlap (devices too long for the tile)"
    }

    set nw_y0 [expr {$ytap - $tap_w/2 - $nw_enc_tap}]
    set nw_y1 [expr {$oy_p + [lindex $nwrst 3]}]
    if {$nw_y1 > $H - $fm + 1e-6} {error "pix3t layout: NWell ($nw_y1) crosses the top margin"}
    if {$nw_y0 < $fm - 1e-6} {error "pix3t layout: NWell ($nw_y0) crosses the bottom margin"}
    # Msel's pSD (0.30 beyond its gate) keeps pSD.d1 from the n-tap row
    if {$oy_s + [lindex $actsel 1] - 0.30 < $ytap + $tap_w/2 + $psd_ntap - 1e-6} {
        error "pix3t layout: Msel too close to the n-tap row"
    }
    zt::layout::rect nwell $x_nw0 $nw_y0 $x_nw1 $nw_y1
    # n-tap row along the bottom of the NWell
    set tx0 [expr {$x_nw0 + $nw_enc_tap}]
    set tx1 [expr {$x_nw1 - $nw_enc_tap}]
    zt::layout::rect nsd $tx0 [expr {$ytap - $tap_w/2}] $tx1 [expr {$ytap + $tap_w/2}]
    zt::layout::rect nsc [expr {$tx0 + $cont_enc}] [expr {$ytap - $cont/2}] \
        [expr {$tx1 - $cont_enc}] [expr {$ytap + $cont/2}]
    zt::layout::rect m1 [expr {$tx0 + $cont_enc - 0.05}] [expr {$ytap - 0.13}] \
        [expr {$tx1 - $cont_enc + 0.05}] [expr {$ytap + 0.13}]

    # mid: right Msf column (down to mid_y if it is shorter) -> Msel drain (left
    # contact), on Metal1 at mid_y
    zt::layout::rect m1 [expr {[lindex $c2 0] - 0.05}] [expr {min($ymid - 0.1, [lindex $c2 1])}] \
        [expr {[lindex $c2 2] + 0.05}] [lindex $c2 3]
    zt::layout::rect m1 [lindex $c2 0] [expr {$ymid - 0.1}] [expr {[lindex $s_d 2] + 0.05}] [expr {$ymid + 0.1}]

    # vdd: Msel source (right contact) down to the n-tap row; stack to the vdd rail
    zt::layout::rect m1 [expr {[lindex $s_s 0] - 0.05}] $ytap [expr {[lindex $s_s 2] + 0.05}] [lindex $s_s 3]
    zt::layout::via_stack [dict get $params tap_via_x] $ytap 1 3 v
    zt::layout::rect m3 0 [expr {$ytap - $rail_w/2}] $W [expr {$ytap + $rail_w/2}]
    zt::layout::pin pix3t vdd m3 0 [expr {$ytap - $rail_w/2}] $W [expr {$ytap + $rail_w/2}]

    # sel_n: Msel gate (top) up to the sel_n rail
    set ysr [dict get $params sel_rail]
    set gx [zt::layout::cx $s_g]
    zt::layout::rect m1 [expr {$gx - 0.15}] [zt::layout::cy $s_g] [expr {$gx + 0.15}] $ysr
    zt::layout::via_stack $gx $ysr 1 3 v
    zt::layout::rect m3 0 [expr {$ysr - $rail_w/2}] $W [expr {$ysr + $rail_w/2}]
    zt::layout::pin pix3t sel_n m3 0 [expr {$ysr - $rail_w/2}] $W [expr {$ysr + $rail_w/2}]

    # rst_n: Mrst gate (bottom) down to the rst_n rail
    set yrr [dict get $params rstn_rail]
    set gx [zt::layout::cx $p_g]
    zt::layout::rect m1 [expr {$gx - 0.15}] $yrr [expr {$gx + 0.15}] [zt::layout::cy $p_g]
    zt::layout::via_stack $gx $yrr 1 3 v
    zt::layout::rect m3 0 [expr {$yrr - $rail_w/2}] $W [expr {$yrr + $rail_w/2}]
    zt::layout::pin pix3t rst_n m3 0 [expr {$yrr - $rail_w/2}] $W [expr {$yrr + $rail_w/2}]

    # vrst: Mrst right contact -> M1 -> stack -> vrst rail (at the pd-line height)
    set xvr [dict get $params vrst_via_x]
    zt::layout::rect m1 [expr {[lindex $p_s 0] - 0.05}] [expr {$ypd - 0.08}] $xvr [expr {$ypd + 0.08}]
    zt::layout::via_stack $xvr $ypd 1 3 v
    zt::layout::rect m3 0 [expr {$ypd - $rail_w/2}] $W [expr {$ypd + $rail_w/2}]
    zt::layout::pin pix3t vrst m3 0 [expr {$ypd - $rail_w/2}] $W [expr {$ypd + $rail_w/2}]

    # --- photodiode, lower left; ring (vss) tied to the left edge track
    set xd [expr {$fm + [dict get $params diode_dx] - [lindex $dring 0]}]
    set yd [expr {$fm + [dict get $params diode_dy] - [lindex $dring 1]}]
    zt::layout::put $dcell Dpd $xd $yd
    set ring [zt::layout::shift $dring $xd $yd]
    zt::layout::vss_tie_m1 $W $yd [expr {[lindex $ring 0] + 0.16}] 0 left

    # pd: diode contact -> Via1 -> M2 riser -> Via1 -> M1 line along the Msf gate
    # contacts (joining both fingers) -> Mrst drain (left contact)
    set yr [expr {$yd + [dict get $params pd_riser_dy]}]
    if {$yr + 0.15 > $yd + [lindex $dcont 3]} {error "pix3t layout: pd riser off the diode contact"}
    zt::layout::crect via1 $xd $yr 0.2 0.2
    zt::layout::crect m1 $xd $yr 0.3 0.3
    zt::layout::rect m2 [expr {$xd - 0.15}] [expr {$yr - 0.15}] [expr {$xd + 0.15}] [expr {$ypd + 0.15}]
    zt::layout::crect via1 $xd $ypd 0.2 0.2
    zt::layout::crect m1 $xd $ypd 0.3 0.3
    zt::layout::rect m1 $xd [expr {$ypd - $m1_w/2}] [expr {[lindex $p_d 2] + 0.05}] [expr {$ypd + $m1_w/2}]
    zt::layout::pin pix3t pd m1 $xd [expr {$ypd - $m1_w/2}] [expr {$xd + 1.0}] [expr {$ypd + $m1_w/2}]

    # --- Cpd over the transistors, right of the photodiode.  Bottom plate (Metal5, vss)
    # tied by Via3/Via4 pairs to the bottom vss half-rail; top plate (TopMetal1, pd)
    # strapped left to a TopVia1 on a Metal5 island, whose Metal4 strip drops to a
    # Metal2->Metal4 stack on a Metal2 jog from the pd riser.
    set cv [dict get $edge corner_via]
    set junc [zt::layout::shift $djunc $xd $yd]
    # x: the pd pad's TopMetal1 cap_dx right of the junction, the island under it, the
    # plate M5-spaced right of the island
    set xi [expr {[lindex $junc 2] + [dict get $params cap_dx] + $tm1_w/2}]
    set px0 [expr {$xi + $tv1_pad/2 + $m5_space}]
    # y: the MIM mim_v4 above the Via4s on the bottom vss half-rail's centre line; a
    # Metal5 tab reaches down from the plate over them
    set py0 [expr {$cv + 0.1 + $mim_v4 - ([lindex $cmim 1] - [lindex $cm5 1])}]
    set ox_c [zt::layout::snap [expr {$px0 - [lindex $cm5 0]}]]
    set oy_c [zt::layout::snap [expr {$py0 - [lindex $cm5 1]}]]
    zt::layout::put $ccell Cpd $ox_c $oy_c
    lassign [zt::layout::shift $cm5 $ox_c $oy_c] px0 py0 px1 py1
    set mim [zt::layout::shift $cmim $ox_c $oy_c]
    set top [zt::layout::shift $ctop $ox_c $oy_c]
    # Every pixel holds the same plates, so their space to the next pixel's is the tile
    # less the plate and its tab (col_bias below the pixels and the array's edges hold
    # none); on the right the plate keeps half the space from the edge.
    set tab_y0 [expr {$cv - 0.1 - $m5_enc_v4}]
    if {$px1 > $W - $m5_space/2 + 1e-6 || $H - ($py1 - $tab_y0) < $m5_space - 1e-6} {
        error "pix3t layout: Cpd's Metal5 plate ($px0..$px1 x $py0..$py1) does not fit the tile"
    }
    if {$W - ([lindex $top 2] - ($xi - $tm1_w/2)) < $tm1_space - 1e-6
        || $H - ([lindex $top 3] - [lindex $top 1]) < $tm1_space - 1e-6} {
        error "pix3t layout: Cpd's TopMetal1 closer than TM1.b to the next pixel's"
    }
    # pd: TopMetal1 strap from the pad into the top plate, at the plate's middle height
    # (MIM.e kept from the MIM corners); TopVia1 and Via4 down to Metal4
    set yi [zt::layout::cy $mim]
    if {$yi - $tm1_w/2 < [lindex $mim 1] + $mim_tm1 - 1e-6} {
        error "pix3t layout: Cpd too short for its pd strap (MIM.e at the MIM corners)"
    }
    zt::layout::via_stack $xi $yi 4 6
    zt::layout::rect m6 $xi [expr {$yi - $tm1_w/2}] [lindex $top 0] [expr {$yi + $tm1_w/2}]
    # Metal4 strip down (or up) to the Metal2->Metal4 stack, Metal2 jog to the pd riser
    set yst [dict get $params pd_stack_y]
    if {$yst < $yr - 1e-6 || $yst > $ypd + 1e-6} {error "pix3t layout: pd stack ($yst) off the pd riser"}
    foreach y [list $ytap [dict get $params sel_rail] [dict get $params rstn_rail] $ypd] {
        if {abs($yst - $y) < 0.25 + $rail_w/2 + $m3_space - 1e-6} {
            error "pix3t layout: pd stack's Metal3 pad ($yst) within M3.b of the rail at $y"
        }
    }
    if {$xi - $m4_w/2 < [dict get $params vrst_m4_x] + $m4_w/2 + $m4_space - 1e-6
        || $xi + 0.15 + $m2_space > $colx - $tw/2 + 1e-6} {
        error "pix3t layout: pd stack at x=$xi crowds the vrst Metal4 track or the col Metal2 track"
    }
    zt::layout::via_stack $xi $yst 2 4 v
    zt::layout::rect m4 [expr {$xi - $m4_w/2}] [expr {min($yst, $yi) - 0.15}] \
        [expr {$xi + $m4_w/2}] [expr {max($yst, $yi) + 0.15}]
    zt::layout::rect m2 [expr {$xd - 0.15}] [expr {$yst - 0.15}] [expr {$xi + 0.15}] [expr {$yst + 0.15}]
    # vss: Via3/Via4 pairs from the bottom half-rail up to the plate's tab, near its sides
    zt::layout::rect m5 $px0 $tab_y0 $px1 $py0
    foreach x [list [expr {$px0 + [dict get $params cap_via_in]}] [expr {$px1 - [dict get $params cap_via_in]}]] {
        foreach trk [list [dict get $params vrst_m4_x] [dict get $params vdd_m4_x]] {
            if {abs($x - $trk) < 0.25 + $m4_w/2 + $m4_space - 1e-6} {
                error "pix3t layout: Cpd's vss via at x=$x within M4.b of the Metal4 track at $trk"
            }
        }
        zt::layout::via_stack $x $cv 3 5 h
    }

    # --- Metal3 rails: bottom to top, apart by M3.b, and by M3.e from the vss rails
    set t3 [dict get $edge vss_m3_half]
    set ys [lsort -real [list $ytap $ysr $yrr $ypd]]
    set prev [expr {$t3 - $rail_w/2 + $m3_wide - $m3_space}]
    foreach y [concat $ys [list [expr {$H - $t3 + $rail_w/2 - $m3_wide + $m3_space}]]] {
        if {$y - $prev < $rail_w + $m3_space - 1e-6} {
            error "pix3t layout: Metal3 rails at $prev and $y are closer than M3 spacing"
        }
        set prev $y
    }

    # --- Metal4 supply tracks through the pixel stack
    foreach {net x y} [list vrst [dict get $params vrst_m4_x] $ypd vdd [dict get $params vdd_m4_x] $ytap] {
        zt::layout::rect m4 [expr {$x - $m4_w/2}] 0 [expr {$x + $m4_w/2}] $H
        zt::layout::crect via3 $x $y 0.2 0.2
    }
    return
}
