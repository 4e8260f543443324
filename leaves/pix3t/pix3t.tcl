# pix3t.tcl: Magic layout of the 3T pixel tile (subckt pix3t in pix3t.spice).
#
# Devices (sizes read from pix3t.spice, drawn by the kit generators):
#   Mrst  sg13_lv_pmos  pd rst_n vrst vdd   reset (gate contact below), in the NWell
#   Msel  sg13_lv_pmos  mid sel_n vdd vdd   row select in the follower's drain, same NWell
#   Msf   sg13_lv_nmos  mid pd col vss      source follower; with ng=2 two fingers around one
#                                           shared source column on the col track (ng=1:
#                                           its left column on the track)
#   Dpd   dantenna      vss pd              photodiode; its p+ ring is the pixel's substrate tie
#   Cpd   cap_cmim      pd vss              pd hold cap, centred, over the transistors and
#                                           most of the diode: top plate (TopMetal1, PLUS)
#                                           pd, bottom plate (Metal5, MINUS) vss, as in
#                                           cds_caps; its pd TopVia1 in a band below it
# The NWell (both PMOS, bulk vdd) has an n-tap row at its bottom, on the vdd rail.
#
# Tile 10.0 x H um.  H (params height, set by draw) is what the transistors and rails
# need (feol_height 6.1) or, if more, the cap's period: its top plate, Magic's 1.117 um
# from that plate's Vmim to the pd TopVia1 below it, the pad's TopMetal1 0.63 below the
# via and TM1.b 1.64 to the top plate of the pixel below: 4.1 + 3.697 -> 7.8 um for the
# 8 x 4.5 um Cpd.  No TopVia1 fits beside a plate that wide (9.2 um of Metal5), so the pd
# pad sits under it.  Metal use:
#   Metal1  device wiring; pd runs on M1 along the Msf gate contacts (top), mid joins
#           the two outer Msf columns below the device (ng=2) and runs to the Msel drain
#   Metal2  col at x=5.0 (full height, Via1s down the shared source column), vss edge
#           half-tracks, the pd riser from the diode with a jog at y=4.3 to the cap's
#           pd stack, via-stack pads
#   Metal3  rails across the tile: vdd, sel_n, rst_n, vrst; vss half-rails top/bottom;
#           the pd stack's pad between rst_n and vrst
#   Metal4  vrst (x=2.5) and vdd (x=7.5) vertical, full height, so every pixel row's
#           supplies join by abutment (vdd also runs on down to the S/H switches); the
#           pd strip from the stack down to the cap's TopVia1; vss via pads on the top
#           half-rail
#   Metal5  Cpd's bottom plate (vss), with a tab up over Via3/Via4 pairs to the top
#           vss half-rail (the MIM kept Magic's MIM.i 0.81 from those Via4s); the pd
#           island under TopVia1
#   TopMetal1 Cpd's top plate, strapped down (1.64 wide) to the pd TopVia1 pad
#
#   y (um)  7.8 ┌──────── vss M3 half-rail (Cpd's vss vias) ─────┐
#               │  ┌──── Cpd (Metal5 plate, tab up) ─────────┐   │
#               │  │ ── pd (M1) ─┬─gates─┬── [Mrst] ─ vrst 5.05  │
#               │  │ riser─jog─stack     │          rst_n 3.6│   │
#               │  │   │   strip  │ Msf  │  mid─[Msel]  NWell│   │
#               │  └─┌─────┐──strap──────────────────────────┘   │
#               │    │ Dpd │ pad  └─mid──┘    n-tap, vdd rail 0.96│
#           0.0 └────└─────┘───── vss M3 half-rail ──────────────┘
#              x=0             5.0                          10.0
#   Cpd: Metal5 0.4..9.6 x 1.54..7.24 (tab up to 7.7), MIM 1.0..9.0 x 2.14..6.64, top
#   plate 1.2..8.8 x 2.34..6.44; pd TopVia1 at (3.82, 0.91), its TopMetal1 pad/strap
#   x 3.0..4.64 from y 0.28, right of the junction (0.95..2.95), whose lower 0.6 um
#   (y 0.95..1.54) the cap leaves open: keeping it all open would take about 1 um more
#   of height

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
                           ;#         cds_caps: pd island to the vss plate and to the tab of the
                           ;#         pixel below, plate to the next pixel's
        m5_enc_v4   0.05   ;# M5.c1   Metal5 endcap enclosure of Via4 (plate tab over the vss vias)
        mim_v4      0.81   ;# MIM.i   Via4 space to MIM (Magic's deck only; kept so Magic's
                           ;#         second opinion flags nothing but its known MIM.e)
        tm1_w       1.64   ;# TM1.a   TopMetal1 width (pd pad and strap into the top plate)
        tm1_space   1.64   ;# TM1.b   TopMetal1 space (top plate to the next pixel's and to the
                           ;#         pd pad of the pixel above: this sets the tile height)
        tv1_area    0.62   ;# TopVia1 0.42 (TV1.a) in Magic's contact area (via5), also the
                           ;#         Metal5 island under it (TV1.c 0.10)
        tv1_tm1     0.63   ;# TopMetal1 below the TopVia1 centre: 0.21 + TV1.d 0.42
        mimcc_tv1   1.117  ;# Magic's Vmim (mimcc) to TopVia1 space ("MIM.c + MIM.d + M5.b",
                           ;#         1.117 in its deck): pd TopVia1 to the top plate above it
    }]
    # Placement, in um from the tile's lower-left corner.
    variable params [zt::layout::cdict {
        width       10.0
        height      auto   ;# set by draw: feol_height, or the cap's period if more (7.8 um for
                           ;# the 8 x 4.5 um Cpd)
        feol_height 6.1    ;# what the transistors and Metal3 rails need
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
                           ;# pad and strap stay off the photodiode
        pd_stack_y  4.30   ;# pd Metal2->Metal4 stack: its Metal3 pad between rst_n and vrst
        cap_via_in  0.50   ;# vss Via3/Via4 pairs this far in from the plate's sides
    }]
}

# Round up / down to the manufacturing grid (5 nm).
proc zt::lay::pix3t::grid_up {v} {
    return [zt::layout::snap [expr {ceil($v / 0.005 - 1e-6) * 0.005}]]
}
proc zt::lay::pix3t::grid_down {v} {
    return [zt::layout::snap [expr {floor($v / 0.005 + 1e-6) * 0.005}]]
}

proc zt::lay::pix3t::draw {root} {
    variable rules
    variable params
    set W  [dict get $params width]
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

    # --- tile height: what the transistors and rails take (feol_height), or the cap's
    # period if more: its top plate, Magic's mimcc_tv1 to the pd TopVia1 under it, the
    # pad's TopMetal1 TV1.d below that via and TM1.b to the top plate of the pixel
    # below.  The cap's MIM sits mim_v4 under the Via4s on the top vss half-rail.
    set cv [dict get $edge corner_via]
    set h_cap [expr {[lindex $ctop 3] - [lindex $ctop 1] + $mimcc_tv1 + $tv1_area/2 + $tv1_tm1 + $tm1_space}]
    set H [grid_up [expr {max([dict get $params feol_height], $h_cap)}]]
    dict set params height [format %g $H]
    set cap_oy [grid_down [expr {$H - $cv - 0.1 - $mim_v4 - [lindex $cmim 3]}]]
    set cap_yi [grid_down [expr {$cap_oy + [lindex $ctop 1] - $mimcc_tv1 - $tv1_area/2}]]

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

    # --- Cpd over the transistors and most of the tile, its pd pad below it.  The
    # plate (Metal5) leaves no room for a TopVia1 beside it, so the pd pad sits in a
    # band under the plate: a TopVia1 on a Metal5 island, kept Magic's
    # mimcc_tv1 from the top plate's Vmim, its TopMetal1 strapped up into the top plate
    # and reaching down TV1.d only, TM1.b clear of the pixel below's top plate (which
    # sets the tile height, computed above).  The island's Metal4 strip climbs to a
    # Metal2->Metal4 stack on a Metal2 jog from the pd riser.  Bottom plate (vss): a
    # Metal5 tab up to Via4/Via3 pairs on the top vss half-rail (MIM kept mim_v4 from
    # those Via4s).
    set junc [zt::layout::shift $djunc $xd $yd]
    # x: the plate centred; the pd pad's TopMetal1 cap_dx right of the junction (so it
    # keeps off the photodiode), inside the top plate's width
    set xi [expr {[lindex $junc 2] + [dict get $params cap_dx] + $tm1_w/2}]
    set ox_c [zt::layout::snap [expr {$W / 2.0 - [zt::layout::cx $cm5]}]]
    set oy_c $cap_oy
    zt::layout::put $ccell Cpd $ox_c $oy_c
    lassign [zt::layout::shift $cm5 $ox_c $oy_c] px0 py0 px1 py1
    set mim [zt::layout::shift $cmim $ox_c $oy_c]
    set top [zt::layout::shift $ctop $ox_c $oy_c]
    set yi $cap_yi
    set tab_y1 [expr {$H - $cv + 0.1 + $m5_enc_v4}]
    # Every pixel holds the same plates (col_bias below the pixels and the array's
    # edges hold none): the plate keeps half the Metal5 space from the side edges, its
    # tab the pd island of the pixel above, the TopMetal1 top plate TM1.b from the
    # neighbours' and from the pd pad of the pixel above
    if {$px0 < $m5_space/2 - 1e-6 || $px1 > $W - $m5_space/2 + 1e-6} {
        error "pix3t layout: Cpd's Metal5 plate ($px0..$px1) is too wide for the tile"
    }
    if {$W - ([lindex $top 2] - [lindex $top 0]) < $tm1_space - 1e-6} {
        error "pix3t layout: Cpd's TopMetal1 closer than TM1.b to the next pixel's"
    }
    if {$xi - $tm1_w/2 < [lindex $top 0] - 1e-6 || $xi + $tm1_w/2 > [lindex $top 2] + 1e-6} {
        error "pix3t layout: Cpd's top plate ([lindex $top 0]..[lindex $top 2]) does not reach over its pd pad at x=$xi"
    }
    if {$yi - $tv1_area/2 - $m5_space < $tab_y1 - $H - 1e-6
        || $yi + $tv1_area/2 + $m5_space > $py0 + 1e-6
        || $H + $yi - $tv1_tm1 - [lindex $top 3] < $tm1_space - 1e-6
        || $yi - $tv1_tm1 < -1e-6} {
        error "pix3t layout: Cpd's pd pad at y=$yi does not fit under the plate ($py0)"
    }
    # pd: TopVia1 on the Metal5 island over a Via4 from Metal4; the TopMetal1 strap
    # from TV1.d below the via up into the top plate
    zt::layout::crect m4 $xi $yi $m4_w $m4_w
    zt::layout::crect via4 $xi $yi 0.2 0.2
    zt::layout::crect m5 $xi $yi $tv1_area $tv1_area
    zt::layout::crect via5 $xi $yi $tv1_area $tv1_area
    zt::layout::rect m6 [expr {$xi - $tm1_w/2}] [expr {$yi - $tv1_tm1}] \
        [expr {$xi + $tm1_w/2}] [expr {[lindex $top 1] + 0.1}]
    # Metal4 strip up to the Metal2->Metal4 stack, Metal2 jog to the pd riser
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
    # vss: Via3/Via4 pairs from the top half-rail down to the plate's tab, near its sides
    zt::layout::rect m5 $px0 $py1 $px1 $tab_y1
    foreach x [list [expr {$px0 + [dict get $params cap_via_in]}] [expr {$px1 - [dict get $params cap_via_in]}]] {
        foreach trk [list [dict get $params vrst_m4_x] [dict get $params vdd_m4_x]] {
            if {abs($x - $trk) < 0.25 + $m4_w/2 + $m4_space - 1e-6} {
                error "pix3t layout: Cpd's vss via at x=$x within M4.b of the Metal4 track at $trk"
            }
        }
        zt::layout::via_stack $x [expr {$H - $cv}] 3 5 h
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
