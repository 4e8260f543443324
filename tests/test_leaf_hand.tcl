# Leaf level, hand analysis (hand/rows.tcl): each hand figure against a second
# computation (.noise, the DC transfer, an off-switch transient, the kit's
# mismatch models, the supply current), each formula on a synthetic case whose
# answer is known (a factor of 2 in any term shows), the worst-case picking on
# both sides, and the spec table fixed at the milestone.
source [file join $zt::root scripts milestone.tcl]


test leaf.hand_noise_budget_matches_dot_noise {
    # the budget on the .noise band (thermal terms plus flicker from fmin up)
    # against ngspice's integrated .noise of the same static tracking case
    dict for {c a} [hand_an] {
        set n [dict get $a noise]
        set hand [expr {sqrt([dict get $n band_total])}]
        set sim [dict get $a onoise]
        puts [format "  %-6s hand %.1f uV, .noise %.1f uV (%+.1f%%); CDS figure %.1f uV" $c [expr {$hand * 1e6}] \
            [expr {$sim * 1e6}] [expr {100 * ($hand / $sim - 1)}] [expr {sqrt([dict get $n cds_total]) * 1e6}]]
        expect {abs($hand / $sim - 1) < 0.10} "$c hand noise within 10% of .noise"
        # CDS: two independent samples, twice the variance of one
        expect {abs([dict get $n cds_thermal] / [dict get $n sample] - 2.0) < 1e-9} "$c CDS thermal is two samples"
        # the chain adds to the switch: a sample is above the switch's own share
        expect {[dict get $n sample] > [dict get $n terms switch]} "$c total above the switch term"
    }
}

# A synthetic operating point: follower, select (PMOS in the follower's
# drain: only its gds counts), sink, reference, the T-switch's two NMOS.
proc synth_op {args} {
    set raw [dict create hi_sf_gm 100e-6 hi_sf_gmb 0 hi_sf_gds 0 hi_sf_sid 0 hi_sf_sfl 0 \
        hi_sel_gds 1e6 hi_sel_sid 0 hi_sel_sfl 0 \
        hi_sink_gm 50e-6 hi_sink_gds 0 hi_sink_sid 0 hi_sink_sfl 0 \
        hi_ref_gm 10e-6 hi_ref_sid 0 hi_ref_sfl 0 hi_sw_gds 1e9 hi_sw_sid 0 hi_sw1_gds 1e9 hi_sw1_sid 0]
    foreach {k v} $args { dict set raw $k $v }
    return $raw
}
test leaf.hand_noise_terms_on_known_cases {
    # each term's formula where the answer is known by hand:
    #   the T-switch alone (R_col ~ 0): two resistors in series, kT/C together
    #   follower alone, R_on ~ 0: S / (4 Gs C) with R_tot = 1/Gs
    #   sink alone: the same S / (4 Gs C); bias line: times (gm_sink/gm_ref)^2
    set k $zt::hand::rows::k
    set c tt
    set Tk [expr {[dict get [zt::corner $c] temp] + 273.15}]
    set C [dict get [zt::hand::hold_cap [dict get [zt::corner $c] cap]] vr]
    set ktc [expr {$k * $Tk / $C}]
    set r1 10e3; set r2 5e3
    set n [zt::hand::rows::noise [synth_op hi_sf_gm 1e3 hi_sw1_gds [expr {1 / $r1}] hi_sw1_sid [expr {4 * $k * $Tk / $r1}] \
        hi_sw_gds [expr {1 / $r2}] hi_sw_sid [expr {4 * $k * $Tk / $r2}]] $c]
    expect {abs([dict get $n sample] / $ktc - 1) < 1e-3} "T-switch alone gives kT/C ([dict get $n sample] vs $ktc)"
    expect {abs([dict get $n ron] - ($r1 + $r2)) < 1e-6} "T-switch on-resistance is the series pair"
    set G1 100e-6; set S 1e-24
    set n [zt::hand::rows::noise [synth_op hi_sf_sid $S] $c]
    set want [expr {$S / (4 * $G1 * $C)}]
    expect {abs([dict get $n terms follower] / $want - 1) < 1e-3} "follower term S/(4 Gs C)"
    set n [zt::hand::rows::noise [synth_op hi_sink_sid $S] $c]
    expect {abs([dict get $n terms sink] / $want - 1) < 1e-3} "sink term S/(4 Gs C)"
    set n [zt::hand::rows::noise [synth_op hi_ref_sid $S] $c]
    expect {abs([dict get $n terms bias] / ($want * 25.0) - 1) < 1e-3} "bias term times (gm_sink/gm_ref)^2 = 25"
}

test leaf.hand_select_in_drain_on_known_cases {
    # the select is a PMOS in the follower's drain (hand/README.md):
    #  - an ideal follower (gds 0) hides it: its noise does not reach the column
    #    (it would, as kT/C-like series noise, with the select in the source)
    #  - a follower that is only a resistor 1/gf (gm = gmb = 0) is in series with
    #    the select's 1/gsel: R_col = 1/gf + 1/gsel, and the two thermal noises
    #    together give kT/C
    #  - a real follower: 1/G_out = (1/Gs)(1 + gds/gsel), gain gm gsel / det
    set k $zt::hand::rows::k
    set c tt
    set Tk [expr {[dict get [zt::corner $c] temp] + 273.15}]
    set C [dict get [zt::hand::hold_cap [dict get [zt::corner $c] cap]] vr]
    set gsel 50e-6; set S 1e-23
    set n [zt::hand::rows::noise [synth_op hi_sel_gds $gsel hi_sel_sid $S] $c]
    expect {[dict get $n terms select] == 0.0} "ideal follower: no select noise on the column ([dict get $n terms select])"
    set gf 20e-6
    set n [zt::hand::rows::noise [synth_op hi_sf_gm 0 hi_sf_gds $gf hi_sf_sid [expr {4 * $k * $Tk * $gf}] \
        hi_sel_gds $gsel hi_sel_sid [expr {4 * $k * $Tk * $gsel}]] $c]
    expect {abs([dict get $n rcol] / (1 / $gf + 1 / $gsel) - 1) < 1e-9} "resistor follower: R_col = 1/gf + 1/gsel ([dict get $n rcol])"
    expect {abs([dict get $n sample] / ($k * $Tk / $C) - 1) < 1e-3} "resistor follower and select: kT/C together"
    expect {abs([dict get $n terms select] / [dict get $n terms follower] - $gf / $gsel) < 1e-9} "the select's share against the follower's: gf/gsel, as the resistances"
    set gm 100e-6; set gmb 15e-6; set gds 10e-6; set gsel 70e-6; set gsk 2e-6
    set g [dict create Gs [expr {$gm + $gmb + $gds}] gds $gds gsel $gsel gsk 0.0 gm $gm]
    set Gs [expr {$gm + $gmb + $gds}]
    set want [expr {(1 / $Gs) * (1 + $gds / $gsel)}]
    expect {abs([zt::hand::rows::rcol $g] / $want - 1) < 1e-9} "1/G_out = (1/Gs)(1 + gds/gsel)"
    dict set g gsk $gsk
    set det [expr {$gsel * ($Gs + $gsk) + $gds * $gsk}]
    expect {abs([zt::hand::rows::gain $g] / ($gm * $gsel / $det) - 1) < 1e-9} "gain gm gsel / det"
    expect {abs([zt::hand::rows::solve $g 1.0 0.0] / ($gds / $det) - 1) < 1e-9} "select noise reaches the column as gds / det"
}

test leaf.hand_settling_r_end_matches_network {
    # the column's output resistance with the select in the drain, from the
    # network (plus the T's two channels), against the DC slope of the deck's
    # forced-hold sweep at each edge's end (follower at the reset level, and
    # one step down)
    dict for {c a} [hand_an] {
        set st [dict get $a settling]
        set C [dict get $a noise C]
        foreach {e tau r} {lo tau_lo rtot_lo_dc hi tau_hi rtot_hi_dc} {
            set rn [expr {[dict get $st $tau] / $C}]
            set rd [dict get $st $r]
            puts [format "  %-6s %s: network %.2f kOhm, DC sweep %.2f kOhm" $c $e [expr {$rn / 1e3}] [expr {$rd / 1e3}]]
            expect {abs($rn / $rd - 1) < 0.05} "$c $e end: network R_col + R_on within 5% of the DC sweep"
        }
        # the sweep's step is the spec's
        expect {abs([dict get $st step] - [dict get [zt::row settling] cond step_v]) < 2e-3} "$c edge step [dict get $st step] V"
    }
}

test leaf.hand_settling_time_on_known_edges {
    # edge_time on currents whose answer is known: a pure resistor (one pole,
    # C R ln(x0/eps)) and a constant current (slew, C (x0 - eps) / I), both
    # directions; a current that pushes the wrong way never gets there
    set C 2e-12; set R 20e3; set vend 0.7; set x0 0.5; set eps 5e-4; set I 5e-6
    set lin {}; set cst {}; set bad {}
    for {set k 0} {$k <= 2800} {incr k} {
        set v [expr {0.15 + $k * 0.00025}]
        lappend lin [list $v [expr {($vend - $v) / $R}]]
        lappend cst [list $v [expr {$v < $vend ? $I : -$I}]]
        lappend bad [list $v [expr {$v < 0.5 ? -$I : ($vend - $v) / $R}]]
    }
    set t [dict get [zt::hand::rows::edge_time $lin $C [expr {$vend - $x0}] $vend $eps] t]
    expect {abs($t / ($C * $R * log($x0 / $eps)) - 1) < 1e-3} "resistor: C R ln(x0/eps) ([expr {$t * 1e9}] ns)"
    set t [dict get [zt::hand::rows::edge_time $cst $C [expr {$vend - $x0}] $vend $eps] t]
    expect {abs($t / ($C * ($x0 - $eps) / $I) - 1) < 1e-3} "constant current rising: C dV / I"
    set t [dict get [zt::hand::rows::edge_time $cst $C [expr {$vend + 0.1}] $vend $eps] t]
    expect {abs($t / ($C * (0.1 - $eps) / $I) - 1) < 1e-3} "constant current falling: C dV / I"
    expect {[zt::hand::rows::edge_zero $lin] == $vend} "the end is where the current crosses zero"
    expect {[dict get [zt::hand::rows::edge_time $bad $C 0.2 $vend $eps] t] eq "Inf"} "a current the wrong way: never"
}

test leaf.hand_inl_matches_dc_transfer {
    # the hand INL (small-signal gain integrated down the swing) against the
    # DC transfer of the same deck; both as % of the range
    dict for {c a} [hand_an] {
        set h [dict get $a inl]; set d [dict get $a inl_dc]
        puts [format "  %-6s INL hand %s %%, DC %s %% (slope %s / %s)" $c [lindex $h 0] [lindex $d 0] [lindex $h 1] [lindex $d 1]]
        expect {[lindex $h 0] ne "failed" && [lindex $d 0] ne "failed"} "$c both cover the range"
        expect {abs([lindex $h 0] / [lindex $d 0] - 1) < 0.15} "$c hand INL within 15% of the DC transfer"
        expect {abs([lindex $h 1] / [lindex $d 1] - 1) < 0.05} "$c hand slope within 5% of the DC transfer"
    }
}
test leaf.hand_inl_fit_on_known_curves {
    # y = x^2 on [0,1]: the least-squares line is x - 1/6, deviation 1/6 at the ends
    set pts {}
    for {set i 0} {$i <= 200} {incr i} { set x [expr {$i / 200.0}]; lappend pts [list $x [expr {$x * $x}]] }
    lassign [zt::hand::rows::inl_of $pts] dev slope
    expect {abs($dev - 1.0 / 6) < 2e-3 && abs($slope - 1) < 1e-3} "parabola: deviation $dev, slope $slope"
    # a straight transfer has no INL; a transfer that cannot cover the range fails
    set line {}
    for {set i 0} {$i <= 50} {incr i} { lappend line [list [expr {1.2 - $i * 0.02}] [expr {0.7 - 0.8 * $i * 0.02}]] }
    expect {[lindex [zt::hand::rows::inl_over_range $line 0.5] 0] < 1e-9} "straight line: 0 %"
    expect {[lindex [zt::hand::rows::inl_over_range [lrange $line 0 10] 0.5] 0] eq "failed"} "short swing: failed"
}

proc droop_check {c case} {
    set a [dict get [hand_an] $c]
    set d [dict get $a droop $case]
    set kit [zt::kit]; set cd [zt::corner $c]
    set th [dict get [zt::row droop] cond t_hold]
    set deck [string map [list @CORNER@ $c @MODELS@ [file join $kit libs.tech ngspice models] \
        @MOS@ [dict get $cd mos] @CAP@ [dict get $cd cap] @LEAVES@ [file join $zt::root leaves] \
        @TEMP@ [dict get $cd temp] @VDD@ [dict get $cd vdd] @VCOL@ [dict get $d vcol] @VHOLD@ [dict get $d vhold] @THOLD@ $th \
        @SWITCH@ [zt::hand::rows::leaf switch]] \
        [zt::read_file [file join $zt::root hand check_droop.sp]]]
    set rd [file join $::T(run) hand_droop_${c}_$case]
    return [list $d [zt::bench::finish [zt::bench::start $rd $deck] $rd]]
}
test leaf.hand_droop_matches_hold_transient {
    # the worst hold at the droop row's corner, and the one with the column at
    # its reset level and the held node at the bottom of the range (the T's
    # held-side channel at its largest there): I t / C from the operating
    # point against the cap's own droop in a transient, sign and size
    set c [lindex [dict get [zt::row droop] cond corners] 0]
    lassign [zt::hand::rows::worst_max [dict get [hand_an] $c droop] mv] wn wv
    foreach case [list $wn top_lo] {
        lassign [droop_check $c $case] d raw
        expect {[dict exists $raw done]} "$c $case transient ran"
        set sim [dict get $raw droop]
        # the hand's droop figure, signed as the transient's (+: falling)
        set hand [expr {([dict get $d isigned] < 0 ? 1e-3 : -1e-3) * [dict get $d mv]}]
        puts [format "  %-6s %-8s hand %.4f mV, transient %.4f mV (+: the held level falls)" $c $case [expr {$hand * 1e3}] [expr {$sim * 1e3}]]
        expect {abs($hand / $sim - 1) < 0.2} "$c $case hand droop within 20% of the transient"
        # the parts: channel, junction and gate at the held end add up to the
        # held source's current (the gate's other end, at the middle node, does not)
        set sum [expr {[dict get $d ch] + [dict get $d jn] + [dict get $d gate]}]
        expect {abs($sum - [dict get $d isigned]) <= 0.02 * [dict get $d itot] + 1e-16} "$c $case parts add up to the total ($sum vs [dict get $d isigned])"
        # the clamp holds the middle node near vdd
        expect {[dict get $d vmid] > [dict get [zt::corner $c] vdd] - 0.05} "$c $case middle node [dict get $d vmid] V near vdd"
    }
    # the worst case is the largest droop, not the smallest (min for max)
    set all {}
    dict for {n v} [dict get [hand_an] $c droop] { lappend all [dict get $v mv] }
    expect {$wv == [tcl::mathfunc::max {*}$all]} "worst droop is the maximum"
    # the T's point: the droop no longer depends on the column's level
    dict for {n v} [dict get [hand_an] $c droop] {
        set other [dict get [hand_an] $c droop top_[lindex [split $n _] 1]]
        expect {abs([dict get $v mv] - [dict get $other mv]) <= 0.05 * [dict get $other mv] + 1e-6} "$c $n droop as with the column at its reset level"
    }
}

test leaf.hand_offset_pelgrom_matches_kit_mismatch {
    # sigma of the switch's Vth over a fixed list of seeds with the kit's
    # mismatch section, against the hand's delvto_mm / sqrt(W L)
    set seeds {}
    for {set s 1} {$s <= 40} {incr s} { lappend seeds $s }
    set kit [zt::kit]
    set sw [zt::hand::rows::leaf switch]
    set deck [string map [list @MODELS@ [file join $kit libs.tech ngspice models] \
        @LEAVES@ [file join $zt::root leaves] @SEEDS@ $seeds @SWITCH@ $sw @PASS@ [zt::leaf::op xsw $sw pass]] \
        [zt::read_file [file join $zt::root hand check_vth_mc.sp]]]
    set rd [file join $::T(run) hand_vth_mc]
    set raw [zt::bench::finish [zt::bench::start $rd $deck] $rd]
    set v {}
    foreach s $seeds { lappend v [dict get $raw vth_$s] }
    set m [expr {[tcl::mathop::+ {*}$v] / [llength $v]}]
    set var 0.0
    foreach x $v { set var [expr {$var + ($x - $m) ** 2}] }
    set sig [expr {sqrt($var / ([llength $v] - 1))}]
    set hand [dict get [hand_an] tt offset svt]
    puts [format "  switch Vth sigma over %d seeds %.2f mV, hand %.2f mV" [llength $seeds] [expr {$sig * 1e3}] [expr {$hand * 1e3}]]
    expect {$sig / $hand > 0.7 && $sig / $hand < 1.4} "Vth sigma within 0.7..1.4 of the Pelgrom term"
    # the offset is a root-sum of both samples' terms: more than either alone
    set o [dict get [hand_an] tt offset]
    foreach lvl {reset signal} { expect {[dict get $o sigma] > [dict get $o parts $lvl sigma]} "offset above the $lvl sample alone" }
}

# The T's held-side NMOS (the switch leaf's pass) alone, as a single switch
# from the column to the held node (subckt sh_single): its line in the leaf
# with the terminal it shares with the column-side NMOS (pass_col: the T's
# middle node) on the column.
proc single_switch_subckt {} {
    set sw [zt::hand::rows::leaf switch]
    set d [zt::leafspice::parse [zt::leafspice::leaf_path $zt::root $sw]]
    set devs {}
    foreach dev [dict get $d $sw devices] { dict set devs [dict get $dev name] $dev }
    set p [dict get $devs [zt::leaf::inst $sw pass]]
    set c [dict get $devs [zt::leaf::inst $sw pass_col]]
    # drain and source of each: the one node both have
    set mid {}
    foreach n [lmap i {0 2} {lindex [dict get $p nets] $i}] {
        if {$n in [lmap i {0 2} {lindex [dict get $c nets] $i}]} { lappend mid $n }
    }
    if {[llength $mid] != 1} { error "$sw: pass and pass_col share no one node ($mid)" }
    set l "[dict get $p name] [join [lmap n [dict get $p nets] {expr {$n eq $mid ? "in" : $n}}] { }] [dict get $p model]"
    dict for {k v} [dict get $p params] { append l " $k=$v" }
    return ".subckt sh_single in out g vdd vss\n$l\n.ends sh_single"
}
test leaf.hand_offset_charge_matches_pedestal {
    # the mean error of one sample (the T's channel charge, the overlaps' charge
    # on its middle node, the held-side overlap; hand/rows.tcl offset) against
    # the T-switch opening on a fast edge, at the signal level (the pair well on)
    # and at the reset level (the pair below threshold: overlap only), at each
    # CI corner. At the signal level, what the T adds over its held-side NMOS
    # alone (the column-side channel's quarter, the held-side channel's other
    # quarter, half the middle node's overlap charge) against the same
    # difference in the transient: the single-switch rule (Q/2 + C_ov vdd)
    # alone would miss it all.
    set kit [zt::kit]
    set range [dict get [zt::row cds_inl] cond range_v]
    set tasks {}
    foreach c [dict get [zt::spec] ci_corners] {
        set a [dict get [hand_an] $c]
        set cd [zt::corner $c]
        foreach {lvl vcol} [list signal [expr {[dict get $a levels col_hi] - $range}] reset [dict get $a levels col_hi]] {
            set deck [string map [list @CORNER@ $c @MODELS@ [file join $kit libs.tech ngspice models] \
                @MOS@ [dict get $cd mos] @CAP@ [dict get $cd cap] @LEAVES@ [file join $zt::root leaves] \
                @TEMP@ [dict get $cd temp] @VDD@ [dict get $cd vdd] @VCOL@ $vcol @SINGLE@ [single_switch_subckt] \
                @SWITCH@ [zt::hand::rows::leaf switch]] \
                [zt::read_file [file join $zt::root hand check_pedestal.sp]]]
            lappend tasks [list [list $c $lvl $vcol] [file join $::T(run) hand_pedestal_${c}_$lvl] $deck]
        }
    }
    dict for {key r} [zt::bench::pool $tasks] {
        lassign $key c lvl vcol
        set p [dict get [hand_an] $c offset parts $lvl]
        set hand [dict get $p pedestal]
        set sim [dict get $r raw pedestal]
        puts [format "  %-3s %-6s pedestal at %.3f V: hand %.1f uV (channels %.1f + mid %.1f + feedthrough %.1f), transient %.1f uV" \
            $c $lvl $vcol [expr {$hand * 1e6}] [expr {[dict get $p vch] * 1e6}] [expr {[dict get $p vmid] * 1e6}] \
            [expr {[dict get $p vft] * 1e6}] [expr {$sim * 1e6}]]
        expect {$sim / $hand > 0.7 && $sim / $hand < 1.3} "$c $lvl pedestal within 30% of the hand charge terms"
        if {$lvl eq "signal"} {
            # the hand's own single-switch figure: half the held-side channel and its overlap
            set C [dict get [hand_an] $c noise C]
            set h1 [expr {0.5 * [dict get $p q2] / $C + [dict get $p vft]}]
            set s1 [dict get $r raw pedestal1]
            set hx [expr {$hand - $h1}]; set sx [expr {$sim - $s1}]
            puts [format "      single switch: hand %.1f uV, transient %.1f uV; the T adds: hand %.1f uV, transient %.1f uV" \
                [expr {$h1 * 1e6}] [expr {$s1 * 1e6}] [expr {$hx * 1e6}] [expr {$sx * 1e6}]]
            expect {$sx / $hx > 0.75 && $sx / $hx < 1.25} "$c what the T adds within 25% of the hand's share"
        }
    }
}

test leaf.hand_current_matches_supply {
    # sink plus reference from the device currents against what vdd gives
    # (the hand deck holds no column buffer: its part is the mirror ratio)
    dict for {c a} [hand_an] {
        set i [dict get $a current]
        expect {abs([dict get $i sink_ref] / [dict get $i ivdd] - 1) < 0.02} "$c sink + iref = supply current within 2%"
        expect {abs([dict get $i one] - [dict get $i sink_ref] - [dict get $i ibuf] - [dict get $i irefb]) < 1e-12} "$c one column adds the buffer and its reference"
        expect {[dict get $i wide] < [dict get $i one]} "$c the reference share falls with the columns"
    }
}

test leaf.hand_milestone_picks_worst_each_side {
    # a max row takes the largest figure over its corners, a min row the smallest
    set m [zt::hand::milestone_rows [hand_an]]
    dict for {name r} $m {
        set vals {}
        foreach {c v} [dict get $r all] { lappend vals $v }
        set side [dict get [zt::row $name] side]
        set want [expr {$side eq "max" ? [tcl::mathfunc::max {*}$vals] : [tcl::mathfunc::min {*}$vals]}]
        expect {[dict get $r hand] == $want} "$name takes the [expr {$side eq {max} ? {largest} : {smallest}}]"
    }
    # the noise row's corners are both at 125 C, and the worst is the hotter/smaller-cap one
    expect {[dict get $m cds_noise corner] in [dict get [zt::row cds_noise] cond corners]} "noise worst at a named corner"
}

test leaf.spec_fixed_at_milestone {
    # the spec table equals the milestone record; each kind of change is caught
    set rec [zt::milestone::record]
    set d [zt::milestone::diff [zt::spec] $rec]
    expect {![llength $d]} "spec matches spec/milestone.tcl: [join $d {; }]"
    foreach {field row val} {limit settling 0.6 side cds_noise min unit droop uV kind cds_inl stretch
                             cond current {vdd 1.20 corners {ff}} limit sdr_nmos_diff 76.1 limit offset_sigma 2.0
                             cond droop {t_hold 5e-6 corners {ff_1v20_125c ff_1v08_125c}}
                             cond cds_noise {temp 125 corners {tt_1v20_125c ss}}} {
        set s [zt::spec]
        dict set s rows $row $field $val
        expect {[llength [zt::milestone::diff $s $rec]] == 1} "a changed $field of $row is caught"
    }
    # corners may be added to a row's, none dropped (the last two above drop
    # the record's ff_hot); a row held at one more corner is no change
    set s [zt::spec]
    dict set s rows settling cond corners [concat [dict get $s rows settling cond corners] ss_1v08_m40c]
    expect {![llength [zt::milestone::diff $s $rec]]} "a corner added to a row's is no change"
    dict for {name row} [dict get $rec rows] {
        foreach c [dict get $row cond corners] { expect {$c in [dict get [zt::spec] rows $name cond corners]} "$name keeps the record's corner $c" }
    }
    # the record keeps the hand analysis behind every row, and says no row was revised
    dict for {name row} [dict get $rec rows] {
        expect {[dict exists $row hand] && [string length [dict get $row hand]] > 20} "$name keeps its hand analysis"
    }
    set r2 $rec
    dict set r2 rows droop hand ""
    expect {[llength [zt::milestone::diff [zt::spec] $r2]] == 1} "a row without its hand analysis is caught"
    dict for {name row} [dict get [zt::spec] rows] {
        expect {![dict exists $row brief] && ![dict exists $row revised]} "$name holds one limit field (no brief, no revised)"
    }
}

test leaf.hand_buffer_noise_attempts_out_of_reach {
    # the analysis behind the noise row's listed miss (spec row_misses,
    # hand/bufnoise.tcl): the buffer alone as built puts more CDS noise on
    # the spec's load than the load's own sqrt(2kT/C), and that alone is
    # over the row; each attempt at it (the reference filtered; a band limit
    # of the buffer's own on out; that with the bias to slew it) misses at
    # least one row (the noise, the buffer's settling, the current) by the
    # hand's figures; the built buffer's .noise here is the noise bench's
    # static deck's (the same leaf, the same load), within 5 %
    set an [hand_an]
    set runs [hand_bufnoise]
    set res [zt::hand::bufnoise::analyse $runs $an]
    puts [zt::hand::bufnoise::report $res]
    set k 1.380649e-23
    set lim [dict get [zt::row cds_noise] limit]
    foreach c [zt::bench_corners bench_noise] {
        set tk [expr {[dict get [zt::corner $c] temp] + 273.15}]
        set floor [expr {1e6 * sqrt(2 * $k * $tk / [dict get [zt::spec] buffer load_f])}]
        set b [dict get $res built $c]
        expect {[dict get $b cds_uv] > $floor && $floor > $lim} "$c: the built buffer's CDS [dict get $b cds_uv] uV over the load's floor $floor uV, itself over the $lim uV row"
        expect {[dict get $b err_mv] < [dict get [zt::row settling] limit]} "$c: the built buffer settles in its window"
    }
    dict for {a f} $res {
        expect {[llength [dict get $f misses]] > 0} "attempt $a ([dict get $f what]) misses a row"
    }
    # the attempts' sense: filtering the reference lowers the noise, the
    # band limit lowers it further and breaks the settling, the bias mends
    # the settling and breaks the current
    foreach c [zt::bench_corners bench_noise] {
        expect {[dict get $res a1 $c cds_uv] < [dict get $res built $c cds_uv] && [dict get $res a2 $c cds_uv] < [dict get $res a1 $c cds_uv]} "$c: a1 and a2 lower the buffer's noise"
        expect {[dict get $res a2 $c err_mv] > [dict get [zt::row settling] limit] && [dict get $res a3 $c err_mv] < [dict get [zt::row settling] limit]} "$c: a2 does not settle, a3 does"
    }
    set ic [lindex [dict get [zt::row current] cond corners] 0]
    expect {[dict get $res a3 $ic current_ua] > [dict get [zt::row current] limit] && [dict get $res built $ic current_ua] < [dict get [zt::row current] limit]} "a3's bias takes the current over the row, the built one's does not"
}
