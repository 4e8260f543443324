# col_buf.tcl: Magic layout of the column-buffer tile (subckt col_buf only; col_buf_ref
# in the same file is bench-only and is not laid out).
#
# Devices (sizes read from col_buf.spice, drawn by the kit generators):
#   XMrn XMsn  sg13_lv_nmos  vr rdr g vss, vs rds g vss      } the read transmission gates:
#   XMrp XMsp  sg13_lv_pmos  vr rdr_n g vdd, vs rds_n g vdd  } each pair the two fingers of
#              one generated cell (unrotated): contact columns vr | g | vs, g the shared
#              middle one. The NMOS cell sits under the vdd NWell with its gate contacts
#              below, the PMOS cell just inside it with its gate contacts above, and their
#              three columns are strapped straight across on Metal1.
#   XMf  sg13_lv_pmos  vss g out out   follower, ng=2, rotated 90 (W across the column):
#              rows vss / out / vss, gate contacts at the left end; in its own NWell
#              (bulk = out) with an n-tap right of its out row
#   XMb  sg13_lv_pmos  out vbp vdd vdd  current source, rotated 90: rows out (bottom) and
#              vdd (top), gate contact at the left end, an n-tap (vdd) right of it
# Two NWells: the follower's (out) at the bottom, the vdd one (XMb, TG PMOS) at the top,
# NW.b1 1.8 um of PWell apart; the TG NMOS sits in that band with a p-tap strip to its
# left (the tile's substrate tie, on Metal1 to the left vss track). The out well stays
# off the top edge: the switch tile above has a vdd NWell near its bottom.
#
# Tile 10.0 x 8.2 um for the present sizes; the height is the follower's NWell (2.28,
# rotated), NW.b1 (1.8), XMb's NWell (3.3, rotated: L 2 plus its rows) and the 0.4 um
# FEOL margins, rounded up to 0.1 um.
#   Metal2  vr x=2.5, vs x=7.5 full height; the TG's vr/vs straps join them by short
#           horizontals; g runs left from the TG's middle strap and down a riser at
#           x=3.01 to the follower's gate bar; out: a riser at x=8.2 from the
#           follower's out row (and n-tap) to XMb's out row, the out pin; gate risers
#           to the rails. Nothing at x=5.0 near the top edge (the switch tile's column
#           line ends there).
#   Metal3  rails across the tile: rds, rdr below the TG NMOS; rdr_n, rds_n above the TG
#           PMOS and vbp on XMb's gate contact; vss half-rails
#   Metal4  vdd at x=2.5 and 7.5, full height, strapped across at XMb's vdd row, where
#           a stack takes it down to the row (and on Metal1 to XMb's n-tap)
#   Metal1  devices, the TG straps, the follower's vss rows to the right vss track, the
#           p-tap strip to the left one
#
#   y 8.2 ┌──────────────────────── vss (M3) ─────────────────────────┐
#     7.3 │        ┌vdd NWell┐    gate[===== XMb vdd row =====]●─n-tap │  M4 strap to 2.5/7.5
#     6.5 │ vbp ═══│═════════│═════●════════════════════════════════════│  (rails: Metal3,
#     5.9 │ rds_n ═│═════════●═════════════════════════════════════════│   full width)
#     5.4 │ rdr_n ═│══════●══║═════════════════════════════════════════│
#     4.9 │ vr ────┼──●[XMrp|XMsp]●─────── vs    [== XMb out row ==]● │
#     4.0 │ p-tap══   [XMrn|XMsn]  (Metal1 straps vr | g | vs)        ║ │
#     3.6 │ rdr ══════════●═║═════════════════════════════════════════║═│
#     3.0 │ rds ══════════════●═══════════════════════════════════════║═│
#     2.2 │   g riser ┌g┬═════════ vss row ════════════════════════════════ vss track
#     1.5 │   (3.01)  ●─┤═════════ out row ══════════════════════════●═ n-tap
#     0.9 │           └─┴═════════ vss row ════════════════════════════════ vss track
#   y 0.0 └──────── out NWell y 0.4..2.68 ─── vss (M3) ────────────────┘
#        x=0   2.5             5.0                 7.5    8.2         10

namespace eval zt::lay::col_buf {
    # Design rules this script spaces things by (IHP SG13G2 layout rules; the kit's
    # generators own the rules inside each device).
    variable rules [zt::layout::cdict {
        nw_b1       1.80   ;# NW.b1   PWell width between NWells of different nets (out / vdd)
        nw_nact     0.31   ;# NW.d    NWell space to external N+Activ (the TG NMOS)
        nw_ptap     0.24   ;# NW.f    NWell space to the substrate tie (the p-tap strip)
        nw_enc_tap  0.31   ;# NW.e    NWell enclosure of an n-tap (0.24), kept at NW.c 0.31
        tap_gap     0.35   ;# P+Activ to an n-tap's Activ in the same NWell: the rotated
                           ;#         gates reach the Activ's end, so pSD.i 0.30 (pSD over the
                           ;#         PFET gate) + pSD.d1 0.03 (pSD to the tap), rounded up
        ptap_gap    0.50   ;# p-tap Activ to the TG NMOS Activ (Act.b 0.21, pSD.d 0.18 plus
                           ;#         the tap's pSD), kept generous
        tap_w       0.30   ;# tap Activ width: Cont 0.16 (Cnt.a) + 2 x 0.07 (Cnt.c)
        tap_h       0.60   ;# n-tap Activ height (Act.d area 0.122)
        cont        0.16   ;# Cnt.a   contact size
        cont_enc    0.07   ;# Cnt.c   Activ enclosure of Cont
        m1_cap      0.05   ;# M1.c1   Metal1 endcap enclosure of Cont (tap Metal1; also how far
                           ;#         a Metal1 tie overlaps onto a device row's end)
        m1_space    0.18   ;# M1.b    Metal1 space
        m2_space    0.21   ;# M2.b    Metal2 space
        m3_space    0.21   ;# M3.b    Metal3 space (rails, stack pads)
        m3_wide     0.24   ;# M3.e    Metal3 space to the 0.8 um vss rails
        pad         0.30   ;# via pad size on Metal1..Metal4 (Via 0.19 + end caps)
        hpad        0.50   ;# a lone Metal2/Metal3 via pad's length: M2.d/M3.d 0.144 um2 at
                           ;#         0.3 wide (as zt::layout::via_stack draws them)
        via         0.20   ;# Via1/Via2 drawn size (Magic's contact area; 0.19 cut, V1.a)
        act_space   0.21   ;# Act.b   Activ space (current source to the TG PMOS)
        strap_w     0.26   ;# TG Metal1 straps: the generator's contact Metal1 width
        rail_w      0.30   ;# Metal3 rail width (> M3.a 0.20)
        m4_w        0.30   ;# Metal4 vdd track width (> M4.a 0.20)
    }]
    variable params [zt::layout::cdict {
        width       10.0
        height      auto   ;# set by draw: the two NWells, the PWell between, the margins
        rail_pitch  0.54   ;# Metal3 rail pitch (rail_w + M3.b, rounded up)
        strap_via   0.05   ;# TG strap Via1s moved off the contact row, away from the gate
                           ;# contacts' Metal1 (their corners would come within M1.b)
        gbar_dx     0.10   ;# g Via1 left of the follower's gate contacts (its Metal1 pad
                           ;# clear of the rows by M1.b)
        right_x     8.20   ;# out riser and vdd stack: right of the vs track (its 0.5 um
                           ;# Metal2 pad M2.b from it), on both XMb rows
        ptap_x0     0.50   ;# p-tap strip left end (the FEOL margin, plus 0.1 for its pSD)
        ptap_min    1.00   ;# shortest p-tap strip drawn (else the TG has drifted left)
    }]
}

# Rectangles of the generated cell's paint of `type` (cell coordinates), one bbox.
proc zt::lay::col_buf::paint_box {cell type} {
    return [zt::layout::find $cell $type {-50 -50 50 50}]
}

proc zt::lay::col_buf::draw {root} {
    variable rules
    variable params
    dict with rules {}
    set W [dict get $params width]
    set edge $zt::layout::edge
    set tw [dict get $edge trk_width]
    set xr_trk [dict get $edge trk_out]
    set xs_trk [dict get $edge trk_pass]
    set fm [dict get $edge feol_margin]
    set t3 [dict get $edge vss_m3_half]
    set p2 [expr {$pad / 2.0}]
    set s2 [expr {$strap_w / 2.0}]
    set pitch [dict get $params rail_pitch]

    # --- devices, as this layout wires them
    set devs [zt::layout::spice_devices $root col_buf col_buf]
    set want {XMsn {sg13_lv_nmos {vs rds g vss}} XMsp {sg13_lv_pmos {vs rds_n g vdd}}
              XMrn {sg13_lv_nmos {vr rdr g vss}} XMrp {sg13_lv_pmos {vr rdr_n g vdd}}
              XMf  {sg13_lv_pmos {vss g out out}} XMb {sg13_lv_pmos {out vbp vdd vdd}}}
    dict for {name mn} $want {
        set dev [zt::layout::need_dev $devs $name col_buf [expr {$name eq "XMf" ? "" : 1}]]
        lassign $mn model nets
        if {[dict get $dev model] ne $model || [dict get $dev nets] ne $nets} {
            error "col_buf layout: $name must be $model on $nets (the buffer this layout wires)"
        }
        set a($name) [zt::layout::mos_args $dev]
    }
    if {[dict get $a(XMf) nf] != 2 || [dict get $a(XMf) m] != 1} {
        error "col_buf layout: XMf must have ng=2 m=1 (two fingers around one out row; got ng=[dict get $a(XMf) nf] m=[dict get $a(XMf) m])"
    }
    foreach {r s} {XMrn XMsn XMrp XMsp} {
        foreach k {w l} {
            if {[dict get $a($r) $k] != [dict get $a($s) $k]} {
                error "col_buf layout: $r and $s must have the same [string toupper $k] (the two fingers of one generated cell)"
            }
        }
    }
    set nomet {guard 0 viasrc 0 viadrn 0 viagate 0}
    set gn [zt::layout::mos sg13_lv_nmos {*}$a(XMrn) nf 2 {*}$nomet topc 0 botc 1]
    set gp [zt::layout::mos sg13_lv_pmos {*}$a(XMrp) nf 2 {*}$nomet topc 1 botc 0]
    set gf [zt::layout::mos sg13_lv_pmos {*}$a(XMf) {*}$nomet topc 0 botc 1]
    set gb [zt::layout::mos sg13_lv_pmos {*}$a(XMb) {*}$nomet topc 0 botc 1]
    foreach {k g} [list n $gn p $gp f $gf b $gb] {
        set cell($k) [dict get $g cell]
        set cols($k) [dict get $g cols]
    }
    set actn [paint_box $cell(n) ndiff]
    set actp [paint_box $cell(p) pdiff]
    set nwp  [paint_box $cell(p) nwell]
    set gbn  [dict get $gn gbs]
    set gtp  [dict get $gp gts]
    if {[llength $gbn] != 2 || [llength $gtp] != 2} {error "col_buf layout: TG cells without one gate contact per finger"}
    foreach i {0 1 2} {
        if {abs([zt::layout::cx [lindex $cols(n) $i]] - [zt::layout::cx [lindex $cols(p) $i]]) > 1e-3} {
            error "col_buf layout: the TG NMOS and PMOS contact columns differ (their L must match: they are strapped straight)"
        }
    }
    # follower and current source, rotated 90 (x,y) -> (y,-x): rows across the tile,
    # gate contacts (generated below) at the left end
    set rf [lmap c $cols(f) {zt::layout::xform $c 90 0 0}]
    set pcf [lmap c [dict get $gf gbs] {zt::layout::xform $c 90 0 0}]
    set actf [zt::layout::xform [paint_box $cell(f) pdiff] 90 0 0]
    set nwf  [zt::layout::xform [paint_box $cell(f) nwell] 90 0 0]
    set rb [lmap c $cols(b) {zt::layout::xform $c 90 0 0}]
    set pcb [zt::layout::xform [dict get $gb gb] 90 0 0]
    set actb [zt::layout::xform [paint_box $cell(b) pdiff] 90 0 0]
    set nwb  [zt::layout::xform [paint_box $cell(b) nwell] 90 0 0]
    if {[zt::layout::cx [lindex $pcf 0]] > [lindex $actf 0] || [zt::layout::cx $pcb] > [lindex $actb 0]} {
        error "col_buf layout: expected the rotated gate contacts at the left end"
    }
    # rows bottom to top
    set rf [lsort -command {apply {{a b} {expr {[zt::layout::cy $a] < [zt::layout::cy $b] ? -1 : 1}}}} $rf]
    set rb [lsort -command {apply {{a b} {expr {[zt::layout::cy $a] < [zt::layout::cy $b] ? -1 : 1}}}} $rb]

    # --- heights: the out NWell from the bottom margin, NW.b1, the vdd NWell
    set oyf [expr {$fm - [lindex $nwf 1]}]
    set ynf1 [expr {$oyf + [lindex $nwf 3]}]              ;# out NWell top
    set yv0 [expr {$ynf1 + $nw_b1}]                        ;# vdd NWell bottom
    set oyb [expr {$yv0 - [lindex $nwb 1]}]
    set oyp [expr {$yv0 - [lindex $nwp 1]}]               ;# the generators' NWells sit on yv0
    set oyn [expr {$yv0 - $nw_nact - [lindex $actn 3]}]
    set yv1 [expr {max($oyb + [lindex $nwb 3], $oyp + [lindex $nwp 3])}]
    set H [expr {$yv1 + $fm}]
    set H [format %.1f [expr {ceil($H * 10.0 - 1e-6) / 10.0}]]
    dict set params height $H

    set yF  [expr {$oyf + [zt::layout::cy [lindex $rf 1]]}]   ;# follower out row
    set yN  [expr {$oyn + [zt::layout::cy [lindex $cols(n) 0]]}]  ;# TG NMOS contacts
    set yP  [expr {$oyp + [zt::layout::cy [lindex $cols(p) 0]]}]  ;# TG PMOS contacts
    set yBo [expr {$oyb + [zt::layout::cy [lindex $rb 0]]}]   ;# XMb out row
    set yBv [expr {$oyb + [zt::layout::cy [lindex $rb 1]]}]   ;# XMb vdd row
    # strap vias: g on the NMOS side, vr/vs on the PMOS side; gate vias beyond them
    set sv [dict get $params strap_via]
    set yg  [expr {$yN + $sv}]
    set yvv [expr {$yP - $sv}]
    set y_rdr  [expr {$yg - $pad - $m2_space}]
    set y_rds  [expr {$y_rdr - $pitch}]
    set y_rdrn [expr {$yvv + $pad + $m2_space}]
    set y_rdsn [expr {$y_rdrn + $pitch}]
    set y_vbp  [expr {$y_rdsn + $pitch}]
    if {$y_rds - $rail_w/2 < $t3 + $m3_wide - 1e-6} {
        error "col_buf layout: rds rail too close to the bottom vss rail"
    }
    lassign [zt::layout::shift $pcb 0 $oyb] pbx0 pby0 pbx1 pby1
    if {$y_vbp - $p2 < $pby0 - 1e-6 || $y_vbp + $p2 > $pby1 + 1e-6} {
        error "col_buf layout: vbp rail ($y_vbp) outside XMb's gate contact ($pby0..$pby1): XMb too narrow for the rails"
    }
    if {$y_vbp + $rail_w/2 + $m3_space > $yBv - $p2 + 1e-6} {
        error "col_buf layout: vbp rail too close to the vdd stack on XMb's vdd row"
    }
    if {$yBv + $p2 + $m3_wide > $H - $t3 + 1e-6} {
        error "col_buf layout: vdd stack too close to the top vss rail"
    }

    # --- x: the g riser just right of the vr track, the TG block right of the riser
    set xg [expr {$xr_trk + $tw/2 + $m2_space + $p2}]
    set oxt [expr {$xg + $p2 + $m2_space + $p2 - [zt::layout::cx [lindex $gbn 0]]}]
    set xT  [expr {$oxt + [zt::layout::cx [lindex $cols(n) 1]]}]
    set xvr [expr {$oxt + [zt::layout::cx [lindex $cols(n) 0]]}]
    set xvs [expr {$oxt + [zt::layout::cx [lindex $cols(n) 2]]}]
    set xgn [lmap c $gbn {expr {$oxt + [zt::layout::cx $c]}}]
    set xgp [lmap c $gtp {expr {$oxt + [zt::layout::cx $c]}}]
    # follower: its gate contacts just right of the g riser
    set oxf [expr {$xg + [dict get $params gbar_dx] - [zt::layout::cx [lindex $pcf 0]]}]
    set rf  [lmap r $rf {zt::layout::shift $r $oxf $oyf}]
    set pcf [lmap c $pcf {zt::layout::shift $c $oxf $oyf}]
    set actf [zt::layout::shift $actf $oxf $oyf]
    if {$xg + $p2 + $m1_space > [lindex $rf 1 0] + 1e-6} {
        error "col_buf layout: g via too close to the follower's rows"
    }
    set tfx0 [expr {[lindex $actf 2] + $tap_gap}]
    set tfx1 [expr {$tfx0 + $tap_w}]
    set nfx0 [expr {$oxf + [lindex $nwf 0]}]
    set nfx1 [expr {$tfx1 + $nw_enc_tap}]
    if {$nfx1 > $W - $fm + 1e-6} {
        error "col_buf layout: follower with its n-tap ($nfx1) crosses the right FEOL margin (W per finger too large)"
    }
    set xo [dict get $params right_x]
    if {$xo - $hpad/2 < $xs_trk + $tw/2 + $m2_space - 1e-6 || $xo + $hpad/2 > $W - [dict get $edge vss_m2_half] - $m3_wide + 1e-6} {
        error "col_buf layout: right_x $xo does not fit between the vs track and the vss edge"
    }
    # current source: its n-tap inside the right FEOL margin
    set tbx1 [expr {$W - $fm - $nw_enc_tap}]
    set tbx0 [expr {$tbx1 - $tap_w}]
    set oxb [expr {$tbx0 - $tap_gap - [lindex $actb 2]}]
    set rb  [lmap r $rb {zt::layout::shift $r $oxb $oyb}]
    set pcb [zt::layout::shift $pcb $oxb $oyb]
    set actb [zt::layout::shift $actb $oxb $oyb]
    set xpb [zt::layout::cx $pcb]
    if {$xpb - $p2 < [lindex $xgp 1] + $p2 + $m2_space - 1e-6} {
        error "col_buf layout: current source gate too close to the TG (XMb too long for the pitch)"
    }
    foreach r $rb {
        if {[lindex $r 2] < $xo + $p2 - 1e-6} {error "col_buf layout: XMb rows end left of the out/vdd vias at x=$xo (W too small)"}
    }
    if {[lindex $actb 0] < [lindex $actp 2] + $oxt + $act_space - 1e-6} {
        error "col_buf layout: current source runs into the TG PMOS (XMb W too large for the pitch)"
    }

    # XMb's n-tap: at the device centre, inside its NWell by nw_enc_tap
    set ytb [expr {min([zt::layout::cy $actb], $yv1 - $nw_enc_tap - $tap_h/2)}]
    # the p-tap strip, at the TG NMOS's height
    set px0 [dict get $params ptap_x0]
    set px1 [expr {$oxt + [lindex $actn 0] - $ptap_gap}]
    set ycn [expr {$oyn + [zt::layout::cy $actn]}]
    if {$px1 - $px0 < [dict get $params ptap_min]} {error "col_buf layout: no room for the p-tap left of the TG NMOS"}
    if {$ycn + $tap_w/2 > $yv0 - $nw_ptap + 1e-6} {error "col_buf layout: p-tap within NW.f of the vdd NWell"}

    # (from here on col_buf is the edit cell: no zt::layout::find / mos below)
    zt::layout::fresh_cell col_buf
    zt::layout::vss_frame col_buf $W $H

    # --- place
    zt::layout::put $cell(n) TGN $oxt $oyn
    zt::layout::put $cell(p) TGP $oxt $oyp
    zt::layout::put $cell(f) Mf $oxf $oyf 90
    zt::layout::put $cell(b) Mb $oxb $oyb 90

    # --- NWells: the follower's (out) with its n-tap; the vdd one over the TG PMOS,
    # XMb and XMb's n-tap
    set nvx0 [expr {$oxt + [lindex $nwp 0]}]
    zt::layout::rect nwell $nfx0 $fm $nfx1 $ynf1
    zt::layout::rect nwell $nvx0 $yv0 [expr {$W - $fm}] $yv1

    # --- TG: three Metal1 straps NMOS -> PMOS (vr, g, vs)
    foreach x [list $xvr $xT $xvs] {
        zt::layout::rect m1 [expr {$x - $s2}] $yN [expr {$x + $s2}] $yP
    }
    # g: Via1 on the middle strap, Metal2 left to the riser, down to the follower's gate
    zt::layout::crect m1 $xT $yg $pad $pad
    zt::layout::crect via1 $xT $yg $via $via
    zt::layout::rect m2 [expr {$xg - $p2}] [expr {$yg - $p2}] [expr {$xT + $p2}] [expr {$yg + $p2}]
    zt::layout::rect m2 [expr {$xg - $p2}] [expr {$yF - $p2}] [expr {$xg + $p2}] [expr {$yg + $p2}]
    # follower gate bar: Metal1 over both gate contacts, the g Via1 on it
    set bx0 [tcl::mathfunc::min {*}[lmap c $pcf {lindex $c 0}]]
    set by0 [tcl::mathfunc::min {*}[lmap c $pcf {lindex $c 1}]]
    set bx1 [tcl::mathfunc::max {*}[lmap c $pcf {lindex $c 2}]]
    set by1 [tcl::mathfunc::max {*}[lmap c $pcf {lindex $c 3}]]
    zt::layout::rect m1 $bx0 $by0 $bx1 $by1
    zt::layout::crect m1 $xg $yF $pad $pad
    zt::layout::rect m1 $xg [expr {$yF - $p2}] $bx1 [expr {$yF + $p2}]
    zt::layout::crect via1 $xg $yF $via $via
    # vr and vs: Via1 on the outer straps, Metal2 out to the tracks
    foreach {x xt} [list $xvr $xr_trk $xvs $xs_trk] {
        zt::layout::crect m1 $x $yvv $pad $pad
        zt::layout::crect via1 $x $yvv $via $via
        zt::layout::rect m2 [expr {min($x, $xt) - $p2}] [expr {$yvv - $p2}] [expr {max($x, $xt) + $p2}] [expr {$yvv + $p2}]
    }
    foreach x [list $xr_trk $xs_trk] {
        zt::layout::rect m2 [expr {$x - $tw/2}] 0 [expr {$x + $tw/2}] $H
    }
    zt::layout::pin col_buf vr m2 [expr {$xr_trk - $tw/2}] 0 [expr {$xr_trk + $tw/2}] $H
    zt::layout::pin col_buf vs m2 [expr {$xs_trk - $tw/2}] 0 [expr {$xs_trk + $tw/2}] $H

    # --- TG gates to their rails: NMOS (vr side rdr, vs side rds) down, PMOS up
    set railv [dict create]
    foreach x $xgn y [list $y_rdr $y_rds] net {rdr rds} {
        set ypc [expr {$oyn + [zt::layout::cy [lindex $gbn 0]]}]
        zt::layout::rect m1 [expr {$x - $p2}] [expr {$y_rdr - $p2}] [expr {$x + $p2}] [expr {max($ypc, $y_rdr + $p2)}]
        zt::layout::crect via1 $x $y_rdr $via $via
        zt::layout::rect m2 [expr {$x - $p2}] [expr {min($y - $p2, $y_rdr + $p2 - $hpad)}] [expr {$x + $p2}] [expr {$y_rdr + $p2}]
        zt::layout::crect via2 $x $y $via $via
        dict set railv $net $y
    }
    foreach x $xgp y [list $y_rdrn $y_rdsn] net {rdr_n rds_n} {
        set ypc [expr {$oyp + [zt::layout::cy [lindex $gtp 0]]}]
        zt::layout::rect m1 [expr {$x - $p2}] [expr {min($ypc, $y_rdrn - $p2)}] [expr {$x + $p2}] [expr {$y_rdrn + $p2}]
        zt::layout::crect via1 $x $y_rdrn $via $via
        zt::layout::rect m2 [expr {$x - $p2}] [expr {$y_rdrn - $p2}] [expr {$x + $p2}] [expr {max($y + $p2, $y_rdrn - $p2 + $hpad)}]
        zt::layout::crect via2 $x $y $via $via
        dict set railv $net $y
    }
    # vbp: a stack on XMb's gate contact
    zt::layout::via_stack $xpb $y_vbp 1 3 v
    dict set railv vbp $y_vbp
    foreach net {rds rdr rdr_n rds_n vbp} {
        set y [dict get $railv $net]
        zt::layout::rect m3 0 [expr {$y - $rail_w/2}] $W [expr {$y + $rail_w/2}]
        zt::layout::pin col_buf $net m3 0 [expr {$y - $rail_w/2}] $W [expr {$y + $rail_w/2}]
    }

    # --- substrate tie: p-tap strip left of the TG NMOS, Metal1 to the left vss track
    zt::layout::rect psd $px0 [expr {$ycn - $tap_w/2}] $px1 [expr {$ycn + $tap_w/2}]
    zt::layout::rect psc [expr {$px0 + $cont_enc}] [expr {$ycn - $cont/2}] [expr {$px1 - $cont_enc}] [expr {$ycn + $cont/2}]
    zt::layout::rect m1 [expr {$px0 + $cont_enc - $m1_cap}] [expr {$ycn - $s2}] [expr {$px1 - $cont_enc + $m1_cap}] [expr {$ycn + $s2}]
    zt::layout::vss_tie_m1 $W $ycn [expr {$px0 + $cont_enc}] 0 left $s2

    # --- follower: vss rows to the right vss track, out row on to its n-tap and the
    # out riser
    foreach i {0 2} {
        set r [lindex $rf $i]
        zt::layout::vss_tie_m1 $W [zt::layout::cy $r] 0 [expr {[lindex $r 2] - $m1_cap}] right $s2
    }
    set r [lindex $rf 1]
    zt::layout::rect nsd $tfx0 [expr {$yF - $tap_h/2}] $tfx1 [expr {$yF + $tap_h/2}]
    zt::layout::rect nsc [expr {$tfx0 + $cont_enc}] [expr {$yF - $tap_h/2 + $cont_enc}] \
        [expr {$tfx1 - $cont_enc}] [expr {$yF + $tap_h/2 - $cont_enc}]
    set tm1h [expr {$tap_h/2 - $cont_enc + $m1_cap}]
    zt::layout::rect m1 [expr {$tfx0 + $cont_enc - $m1_cap}] [expr {$yF - $tm1h}] [expr {$tfx1 - $cont_enc + $m1_cap}] [expr {$yF + $tm1h}]
    zt::layout::rect m1 [expr {[lindex $r 2] - $m1_cap}] [expr {$yF - $s2}] [expr {max($tfx1 - $cont_enc + $m1_cap, $xo + $p2)}] [expr {$yF + $s2}]
    zt::layout::crect m1 $xo $yF $pad $pad
    zt::layout::crect via1 $xo $yF $via $via
    # out riser up to XMb's out row (the out pin)
    zt::layout::rect m2 [expr {$xo - $p2}] [expr {$yF - $p2}] [expr {$xo + $p2}] [expr {$yBo + $p2}]
    zt::layout::crect m1 $xo $yBo $pad $pad
    zt::layout::crect via1 $xo $yBo $via $via
    zt::layout::pin col_buf out m2 [expr {$xo - $p2}] [expr {$yF - $p2}] [expr {$xo + $p2}] [expr {$yBo + $p2}]

    # --- current source: vdd row on to its n-tap (right of the rows, at the device
    # centre, an L of Metal1) and up a stack to the Metal4 strap; out row: the riser
    zt::layout::rect nsd $tbx0 [expr {$ytb - $tap_h/2}] $tbx1 [expr {$ytb + $tap_h/2}]
    zt::layout::rect nsc [expr {$tbx0 + $cont_enc}] [expr {$ytb - $tap_h/2 + $cont_enc}] \
        [expr {$tbx1 - $cont_enc}] [expr {$ytb + $tap_h/2 - $cont_enc}]
    zt::layout::rect m1 [expr {$tbx0 + $cont_enc - $m1_cap}] [expr {$ytb - $tm1h}] [expr {$tbx1 - $cont_enc + $m1_cap}] [expr {$yBv + $s2}]
    set r [lindex $rb 1]
    zt::layout::rect m1 [expr {[lindex $r 2] - $m1_cap}] [expr {$yBv - $s2}] [expr {$tbx1 - $cont_enc + $m1_cap}] [expr {$yBv + $s2}]
    zt::layout::via_stack $xo $yBv 1 4 h
    # vdd: Metal4 tracks at x=2.5 and 7.5, full height, strapped at the stack
    foreach x [list $xr_trk $xs_trk] {
        zt::layout::rect m4 [expr {$x - $m4_w/2}] 0 [expr {$x + $m4_w/2}] $H
    }
    zt::layout::rect m4 [expr {$xr_trk - $m4_w/2}] [expr {$yBv - $m4_w/2}] [expr {$xo + $p2}] [expr {$yBv + $m4_w/2}]
    zt::layout::pin col_buf vdd m4 [expr {$xs_trk - $m4_w/2}] 0 [expr {$xs_trk + $m4_w/2}] $H
    return
}
