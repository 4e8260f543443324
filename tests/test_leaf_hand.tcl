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

# A synthetic operating point: follower, select, sink, reference, switch.
proc synth_op {args} {
    set raw [dict create hi_sf_gm 100e-6 hi_sf_gmb 0 hi_sf_gds 0 hi_sf_sid 0 hi_sf_sfl 0 \
        hi_sel_gm 0 hi_sel_gmb 0 hi_sel_gds 1e6 hi_sel_sid 0 hi_sel_sfl 0 \
        hi_sink_gm 50e-6 hi_sink_gds 0 hi_sink_sid 0 hi_sink_sfl 0 \
        hi_ref_gm 10e-6 hi_ref_sid 0 hi_ref_sfl 0 hi_sw_gds 1e9 hi_sw_sid 0]
    foreach {k v} $args { dict set raw $k $v }
    return $raw
}
test leaf.hand_noise_terms_on_known_cases {
    # each term's formula where the answer is known by hand:
    #   a resistor alone (the switch, R_col ~ 0): kT/C
    #   follower alone, R_on ~ 0: S / (4 G1 C) with R_tot = 1/G1
    #   sink alone: the same S / (4 G1 C); bias line: times (gm_sink/gm_ref)^2
    set k $zt::hand::rows::k
    set c tt
    set Tk [expr {[dict get [zt::corner $c] temp] + 273.15}]
    set C [dict get [zt::hand::hold_cap [dict get [zt::corner $c] cap]] vr]
    set ron 10e3
    set n [zt::hand::rows::noise [synth_op hi_sf_gm 1e3 hi_sw_gds [expr {1 / $ron}] hi_sw_sid [expr {4 * $k * $Tk / $ron}]] $c]
    expect {abs([dict get $n sample] / ($k * $Tk / $C) - 1) < 1e-3} "switch alone gives kT/C ([dict get $n sample] vs [expr {$k * $Tk / $C}])"
    set G1 100e-6; set S 1e-24
    set n [zt::hand::rows::noise [synth_op hi_sf_sid $S] $c]
    set want [expr {$S / (4 * $G1 * $C)}]
    expect {abs([dict get $n terms follower] / $want - 1) < 1e-3} "follower term S/(4 G1 C)"
    set n [zt::hand::rows::noise [synth_op hi_sink_sid $S] $c]
    expect {abs([dict get $n terms sink] / $want - 1) < 1e-3} "sink term S/(4 G1 C)"
    set n [zt::hand::rows::noise [synth_op hi_ref_sid $S] $c]
    expect {abs([dict get $n terms bias] / ($want * 25.0) - 1) < 1e-3} "bias term times (gm_sink/gm_ref)^2 = 25"
    # select in series: its voltage noise 4kT R_sel reaches the cap divided as the switch's does
    set rs 20e3
    set n [zt::hand::rows::noise [synth_op hi_sf_gm 1e3 hi_sel_gds [expr {1 / $rs}] hi_sel_sid [expr {4 * $k * $Tk / $rs}]] $c]
    expect {abs([dict get $n sample] / ($k * $Tk / $C) - 1) < 2e-3} "select resistor alone gives kT/C"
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
        @TEMP@ [dict get $cd temp] @VCOL@ [dict get $d vcol] @VHOLD@ [dict get $d vhold] @THOLD@ $th] \
        [zt::read_file [file join $zt::root hand check_droop.sp]]]
    set rd [file join $::T(run) hand_droop_${c}_$case]
    return [list $d [zt::bench::finish [zt::bench::start $rd $deck] $rd]]
}
test leaf.hand_droop_matches_hold_transient {
    # the worst hold at the droop row's corner, and a mild one: I t / C from
    # the operating point against the cap's own droop in a transient
    set c [lindex [dict get [zt::row droop] cond corners] 0]
    lassign [zt::hand::rows::worst_max [dict get [hand_an] $c droop] mv] wn wv
    foreach case [list $wn top_lo] {
        lassign [droop_check $c $case] d raw
        expect {[dict exists $raw done]} "$c $case transient ran"
        set sim [expr {abs([dict get $raw droop]) * 1e3}]
        puts [format "  %-6s %-8s hand %.4f mV, transient %.4f mV" $c $case [dict get $d mv] $sim]
        if {[dict get $d mv] > 0.1} {
            expect {abs([dict get $d mv] / $sim - 1) < 0.2} "$c $case hand droop within 20% of the transient"
        } else {
            expect {$sim < 0.1} "$c $case small in both"
        }
        # the parts: channel, junction and gate add up to the source's current
        set sum [expr {abs([dict get $d ch] - [dict get $d jn]) + abs([dict get $d gate])}]
        expect {[dict get $d itot] <= 1.05 * $sum + 1e-15} "$c $case parts cover the total"
    }
    # the worst case is the largest droop, not the smallest (min for max)
    set all {}
    dict for {n v} [dict get [hand_an] $c droop] { lappend all [dict get $v mv] }
    expect {$wv == [tcl::mathfunc::max {*}$all]} "worst droop is the maximum"
}

test leaf.hand_offset_pelgrom_matches_kit_mismatch {
    # sigma of the switch's Vth over a fixed list of seeds with the kit's
    # mismatch section, against the hand's delvto_mm / sqrt(W L)
    set seeds {}
    for {set s 1} {$s <= 40} {incr s} { lappend seeds $s }
    set kit [zt::kit]
    set deck [string map [list @MODELS@ [file join $kit libs.tech ngspice models] \
        @LEAVES@ [file join $zt::root leaves] @SEEDS@ $seeds] [zt::read_file [file join $zt::root hand check_vth_mc.sp]]]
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

test leaf.hand_offset_charge_matches_pedestal {
    # the mean error of one sample (half the channel charge plus the overlap
    # feedthrough, over the hold cap) against a switch opening on a fast edge,
    # at the signal level (the larger channel charge) at each CI corner
    foreach c [dict get [zt::spec] ci_corners] {
        set a [dict get [hand_an] $c]
        set p [dict get $a offset parts signal]
        set kit [zt::kit]; set cd [zt::corner $c]
        set range [dict get [zt::row cds_inl] cond range_v]
        set vcol [expr {[dict get $a levels col_hi] - $range}]
        set deck [string map [list @CORNER@ $c @MODELS@ [file join $kit libs.tech ngspice models] \
            @MOS@ [dict get $cd mos] @CAP@ [dict get $cd cap] @LEAVES@ [file join $zt::root leaves] \
            @TEMP@ [dict get $cd temp] @VDD@ [dict get $cd vdd] @VCOL@ $vcol] \
            [zt::read_file [file join $zt::root hand check_pedestal.sp]]]
        set rd [file join $::T(run) hand_pedestal_$c]
        set raw [zt::bench::finish [zt::bench::start $rd $deck] $rd]
        set hand [expr {[dict get $p vch] + [dict get $p vft]}]
        set sim [dict get $raw pedestal]
        puts [format "  %-3s pedestal at %.3f V: hand %.1f uV (charge %.1f + feedthrough %.1f), transient %.1f uV" $c $vcol \
            [expr {$hand * 1e6}] [expr {[dict get $p vch] * 1e6}] [expr {[dict get $p vft] * 1e6}] [expr {$sim * 1e6}]]
        expect {$sim / $hand > 0.7 && $sim / $hand < 1.3} "$c pedestal within 30% of the hand charge terms"
    }
}

test leaf.hand_current_matches_supply {
    # sink plus reference from the device currents against what vdd gives
    dict for {c a} [hand_an] {
        set i [dict get $a current]
        expect {abs([dict get $i one] / [dict get $i ivdd] - 1) < 0.02} "$c sink + iref = supply current within 2%"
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
                             cond current {vdd 1.20 corners {ff}} brief offset_sigma 2.0 limit sdr_nmos_diff 82.1} {
        set s [zt::spec]
        dict set s rows $row $field $val
        expect {[llength [zt::milestone::diff $s $rec]] == 1} "a changed $field of $row is caught"
    }
    set s [zt::spec]
    dict set s rows droop revised ""
    expect {[llength [zt::milestone::diff $s $rec]] == 1} "a row without its milestone reason is caught"
    # every revision is within 2x (6 dB) of the brief and carries its reason
    dict for {name row} [dict get [zt::spec] rows] {
        if {[dict get $row unit] eq "dB"} {
            expect {abs([dict get $row limit] - [dict get $row brief]) <= 6.0 + 1e-9} "$name within 6 dB of the brief"
        }
    }
}
