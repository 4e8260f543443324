# Leaf level: the spec against the brief, the checker on synthetic results,
# hand formulas, leaf netlists and the CDL view. No simulator needed.

test leaf.nokit_kit_present {
    # every test past this one needs IHP SG13G2; without it this fails saying nokit
    if {[catch {zt::kit} err]} { error $err }
    foreach f {libs.tech/ngspice/models/cornerMOSlv.lib libs.tech/magic/ihp-sg13g2.magicrc
               libs.tech/klayout/tech/drc/run_drc.py libs.tech/klayout/tech/lvs/run_lvs.py
               libs.tech/netgen/ihp-sg13g2_setup.tcl} {
        if {![file exists [file join [zt::kit] $f]]} { error "nokit: the kit has no $f" }
    }
}

# The brief, word for word: the committed copy in tests/fixtures (a copy of
# ../shared/brief.md, checked current below whenever the shared one is there).
proc brief_text {} {
    return [zt::read_file [file join $zt::root tests fixtures brief.md]]
}
# The first regexp match's groups in the brief, or an error naming the pattern.
proc brief_grab {re} {
    set m [regexp -inline -- $re [brief_text]]
    if {![llength $m]} { error "brief has no line matching: $re" }
    return [lrange $m 1 end]
}

test leaf.brief_fixture_is_current {
    set shared [file normalize [file join $zt::root .. shared brief.md]]
    if {[file exists $shared]} {
        expect {[zt::read_file $shared] eq [brief_text]} "tests/fixtures/brief.md equals $shared (re-copy it)"
    }
    expect {[string match "*Per-column table:*" [brief_text]]} "the fixture holds the brief's table"
}

test leaf.spec_rows_match_brief {
    # Each row's brief figure, unit side and kind as the brief's table gives them.
    set s [zt::spec]
    set grabs [dict create \
        settling     {{- settling: within ([0-9.]+) mV of a ([0-9.]+) V step in ([0-9.]+) µs at ([0-9.]+) µA bias \((\w+)\)}} \
        cds_noise    {{- CDS noise: ≤([0-9.]+) µV rms at ([0-9]+) °C \((\w+)\)}} \
        offset_sigma {{- column offset sigma after CDS: ≤([0-9.]+) mV \((\w+)\)}} \
        droop        {{- hold droop: ≤([0-9.]+) mV over ([0-9.]+) µs at ([0-9]+) °C, FF \((\w+)\)}} \
        cds_inl      {{- CDS INL: ≤([0-9.]+)% over ([0-9.]+) V \((\w+)\)}} \
        current      {{- current: ≤([0-9.]+) µA at ([0-9.]+) V \((\w+)\)}} \
        cell_height  {{- cell height ≤([0-9.]+) µm: (\w+)}}]
    expect {[dict size [dict get $s rows]] == 8} "eight rows, got [dict size [dict get $s rows]]"
    dict for {name re} $grabs {
        set g [brief_grab [lindex $re 0]]
        set row [dict get $s rows $name]
        expect {[dict get $row brief] == [lindex $g 0]} "$name brief [dict get $row brief] == brief.md [lindex $g 0]"
        expect {[dict get $row kind] eq [lindex $g end]} "$name kind [dict get $row kind] == [lindex $g end]"
        expect {[dict get $row side] eq "max"} "$name is a max row"
    }
    set g [brief_grab {- settling: within ([0-9.]+) mV of a ([0-9.]+) V step in ([0-9.]+) µs at ([0-9.]+) µA}]
    set c [dict get $s rows settling cond]
    expect {[dict get $c step_v] == [lindex $g 1]} "settling step [dict get $c step_v] V"
    expect {abs([dict get $c t_settle] - [lindex $g 2] * 1e-6) < 1e-12} "settling time [dict get $c t_settle]"
    expect {abs([dict get $c ibias] - [lindex $g 3] * 1e-6) < 1e-12} "settling bias [dict get $c ibias]"
    set col [dict get $s column]
    expect {abs([dict get $col iref] * [dict get $col mirror_ratio] - [dict get $c ibias]) < 1e-12} "iref x ratio = settling bias"
    set g [brief_grab {- hold droop: ≤([0-9.]+) mV over ([0-9.]+) µs at ([0-9]+) °C, FF}]
    expect {abs([dict get $s rows droop cond t_hold] - [lindex $g 1] * 1e-6) < 1e-12} "droop time"
    foreach c [dict get $s rows droop cond corners] {
        expect {[dict get $s corners $c temp] == [lindex $g 2]} "droop corner $c at [lindex $g 2] C"
        expect {[dict get $s corners $c mos] eq "mos_ff"} "droop corner $c is FF"
    }
    set g [brief_grab {- CDS noise: ≤([0-9.]+) µV rms at ([0-9]+) °C}]
    foreach c [dict get $s rows cds_noise cond corners] {
        expect {[dict get $s corners $c temp] == [lindex $g 1]} "noise corner $c at [lindex $g 1] C"
    }
    set g [brief_grab {- CDS INL: ≤([0-9.]+)% over ([0-9.]+) V}]
    expect {[dict get $s rows cds_inl cond range_v] == [lindex $g 1]} "INL range"
    set g [brief_grab {- current: ≤([0-9.]+) µA at ([0-9.]+) V}]
    foreach c [dict get $s rows current cond corners] {
        expect {[dict get $s corners $c vdd] == [lindex $g 1]} "current corner $c at [lindex $g 1] V"
    }
    # stretch SDR row: the nmos_diff closed form at x = 0.05 (the brief's 82.1 dB)
    set x [lindex [brief_grab {- nmos_diff SDR at ([0-9.]+): (\w+)}] 0]
    set three [brief_grab {the first three give ([0-9.]+), ([0-9.]+) and ([0-9.]+) dB}]
    set r [dict get $s rows sdr_nmos_diff]
    expect {[dict get $r cond x] == $x && [dict get $r brief] == [lindex $three 1]} "SDR row at x=$x, [lindex $three 1] dB"
    expect {[dict get $r side] eq "min" && [dict get $r kind] eq "stretch"} "SDR is a stretch min row"
}

test leaf.spec_limits_revised_at_most_2x {
    dict for {name row} [dict get [zt::spec] rows] {
        set b [dict get $row brief]; set l [dict get $row limit]
        expect {$l <= 2.0 * $b + 1e-12 && $l >= $b / 2.0 - 1e-12} "$name limit $l within 2x of brief $b"
        if {$l != $b} { expect {[string length [dict get $row revised]] > 20} "$name revised with a written reason" }
    }
}

test leaf.spec_corners_match_brief {
    set s [zt::spec]
    lassign [brief_grab {CI runs TT, SS at ([0-9.]+) V and ([0-9]+) °C, and FF at ([0-9.]+) V and (-?[0-9]+) °C}] ssv sst ffv fft
    lassign [brief_grab {\(([0-9.]+) to ([0-9.]+) V, (-?[0-9]+) to ([0-9]+) °C\)}] vlo vhi tlo thi
    expect {[dict get $s ci_corners] eq {tt ss ff}} "CI corners tt ss ff"
    foreach {c mos v t} [list tt mos_tt [expr {($vlo + $vhi) / 2}] 27 ss mos_ss $ssv $sst ff mos_ff $ffv $fft] {
        set cd [dict get $s corners $c]
        expect {[dict get $cd mos] eq $mos} "$c loads $mos"
        expect {abs([dict get $cd vdd] - $v) < 1e-9} "$c at $v V (got [dict get $cd vdd])"
        expect {[dict get $cd temp] == $t} "$c at $t C"
    }
    # the grid spans the brief's supply and temperature range
    expect {[lindex [lsort -real [dict get $s grid vdd]] 0] == $vlo && [lindex [lsort -real [dict get $s grid vdd]] end] == $vhi} "grid supplies"
    expect {[lindex [lsort -integer [dict get $s grid temp]] 0] == $tlo && [lindex [lsort -integer [dict get $s grid temp]] end] == $thi} "grid temps"
    # cap corners: slow pairs with the larger cap and high RC, fast with the smaller and low RC
    foreach {c cap rc} {tt cap_typ ngspice() ss cap_wcs ngspice(hrhc) ff cap_bcs ngspice(lrlc)} {
        expect {[dict get $s corners $c cap] eq $cap} "$c loads $cap"
        expect {[dict get $s corners $c rc] eq $rc} "$c pairs with extraction $rc"
    }
    # every section named exists in the kit's corner libraries
    set m [file join [zt::kit] libs.tech ngspice models]
    dict for {c cd} [dict get $s corners] {
        foreach {k lib} {mos cornerMOSlv.lib cap cornerCAP.lib dio cornerDIO.lib} {
            expect {[regexp -nocase "\n\\.LIB\\s+[dict get $cd $k]\\s" [zt::read_file [file join $m $lib]]]} "$lib has [dict get $cd $k]"
        }
    }
}

# Checker on synthetic result files: worst corner, both sides, just past and
# just inside each limit, failed figures, missing corners, stretch rows.
proc synth {corner view figs} { return [dict create bench synth corner $corner view $view figures $figs] }
proc fake_spec {} {
    return [dict create rows [dict create \
        hi  {brief 1.0 limit 1.0 side max unit mV kind binding cond {corners {tt ss ff}}} \
        lo  {brief 80 limit 80 side min unit dB kind binding cond {corners {tt}}} \
        st  {brief 5 limit 5 side max unit um kind stretch cond {corners {layout}}}]]
}
test leaf.checker_takes_worst_corner_each_side {
    set r [list [synth tt schematic {hi 0.2 lo 90}] [synth ss schematic {hi 0.9}] \
                [synth ff schematic {hi 0.5}] [synth ss extracted {hi 0.95}] [synth tt extracted {lo 85}]]
    set v [zt::check::verdicts [fake_spec] $r]
    expect {[dict get $v hi worst] == 0.95 && [dict get $v hi corner] eq "ss" && [dict get $v hi view] eq "extracted"} "max row takes the largest ([dict get $v hi])"
    expect {[dict get $v lo worst] == 85} "min row takes the smallest ([dict get $v lo worst])"
    expect {[dict get $v hi verdict] eq "pass" && [dict get $v lo verdict] eq "pass"} "both pass"
}
test leaf.checker_limit_edges {
    set s [fake_spec]
    foreach {val want} {1.001 fail 0.999 pass 1.0 pass} {
        set v [zt::check::verdicts $s [list [synth tt s [list hi $val]] [synth ss s {hi 0.1}] [synth ff s {hi 0.1}]]]
        expect {[dict get $v hi verdict] eq $want} "max row at $val: $want (got [dict get $v hi verdict])"
    }
    foreach {val want} {79.9 fail 80.1 pass} {
        set v [zt::check::verdicts $s [list [synth tt s [list lo $val]]]]
        expect {[dict get $v lo verdict] eq $want} "min row at $val: $want"
    }
}
test leaf.checker_unmeasured_failed_and_unmet {
    set s [fake_spec]
    # a missing corner leaves the row unmeasured; a bench that gave no number fails it
    set v [zt::check::verdicts $s [list [synth tt s {hi 0.1}] [synth ss s {hi 0.1}]]]
    expect {[dict get $v hi verdict] eq "unmeasured" && [dict get $v hi missing] eq "ff"} "missing ff -> unmeasured"
    set v [zt::check::verdicts $s [list [synth tt s {hi 0.1}] [synth ss s {hi failed}] [synth ff s {hi 0.1}]]]
    expect {[dict get $v hi verdict] eq "fail"} "non-numeric figure -> fail"
    # a figure from a corner the row does not name is not held against it
    set v [zt::check::verdicts $s [list [synth tt s {lo 90}] [synth ss s {lo 10}]]]
    expect {[dict get $v lo verdict] eq "pass"} "lo held at tt only"
    # UNMET: binding rows not passing; stretch rows never
    set v [zt::check::verdicts $s [list [synth tt s {hi 2.0 st 99}]]]
    set un [zt::check::unmet $s $v]
    expect {$un eq {hi lo}} "UNMET holds the binding misses only (got $un)"
    set rep [zt::check::report $s $v]
    expect {[string match "*UNMET (2):*" $rep] && [string match "*brief 1.0 mV*" $rep]} "report prints UNMET with the brief's figure"
}
test leaf.checker_release_mode_fails_on_unmet {
    # scripts/check.tcl: exit 0 before release, 1 once released with a row in UNMET
    set d [zt::fresh_dir [file join $::T(run) check_release]]
    zt::write_file $d/res/a.tcl [synth tt schematic {settling 9.0}]\n
    set sp [zt::read_file [file join $zt::root spec spec.tcl]]
    zt::write_file $d/spec0.tcl $sp
    zt::write_file $d/spec1.tcl [string map {"dict set zt_spec released 0" "dict set zt_spec released 1"} $sp]
    set env(ZT_SPEC) $d/spec0.tcl
    lassign [run_cmd tclsh [file join $zt::root scripts check.tcl] $d/res] rc0 out0
    set env(ZT_SPEC) $d/spec1.tcl
    lassign [run_cmd tclsh [file join $zt::root scripts check.tcl] $d/res] rc1 out1
    unset env(ZT_SPEC)
    expect {$rc0 == 0 && [string match "*UNMET*settling*" $out0]} "before release: exit 0, settling in UNMET"
    expect {$rc1 == 1} "released: exit 1 (got $rc1)"
}

test leaf.hand_closed_forms {
    # the brief's three sampling-time figures at x = 0.05, from the closed forms
    lassign [brief_grab {the first three give ([0-9.]+), ([0-9.]+) and ([0-9.]+) dB}] a b c
    expect {abs([zt::hand::sdr_nmos 0.05] - $a) < 0.05} "nmos [zt::hand::sdr_nmos 0.05] ~ $a"
    expect {abs([zt::hand::sdr_nmos_diff 0.05] - $b) < 0.05} "nmos_diff [zt::hand::sdr_nmos_diff 0.05] ~ $b"
    expect {abs([zt::hand::sdr_cmos 0.05] - $c) < 0.05} "cmos [zt::hand::sdr_cmos 0.05] ~ $c"
    # kT/C: 1 pF at 27 C is 64.4 uV single, sqrt(2) more for CDS (k T from SI constants)
    set v [zt::hand::cds_ktc_noise 1e-12 27]
    expect {abs($v - sqrt(2) * 64.36e-6) < 0.2e-6} "CDS kT/C of 1 pF at 27 C ([expr {$v * 1e6}] uV)"
    # the hold cap meets the noise row with kT/C alone, at the hottest noise corner
    set ch [dict get [zt::hand::hold_cap cap_bcs] vr]
    expect {[zt::hand::cds_ktc_noise $ch 125] < [dict get [zt::row cds_noise] limit] * 1e-6} "hold cap meets kT/C at 125 C, smallest cap corner"
    # and a hold cap at a quarter comes near it with kT/C alone (the column's
    # noise on top takes it past: column.fault_caps_quarter_fails_noise)
    expect {[zt::hand::cds_ktc_noise [expr {$ch / 4}] 125] > 0.8 * [dict get [zt::row cds_noise] limit] * 1e-6} "quarter cap's kT/C alone within 20 % of the noise limit"
}

test leaf.netlists_parse_and_cover_devices {
    foreach {leaf ports ndev} {pix3t {vdd vrst rst_n sel_n col pd vss} 5 col_bias {col vbn vss} 1
                                col_sh_nmos {in out g vdd vss} 3 cds_caps {vr vs vss} 16
                                col_buf {vr vs rds rds_n rdr rdr_n vbp out vdd vss} 6} {
        set d [zt::leafspice::parse [zt::leafspice::leaf_path $zt::root $leaf]]
        expect {[dict get $d $leaf ports] eq $ports} "$leaf ports [dict get $d $leaf ports]"
        expect {[llength [dict get $d $leaf devices]] == $ndev} "$leaf has $ndev devices"
        foreach dev [dict get $d $leaf devices] {
            expect {[dict get $dev model] in {sg13_lv_nmos sg13_lv_pmos cap_cmim dantenna}} "$leaf uses only the brief's devices"
        }
        expect {[file exists [file join $zt::root leaves $leaf README.md]]} "$leaf has a README"
    }
}

test leaf.cdl_view_matches_spice_view {
    # every device of the SPICE view is in the CDL view with the same nets and sizes
    set sp [zt::netlist::spice 2 2 nmos]
    set cdl [zt::cdl::from_spice $sp]
    set a [zt::leafspice::parse_text $sp]
    foreach l [zt::leafspice::lines $cdl] {
        if {[regexp {^([MCD])(\S+)\s} $l -> k n]} { dict incr kinds $k }
    }
    expect {[dict get $kinds M] == 13 && [dict get $kinds C] == 17 && [dict get $kinds D] == 1} "CDL device cards per leaf ($kinds)"
    expect {[regexp {MMf vss g out out sg13_lv_pmos w=10u l=0.3u m=1\n} $cdl]} "the buffer's follower with its well on its source"
    expect {[regexp {MMs1 in g mid vss sg13_lv_nmos w=8u l=0.13u m=1\n} $cdl]} "switch as an M card with total w, l, no ng"
    expect {[regexp {CCr0 vr vss cap_cmim w=7u l=36u} $cdl]} "cap as a C card"
    expect {[regexp {DDpd vss pd dantenna w=2u l=2u} $cdl]} "photodiode as a D card"
    expect {[regexp {CCpd pd vss cap_cmim w=8u l=4.5u} $cdl]} "pixel's pd cap as a C card (top plate pd)"
    expect {[regexp {Xpix_0_0 vdd vrst rst_n_0 sel_n_0 col_0 pd_0_0 vss pix3t} $cdl]} "subckt calls stay X"
}

test leaf.floorplan_one_list {
    # netlist instances are exactly the floorplan's, and every column has the same stack
    set insts [zt::floorplan::instances 3 2 nmos]
    expect {[llength $insts] == 2 * (5 + 3)} "2 columns x (5 + 3 rows) tiles"
    set sp [zt::netlist::spice 3 2 nmos]
    foreach i $insts {
        expect {[regexp "\nX[dict get $i name] " $sp]} "netlist has X[dict get $i name]"
    }
    set top [string range $sp [string first ".subckt zt_" $sp] end]
    expect {[llength [regexp -all -inline {\nX} $top]] == [llength $insts]} "no extra instances"
    foreach {r c s w} {1 1 nmos "" 0 1 nmos rows 2 0 nmos cols 1 2 cmos "not built" 2 2 bogus unknown 300 1 nmos rows x 1 nmos rows} {
        set why [zt::floorplan::validate $r $c $s]
        if {$w eq ""} { expect {$why eq ""} "$r $c $s valid" } else { expect {[string match "*$w*" $why]} "$r $c $s: $why" }
    }
}

test leaf.pix3t_bench_photodiode_and_follower {
    # the pixel with the bench photocurrent: the pd slope grows with the light
    # in proportion (2 nA gives twice the slope change of 1 nA), and the column
    # follows pd with the follower's gain gm/(gm+gmb+gds) from the operating point
    set ib [dict get [zt::spec] column ibias]
    foreach c [dict get [zt::spec] ci_corners] {
        set r [zt::bench::run_leaf pix3t $c [file join $::T(run) leaf pix3t_$c] \
            [list @IBIAS@ $ib @IPH1@ 1n @IPH2@ 2n @TA@ 1.2u @TB@ 1.6u @VRST_BELOW@ 0.3]]
        expect {[dict exists $r done]} "$c bench ran ([file join $::T(run) leaf pix3t_$c ngspice.out])"
        set s1 [expr {[dict get $r dpd_1n] - [dict get $r dpd_0]}]
        set s2 [expr {[dict get $r dpd_2n] - [dict get $r dpd_0]}]
        set cpd [expr {1e-9 * 0.4e-6 / -$s1}]
        set a [expr {[dict get $r dcol_1n] / [dict get $r dpd_1n]}]
        puts [format "  %-3s pd C %.2f fF (1 nA: %.1f mV in 0.4 us), light ratio %.3f, follower gain %.3f (op %.3f), dark %.1f mV" \
            $c [expr {$cpd * 1e15}] [expr {$s1 * 1e3}] [expr {$s2 / $s1}] $a [dict get $r a_op] [expr {[dict get $r dpd_0] * 1e3}]]
        expect {$s1 < 0 && abs($s2 / $s1 - 2.0) < 0.1} "$c twice the light, twice the slope"
        expect {abs($a / [dict get $r a_op] - 1) < 0.05} "$c follower gain within 5% of gm/(gm+gmb+gds)"
        # pd holds its 8x4.5 um MIM cap (1.5 fF/um2: 54 fF plus edge), the diode's
        # junction and the follower's gate: between the MIM alone and twice it
        expect {$cpd > 54e-15 && $cpd < 108e-15} "$c pd capacitance ([expr {$cpd * 1e15}] fF): the MIM cap, diode and gate"
    }
}

test leaf.checker_holds_grid_held_points {
    # a row is held at the spec's grid_held points beside its own corners: a
    # figure there past the limit fails the row, just inside passes, and a
    # missing one leaves the row unmeasured; figures at other points are not held
    set s [fake_spec]
    dict set s grid_held hi {gp_x}
    set own [list [synth tt s {hi 0.1}] [synth ss s {hi 0.1}] [synth ff s {hi 0.1}]]
    set lim [dict get $s rows hi limit]
    foreach {x want} {1.02 fail 0.98 pass} {
        set v [zt::check::verdicts $s [concat $own [list [synth gp_x s [list hi [expr {$lim * $x}]]]]]]
        expect {[dict get $v hi verdict] eq $want} "grid_held figure at ${x}x the limit: $want"
    }
    set v [zt::check::verdicts $s $own]
    expect {[dict get $v hi verdict] eq "unmeasured" && "gp_x" in [dict get $v hi missing]} "a grid_held point with no figure: unmeasured"
    set v [zt::check::verdicts $s [concat $own [list [synth gp_x s {hi 0.1}] [synth gp_y s [list hi [expr {$lim * 9}]]]]]]
    expect {[dict get $v hi verdict] eq "pass"} "a point neither named nor grid_held is not held"
}
