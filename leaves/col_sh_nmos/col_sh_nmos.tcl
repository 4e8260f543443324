# col_sh_nmos.tcl: Magic layout of the sampling-switch tile (subckt col_sh_nmos), a T.
#
# Devices (sizes read from col_sh_nmos.spice, drawn by the kit generators):
#   Ms1  sg13_lv_nmos  in g mid vss    } the fingers of one generator cell with its
#   Ms2  sg13_lv_nmos  mid g out vss   } guard ring (the tile's substrate tie)
#   Mcl  sg13_lv_pmos  mid g vdd vdd   clamps mid to vdd while g is low; in an NWell
#                                      with an n-tap to vdd
# Ms1 and Ms2 must have the same W, L and ng: the cell has 2 ng fingers, rotated 90
# degrees so W runs across the column and the contact rows stack up the tile; from
# the top, the rows are in, mid, out, mid, in, mid, out ... (every in-mid finger is
# Ms1, every mid-out finger Ms2). The held node (out) gets the middle rows, whose
# diffusion each two fingers share. Gate contacts at both ends (the generator's ring
# is too close to a gate end left without one, pSD.j); the out rows must start left
# of the out track, whose Via1s sit right on them.
#
# Tile 10.0 x 4.2 um for ng=2 per device (the height follows the finger count),
# drawn unflipped; the compiler mirrors the lower switch of a column about x = 5.0 so
# the same tile drives its output on the other track:
#   Metal2  in  x=5.0 full height, Via1s on the in rows (the column line passes
#               through to the next tile)
#           out x=2.5 full height (Via1 on each out row), so that in a column the
#               mirrored switch's out continues into the other switch's pass track
#           mid a short vertical between the out and in tracks joining the mid rows
#           g   a bar over the generator's gate Via1s at each end (the right one up to
#               the g rail)
#           pass x=7.5 full height, not connected here (in the column: the lower,
#               mirrored switch's pass carries the upper switch's out down past it;
#               the upper switch's pass continues the lower one's out, so it is part
#               of that net and never floats)
#   Metal3  g rail across the tile; mid from the Metal2 mid vertical across the in
#           track to the PMOS drain; vss half-rails
#   Metal4  vdd at x=2.5 and x=7.5, full height (mirror-symmetric, so both the plain
#           and the mirrored tile meet col_bias's vdd track at x=7.5), strapped to a
#           stack down to the n-tap and the PMOS source
#   Metal1  devices, guard ring, ring-to-left-edge vss tie, gate-contact bar
#
#   y 4.2 ┌───────────────── vss ─────────────────┐
#         │ ┌ring──────────────────────┐          │
#         │ │g ==== in =========●===│g g rail (M3) │
#         │ │g ==== mid ==●=========│g             │
#         │ │g ====●out ============│g   [Mcl] n-tap (NWell)
#         │ │g ==== mid ==●══ mid (M3) ══┘  vdd (M4 strap)
#         │ │g ==== in =========●===│g             │
#         │ └───●──────────────────────┘          │
#   y 0.0 └─────out──────── vss ──────────────────┘
#        x=0  2.5            5.0          7.5       10

namespace eval zt::lay::col_sh_nmos {
    variable rules [zt::layout::cdict {
        m2_space    0.21   ;# M2.b  Metal2 space (Via1 pads to the tracks)
        m3_space    0.24   ;# M3.e  Metal3 space to the 0.8 um vss rails
        m3_b        0.21   ;# M3.b  Metal3 space (g rail to the mid Metal3 and stack pads)
        m1_space    0.18   ;# M1.b  Metal1 space (mid stack pad to the PMOS gate contact)
        v1_end      0.145  ;# Via1 half-size (0.095) + M1.c1/M2.c1 end cap 0.05
        nw_nact     0.31   ;# NW.d  NWell space to external N+Activ (the switch diffusion)
        nw_ptap     0.24   ;# NW.f  NWell space to the substrate tie (the guard ring)
        nw_enc_tap  0.31   ;# NW.e  NWell enclosure of the n-tap (0.24), kept at NW.c 0.31
        tap_w       0.30   ;# n-tap Activ width: Cont 0.16 (Cnt.a) + 2 x 0.07 (Cnt.c)
        tap_h       0.60   ;# n-tap Activ height (Act.d area 0.122)
        cont_enc    0.07   ;# Cnt.c Activ enclosure of Cont
        rail_w      0.30   ;# Metal3 rail width (> M3.a 0.20)
        m4_w        0.30   ;# Metal4 vdd track width (> M4.a 0.20)
    }]
    variable params [zt::layout::cdict {
        width       10.0
        height      auto   ;# set by draw: min_height, or more if the devices need it
        min_height  4.0
        gate_extra  0.02   ;# gate Metal2 bar: extra gap to the in track beyond M2.b
        nw_extra    0.04   ;# extra gap guard ring-NWell beyond NW.f/NW.d
        pmos_x      7.55   ;# PMOS centre: drain stack left of the pass track, gate stack right
        pmos_dy     0.30   ;# PMOS contacts above the mid Metal3 (its drain stack clears the gate)
        tap_x       8.84   ;# n-tap (and the vdd stack) centre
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
    set t3 [dict get $edge vss_m3_half]

    # --- devices: the two NMOS as the fingers of one guarded cell, the PMOS alone
    set devs [zt::layout::spice_devices $root col_sh_nmos col_sh_nmos]
    set want {XMs1 {sg13_lv_nmos {in g mid vss}} XMs2 {sg13_lv_nmos {mid g out vss}}
              XMcl {sg13_lv_pmos {mid g vdd vdd}}}
    dict for {name mn} $want {
        set dev [zt::layout::need_dev $devs $name col_sh_nmos ""]
        lassign $mn model nets
        if {[dict get $dev model] ne $model || [dict get $dev nets] ne $nets} {
            error "col_sh_nmos layout: $name must be $model on $nets (the T this layout wires)"
        }
        set a($name) [zt::layout::mos_args $dev]
        if {[dict get $a($name) m] != 1} {error "col_sh_nmos layout: $name must have m=1"}
    }
    if {[dict get $a(XMcl) nf] != 1} {error "col_sh_nmos layout: XMcl must have ng=1"}
    foreach k {w l nf} {
        if {[dict get $a(XMs1) $k] != [dict get $a(XMs2) $k]} {
            error "col_sh_nmos layout: XMs1 and XMs2 must have the same [string map {nf ng} $k] (one generated cell)"
        }
    }
    set nf [expr {2 * [dict get $a(XMs1) nf]}]
    set g [zt::layout::guarded_gen col_sh_nmos XMs1/XMs2 sg13_lv_nmos {*}$a(XMs1) nf $nf]
    set cell [dict get $g cell]
    set ring [dict get $g ringbox]
    set cols [dict get $g cols]
    set gts [dict get $g gts]
    set actn [zt::layout::find $cell ndiff {-50 -50 50 50}]
    # the gate contacts' Metal1 pads and Via1/Metal2 pads at each end, as one box each
    foreach end {t b} gl [list $gts [dict get $g gbs]] {
        set greg [list [lindex $cols 0 0] [expr {[lindex $gl 0 1] - 0.1}] \
                       [lindex $cols end 2] [expr {[lindex $gl 0 3] + 0.1}]]
        set gm1($end) [zt::layout::find $cell m1 $greg]
        set gm2($end) [zt::layout::find $cell m2 $greg]
    }
    set gp [zt::layout::mos sg13_lv_pmos {*}$a(XMcl) guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0]
    set nwp [zt::layout::find [dict get $gp cell] nwell {-50 -50 50 50}]

    # --- heights relative to the ring centre (rotated cell): rows, gate rail, PMOS
    set rr [zt::layout::xform $ring 90 0 0]
    set yr0 [zt::layout::cy $rr]
    set rows [lmap c $cols {zt::layout::xform $c 90 0 0}]
    set kind [list]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend kind [expr {$k % 2 ? "mid" : ($k % 4 == 0 ? "in" : "out")}]
    }
    set ymids {}
    foreach r $rows k $kind { if {$k eq "mid"} {lappend ymids [expr {[zt::layout::cy $r] - $yr0}]} }
    set ym3 [tcl::mathfunc::min {*}$ymids]          ;# the lowest mid row carries the Metal3
    set ypc [expr {$ym3 + [dict get $params pmos_dy]}]
    set gtop [tcl::mathfunc::max {*}[lmap c $gts {expr {[zt::layout::cy [zt::layout::xform $c 90 0 0]] - $yr0}}]]
    # g rail: at the top gate contact, or higher to clear the mid Metal3 and the vdd stack pad
    set yg [expr {max($gtop, $ym3 + $rail_w + $m3_b, $ypc + 0.25 + $m3_b + $rail_w/2)}]
    set poy_rel [expr {$ypc - [zt::layout::cy [dict get $gp d]]}]
    set nwlo [expr {min($poy_rel + [lindex $nwp 1], $ypc - $tap_h/2 - $nw_enc_tap)}]
    set nwhi [expr {max($poy_rel + [lindex $nwp 3], $ypc + $tap_h/2 + $nw_enc_tap)}]
    set H [expr {max([dict get $params min_height], \
                     [lindex $rr 3] - [lindex $rr 1] + 2*$fm, \
                     2*($yg + $rail_w/2 + $t3 + $m3_space), \
                     2*(-$ym3 + $rail_w/2 + $t3 + $m3_space), \
                     2*(-$nwlo + $fm), 2*($nwhi + $fm))}]
    set H [format %.1f [expr {ceil($H * 10.0 - 1e-6) / 10.0}]]
    dict set params height $H
    zt::layout::fresh_cell col_sh_nmos
    zt::layout::vss_frame col_sh_nmos $W $H
    set yc [expr {$H / 2.0}]
    set ym3 [expr {$yc + $ym3}]
    set ypc [expr {$yc + $ypc}]
    set yg  [expr {$yc + $yg}]

    # --- NMOS: rotated, its gate Metal2 bar just clear of the in track
    set rg2 [zt::layout::xform $gm2(t) 90 0 0]
    set ox [expr {$xi_trk + $tw/2 + $m2_space + [dict get $params gate_extra] - [lindex $rg2 0]}]
    set oy [expr {$yc - $yr0}]
    if {$ox + [lindex $rr 0] < $fm - 1e-6} {
        error "col_sh_nmos layout: switch with guard ring too wide for the column (W per finger too large)"
    }
    zt::layout::put $cell Ms $ox $oy 90
    set rows [lmap r $rows {zt::layout::shift $r $ox $oy}]
    set rg2 [zt::layout::shift $rg2 $ox $oy]
    set rg1 [zt::layout::xform $gm1(t) 90 $ox $oy]
    set lg1 [zt::layout::xform $gm1(b) 90 $ox $oy]
    set lg2 [zt::layout::xform $gm2(b) 90 $ox $oy]
    set rgc [zt::layout::xform [dict get $g ringcont] 90 $ox $oy]
    set rring [zt::layout::shift $rr $ox $oy]
    set ract [zt::layout::xform $actn 90 $ox $oy]

    # in rows: Via1 straight up into the in track (full height)
    zt::layout::rect m2 [expr {$xi_trk - $tw/2}] 0 [expr {$xi_trk + $tw/2}] $H
    zt::layout::pin col_sh_nmos in m2 [expr {$xi_trk - $tw/2}] 0 [expr {$xi_trk + $tw/2}] $H
    # out rows: Via1 right on the out track (the rows start left of it, past the
    # left gate contacts' Metal2)
    set xov $xo_trk
    if {[lindex $rows 0 0] + $v1_end > $xov + 1e-6 || [lindex $lg2 2] + $m2_space > $xov - $tw/2 + 1e-6} {
        error "col_sh_nmos layout: switch rows start right of the out track (W per finger too small for this wiring)"
    }
    # mid rows: one Metal2 vertical between the out and in tracks
    set xmv [expr {($xov + 0.15 + $xi_trk - $tw/2) / 2.0}]
    if {$xmv - 0.15 - ($xov + 0.15) < $m2_space - 1e-6 || ($xi_trk - $tw/2) - ($xmv + 0.15) < $m2_space - 1e-6} {
        error "col_sh_nmos layout: no room for the mid Metal2 between the out via and the in track"
    }
    foreach r $rows k $kind {
        set y [zt::layout::cy $r]
        switch -- $k {
            in {
                if {[lindex $r 2] < $xi_trk + $v1_end - 1e-6} {error "col_sh_nmos layout: in rows stop short of the in track"}
                zt::layout::crect via1 $xi_trk $y 0.2 0.2
            }
            out {
                zt::layout::crect via1 $xov $y 0.2 0.2
            }
            mid {
                zt::layout::crect via1 $xmv $y 0.2 0.2
            }
        }
    }
    set ymids {}
    foreach r $rows k $kind { if {$k eq "mid"} {lappend ymids [zt::layout::cy $r]} }
    set ym0 [expr {min([tcl::mathfunc::min {*}$ymids] - 0.15, $ym3 - 0.25)}]
    set ym1 [expr {max([tcl::mathfunc::max {*}$ymids] + 0.15, $ym0 + 0.5)}]
    zt::layout::rect m2 [expr {$xmv - 0.15}] $ym0 [expr {$xmv + 0.15}] $ym1
    # out track full height, like the pass-through opposite it: in the column the
    # mirrored lower switch's out (x=7.5) then runs on into the upper switch's pass
    # track, which so carries that out (vs) instead of floating; the upper switch's
    # out (x=2.5) meets the lower one's pass track at the shared edge as before.
    # (An out stopping at its top row left the upper pass track a dangling Metal2
    # net in the extraction.)
    zt::layout::rect m2 [expr {$xo_trk - $tw/2}] 0 [expr {$xo_trk + $tw/2}] $H
    zt::layout::pin col_sh_nmos out m2 [expr {$xo_trk - $tw/2}] 0 [expr {$xo_trk + $tw/2}] $H
    # pass-through track (joins the out track of the mirrored tile below)
    zt::layout::rect m2 [expr {$xp_trk - $tw/2}] 0 [expr {$xp_trk + $tw/2}] $H

    # g: at each end one Metal1 bar over the gate contacts (closes the gaps between
    # their pads) and one Metal2 bar over their Via1s (M2.d area); the right one
    # reaches the g rail: Via2 -> g rail
    zt::layout::rect m1 {*}$rg1
    zt::layout::rect m1 {*}$lg1
    zt::layout::rect m2 {*}$lg2
    set gx [zt::layout::cx $rg2]
    zt::layout::rect m2 [lindex $rg2 0] [lindex $rg2 1] [lindex $rg2 2] [expr {max([lindex $rg2 3], $yg + 0.15)}]
    zt::layout::crect via2 $gx $yg 0.2 0.2
    zt::layout::rect m3 0 [expr {$yg - $rail_w/2}] $W [expr {$yg + $rail_w/2}]
    zt::layout::pin col_sh_nmos g m3 0 [expr {$yg - $rail_w/2}] $W [expr {$yg + $rail_w/2}]

    # Guard ring (bulk) to the left vss edge track on Metal1 (the right side holds the PMOS)
    zt::layout::vss_tie_m1 $W $yc [expr {[lindex $rgc 0] + 0.08}] 0 left

    # --- PMOS clamp in its NWell right of the ring (mid crosses the in track on Metal3)
    set pox [dict get $params pmos_x]
    set poy [expr {$ypc - [zt::layout::cy [dict get $gp d]]}]
    set x_nw0 [expr {$pox + [lindex $nwp 0]}]
    if {$x_nw0 < [lindex $rring 2] + $nw_ptap + [dict get $params nw_extra] - 1e-6
        || $x_nw0 < [lindex $ract 2] + $nw_nact + [dict get $params nw_extra] - 1e-6} {
        error "col_sh_nmos layout: PMOS NWell too close to the switch (W per finger too large)"
    }
    zt::layout::put [dict get $gp cell] Mcl $pox $poy
    set pd [zt::layout::shift [dict get $gp d] $pox $poy]
    set ps [zt::layout::shift [dict get $gp s] $pox $poy]
    set pg [zt::layout::shift [dict get $gp gt] $pox $poy]
    set xd [zt::layout::cx $pd]
    if {$xd - 0.15 < $gx + 0.15 + $m2_space - 1e-6 || $xd + 0.15 > $xp_trk - $tw/2 - $m2_space + 1e-6} {
        error "col_sh_nmos layout: PMOS drain stack does not fit between the gate bar and the pass track"
    }
    if {$ym3 + 0.15 + $m1_space > [lindex $pg 1] + 1e-6} {
        error "col_sh_nmos layout: mid stack too close to the PMOS gate contact"
    }
    # mid: Metal2 vertical -> Via2 -> Metal3 -> stack -> down to the PMOS drain
    zt::layout::crect via2 $xmv $ym3 0.2 0.2
    zt::layout::via_stack $xd $ym3 1 3 v
    zt::layout::rect m1 [expr {[lindex $pd 0] - 0.05}] $ym3 [expr {[lindex $pd 2] + 0.05}] [lindex $pd 3]
    zt::layout::rect m3 [expr {$xmv - 0.15}] [expr {$ym3 - 0.15}] [expr {$xd + 0.15}] [expr {$ym3 + 0.15}]
    # g: PMOS gate (top) up to the g rail, its stack right of the pass track
    set xg [expr {$xp_trk + $tw/2 + $m2_space + 0.15 + 0.04}]
    if {$xg - 0.15 > [lindex $pg 2] - 0.05} {
        error "col_sh_nmos layout: PMOS gate contact does not reach past the pass track to its stack"
    }
    # Metal1 up from the gate pad within its width (a clean corner to the source pad),
    # the stack's pad overlapping it
    zt::layout::rect m1 [expr {[lindex $pg 2] + 0.05 - 0.3}] [lindex $pg 1] [expr {[lindex $pg 2] + 0.05}] $yg
    zt::layout::via_stack $xg $yg 1 3 v

    # n-tap right of the PMOS; PMOS source to it on Metal1; stack up to Metal4
    set xt [dict get $params tap_x]
    zt::layout::rect nsd [expr {$xt - $tap_w/2}] [expr {$ypc - $tap_h/2}] [expr {$xt + $tap_w/2}] [expr {$ypc + $tap_h/2}]
    zt::layout::rect nsc [expr {$xt - $tap_w/2 + $cont_enc}] [expr {$ypc - $tap_h/2 + $cont_enc}] \
        [expr {$xt + $tap_w/2 - $cont_enc}] [expr {$ypc + $tap_h/2 - $cont_enc}]
    zt::layout::rect m1 [expr {$xt - 0.15}] [expr {$ypc - $tap_h/2 + $cont_enc - 0.05}] \
        [expr {$xt + 0.15}] [expr {$ypc + $tap_h/2 - $cont_enc + 0.05}]
    zt::layout::rect m1 [expr {[lindex $ps 0] - 0.05}] [expr {$ypc - 0.08}] $xt [expr {$ypc + 0.08}]
    zt::layout::via_stack $xt $ypc 1 4 v
    set nx1 [expr {max($pox + [lindex $nwp 2], $xt + $tap_w/2 + $nw_enc_tap)}]
    if {$nx1 > $W - $fm + 1e-6} {error "col_sh_nmos layout: NWell ($nx1) crosses the right FEOL margin"}
    zt::layout::rect nwell $x_nw0 [expr {$yc + $nwlo}] $nx1 [expr {$yc + $nwhi}]

    # vdd: Metal4 tracks at x=2.5 and 7.5 (full height), strapped at the stack
    foreach x [list $xo_trk $xp_trk] {
        zt::layout::rect m4 [expr {$x - $m4_w/2}] 0 [expr {$x + $m4_w/2}] $H
    }
    zt::layout::rect m4 [expr {$xo_trk - $m4_w/2}] [expr {$ypc - 0.15}] [expr {$xt + 0.15}] [expr {$ypc + 0.15}]
    zt::layout::pin col_sh_nmos vdd m4 [expr {$xp_trk - $m4_w/2}] 0 [expr {$xp_trk + $m4_w/2}] $H
    return
}
