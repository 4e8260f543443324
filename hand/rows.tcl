# rows.tcl: hand analysis of every spec row, from the kit's operating points:
# the formulas that turn the operating-point deck's figures into each row's
# figure, and the devices the deck reads (the dict at the top of the
# namespace: the one place their instance paths are written). The deck
# (hand/bench_hand_op.sp, one a corner: small-signal figures, noise
# densities, leakage currents, the DC transfer of the read chain and the net
# current that drives each settling edge) is filled and run by
# hand/rows_deck.tcl; the printed tables are hand/rows_report.tcl's. Every
# input comes from spec/spec.tcl, the leaf netlists, the kit's model files or
# that deck. Claims to test: tests/test_leaf_hand.tcl holds each against a
# second computation (.noise, the DC transfer, a hold transient, a mismatch
# run, a switch-opening transient, the supply current).
#
# The column (leaves/): a 3T pixel whose NMOS follower drives the column from
# its source, with the row select a PMOS in the follower's drain (on when
# sel_n = 0); a sink mirrored from a bench reference; a T-switch a hold cap
# (two NMOS on one gate, a PMOS clamp that ties their middle node to vdd in
# hold). During a read the reset level is vdd - vrst_below (spec read).
namespace eval zt::hand::rows {
    # device -> {deck instance, tile, the role its leaf declares, op values
    # read}. sw is the T's held-side NMOS (role pass: its channel charge and
    # overlap land on the hold cap), sw1 its column-side NMOS (pass_col).
    variable devs {
        sf   {xpix  pixel  follower {gm gmb gds sid sfl ids vth vgs vds}}
        sel  {xpix  pixel  select   {gm gds sid sfl ids vth vgs vds}}
        sink {xbias bias   sink     {gm gmb gds sid sfl ids vdss vds}}
        ref  {xref  bias   ref      {gm gds sid sfl ids}}
        sw1  {xshr  switch pass_col {gds sid vgs vth lp_cox cgsol}}
        sw   {xshr  switch pass     {gm gds sid vgs vth lp_cox cgsol cgdol weff leff}}
    }
    # the style whose column this is ("": the spec's first built style)
    variable style ""
    # what the sweep reads at each pd point (the gain and the switch)
    variable sweepvals {
        sf   {gm gmb gds}
        sel  {gds}
        sink {gds ids}
        sw1  {gds vgs vth}
        sw   {gds vgs vth lp_cox}
    }
    # the off T-switch of a hold: its held-side NMOS (the one whose currents
    # reach the held node) and what the droop reads of it; the middle node
    # and the column-side NMOS's current that the clamp supplies
    variable off {xoff switch pass}
    variable offvals {ids ijs ijd igs igd igb}
    variable off1 {xoff switch pass_col}
    # the edges' copy of the chain: its sink and its follower, whose currents
    # the forced held node's sweep writes beside its own
    variable edge_sink {xbiasf bias sink}
    variable edge_sf   {xpixf pixel follower}
    # the pd sweep: from the reset level down by this much (or to 0 V), in
    # this many steps (counts, not times)
    variable pd_span 1.0
    variable pd_steps 40
    variable dc_step 0.005
    # the edges' forced-hold sweeps: step (a whole fraction of the step_v, so
    # the grid holds both ends), and how far past the levels (a whole number
    # of steps)
    variable edge_step 0.00025
    variable edge_pad 0.02
    # .noise band of the static check: 1 kHz to 100 GHz
    variable fmin 1e3
    variable fmax 1e11
    variable k 1.380649e-23
}
foreach f {rows_deck rows_report} { source [file join $::zt::root hand $f.tcl] }

# The corners the hand analysis is run and printed at: CI's and every corner
# a row of the spec is held at (its cond corners and grid_held; not layout).
proc zt::hand::rows::held_corners {} {
    set s [zt::spec]
    set out [dict get $s ci_corners]
    dict for {name row} [dict get $s rows] {
        set cs [dict get $row cond corners]
        if {[dict exists $s grid_held $name]} { lappend cs {*}[dict get $s grid_held $name] }
        foreach c $cs { if {$c ne "layout" && $c ni $out} { lappend out $c } }
    }
    return $out
}

# The style analysed and the leaf it puts in a tile (switch, pixel, bias).
proc zt::hand::rows::style {} {
    variable style
    return [expr {$style ne "" ? $style : [lindex [zt::floorplan::styles] 0]}]
}
proc zt::hand::rows::leaf {tile} { return [zt::floorplan::tile_leaf [style] $tile] }
# ngspice's name of a role's device in the deck: dev {xshr switch pass} gds
proc zt::hand::rows::dev {d {param ""}} {
    lassign $d inst tile role
    return [zt::leaf::op $inst [leaf $tile] $role $param]
}

proc zt::hand::rows::kelvin {tc} { return [expr {$tc + 273.15}] }

# The pd level of a read's reset sample: vdd - vrst_below (spec read).
proc zt::hand::rows::vtop {corner} {
    return [expr {[dict get [zt::corner $corner] vdd] - [dict get [zt::spec] read vrst_below]}]
}

# The droop cases: column level x held level, by name. Column: at its reset
# level with the row selected (top), with no row selected (none: the sink
# pulls it to 0 V), with a saturated pixel (sat: pd at 0 V, row selected).
# Held level: the top (hi) or the bottom (lo) of the CDS range.
proc zt::hand::rows::droop_cases {} {
    return {
        none_hi {colnone holdhi} none_lo {colnone holdlo}
        sat_hi  {colsat holdhi}  sat_lo  {colsat holdlo}
        top_hi  {colhi holdhi}   top_lo  {colhi holdlo}
    }
}

proc zt::hand::rows::num {raw key} {
    if {![dict exists $raw $key]} { error "hand: no $key in the operating point" }
    set v [dict get $raw $key]
    if {![string is double -strict $v]} { error "hand: $key = '$v' is not a number" }
    return $v
}

# Small-signal network of the read chain (pd the input): nodes mid (m, the
# follower's drain) and col (c, its source).
#   follower: current mid->col = gm (pd - c) - gmb c + gds (m - c)
#   select:   a PMOS with its gate (sel_n) and source and bulk (vdd) at AC
#             ground: gsel = its gds from mid to ground, nothing else
#   sink:     gds_sink from col to ground
# Nodal equations, currents injected im (into mid), ic (into col):
#   (gsel + gds) m - Gs c = im        Gs = gm + gmb + gds
#   -gds m + (Gs + gsk) c = ic
# det = gsel (Gs + gsk) + gds gsk. The col voltage per injected current:
#   follower noise (mid->col, im = -1, ic = 1): gsel / det   ~ 1/(Gs + gsk)
#   select noise   (im = 1):                    gds / det    ~ (gds/gsel)/Gs
#   sink noise, R_col (ic = 1):               (gsel + gds) / det
#   gain pd->col (im = -gm, ic = gm):          gm gsel / det
# so the select sits behind the follower's own output resistance: its noise
# reaches the column divided by gsel/gds (the follower's drain-to-source gain
# back), and the follower's output conductance is Gs gsel/(gsel + gds), i.e.
# 1/G_out = (1/Gs)(1 + gds/gsel). hand/README.md has the derivation.
proc zt::hand::rows::solve {g im ic} {
    dict with g {
        set a11 [expr {$gsel + $gds}]; set a12 [expr {-$Gs}]
        set a21 [expr {-$gds}];        set a22 [expr {$Gs + $gsk}]
    }
    set det [expr {$a11 * $a22 - $a12 * $a21}]
    return [expr {($a11 * $ic - $a21 * $im) / $det}]
}
proc zt::hand::rows::network {raw p} {
    set gm [num $raw ${p}sf_gm]
    set Gs [expr {$gm + [num $raw ${p}sf_gmb] + [num $raw ${p}sf_gds]}]
    return [dict create Gs $Gs gds [num $raw ${p}sf_gds] gsel [num $raw ${p}sel_gds] \
        gsk [num $raw ${p}sink_gds] gm $gm]
}
# Gain pd -> col and the col node's output resistance.
proc zt::hand::rows::gain {g} { set gm [dict get $g gm]; return [solve $g [expr {-$gm}] $gm] }
proc zt::hand::rows::rcol {g} { return [solve $g 0.0 1.0] }
# The T-switch's on-resistance: its two NMOS in series.
proc zt::hand::rows::ron {raw p} {
    return [expr {1.0 / [num $raw ${p}sw1_gds] + 1.0 / [num $raw ${p}sw_gds]}]
}

# --- CDS noise -------------------------------------------------------------
# Each thermal source, as the col voltage it makes (open circuit, cap off),
# reaches the hold cap through one pole R_tot C (R_tot = R_col + R_on): a
# white density S gives S/(4 R_tot C) on the cap. The switch is two channels
# in series, each a voltage density sid/gds^2 (4kT R_on together when
# thermal): kT/C * R_on/R_tot. CDS subtracts two independent samples: twice
# the variance. Densities are the model's own (sid), not a gamma guess.
proc zt::hand::rows::noise {raw corner} {
    variable k; variable fmin; variable fmax
    set c [zt::corner $corner]
    set T [kelvin [dict get $c temp]]
    set C [dict get [zt::hand::hold_cap [dict get $c cap]] vr]
    set g [network $raw hi_]
    set rcol [rcol $g]
    set ron [ron $raw hi_]
    set rtot [expr {$rcol + $ron}]
    set gmsk [num $raw hi_sink_gm]
    set gmref [num $raw hi_ref_gm]
    # col voltage per unit noise current of each source
    set tr [dict create \
        follower [solve $g -1.0 1.0] \
        select   [solve $g 1.0 0.0] \
        sink     [solve $g 0.0 1.0] \
        bias     [expr {[solve $g 0.0 1.0] * $gmsk / $gmref}]]
    set dens [dict create follower [num $raw hi_sf_sid] select [num $raw hi_sel_sid] \
        sink [num $raw hi_sink_sid] bias [num $raw hi_ref_sid]]
    set fl [dict create follower [num $raw hi_sf_sfl] select [num $raw hi_sel_sfl] \
        sink [num $raw hi_sink_sfl] bias [num $raw hi_ref_sfl]]
    set terms [dict create]
    set sw 0.0
    foreach d {sw1 sw} { set sw [expr {$sw + [num $raw hi_${d}_sid] / pow([num $raw hi_${d}_gds], 2)}] }
    dict set terms switch [expr {$sw / (4.0 * $rtot * $C)}]
    dict for {n t} $tr {
        dict set terms $n [expr {$t * $t * [dict get $dens $n] / (4.0 * $rtot * $C)}]
    }
    set one 0.0
    dict for {n v} $terms { set one [expr {$one + $v}] }
    # flicker on the same band as the .noise check, and through the CDS read
    set fp [expr {1.0 / (6.283185307179586 * $rtot * $C)}]
    set dt [read_dt]
    set flband 0.0; set flcds 0.0
    dict for {n t} $tr {
        set kf [expr {$t * $t * [dict get $fl $n]}]
        set flband [expr {$flband + $kf * 0.5 * log((1 + pow($fp / $fmin, 2)) / (1 + pow($fp / $fmax, 2)))}]
        set flcds [expr {$flcds + $kf * [cds_flicker_integral $fp $dt]}]
    }
    return [dict create T $T C $C rcol $rcol ron $ron rtot $rtot fp $fp terms $terms tr $tr \
        gout [expr {1.0 / [solve [dict replace $g gsk 0.0] 0.0 1.0]}] \
        sample $one ktc [expr {$k * $T / $C}] cds_thermal [expr {2.0 * $one}] \
        band_total [expr {$one + $flband}] flicker_cds $flcds dt $dt \
        cds_total [expr {2.0 * $one + $flcds}]]
}

# Time between the two samples of a CDS read (signal, reset, reset sample):
# the reset time plus one settling window, both from the spec.
proc zt::hand::rows::read_dt {} {
    set s [zt::spec]
    return [expr {[dict get $s read t_rst] + [dict get $s rows settling cond t_settle]}]
}
# int_0^inf (1/f) 4 sin^2(pi f dt) / (1 + (f/fp)^2) df, numerically (log steps)
proc zt::hand::rows::cds_flicker_integral {fp dt} {
    set lo [expr {log(1e-4 / $dt)}]; set hi [expr {log(1e3 * $fp)}]
    set n 4000
    set h [expr {($hi - $lo) / $n}]
    set s 0.0
    for {set i 0} {$i <= $n} {incr i} {
        set f [expr {exp($lo + $i * $h)}]
        # d(ln f) = df/f, so the 1/f is taken by the log step
        set y [expr {4.0 * pow(sin(3.141592653589793 * $f * $dt), 2) / (1 + pow($f / $fp, 2))}]
        set w [expr {($i == 0 || $i == $n) ? 0.5 : 1.0}]
        set s [expr {$s + $w * $y * $h}]
    }
    return $s
}

# --- the sweep down the swing ---------------------------------------------
# Points {pd col gain} from the sweep's operating points.
proc zt::hand::rows::sweep {raw} {
    set out {}
    for {set i 0} {[dict exists $raw s${i}_pd]} {incr i} {
        set g [network $raw s${i}_]
        lappend out [list [num $raw s${i}_pd] [num $raw s${i}_col] [gain $g] $i]
    }
    return $out
}

# The sweep point whose column level is nearest a level.
proc zt::hand::rows::nearest {sw level} {
    set best ""; set bd 1e9
    foreach s $sw {
        set d [expr {abs([lindex $s 1] - $level)}]
        if {$d < $bd} { set bd $d; set best $s }
    }
    return $best
}

# Largest deviation from the least-squares line of y(x), over points.
proc zt::hand::rows::inl_of {pts} {
    set n [llength $pts]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach p $pts {
        lassign $p x y
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set b [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set a [expr {($sy - $b * $sx) / $n}]
    set worst 0.0
    foreach p $pts {
        lassign $p x y
        set d [expr {abs($y - ($a + $b * $x))}]
        if {$d > $worst} { set worst $d }
    }
    return [list $worst $b]
}

# Transfer col(pd) over the range the CDS output covers: from the reset level
# down by range_v on the column. pts: {pd col} top first, col falling. Returns
# {inl_percent slope points} or {failed reason} when the column cannot fall range_v.
proc zt::hand::rows::inl_over_range {pts range} {
    set top [lindex $pts 0 1]
    set use {}
    foreach p $pts {
        lassign $p x y
        if {$top - $y <= $range + 1e-12} { lappend use [list $x $y] } else {
            # close the range exactly at top - range by interpolation
            lassign [lindex $use end] x0 y0
            set yt [expr {$top - $range}]
            set xt [expr {$x0 + ($x - $x0) * ($yt - $y0) / ($y - $y0)}]
            lappend use [list $xt $yt]
            break
        }
    }
    if {$top - [lindex $use end 1] < $range - 1e-6} {
        return [list failed "column falls only [format %.3f [expr {$top - [lindex $use end 1]}]] V"]
    }
    lassign [inl_of $use] dev slope
    return [list [expr {100.0 * $dev / $range}] $slope [llength $use]]
}

# Hand INL: the transfer built by integrating the small-signal gain of the
# operating points (trapezoids), so the figure says which conductance bends it.
proc zt::hand::rows::inl_hand {raw range} {
    set sw [sweep $raw]
    set col [lindex $sw 0 1]
    set pts [list [list [lindex $sw 0 0] $col]]
    for {set i 1} {$i < [llength $sw]} {incr i} {
        lassign [lindex $sw [expr {$i - 1}]] p0 - g0
        lassign [lindex $sw $i] p1 - g1
        set col [expr {$col - 0.5 * ($g0 + $g1) * ($p0 - $p1)}]
        lappend pts [list $p1 $col]
    }
    return [inl_over_range $pts $range]
}
# The same from the DC transfer of the deck (the check).
proc zt::hand::rows::inl_dc {raw range} {
    set pts {}
    foreach r [lsort -real -decreasing -index 0 [dict get $raw dc]] { lappend pts [lrange $r 0 1] }
    return [inl_over_range $pts $range]
}

# Gain at the top, middle and bottom of the range, with what sets it:
# the follower alone gm/(gm+gmb+gds), then with the select and the sink.
proc zt::hand::rows::gain_parts {raw range} {
    set sw [sweep $raw]
    set top [lindex $sw 0 1]
    set out {}
    foreach frac {0.0 0.5 1.0} {
        set best [nearest $sw [expr {$top - $frac * $range}]]
        set i [lindex $best 3]
        set g [network $raw s${i}_]
        set sf [expr {[dict get $g gm] / [dict get $g Gs]}]
        lappend out [list $frac [lindex $best 1] $sf [lindex $best 2] [num $raw s${i}_sink_gds]]
    }
    return $out
}

# --- droop -----------------------------------------------------------------
# The off T-switch (gate at 0 V) at each bias a hold can see: its clamp holds
# the middle node at vdd (less the column-side NMOS's leak over the clamp's
# resistance), so the held-side NMOS XMs2 has the middle node as its upper
# terminal and the held node as its lower one: its channel current, set by
# how close the held node sits to the gate's 0 V, charges the held node from
# vdd, whatever the column does. Against it, the held-side junction and the
# gate tunnelling at the held end. I t / C, on the real hold cap.
proc zt::hand::rows::droop {raw corner} {
    set c [zt::corner $corner]
    set C [dict get [zt::hand::hold_cap [dict get $c cap]] vr]
    set th [dict get [zt::row droop] cond t_hold]
    set out [dict create]
    foreach {name -} [droop_cases] {
        # the held node's currents (into it, signed: + charges it): the held-side
        # NMOS's channel from the middle node, its held-side junction and gate
        set is [num $raw dr_${name}_itot]
        dict set out $name [dict create vcol [num $raw dr_${name}_vcol] vhold [num $raw dr_${name}_vhold] \
            vmid [num $raw dr_${name}_vmid] ids1 [num $raw dr_${name}_ids1] \
            isigned $is itot [expr {abs($is)}] ch [num $raw dr_${name}_ids] jn [num $raw dr_${name}_ijs] \
            gate [num $raw dr_${name}_igs] mv [expr {abs($is) * $th / $C * 1e3}]]
    }
    return $out
}
# The worst case (largest droop) of a droop dict: {name mv}.
proc zt::hand::rows::worst_max {d key} {
    set wn ""; set wv ""
    dict for {n v} $d {
        set x [dict get $v $key]
        if {$wv eq "" || $x > $wv} { set wv $x; set wn $n }
    }
    return [list $wn $wv]
}

# --- offset after CDS ------------------------------------------------------
# Pelgrom terms from the kit's mismatch files (1-sigma values).
proc zt::hand::rows::mismatch_params {} {
    set m [file join [zt::kit] libs.tech ngspice models]
    set out [dict create]
    foreach l [split [zt::read_file [file join $m sg13g2_moslv_mismatch.lib]] \n] {
        if {[regexp {^\.param\s+sg13g2_lv_nmos_(\w+)_mm\s*=\s*(\S+)} $l -> k v]} { dict set out $k $v }
    }
    foreach l [split [zt::read_file [file join $m capacitors_mod_mismatch.lib]] \n] {
        if {[regexp {cap_carea_mm='agauss\(1,\s*([0-9.eE+-]+)} $l -> v]} { dict set out cap $v; break }
    }
    foreach k {delvto dw dl cap} {
        if {![dict exists $out $k]} { error "mismatch parameter $k not found in the kit" }
    }
    return $out
}
# Switch sizes from the leaf netlist: {w l ng} of one of the T's NMOS (um,
# w the total width), by the role the leaf declares (pass, pass_col). The
# model's lp_cox and weff are those of one finger.
proc zt::hand::rows::switch_size {{role pass}} {
    set sl [leaf switch]
    set inst [zt::leaf::inst $sl $role]
    set d [zt::leafspice::parse [zt::leafspice::leaf_path $::zt::root $sl]]
    foreach dev [dict get $d $sl devices] {
        if {[string equal -nocase [dict get $dev name] $inst]} {
            set p [dict get $dev params]
            set ng [expr {[dict exists $p ng] ? [dict get $p ng] : 1}]
            return [list [zt::leafspice::um [dict get $p w]] [zt::leafspice::um [dict get $p l]] $ng]
        }
    }
    error "$sl has no $inst"
}
proc zt::hand::rows::plates {} {
    set d [zt::leafspice::parse [zt::leafspice::leaf_path $::zt::root cds_caps]]
    set n 0
    foreach dev [dict get $d cds_caps devices] {
        if {[lindex [dict get $dev nets] 0] eq "vr"} {
            incr n
            set a [expr {[zt::leafspice::um [dict get $dev params w]] * [zt::leafspice::um [dict get $dev params l]]}]
        }
    }
    return [list $n $a]
}

# One sample's error from the T-switch opening on a fast gate edge, over the
# hold cap C. While the gate falls from vdd to where the pair stops
# conducting (vov below vdd), col, mid and the held node are joined by the
# two channels; the edge is fast against R_on C (the held node cannot be
# recharged from the column) but slow against the channels' own transit, so
# the charge each channel gives up, and what the gate's overlaps put on mid,
# leaves through both ends in proportion to the conductance to each: along
# the path col - XMs1 - mid - XMs2 - out, a charge at a fraction x of the way
# reaches out with weight x. So the held node takes
#   channels  Q1/4 + 3 Q2/4            (Q = C_ox W L vov of each NMOS)
#   mid       (C_ov,mid / 2) vov       (XMs1's and XMs2's overlaps on mid)
#   feedthrough C_ov,out vdd           (XMs2's overlap on the held node, the
#                                       whole swing)
# Once the pair is off mid is cut off from the held node and the clamp takes
# it to vdd. A single switch by the same rule gives the familiar Q/2 + C_ov vdd.
# Sigma: each NMOS's Vth moves its own channel charge and the end of the
# conducting swing (dV/dVth1 = (C_ox/4 + C_ov,mid/4)/C, dV/dVth2 =
# (3 C_ox/4 + C_ov,mid/4)/C, independent); each NMOS's L moves its channel
# charge in proportion, W the whole pedestal; the cap's area mismatch moves
# the whole pedestal. CDS takes two
# such samples (the reset level and the signal level, each with its own
# switch and cap): the variances add. The follower, select and sink are
# common to both samples and cancel; the column buffer's term has its place.
proc zt::hand::rows::offset {raw corner} {
    set c [zt::corner $corner]
    set vdd [dict get $c vdd]
    set C [dict get [zt::hand::hold_cap [dict get $c cap]] vr]
    set mm [mismatch_params]
    lassign [switch_size pass] w l ng
    lassign [switch_size pass_col] w1 l1 ng1
    lassign [plates] np ap
    set svt [expr {[dict get $mm delvto] / sqrt($w * $l)}]
    set svt1 [expr {[dict get $mm delvto] / sqrt($w1 * $l1)}]
    set sc [expr {[dict get $mm cap] / sqrt($ap) / sqrt($np)}]
    set range [dict get [zt::row cds_inl] cond range_v]
    # overlaps: XMs1's source and XMs2's drain sit on mid, XMs2's source on out
    set cmid [expr {[num $raw hi_sw1_cgsol] + [num $raw hi_sw_cgdol]}]
    set cout [num $raw hi_sw_cgsol]
    # the reset-level sample (top) and the signal-level sample (bottom of range)
    set sw [sweep $raw]
    set top [lindex $sw 0 1]
    set bi [lindex [nearest $sw [expr {$top - $range}]] 3]
    set var 0.0; set parts {}
    foreach {lvl i} [list reset 0 signal $bi] {
        set cox2 [expr {$ng * [num $raw s${i}_sw_lp_cox]}]
        # XMs1 has the same finger geometry as XMs2 (one generator cell)
        set cox1 [expr {$ng1 * [num $raw s${i}_sw_lp_cox] * ($w1 * $l1 / $ng1) / ($w * $l / $ng)}]
        set vov [expr {[num $raw s${i}_sw_vgs] - [num $raw s${i}_sw_vth]}]
        set vov1 [expr {[num $raw s${i}_sw1_vgs] - [num $raw s${i}_sw1_vth]}]
        # below threshold the channel holds next to no charge
        set q2 [expr {$cox2 * max($vov, 0.0)}]; set q1 [expr {$cox1 * max($vov1, 0.0)}]
        set qch [expr {0.25 * $q1 + 0.75 * $q2}]
        set vch [expr {$qch / $C}]
        set vmid [expr {0.5 * $cmid * max($vov, 0.0) / $C}]
        set vft [expr {$cout * $vdd / $C}]
        set weff [num $raw hi_sw_weff]; set leff [num $raw hi_sw_leff]
        # (a pair below threshold gives up no channel charge: no Vth term)
        set on [expr {$vov > 0 ? 1.0 : 0.0}]
        set a1 [expr {$on * (0.25 * $cox1 + 0.25 * $cmid) / $C}]
        set a2 [expr {$on * (0.75 * $cox2 + 0.25 * $cmid) / $C}]
        set t_vt [expr {sqrt(pow($a1 * $svt1, 2) + pow($a2 * $svt, 2))}]
        # L: each NMOS's channel charge in proportion, independently (the
        # kit's dl_mm is absolute, per instance); W: the kit's dw_mm on each
        # instance's total width (weff is one finger's)
        set t_l  [expr {[dict get $mm dl] / $leff * hypot(0.25 * $q1, 0.75 * $q2) / $C}]
        set t_w  [expr {($vch + $vmid + $vft) * [dict get $mm dw] / ($weff * $ng)}]
        set t_c  [expr {($vch + $vmid + $vft) * $sc}]
        set v1 [expr {$t_vt ** 2 + $t_l ** 2 + $t_w ** 2 + $t_c ** 2}]
        set var [expr {$var + $v1}]
        lappend parts $lvl [dict create vov $vov q1 $q1 q2 $q2 qch $qch vch $vch vmid $vmid vft $vft \
            pedestal [expr {$vch + $vmid + $vft}] t_vt $t_vt t_l $t_l t_w $t_w t_c $t_c sigma [expr {sqrt($v1)}]]
    }
    set sig [expr {sqrt($var)}]
    set lim [expr {[dict get [zt::row offset_sigma] limit] * 1e-3}]
    set buf [expr {$lim > $sig ? sqrt($lim * $lim - $sig * $sig) : 0.0}]
    # a differential buffer pair would add sqrt(2) A_vt / sqrt(WL): the area each
    # of its devices needs to stay inside the buffer's share
    set amin [expr {$buf > 0 ? pow(sqrt(2.0) * [dict get $mm delvto] / $buf, 2) : 1e9}]
    return [dict create sigma $sig parts $parts svt $svt sc $sc cmid $cmid cout $cout \
        buffer_share $buf pair_area_um2 $amin mm $mm]
}

# The widest array the specification asks for (columns), from the spec's sizes.
proc zt::hand::rows::max_cols {} {
    set maxc 0
    foreach sz [dict get [zt::spec] sizes] { set maxc [expr {max($maxc, [lindex $sz 1])}] }
    return $maxc
}

# --- current ---------------------------------------------------------------
# The column buffer's current: its reference current times the W/L of its
# current source over its reference's (the netlists' sizes; the deck holds no
# buffer, so this part is the mirror's ratio, not an operating point).
proc zt::hand::rows::buffer_current {} {
    set bl [zt::floorplan::shared buffer]
    set d [zt::leafspice::parse [zt::leafspice::leaf_path $::zt::root $bl]]
    foreach role {source ref} {
        lassign [dict values [zt::leaf::device $bl $role]] inst - sub
        foreach dev [dict get $d $sub devices] {
            if {[string equal -nocase [dict get $dev name] $inst]} {
                set p [dict get $dev params]
                set r($role) [expr {[zt::leafspice::um [dict get $p w]] / [zt::leafspice::um [dict get $p l]]}]
            }
        }
    }
    return [expr {[dict get [zt::spec] buffer iref] * $r(source) / $r(ref)}]
}
proc zt::hand::rows::current {raw} {
    set s [zt::spec]
    set iref [dict get $s column iref]
    set irefb [dict get $s buffer iref]
    set isink [num $raw hi_sink_ids]
    set ibuf [buffer_current]
    set maxc [max_cols]
    set lim [expr {[dict get $s rows current limit] * 1e-6}]
    # one column: sink, buffer and both references; the widest array shares them
    set one [expr {$isink + $ibuf + $iref + $irefb}]
    set wide [expr {$isink + $ibuf + ($iref + $irefb) / $maxc}]
    return [dict create isink $isink iref $iref ibuf $ibuf irefb $irefb maxcols $maxc one $one wide $wide \
        sink_ref [expr {$isink + $iref}] ivdd [expr {-[num $raw ivdd]}] margin_one [expr {$lim - $one}]]
}

# --- settling, as time ----------------------------------------------------
# Each edge as pd steps (the hand's step is at pd, clean), quasi-static: the
# column node's own capacitance is small next to the hold cap's, so at each
# level V of the hold cap the chain (pixel, sink, T-switch) delivers the
# current I(V) it gives with the held node on a source. The deck forces a
# copy's held node over the step and reads I(V): falling, pd one column step
# under the reset level (the follower nearly off, the sink discharging, its
# current falling where it leaves saturation); rising, pd at the reset level
# (the follower charging as far as the PMOS select in its drain lets it, the
# T-switch near the top in weak inversion). The time to come within the limit
# eps of the end V_end (where I = 0) is C * integral dV / |I|, taken in
# u = ln|V_end - V| as C * integral R du with R = |V_end - V| / |I|, smooth
# down to the end (R -> R_col + R_on there). Beside it, for what sets it: the
# slew (to vlin short of the end) and the one-pole form C (R_col + R_on)
# ln(vlin / eps) with the network's R_col and the switch's R_on at the end.
proc zt::hand::rows::settling {raw corner} {
    set c [zt::corner $corner]
    set row [zt::row settling]
    set C [dict get [zt::hand::hold_cap [dict get $c cap]] vr]
    set dv [dict get $row cond step_v]
    set eps [expr {[dict get $row limit] * 1e-3}]
    set vlin $::zt::hand::vlin
    set sw [sweep $raw]
    set top [num $raw col_hi]
    set bi [lindex [nearest $sw [expr {$top - $dv}]] 3]
    set fall [dict get $raw edge_fall]; set rise [dict get $raw edge_rise]
    # each edge starts where the other ends
    set end_f [edge_zero $fall]; set end_r [edge_zero $rise]
    set f [edge_time $fall $C $end_r $end_f $eps]
    set r [edge_time $rise $C $end_f $end_r $eps]
    set fs [edge_time $fall $C $end_r $end_f $vlin]
    set rs [edge_time $rise $C $end_f $end_r $vlin]
    set tau_lo [expr {$C * ([rcol [network $raw s${bi}_]] + [ron $raw s${bi}_])}]
    set tau_hi [expr {$C * ([rcol [network $raw s0_]] + [ron $raw s0_])}]
    set tfall [dict get $f t]; set trise [dict get $r t]
    set win [dict get $row cond t_settle]
    return [dict create tfall $tfall trise $trise tslew [dict get $fs t] tslew_rise [dict get $rs t] \
        tau_lo $tau_lo tau_hi $tau_hi ib_lo [edge_at $fall $end_f 2] \
        irise_max [edge_max $rise $end_f [expr {$end_r - $vlin}]] \
        tfall_pole [expr {[dict get $fs t] + $tau_lo * log($vlin / $eps)}] \
        trise_pole [expr {[dict get $rs t] + $tau_hi * log($vlin / $eps)}] \
        rtot_lo_dc [dict get $f r_end] rtot_hi_dc [dict get $r r_end] \
        end_fall $end_f end_rise $end_r step [expr {$end_r - $end_f}] \
        margin [expr {$win - max($tfall, $trise)}] window $win low_reached [expr {$top - [lindex $sw $bi 1]}]]
}
# Column k of an edge sweep ({v inet isink isf}, v ascending) at level v.
proc zt::hand::rows::edge_at {pts v {k 1}} {
    for {set j 1} {$j < [llength $pts]} {incr j} {
        set x0 [lindex $pts $j-1 0]; set x1 [lindex $pts $j 0]
        if {$x1 >= $v} {
            set y0 [lindex $pts $j-1 $k]; set y1 [lindex $pts $j $k]
            return [expr {$y0 + ($y1 - $y0) * ($v - $x0) / ($x1 - $x0)}]
        }
    }
    error "edge sweep does not reach [format %.4f $v] V"
}
# The level where an edge sweep's current crosses zero (the edge's end).
proc zt::hand::rows::edge_zero {pts} {
    for {set j 1} {$j < [llength $pts]} {incr j} {
        lassign [lindex $pts $j-1] x0 y0; lassign [lindex $pts $j] x1 y1
        if {$y0 == 0} { return $x0 }
        if {($y0 > 0) != ($y1 > 0)} { return [expr {$x0 - $y0 * ($x1 - $x0) / ($y1 - $y0)}] }
    }
    error "edge sweep: the current never crosses zero"
}
# Time for a cap C driven by the sweep's current from vstart until it is x_end
# from vend: C * integral R du, u = ln x, x = |vend - V|, R = x / |I(V)|,
# trapezoids on the sweep's points (interpolated at both ends). Returns dict
# t and r_end (R at x_end: the DC R_col + R_on when x_end is small). A current
# that pushes away from vend anywhere on the way gives an infinite time.
proc zt::hand::rows::edge_time {pts C vstart vend x_end} {
    set dir [expr {$vend > $vstart ? 1 : -1}]
    set x0 [expr {abs($vend - $vstart)}]
    set xs [list $x0]
    foreach p $pts {
        set x [expr {$dir * ($vend - [lindex $p 0])}]
        if {$x > $x_end && $x < $x0} { lappend xs $x }
    }
    lappend xs $x_end
    set xs [lsort -real -decreasing -unique $xs]
    set us {}; set rs {}
    foreach x $xs {
        set i [expr {$dir * [edge_at $pts [expr {$vend - $dir * $x}]]}]
        if {$i <= 0} { return [dict create t Inf r_end Inf] }
        lappend us [expr {log($x)}]; lappend rs [expr {$x / $i}]
    }
    set t 0.0
    for {set j 1} {$j < [llength $us]} {incr j} {
        set t [expr {$t + $C * ([lindex $us $j-1] - [lindex $us $j]) * 0.5 * ([lindex $rs $j-1] + [lindex $rs $j])}]
    }
    return [dict create t $t r_end [lindex $rs end]]
}
# Largest |current| over [a, b] of an edge sweep.
proc zt::hand::rows::edge_max {pts a b} {
    set m 0.0
    foreach p $pts { if {[lindex $p 0] >= $a && [lindex $p 0] <= $b} { set m [expr {max($m, abs([lindex $p 1]))}] } }
    return $m
}

# --- everything, per corner ------------------------------------------------
proc zt::hand::rows::analyse {ops} {
    set out [dict create]
    set range [dict get [zt::row cds_inl] cond range_v]
    dict for {c raw} $ops {
        dict set out $c [dict create \
            levels [dict create col_hi [num $raw col_hi] col_none [num $raw col_none] col_sat [num $raw col_sat] \
                pd_top [vtop $c] vgs_sf [num $raw hi_sf_vgs] vds_sel [expr {abs([num $raw hi_sel_vds])}] \
                mid [num $raw mid_hi] pd_step [num $raw pd_step]] \
            noise [noise $raw $c] settling [settling $raw $c] droop [droop $raw $c] \
            inl [inl_hand $raw $range] inl_dc [inl_dc $raw $range] gain_parts [gain_parts $raw $range] \
            offset [offset $raw $c] current [current $raw] onoise [num $raw onoise_total]]
    }
    return $out
}

# One row's hand figure at a corner, in the row's unit (what the benches'
# figures are held against): CDS noise rms (uV), CDS INL (%), worst droop (mV).
proc zt::hand::rows::figure {an corner row} {
    set a [dict get $an $corner]
    switch -- $row {
        cds_noise { return [expr {1e6 * sqrt([dict get $a noise cds_total])}] }
        cds_inl   { return [lindex [dict get $a inl] 0] }
        droop     { return [lindex [worst_max [dict get $a droop] mv] 1] }
        default   { error "no hand figure for row $row" }
    }
}
