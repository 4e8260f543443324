# rows.tcl: hand analysis of every spec row, from the kit's operating points.
# One deck a corner (hand/bench_hand_op.sp) gives the small-signal figures,
# noise densities, leakage currents and the DC transfer of the read chain;
# the formulas here turn them into each row's figure. Every input comes from
# spec/spec.tcl, the leaf netlists, the kit's model files or that operating
# point. Claims to test: tests/test_hand.tcl holds each against a second
# computation (.noise, the DC transfer, an off-switch transient, a mismatch
# run, the supply current).
namespace eval zt::hand::rows {
    # device -> {instance path in the deck, op values read}
    variable devs {
        sf   {@n.xpix.xmsf.nsg13_lv_nmos    {gm gmb gds sid sfl ids vth vgs vds}}
        sel  {@n.xpix.xmsel.nsg13_lv_nmos   {gm gmb gds sid sfl ids vth vgs vds}}
        sink {@n.xbias.xmsink.nsg13_lv_nmos {gm gmb gds sid sfl ids vdss vds}}
        ref  {@n.xref.xmref.nsg13_lv_nmos   {gm gds sid sfl ids}}
        sw   {@n.xshr.xmsw.nsg13_lv_nmos    {gm gds sid vgs vth lp_cox cgsol weff leff}}
    }
    # what the sweep reads at each pd point (the gain and the switch)
    variable sweepvals {
        sf   {gm gmb gds}
        sel  {gm gmb gds}
        sink {gds ids}
        sw   {gds vgs vth lp_cox}
    }
    variable off @n.xoff.xmsw.nsg13_lv_nmos
    variable offvals {ids ijs ijd igs igd igb}
    # the pd sweep: from vdd down by this much, in this many steps (counts, not times)
    variable pd_span 1.0
    variable pd_steps 40
    variable dc_step 0.005
    # .noise band of the static check: 1 kHz to 100 GHz
    variable fmin 1e3
    variable fmax 1e11
    # the corners the hand analysis is printed at: CI's and the droop corner
    variable corners {tt ss ff ff_hot}
    variable k 1.380649e-23
}
if {![namespace exists ::zt::bench]} { source [file join $::zt::root lib bench.tcl] }

proc zt::hand::rows::kelvin {tc} { return [expr {$tc + 273.15}] }

# ngspice lines that read and echo device values: ZT <prefix><dev>_<val> v
proc zt::hand::rows::echo_vals {prefix spec} {
    variable devs
    set t ""
    dict for {d vals} $spec {
        set path [lindex [dict get $devs $d] 0]
        foreach v $vals {
            append t "let zz = $path\[$v\]\necho \"ZT ${prefix}${d}_$v \$&zz\"\n"
        }
    }
    return $t
}

# The pd points of the sweep, top first.
proc zt::hand::rows::pd_points {vdd} {
    variable pd_span; variable pd_steps
    set out {}
    for {set i 0} {$i <= $pd_steps} {incr i} {
        lappend out [format %.6f [expr {$vdd - $pd_span * $i / double($pd_steps)}]]
    }
    return $out
}

# The droop cases: column level x held level, by name.
proc zt::hand::rows::droop_cases {} {
    return {
        none_hi {colnone holdhi} none_lo {colnone holdlo}
        sat_hi  {colsat holdhi}  sat_lo  {colsat holdlo}
        top_hi  {colhi holdhi}   top_lo  {colhi holdlo}
    }
}

# Fill the deck for one corner.
proc zt::hand::rows::deck {corner} {
    variable devs; variable sweepvals; variable off; variable offvals
    variable fmin; variable fmax; variable pd_span; variable dc_step
    set kit [zt::kit]
    set c [zt::corner $corner]
    set spec [zt::spec]
    set vdd [dict get $c vdd]
    set range [dict get $spec rows cds_inl cond range_v]
    set ophi ""
    dict for {d dv} $devs { dict set all $d [lindex $dv 1] }
    append ophi [echo_vals hi_ $all]
    # levels the droop cases use, kept in shell variables (they outlive the plot)
    append ophi "let zz = v(col)\nset colhi = \$&zz\nset holdhi = \$&zz\n"
    append ophi "let zz = v(col) - $range\nset holdlo = \$&zz\n"
    set sweep ""
    set i 0
    foreach p [pd_points $vdd] {
        append sweep "alter vpd dc = $p\nop\necho \"ZT s${i}_pd $p\"\n"
        append sweep "echo \"ZT s${i}_col \$&v(col)\"\n"
        append sweep [echo_vals s${i}_ $sweepvals]
        incr i
    }
    append sweep "alter vpd dc = $vdd\n"
    set droop "alter vsel dc = 0\nop\nlet zz = v(col)\nset colnone = \$&zz\n"
    append droop "alter vsel dc = $vdd\nalter vpd dc = 0\nop\nlet zz = v(col)\nset colsat = \$&zz\n"
    append droop "alter vpd dc = $vdd\n"
    foreach {name cv} [droop_cases] {
        lassign $cv cvar hvar
        append droop "alter vhc dc = \$$cvar\nalter vho dc = \$$hvar\nop\n"
        append droop "echo \"ZT dr_${name}_vcol \$&v(hcol)\"\necho \"ZT dr_${name}_vhold \$&v(hout)\"\n"
        append droop "let zz = i(vho)\necho \"ZT dr_${name}_itot \$&zz\"\n"
        foreach v $offvals {
            append droop "let zz = $off\[$v\]\necho \"ZT dr_${name}_$v \$&zz\"\n"
        }
    }
    set map [list @CORNER@ $corner @MODELS@ [file join $kit libs.tech ngspice models] \
        @MOS@ [dict get $c mos] @CAP@ [dict get $c cap] @DIO@ [dict get $c dio] \
        @LEAVES@ [file join $::zt::root leaves] @TEMP@ [dict get $c temp] @VDD@ $vdd \
        @IREF@ [dict get $spec column iref] @OPHI@ $ophi @FMIN@ $fmin @FMAX@ $fmax \
        @PDLO@ [format %.6f [expr {$vdd - $pd_span}]] @PDSTEP@ $dc_step \
        @DCPRINT@ "wrdata dc_transfer.txt v(col) v(vr)" \
        @SWEEPOPS@ $sweep @DROOPOPS@ $droop]
    return [string map $map [zt::read_file [file join $::zt::root hand bench_hand_op.sp]]]
}

# Run the decks of the given corners in parallel; dict corner -> raw ZT dict
# (plus dc: list of {pd col vr}).
proc zt::hand::rows::run {corners rundir} {
    set tasks {}
    foreach c $corners { lappend tasks [list $c [file join $rundir hand_$c] [deck $c]] }
    set out [dict create]
    dict for {c r} [zt::bench::pool $tasks] {
        set raw [dict get $r raw]; set rd [dict get $r rundir]
        if {![dict exists $raw done]} { error "hand deck $c failed: see [file join $rd ngspice.out]" }
        set dc {}
        foreach l [split [zt::read_file [file join $rd dc_transfer.txt]] \n] {
            set w [regexp -all -inline {\S+} $l]
            if {[llength $w] >= 4 && [string is double -strict [lindex $w 0]]} {
                lappend dc [list [lindex $w 0] [lindex $w 1] [lindex $w 3]]
            }
        }
        dict set raw dc $dc
        dict set out $c $raw
    }
    return $out
}

proc zt::hand::rows::num {raw key} {
    if {![dict exists $raw $key]} { error "hand: no $key in the operating point" }
    set v [dict get $raw $key]
    if {![string is double -strict $v]} { error "hand: $key = '$v' is not a number" }
    return $v
}

# Small-signal network of the read chain (pd fixed): nodes mid (m) and col (c).
#   follower: G1 = gm+gmb+gds from mid to ground (its gate pd is the input)
#   select:   current mid->col = gds_sel (m - c) - (gm_sel + gmb_sel) c
#   sink:     gds_sink from col to ground
# Returns the col voltage for currents injected into mid and col.
proc zt::hand::rows::solve {g im ic} {
    dict with g {
        set a11 [expr {$G1 + $gsel}]; set a12 [expr {-($gsel + $gms)}]
        set a21 [expr {-$gsel}];      set a22 [expr {$gsel + $gms + $gsk}]
    }
    set det [expr {$a11 * $a22 - $a12 * $a21}]
    return [expr {($a11 * $ic - $a21 * $im) / $det}]
}
proc zt::hand::rows::network {raw p} {
    set G1 [expr {[num $raw ${p}sf_gm] + [num $raw ${p}sf_gmb] + [num $raw ${p}sf_gds]}]
    return [dict create G1 $G1 gsel [num $raw ${p}sel_gds] \
        gms [expr {[num $raw ${p}sel_gm] + [num $raw ${p}sel_gmb]}] gsk [num $raw ${p}sink_gds] \
        gm [num $raw ${p}sf_gm]]
}
# Gain pd -> col and the col node's output resistance.
proc zt::hand::rows::gain {g} { return [solve $g [dict get $g gm] 0.0] }
proc zt::hand::rows::rcol {g} { return [solve $g 0.0 1.0] }

# --- CDS noise -------------------------------------------------------------
# Each thermal source, as the col voltage it makes (open circuit, cap off),
# reaches the hold cap through one pole R_tot C (R_tot = R_col + R_on): a
# white density S gives S/(4 R_tot C) on the cap. The switch's own density
# 4kT R_on gives kT/C * R_on/R_tot. CDS subtracts two independent samples:
# twice the variance. Densities are the model's own (sid), not a gamma guess.
proc zt::hand::rows::noise {raw corner} {
    variable k; variable fmin; variable fmax
    set c [zt::corner $corner]
    set T [kelvin [dict get $c temp]]
    set C [dict get [zt::hand::hold_cap [dict get $c cap]] vr]
    set g [network $raw hi_]
    set rcol [rcol $g]
    set ron [expr {1.0 / [num $raw hi_sw_gds]}]
    set rtot [expr {$rcol + $ron}]
    set gmsk [num $raw hi_sink_gm]
    set gmref [num $raw hi_ref_gm]
    # col voltage per unit noise current of each source
    set tr [dict create \
        follower [solve $g 1.0 0.0] \
        select   [expr {[solve $g -1.0 1.0]}] \
        sink     [solve $g 0.0 1.0] \
        bias     [expr {[solve $g 0.0 1.0] * $gmsk / $gmref}]]
    set dens [dict create follower [num $raw hi_sf_sid] select [num $raw hi_sel_sid] \
        sink [num $raw hi_sink_sid] bias [num $raw hi_ref_sid]]
    set fl [dict create follower [num $raw hi_sf_sfl] select [num $raw hi_sel_sfl] \
        sink [num $raw hi_sink_sfl] bias [num $raw hi_ref_sfl]]
    set terms [dict create]
    set sw [expr {[num $raw hi_sw_sid] / pow([num $raw hi_sw_gds], 2)}]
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
    return [dict create T $T C $C rcol $rcol ron $ron rtot $rtot fp $fp terms $terms \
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
        set sf [expr {[dict get $g gm] / [dict get $g G1]}]
        lappend out [list $frac [lindex $best 1] $sf [lindex $best 2] [num $raw s${i}_sink_gds]]
    }
    return $out
}

# --- droop -----------------------------------------------------------------
proc zt::hand::rows::droop {raw corner} {
    set c [zt::corner $corner]
    set C [dict get [zt::hand::hold_cap [dict get $c cap]] vr]
    set th [dict get [zt::row droop] cond t_hold]
    set out [dict create]
    foreach {name -} [droop_cases] {
        set it [expr {abs([num $raw dr_${name}_itot])}]
        dict set out $name [dict create vcol [num $raw dr_${name}_vcol] vhold [num $raw dr_${name}_vhold] \
            itot $it ch [num $raw dr_${name}_ids] jn [num $raw dr_${name}_ijs] \
            gate [expr {[num $raw dr_${name}_igs] + [num $raw dr_${name}_igd]}] \
            mv [expr {$it * $th / $C * 1e3}]]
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
# Switch and cap sizes from the leaf netlists (um).
proc zt::hand::rows::switch_size {} {
    set d [zt::leafspice::parse [zt::leafspice::leaf_path $::zt::root col_sh_nmos]]
    set p [dict get [lindex [dict get $d col_sh_nmos devices] 0] params]
    return [list [zt::leafspice::um [dict get $p w]] [zt::leafspice::um [dict get $p l]]]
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

# One sample's error from the switch opening: half the channel charge plus the
# gate overlap feedthrough, over the hold cap; and its sigma from the switch's
# Vth, W and L and the cap's area mismatch. CDS takes two such samples (the
# reset level and the signal level, each with its own switch and cap): the
# variances add. The follower, select and sink are common to both samples and
# cancel; the column buffer's term has its place (issue 7).
proc zt::hand::rows::offset {raw corner} {
    set c [zt::corner $corner]
    set vdd [dict get $c vdd]
    set C [dict get [zt::hand::hold_cap [dict get $c cap]] vr]
    set mm [mismatch_params]
    lassign [switch_size] w l
    lassign [plates] np ap
    set svt [expr {[dict get $mm delvto] / sqrt($w * $l)}]
    set sc [expr {[dict get $mm cap] / sqrt($ap) / sqrt($np)}]
    set range [dict get [zt::row cds_inl] cond range_v]
    # the reset-level sample (top) and the signal-level sample (bottom of range)
    set sw [sweep $raw]
    set top [lindex $sw 0 1]
    set bi [lindex [nearest $sw [expr {$top - $range}]] 3]
    set var 0.0; set parts {}
    foreach {lvl i} [list reset 0 signal $bi] {
        set cox [num $raw s${i}_sw_lp_cox]
        set vov [expr {[num $raw s${i}_sw_vgs] - [num $raw s${i}_sw_vth]}]
        set qch [expr {$cox * $vov}]
        set vch [expr {0.5 * $qch / $C}]
        set vft [expr {[num $raw hi_sw_cgsol] * $vdd / $C}]
        set weff [num $raw hi_sw_weff]; set leff [num $raw hi_sw_leff]
        set t_vt [expr {0.5 * $cox * $svt / $C}]
        set t_l  [expr {$vch * [dict get $mm dl] / $leff}]
        set t_w  [expr {($vch + $vft) * [dict get $mm dw] / $weff}]
        set t_c  [expr {($vch + $vft) * $sc}]
        set v1 [expr {$t_vt ** 2 + $t_l ** 2 + $t_w ** 2 + $t_c ** 2}]
        set var [expr {$var + $v1}]
        lappend parts $lvl [dict create vov $vov qch $qch vch $vch vft $vft t_vt $t_vt t_l $t_l t_w $t_w t_c $t_c sigma [expr {sqrt($v1)}]]
    }
    set sig [expr {sqrt($var)}]
    set lim [expr {[dict get [zt::row offset_sigma] limit] * 1e-3}]
    set buf [expr {$lim > $sig ? sqrt($lim * $lim - $sig * $sig) : 0.0}]
    # a differential buffer pair would add sqrt(2) A_vt / sqrt(WL): the area each
    # of its devices needs to stay inside the buffer's share
    set amin [expr {$buf > 0 ? pow(sqrt(2.0) * [dict get $mm delvto] / $buf, 2) : 1e9}]
    return [dict create sigma $sig parts $parts svt $svt sc $sc buffer_share $buf pair_area_um2 $amin mm $mm]
}

# The widest array the brief asks for (columns), from the spec's sizes.
proc zt::hand::rows::max_cols {} {
    set maxc 0
    foreach sz [dict get [zt::spec] sizes] { set maxc [expr {max($maxc, [lindex $sz 1])}] }
    return $maxc
}

# --- current ---------------------------------------------------------------
proc zt::hand::rows::current {raw} {
    set s [zt::spec]
    set iref [dict get $s column iref]
    set isink [num $raw hi_sink_ids]
    set maxc [max_cols]
    set lim [expr {[dict get $s rows current limit] * 1e-6}]
    set one [expr {$isink + $iref}]
    set wide [expr {$isink + $iref / $maxc}]
    return [dict create isink $isink iref $iref maxcols $maxc one $one wide $wide \
        ivdd [expr {-[num $raw ivdd]}] buffer_left [expr {$lim - $one}]]
}

# --- settling, as time ----------------------------------------------------
# Falling edge: the follower is cut off and the sink slews the hold cap; the
# sink current is the operating point's at each column level on the way down
# (it falls where the sink leaves saturation), so the slew time is the
# integral of C dV / I_sink(V) from the reset level down to vlin above the
# end; then one pole C (R_col + R_on) at the end level from vlin to the
# limit. Rising edge: the follower pushes with a large Vgs until it is vlin
# from the end, then one pole at the reset level (where the select device
# saturates and R_col is largest).
proc zt::hand::rows::settling {raw corner} {
    set c [zt::corner $corner]
    set row [zt::row settling]
    set C [dict get [zt::hand::hold_cap [dict get $c cap]] vr]
    set dv [dict get $row cond step_v]
    set eps [expr {[dict get $row limit] * 1e-3}]
    set vlin $::zt::hand::vlin
    set sw [sweep $raw]
    set top [lindex $sw 0 1]
    set bi [lindex [nearest $sw [expr {$top - $dv}]] 3]
    # slew: trapezoids of C / I over the column levels the sweep visited
    set tslew 0.0
    set stop [expr {$top - $dv + $vlin}]
    for {set i 1} {$i < [llength $sw]} {incr i} {
        set v0 [lindex $sw [expr {$i - 1}] 1]; set v1 [lindex $sw $i 1]
        if {$v0 <= $stop} break
        set i0 [num $raw s[expr {$i - 1}]_sink_ids]; set i1 [num $raw s${i}_sink_ids]
        set lo [expr {max($v1, $stop)}]
        set tslew [expr {$tslew + $C * ($v0 - $lo) * 0.5 * (1.0 / $i0 + 1.0 / $i1)}]
    }
    set ib [num $raw s${bi}_sink_ids]
    set tau_lo [expr {$C * ([rcol [network $raw s${bi}_]] + 1.0 / [num $raw s${bi}_sw_gds])}]
    set tau_hi [expr {$C * ([rcol [network $raw s0_]] + 1.0 / [num $raw s0_sw_gds])}]
    set tfall [expr {$tslew + $tau_lo * log($vlin / $eps)}]
    set trise [expr {$tau_hi * log($vlin / $eps)}]
    set win [dict get $row cond t_settle]
    return [dict create tfall $tfall trise $trise tslew $tslew tau_lo $tau_lo tau_hi $tau_hi ib_lo $ib \
        margin [expr {$win - max($tfall, $trise)}] window $win low_reached [expr {$top - [lindex $sw $bi 1]}]]
}

# --- everything, per corner ------------------------------------------------
proc zt::hand::rows::analyse {ops} {
    set out [dict create]
    set range [dict get [zt::row cds_inl] cond range_v]
    dict for {c raw} $ops {
        dict set out $c [dict create \
            levels [dict create col_hi [num $raw col_hi] col_none [num $raw col_none] col_sat [num $raw col_sat] \
                vgs_sf [expr {[num $raw hi_sf_vgs]}] vds_sel [num $raw hi_sel_vds]] \
            noise [noise $raw $c] settling [settling $raw $c] droop [droop $raw $c] \
            inl [inl_hand $raw $range] inl_dc [inl_dc $raw $range] gain_parts [gain_parts $raw $range] \
            offset [offset $raw $c] current [current $raw] onoise [num $raw onoise_total]]
    }
    return $out
}

proc zt::hand::rows::u {v s} { return [format %.3g [expr {$v * $s}]] }

# The report: one table a row, figure beside limit and margin, per corner.
proc zt::hand::rows::report {an} {
    set s [zt::spec]
    set t ""
    set lim [dict get $s rows cds_noise limit]
    append t "CDS noise (thermal budget, rms at the hold caps, CDS = 2 samples; limit $lim uV, brief [dict get $s rows cds_noise brief] uV)\n"
    append t [format "  %-7s %6s %7s %7s %7s | %8s %8s %8s %8s %8s %8s | %8s %8s %8s %8s %7s\n" corner T_C C_pF Rcol_k Ron_k \
        switch follower select sink bias kT/C 1samp cds_th flick_cds total margin]
    dict for {c a} $an {
        set n [dict get $a noise]
        set line [format "  %-7s %6s %7.3f %7.2f %7.2f |" $c [dict get [zt::corner $c] temp] [expr {[dict get $n C] * 1e12}] \
            [expr {[dict get $n rcol] / 1e3}] [expr {[dict get $n ron] / 1e3}]]
        foreach term {switch follower select sink bias} {
            append line [format " %8.1f" [expr {sqrt(2.0 * [dict get $n terms $term]) * 1e6}]]
        }
        set tot [expr {sqrt([dict get $n cds_total]) * 1e6}]
        append line [format " %8.1f | %8.1f %8.1f %8.1f %8.1f %6.0f%%\n" [expr {sqrt(2.0 * [dict get $n ktc]) * 1e6}] \
            [expr {sqrt([dict get $n sample]) * 1e6}] [expr {sqrt([dict get $n cds_thermal]) * 1e6}] \
            [expr {sqrt([dict get $n flicker_cds]) * 1e6}] $tot [expr {100.0 * ($lim - $tot) / $lim}]]
        append t $line
    }
    append t "  (terms: each source's share of the CDS variance, as uV rms; kT/C is sqrt(2kT/C) of the hold cap for scale;\n"
    append t "   flicker through CDS with the samples [format %.2f [expr {[read_dt] * 1e6}]] us apart, from the model's sfl; the pixel's own reset\n"
    append t "   noise (kT/C of pd, uncorrelated between the two samples of a 3T read) is the pixel's, not the column's row)\n"
    set row [dict get $s rows settling]
    append t "\nSettling as time (slew at the sink current, then one pole C (R_col + R_on); window [u [dict get $row cond t_settle] 1e9] ns)\n"
    append t [format "  %-7s %10s %10s %10s %10s %10s %10s %12s\n" corner fall_ns rise_ns slew_ns tau_lo_ns tau_hi_ns ib_lo_uA margin_ns]
    dict for {c a} $an {
        set st [dict get $a settling]
        append t [format "  %-7s %10.0f %10.0f %10.0f %10.1f %10.1f %10.2f %12.0f\n" $c [expr {[dict get $st tfall] * 1e9}] \
            [expr {[dict get $st trise] * 1e9}] [expr {[dict get $st tslew] * 1e9}] [expr {[dict get $st tau_lo] * 1e9}] \
            [expr {[dict get $st tau_hi] * 1e9}] [expr {[dict get $st ib_lo] * 1e6}] \
            [expr {[dict get $st margin] * 1e9}]]
    }
    set row [dict get $s rows droop]
    append t "\nHold droop over [u [dict get $row cond t_hold] 1e6] us (off switch from the operating point, I t / C; limit [dict get $row limit] mV, brief [dict get $row brief] mV)\n"
    append t [format "  %-7s %-8s %7s %7s %11s %11s %11s %11s %9s\n" corner case vcol_V vhold_V channel_A junction_A gate_A total_A droop_mV]
    dict for {c a} $an {
        dict for {name d} [dict get $a droop] {
            append t [format "  %-7s %-8s %7.3f %7.3f %11.3e %11.3e %11.3e %11.3e %9.3f\n" $c $name [dict get $d vcol] \
                [dict get $d vhold] [dict get $d ch] [dict get $d jn] [dict get $d gate] [dict get $d itot] [dict get $d mv]]
        }
        lassign [worst_max [dict get $a droop] mv] wn wv
        append t [format "  %-7s worst: %s, %.3f mV, margin %.0f%%\n" $c $wn $wv [expr {100.0 * ([dict get $row limit] - $wv) / [dict get $row limit]}]]
    }
    append t "  (cases: column with no row selected (none), a saturated pixel (sat), at the reset level (top);\n"
    append t "   held node at the top (hi) or the bottom (lo) of the [dict get $s rows cds_inl cond range_v] V range)\n"
    set row [dict get $s rows cds_inl]
    append t "\nCDS INL over [dict get $row cond range_v] V (the follower path's gain down the swing; limit [dict get $row limit] %, brief [dict get $row brief] %)\n"
    append t [format "  %-7s %8s %8s %10s | %-40s\n" corner hand_% dc_% slope "gain top/mid/bottom (follower alone)"]
    dict for {c a} $an {
        set gp ""
        foreach g [dict get $a gain_parts] { append gp [format "%.3f (%.3f) " [lindex $g 3] [lindex $g 2]] }
        set hi [dict get $a inl]; set dc [dict get $a inl_dc]
        set hv [expr {[lindex $hi 0] eq "failed" ? "short" : [format %.3f [lindex $hi 0]]}]
        set dv [expr {[lindex $dc 0] eq "failed" ? "short" : [format %.3f [lindex $dc 0]]}]
        set sl [expr {[lindex $hi 0] eq "failed" ? "-" : [format %.3f [lindex $hi 1]]}]
        append t [format "  %-7s %8s %8s %10s | %s\n" $c $hv $dv $sl $gp]
    }
    set row [dict get $s rows offset_sigma]
    append t "\nColumn offset sigma after CDS (switch charge injection and feedthrough mismatch, cap mismatch; limit [dict get $row limit] mV, brief [dict get $row brief] mV)\n"
    append t [format "  %-7s %-7s %7s %8s %8s | %8s %8s %8s %8s | %9s %9s %11s\n" corner sample vov_V vch_uV vft_uV \
        s_vt_uV s_L_uV s_W_uV s_C_uV sigma_uV buf_mV pair_um2]
    dict for {c a} $an {
        set o [dict get $a offset]
        dict for {lvl p} [dict get $o parts] {
            append t [format "  %-7s %-7s %7.3f %8.1f %8.1f | %8.2f %8.2f %8.2f %8.2f |" $c $lvl [dict get $p vov] \
                [expr {[dict get $p vch] * 1e6}] [expr {[dict get $p vft] * 1e6}] [expr {[dict get $p t_vt] * 1e6}] \
                [expr {[dict get $p t_l] * 1e6}] [expr {[dict get $p t_w] * 1e6}] [expr {[dict get $p t_c] * 1e6}]]
            if {$lvl eq "signal"} {
                append t [format " %9.2f %9.3f %11.1f\n" [expr {[dict get $o sigma] * 1e6}] \
                    [expr {[dict get $o buffer_share] * 1e3}] [dict get $o pair_area_um2]]
            } else { append t "\n" }
        }
    }
    set mm [dict get [lindex [dict values $an] 0] offset mm]
    append t "  (kit mismatch, 1 sigma: Vth [dict get $mm delvto] V um / sqrt(WL), W [dict get $mm dw] m, L [dict get $mm dl] m, cap [dict get $mm cap] um / sqrt(area);\n"
    append t "   follower, select and sink are common to both samples and cancel; buf_mV is what is left for the column buffer,\n"
    append t "   pair_um2 the W L each device of a differential buffer pair would need to stay inside it)\n"
    set row [dict get $s rows current]
    append t "\nCurrent per column at the supply the row names (sink from the operating point, reference share; limit [dict get $row limit] uA, brief [dict get $row brief] uA)\n"
    append t [format "  %-7s %6s %9s %9s %12s %12s %12s\n" corner vdd sink_uA iref_uA "1 col_uA" "[max_cols] cols_uA" buffer_left]
    dict for {c a} $an {
        set i [dict get $a current]
        append t [format "  %-7s %6.2f %9.3f %9.3f %12.3f %12.3f %12.3f\n" $c [dict get [zt::corner $c] vdd] \
            [expr {[dict get $i isink] * 1e6}] [expr {[dict get $i iref] * 1e6}] [expr {[dict get $i one] * 1e6}] \
            [expr {[dict get $i wide] * 1e6}] [expr {[dict get $i buffer_left] * 1e6}]]
    }
    return $t
}
