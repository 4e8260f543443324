# pix3t.tcl: Magic layout of the 3T pixel tile (subckt pix3t in pix3t.spice).
#
# Devices (sizes read from pix3t.spice, drawn by the kit generators):
#   Mrst  sg13_lv_pmos  pd rst_n vrst vdd   reset, in its own NWell with an n-tap to vdd
#   Msf   sg13_lv_nmos  vdd pd mid vss      source follower
#   Msel  sg13_lv_nmos  mid sel col vss     row select; its left contact sits on the col track
#   Dpd   dantenna      vss pd              photodiode; its p+ ring is the pixel's substrate tie
#
# Tile (10.0 x 6.1 um), Metal use:
#   Metal1  device wiring; pd runs on M1 at the Msf gate-contact height
#   Metal2  col at x=5.0 (full height), vss edge half-tracks, short risers
#   Metal3  rails across the tile: sel, vrst, rst_n, vdd; vss half-rails top/bottom
#   Metal4  vrst (x=2.5) and vdd (x=7.5) vertical, full height, so every pixel row's
#           supplies join by abutment
#
#   y (um)  6.1 ┌──────────── vss M3 half-rail ─────────────┐
#               │                 vdd rail 5.2 [nwell: n-tap]│
#               │                 rst_n rail 4.65 [Mrst]   │
#               │ ──── pd (M1) ───┬── vrst rail 3.82 ──────│
#               │  ┌─────┐        │col[Msel][Msf]           │
#               │  │ Dpd │        │                         │
#               │  └─────┘  sel rail 1.0                    │
#           0.0 └──────────── vss M3 half-rail ─────────────┘
#              x=0            5.0                       10.0

namespace eval zt::lay::pix3t {
    # Design rules this script spaces things by (IHP SG13G2 layout rules; the kit's
    # generators own the rules inside each device).
    variable rules [zt::layout::cdict {
        act_space   0.21   ;# Act.b   Activ space (between the Msel and Msf diffusions)
        nw_nact     0.31   ;# NW.d    NWell space to external N+Activ (the Msf diffusion)
        nw_enc_tap  0.31   ;# NW.e    NWell enclosure of the n-tap (0.24), kept at NW.c 0.31
        tap_w       0.30   ;# n-tap Activ height: Cont 0.16 (Cnt.a) + 2 x 0.07 (Cnt.c)
        cont        0.16   ;# Cnt.a   contact size
        cont_enc    0.07   ;# Cnt.c   Activ enclosure of Cont
        m1_w        0.16   ;# M1.a    Metal1 width (pd line)
        m2_space    0.21   ;# M2.b    Metal2 space (sel stack pad to the col track)
        m3_space    0.21   ;# M3.b    Metal3 space between rails
        m3_wide     0.24   ;# M3.e    Metal3 space to the 0.8 um vss rails
        rail_w      0.30   ;# Metal3 rail width (> M3.a 0.20)
        m4_w        0.30   ;# Metal4 supply track width (> M4.a 0.20)
    }]
    # Placement, in um from the tile's lower-left corner.
    variable params [zt::layout::cdict {
        width       10.0
        height      6.1
        yg          2.6    ;# gate centre of Msel/Msf
        sf_extra    0.04   ;# extra gap Msel-Msf diffusions beyond Act.b
        nw_extra    0.04   ;# extra gap Msf diffusion-NWell beyond NW.d
        sel_rail    1.0    ;# sel rail (M3) centre
        sel_via_dx  0.04   ;# sel M1->M3 stack: extra gap beyond M2.b from the col track
        vdd_via_y   3.2    ;# Via1 on the Msf drain (vdd) contact
        rstn_rail   4.65   ;# rst_n rail centre
        vdd_rail    5.2    ;# vdd rail centre (also the n-tap row)
        vrst_via_x  8.9    ;# M1->M3 stack for vrst (right of Mrst)
        tap_via_x   9.0    ;# M1->M3 stack from the n-tap to vdd
        diode_x     2.3    ;# photodiode centre
        diode_dy    0.04   ;# diode ring clearance beyond the FEOL margin
        pd_riser_dy 0.6    ;# Via1 on the diode contact, above its centre
        vrst_m4_x   2.5    ;# Metal4 vrst track
        vdd_m4_x    7.5    ;# Metal4 vdd track
    }]
}

proc zt::lay::pix3t::draw {root} {
    variable rules
    variable params
    set W  [dict get $params width]
    set H  [dict get $params height]
    set yg [dict get $params yg]
    set edge $zt::layout::edge
    set colx [dict get $edge trk_col]
    set tw   [dict get $edge trk_width]
    set fm   [dict get $edge feol_margin]
    dict with rules {}

    # --- devices, sized from the netlist
    set devs [zt::layout::spice_devices $root pix3t pix3t]
    set rst [zt::layout::need_dev $devs XMrst pix3t]
    set sf  [zt::layout::need_dev $devs XMsf pix3t]
    set sel [zt::layout::need_dev $devs XMsel pix3t]
    set dpd [zt::layout::need_dev $devs XDpd pix3t 0]
    set common {guard 0 viasrc 0 viadrn 0 viagate 0}
    set gsel [zt::layout::mos sg13_lv_nmos {*}[zt::layout::mos_args $sel] {*}$common topc 0 botc 1]
    set gsf  [zt::layout::mos sg13_lv_nmos {*}[zt::layout::mos_args $sf]  {*}$common topc 1 botc 0]
    set grst [zt::layout::mos sg13_lv_pmos {*}[zt::layout::mos_args $rst] {*}$common topc 1 botc 0]
    set dp [dict get $dpd params]
    set dcell [magic::gencell_makecell sg13g2::dantenna \
                   w [zt::layout::snap [zt::leafspice::um [dict get $dp w]]] \
                   l [zt::layout::snap [zt::leafspice::um [dict get $dp l]]]]
    set dring [zt::layout::find $dcell psd {-50 -50 50 50}]
    set dcont [zt::layout::find $dcell ndic {-50 -50 50 50}]
    set nwrst [zt::layout::find [dict get $grst cell] nwell {-50 -50 50 50}]

    zt::layout::fresh_cell pix3t
    zt::layout::vss_frame pix3t $W $H

    # --- Msel: left contact centred on the col track, gate centre at yg
    set d [dict get $gsel d]
    set ox_sel [expr {$colx - [zt::layout::cx $d]}]
    set oy_sel [expr {$yg - [zt::layout::cy $d]}]
    zt::layout::put [dict get $gsel cell] Msel $ox_sel $oy_sel
    set sel_d  [zt::layout::shift $d $ox_sel $oy_sel]
    set sel_s  [zt::layout::shift [dict get $gsel s] $ox_sel $oy_sel]
    set sel_g  [zt::layout::shift [dict get $gsel gb] $ox_sel $oy_sel]
    set sel_x1 [expr {$ox_sel + [lindex [dict get $gsel bbox] 2]}]

    # --- Msf: to the right of Msel, same gate centre
    set ox_sf [expr {$sel_x1 + $act_space + [dict get $params sf_extra] - [lindex [dict get $gsf bbox] 0]}]
    set oy_sf [expr {$yg - [zt::layout::cy [dict get $gsf d]]}]
    zt::layout::put [dict get $gsf cell] Msf $ox_sf $oy_sf
    set sf_d [zt::layout::shift [dict get $gsf d] $ox_sf $oy_sf]
    set sf_s [zt::layout::shift [dict get $gsf s] $ox_sf $oy_sf]
    set sf_g [zt::layout::shift [dict get $gsf gt] $ox_sf $oy_sf]
    set sf_x1 [expr {$ox_sf + [lindex [dict get $gsf bbox] 2]}]

    # col: via from the Msel left contact onto the col track (full height)
    zt::layout::rect m2 [expr {$colx - $tw/2}] 0 [expr {$colx + $tw/2}] $H
    zt::layout::crect via1 $colx $yg 0.2 0.2
    zt::layout::pin pix3t col m2 [expr {$colx - $tw/2}] 0 [expr {$colx + $tw/2}] $H

    # mid: Msel right contact to Msf left contact on Metal1
    zt::layout::rect m1 [expr {[lindex $sel_s 0] - 0.05}] [expr {$yg - 0.15}] \
        [expr {[lindex $sf_d 2] + 0.05}] [expr {$yg + 0.15}]

    # sel: gate contact (bottom) down to the sel rail, then right to the M1->M3 stack
    set ysr [dict get $params sel_rail]
    set xsv [expr {$colx + $tw/2 + $m2_space + 0.15 + [dict get $params sel_via_dx]}]
    set gx [zt::layout::cx $sel_g]
    zt::layout::rect m1 [expr {$gx - 0.15}] [expr {$ysr - 0.15}] [expr {$gx + 0.15}] [lindex $sel_g 3]
    zt::layout::rect m1 [expr {$gx - 0.15}] [expr {$ysr - 0.15}] [expr {$xsv + 0.15}] [expr {$ysr + 0.15}]
    zt::layout::via_stack $xsv $ysr 1 3 v
    zt::layout::rect m3 0 [expr {$ysr - $rail_w/2}] $W [expr {$ysr + $rail_w/2}]
    zt::layout::pin pix3t sel m3 0 [expr {$ysr - $rail_w/2}] $W [expr {$ysr + $rail_w/2}]

    # --- Mrst in its NWell, right of Msf; its contacts on the pd line
    set ypd [zt::layout::cy $sf_g]
    set x_nw0 [expr {$sf_x1 + $nw_nact + [dict get $params nw_extra]}]
    set x_nw1 [expr {$W - $fm}]
    set ox_p [expr {$x_nw0 - [lindex $nwrst 0]}]
    set oy_p [expr {$ypd - [zt::layout::cy [dict get $grst d]]}]
    zt::layout::put [dict get $grst cell] Mrst $ox_p $oy_p
    set p_d [zt::layout::shift [dict get $grst d] $ox_p $oy_p]
    set p_s [zt::layout::shift [dict get $grst s] $ox_p $oy_p]
    set p_g [zt::layout::shift [dict get $grst gt] $ox_p $oy_p]
    set ytap [dict get $params vdd_rail]
    set nw_y0 [expr {$oy_p + [lindex $nwrst 1]}]
    set nw_y1 [expr {$ytap + $tap_w/2 + $nw_enc_tap}]
    if {$nw_y1 > $H - $fm + 1e-6} {error "pix3t layout: NWell ($nw_y1) crosses the top margin"}
    zt::layout::rect nwell $x_nw0 $nw_y0 $x_nw1 $nw_y1
    # n-tap to vdd along the top of the NWell
    set tx0 [expr {$x_nw0 + $nw_enc_tap}]
    set tx1 [expr {$x_nw1 - $nw_enc_tap}]
    zt::layout::rect nsd $tx0 [expr {$ytap - $tap_w/2}] $tx1 [expr {$ytap + $tap_w/2}]
    zt::layout::rect nsc [expr {$tx0 + $cont_enc}] [expr {$ytap - $cont/2}] \
        [expr {$tx1 - $cont_enc}] [expr {$ytap + $cont/2}]
    zt::layout::rect m1 [expr {$tx0 + $cont_enc - 0.05}] [expr {$ytap - 0.15}] \
        [expr {$tx1 - $cont_enc + 0.05}] [expr {$ytap + 0.15}]
    zt::layout::via_stack [dict get $params tap_via_x] $ytap 1 3 v

    # vdd: Msf drain (right contact) -> Via1 -> Metal2 riser -> vdd rail
    set yvv [dict get $params vdd_via_y]
    set xv [zt::layout::cx $sf_s]
    zt::layout::crect via1 $xv $yvv 0.2 0.2
    zt::layout::crect m1 $xv $yvv 0.26 0.3
    zt::layout::rect m2 [expr {$xv - 0.15}] [expr {$yvv - 0.15}] [expr {$xv + 0.15}] [expr {$ytap + 0.15}]
    zt::layout::crect via2 $xv $ytap 0.2 0.2
    zt::layout::rect m3 0 [expr {$ytap - $rail_w/2}] $W [expr {$ytap + $rail_w/2}]
    zt::layout::pin pix3t vdd m3 0 [expr {$ytap - $rail_w/2}] $W [expr {$ytap + $rail_w/2}]

    # rst_n: Mrst gate (top) up to the rst_n rail
    set yrr [dict get $params rstn_rail]
    set gx [zt::layout::cx $p_g]
    zt::layout::rect m1 [expr {$gx - 0.15}] [zt::layout::cy $p_g] [expr {$gx + 0.15}] $yrr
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
    set xd [dict get $params diode_x]
    set yd [expr {$fm + [dict get $params diode_dy] - [lindex $dring 1]}]
    zt::layout::put $dcell Dpd $xd $yd
    set ring [zt::layout::shift $dring $xd $yd]
    zt::layout::vss_tie_m1 $W $yd [expr {[lindex $ring 0] + 0.16}] 0 left

    # pd: diode contact -> Via1 -> M2 riser -> Via1 -> M1 line -> Msf gate -> Mrst drain
    set yr [expr {$yd + [dict get $params pd_riser_dy]}]
    if {$yr + 0.15 > $yd + [lindex $dcont 3]} {error "pix3t layout: pd riser off the diode contact"}
    zt::layout::crect via1 $xd $yr 0.2 0.2
    zt::layout::crect m1 $xd $yr 0.3 0.3
    zt::layout::rect m2 [expr {$xd - 0.15}] [expr {$yr - 0.15}] [expr {$xd + 0.15}] [expr {$ypd + 0.15}]
    zt::layout::crect via1 $xd $ypd 0.2 0.2
    zt::layout::crect m1 $xd $ypd 0.3 0.3
    zt::layout::rect m1 $xd [expr {$ypd - $m1_w/2}] [expr {[lindex $p_d 2] + 0.05}] [expr {$ypd + $m1_w/2}]
    zt::layout::pin pix3t pd m1 $xd [expr {$ypd - $m1_w/2}] [expr {$xd + 1.0}] [expr {$ypd + $m1_w/2}]

    # --- Metal3 rails: bottom to top, apart by M3.b, and by M3.e from the vss rails
    set t3 [dict get $edge vss_m3_half]
    set ys [lsort -real [list $ysr $ypd $yrr $ytap]]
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
