# Column headroom (hand/headroom.tcl, issue 5): the present column over the
# spec's full grid, the architecture options and the recommended combination.
# One study run (runs/test/headroom, about 45 s on two cores) serves every
# test that needs the simulator; the synthetic tests need none.
source [file join $zt::root hand headroom.tcl]

proc headroom_study {} {
    return [fixture headroom_study {
        zt::hand::headroom::run [file join $::T(run) headroom]
    }]
}

test leaf.headroom_worst_takes_min_on_synthetic_table {
    # a table where the minimum is neither first nor last, with a negative
    # value, a failed row that must be skipped, and a larger value after it
    set tab [dict create \
        {mos_tt 1.20 27}  {swing 0.40} \
        {mos_ss 1.08 -40} {swing -0.02} \
        {mos_ff 1.32 125} {failed "no operating point"} \
        {mos_sf 1.08 125} {swing 0.10} \
        {mos_fs 1.32 -40} {swing 0.70}]
    expect {[zt::hand::headroom::worst $tab swing] eq {mos_ss 1.08 -40}} "worst is the minimum swing"
    expect {[zt::hand::headroom::best $tab swing] eq {mos_fs 1.32 -40}} "best is the maximum swing"
    # order does not matter: the same rows reversed
    set rev [dict create]
    foreach k [lreverse [dict keys $tab]] { dict set rev $k [dict get $tab $k] }
    expect {[zt::hand::headroom::worst $rev swing] eq {mos_ss 1.08 -40}} "worst independent of order"
}

test leaf.headroom_sink_edge_on_synthetic_knee {
    # a hard knee at vk with a finite output resistance above it: the chord
    # through the currents knee_dv and 2 knee_dv higher is the saturated line,
    # so the edge is where i/line = 1 - frac, i.e. at (1 - frac) vk
    set vk 0.2; set lam 0.3; set i0 5e-6
    set xy {}
    for {set k 0} {$k <= 216} {incr k} {
        set v [expr {$k * 0.005}]
        lappend xy [list $v [expr {$i0 * min(1.0, $v / $vk) * (1 + $lam * $v)}]]
    }
    set e [zt::hand::headroom::sink_edge $xy]
    set want [expr {(1 - $::zt::hand::headroom::frac) * $vk}]
    expect {abs($e - $want) < 1e-3} "edge [format %.4f $e] V at (1-frac) vk = [format %.4f $want] V"
    # a straight line (pure output resistance) above the knee is not an edge
    expect {$e < $vk} "the smooth part above the knee is not counted"
}

test leaf.headroom_swing95_and_inl_on_synthetic_transfer {
    # gain 0.85 for pd in 0.3..0.9 V, 0.4 outside: swing95 = 0.85 x 0.6 V;
    # a straight transfer has no INL; a bent one has
    set xy {}; set bent {}
    for {set k 0} {$k <= 216} {incr k} {
        set pd [expr {$k * 0.005}]
        set c [expr {$pd < 0.3 ? 0.4 * ($pd - 0.3) + 0.255 : ($pd > 0.9 ? 0.765 + 0.4 * ($pd - 0.9) : 0.85 * $pd)}]
        lappend xy [list $pd [expr {0.85 * $pd}]]
        lappend bent [list $pd $c]
    }
    set s [zt::hand::headroom::swing95 $bent]
    expect {abs([dict get $s swing95] - 0.85 * 0.6) < 1e-6} "swing95 [dict get $s swing95]"
    expect {abs([dict get $s gmax] - 0.85) < 1e-9} "peak gain 0.85"
    set range [dict get [zt::row cds_inl] cond range_v]
    set top [expr {[llength $xy] - 1}]
    expect {[zt::hand::headroom::inl_window $xy $top $range] < 1e-9} "straight transfer: no INL"
    expect {[zt::hand::headroom::inl_window $bent $top $range] > 0.01} "bent transfer: INL above 1 %"
    # a column that cannot fall range_v is short, not zero
    set flat {}
    foreach p $xy { lappend flat [list [lindex $p 0] [expr {0.1 * [lindex $p 1]}]] }
    expect {[zt::hand::headroom::inl_window $flat $top $range] eq ""} "short transfer gives no INL"
}

test leaf.headroom_variants_edit_only_bench_copies {
    # the present variant is the leaves' text unchanged; an edit changes only
    # its device's line and never a file under leaves/
    set pix [zt::read_file [zt::leafspice::leaf_path $zt::root pix3t]]
    set bias [zt::read_file [zt::leafspice::leaf_path $zt::root col_bias]]
    set a [zt::hand::headroom::circuit {}]
    expect {[dict get $a pix.spice] eq $pix && [dict get $a bias.spice] eq $bias} "present = leaves"
    set c [zt::hand::headroom::circuit {{scale XMsel w 16} {scale XMsel l 2}}]
    set d [zt::hand::headroom::devices $c]; set d0 [zt::hand::headroom::devices $a]
    expect {abs([dict get $d xmsel w] - 16 * [dict get $d0 xmsel w]) < 1e-9} "select W x16"
    expect {abs([dict get $d xmsel l] - 2 * [dict get $d0 xmsel l]) < 1e-9} "select L x2"
    foreach inst {xmsf xmrst xmsink xmref} { expect {[dict get $d $inst] eq [dict get $d0 $inst]} "$inst untouched" }
    expect {[zt::read_file [zt::leafspice::leaf_path $zt::root pix3t]] eq $pix} "leaves/pix3t unchanged"
    set b [zt::hand::headroom::devices [zt::hand::headroom::circuit {{nets XMsel {vdd sel mid vss}} {nets XMsf {mid pd col vss}}}]]
    expect {[zt::hand::headroom::sel_at_drain $b] && ![zt::hand::headroom::sel_at_drain $d0]} "select-in-drain detected"
    expect {[catch {zt::hand::headroom::circuit {{scale XMnone w 2}}}]} "an edit of no device is an error"
}

test leaf.headroom_every_grid_point_present {
    set r [headroom_study]
    foreach tab {grid rec_grid} {
        set g [dict get $r $tab]
        foreach p [zt::hand::headroom::grid_points] {
            expect {[dict exists $g $p]} "$tab has $p"
            expect {![dict exists $g $p failed]} "$tab $p simulated: [expr {[dict exists $g $p failed] ? [dict get $g $p failed] : {}}]"
        }
        expect {[dict size $g] == [llength [zt::hand::headroom::grid_points]]} "$tab: [dict size $g] points, no extras"
    }
    set sg [dict get [zt::spec] grid]
    expect {[llength [zt::hand::headroom::grid_points]] == [llength [dict get $sg mos]] * [llength [dict get $sg vdd]] * [llength [dict get $sg temp]]} "grid = mos x vdd x temp"
}

test leaf.headroom_decks_ran_the_spec_grid {
    # read the decks that ran (and the temperatures ngspice says it analysed at)
    set r [headroom_study]
    set sg [dict get [zt::spec] grid]
    set used [zt::hand::headroom::deck_grid [file join [dict get $r rundir] grid]]
    expect {[dict get $used mos] eq [lsort [dict get $sg mos]]} "MOS sections [dict get $used mos]"
    expect {[dict get $used vdd] eq [lsort -real [dict get $sg vdd]]} "supplies [dict get $used vdd]"
    expect {[dict get $used temp] eq [lsort -real [dict get $sg temp]]} "temperatures [dict get $used temp]"
    expect {[dict get $used temp_sim] eq [lsort -real [dict get $sg temp]]} "analysed at [dict get $used temp_sim]"
    # the supply each point ran at, read back from the operating point
    dict for {p f} [dict get $r grid] {
        expect {abs([dict get $f vdd] - [lindex $p 1]) < 1e-9} "$p ran at vdd [dict get $f vdd]"
    }
}

test leaf.headroom_identity_col_hi_parts {
    # pd - Vgs_sf - Vds_sel = col_hi, with the follower's vgs and the select's
    # vds from the model's own operating point against the node voltages
    # (echo prints 6 digits: 10 uV), and the pixel reset to the top (pd = vdd);
    # the recommended grid has its select in the drain (no drop in col_hi)
    set r [headroom_study]
    foreach tab {grid rec_grid} {
        dict for {p f} [dict get $r $tab] {
            expect {abs([dict get $f identity_err]) < 1e-5} "$tab $p identity off by [dict get $f identity_err] V"
            expect {abs([dict get $f pd] - [dict get $f vdd]) < 1e-3} "$tab $p pd [dict get $f pd] at vdd"
            # the select's drop sits in the follower's source path only when the
            # select is there; in the drain it costs the follower's drain, not col_hi
            set drop [expr {[dict get $f sel_at_drain] ? 0.0 : [dict get $f vds_sel]}]
            expect {abs([dict get $f pd] - [dict get $f vgs_sf] - $drop - [dict get $f col_hi]) < 1e-9} "$tab $p parts"
            expect {abs([dict get $f swing] - ([dict get $f col_hi] - [dict get $f col_lo_sweep])) < 1e-12} "$tab $p swing"
            expect {abs([dict get $f margin] - [dict get $f swing] + [dict get [zt::row cds_inl] cond range_v]) < 1e-12} "$tab $p margin"
        }
    }
}

test leaf.headroom_op_vdsat_vs_sweep {
    # PSP's vdss and the swept edge agree within 50 mV over the grid. The
    # sweep's edge lies below vdss: at vdss the current is still within frac
    # of its saturated line (PSP's vdss is the model's smoothing point, not a
    # current criterion); the report uses the sweep, which says how much
    # current the column has lost.
    set r [headroom_study]
    set frac $::zt::hand::headroom::frac
    dict for {p f} [dict get $r grid] {
        set lo [dict get $f col_lo_sweep]; set op [dict get $f col_lo_op]
        expect {abs($lo - $op) < 0.05} "$p sweep [format %.3f $lo] V vs op [format %.3f $op] V"
        expect {[dict get $f sink_drop_at_vdss] < $frac} "$p current at vdss [dict get $f sink_drop_at_vdss] under the line"
        expect {$lo > 0 && $lo < [dict get $f col_hi]} "$p edge below col_hi"
    }
}

test leaf.headroom_report_names_worst_point {
    set r [headroom_study]
    set g [dict get $r grid]
    # the minimum by hand over every row, against the report's
    set min ""; set mk ""
    dict for {p f} $g { if {$min eq "" || [dict get $f swing] < $min} { set min [dict get $f swing]; set mk $p } }
    expect {[dict get $r worst] eq $mk} "worst [dict get $r worst] = min swing at $mk"
    set txt [zt::hand::headroom::report $r]
    set name [zt::hand::headroom::ptname $mk]
    expect {[string match "*worst point (min swing): $name: swing [zt::hand::headroom::mv $min] mV*" $txt]} "report names $name"
    expect {[string match "*options at $name*" $txt]} "the options are evaluated at the worst point"
    expect {[string match "*options at [zt::hand::headroom::ptname [zt::hand::headroom::corner_point ss]]*" $txt]} "and at the ss corner"
    expect {[string match "*recommendation: *" $txt]} "report recommends"
    foreach p [zt::hand::headroom::grid_points] {
        lassign $p m v t
        expect {[regexp -line "^[string map {mos_ {}} $m] +$v +$t " $txt]} "report has a row for $p"
    }
}

test leaf.headroom_options_and_recommendation {
    # the options run at the present design's sink current where they edit the
    # bias; the recommended combination meets the INL row over the whole grid
    set r [headroom_study]
    set limit [expr {[dict get [zt::row cds_inl] limit] / 100.0}]
    set edits [zt::hand::headroom::variant_edits]
    dict for {p vs} [dict get $r arch] {
        set i0 [dict get $vs a sink_ids]
        dict for {v f} $vs {
            expect {![dict exists $f failed]} "$v at $p simulated"
            if {[zt::hand::headroom::touches_bias [dict get $edits $v]]} {
                expect {abs([dict get $f sink_ids] / $i0 - 1) < 0.01} "$v at $p: sink [dict get $f sink_ids] A vs present $i0 A"
            }
        }
    }
    dict for {p f} [dict get $r rec_grid] {
        set e [dict get $f inl_top]
        expect {$e ne "" && $e <= $limit} "recommended column at $p: INL [zt::hand::headroom::pct $e] %"
        expect {[dict get $f margin] >= 0} "recommended column at $p: swing margin [dict get $f margin] V"
    }
}
