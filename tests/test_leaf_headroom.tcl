# Column headroom (hand/headroom.tcl, issue 5): the milestone column (the
# record hand/milestone_column.spice) over the spec's full grid, the
# architecture options and the recommended combination, and the column as
# built (leaves/) over the same grid. One study run (runs/test/headroom, about
# 45 s on three cores) serves every test that needs the simulator; the
# synthetic tests need none.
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
    # the milestone variant is the record's text unchanged, and the record is
    # the milestone's column; an edit changes only its device's line and never
    # a file under leaves/ or the record
    set rec [zt::read_file [zt::hand::headroom::record_path]]
    set pix [zt::read_file [zt::leafspice::leaf_path $zt::root pix3t]]
    set bias [zt::read_file [zt::leafspice::leaf_path $zt::root col_bias]]
    set a [zt::hand::headroom::circuit {}]
    expect {[dict get $a pix.spice] eq "[zt::hand::headroom::subckt_text $rec pix3t]\n"} "milestone = the record's pix3t"
    expect {[dict get $a bias.spice] eq "[zt::hand::headroom::subckt_text $rec {col_bias col_bias_ref}]\n"} "milestone = the record's bias"
    set d0 [zt::hand::headroom::devices $a]
    # the milestone's sizes (6b40af0; the record's own device names): a changed record is caught
    foreach {inst w l model} {xmsf 2 0.2 sg13_lv_nmos xmsel 2 0.13 sg13_lv_nmos xmsink 5 2 sg13_lv_nmos xmref 1.35 2 sg13_lv_nmos} {
        expect {[dict get $d0 $inst w] == $w && [dict get $d0 $inst l] == $l && [dict get $d0 $inst model] eq $model} "record $inst W $w L $l $model"
    }
    expect {![zt::hand::headroom::sel_at_drain $d0]} "the milestone's select sits in the follower's source"
    set c [zt::hand::headroom::circuit {{scale XMsel w 16} {scale XMsel l 2}}]
    set d [zt::hand::headroom::devices $c]
    expect {abs([dict get $d xmsel w] - 16 * [dict get $d0 xmsel w]) < 1e-9} "select W x16"
    expect {abs([dict get $d xmsel l] - 2 * [dict get $d0 xmsel l]) < 1e-9} "select L x2"
    foreach inst {xmsf xmrst xmsink xmref} { expect {[dict get $d $inst] eq [dict get $d0 $inst]} "$inst untouched" }
    expect {[zt::read_file [zt::leafspice::leaf_path $zt::root pix3t]] eq $pix} "leaves/pix3t unchanged"
    expect {[zt::read_file [zt::hand::headroom::record_path]] eq $rec} "the record unchanged"
    set b [zt::hand::headroom::devices [zt::hand::headroom::circuit {{nets XMsel {vdd sel mid vss}} {nets XMsf {mid pd col vss}}}]]
    expect {[zt::hand::headroom::sel_at_drain $b] && ![zt::hand::headroom::sel_at_drain $d0]} "select-in-drain detected"
    expect {[catch {zt::hand::headroom::circuit {{scale XMnone w 2}}}]} "an edit of no device is an error"
    # the built variant: leaves/ as they are, the active-low select driven by
    # the bench's inverter (port sel, net selb), every leaf device as in leaves/
    set eb [dict get [zt::hand::headroom::variant_edits] $zt::hand::headroom::built]
    set cb [zt::hand::headroom::circuit $eb]
    expect {[dict get $cb bias.spice] eq $bias} "built bias = leaves/col_bias"
    set db [zt::hand::headroom::devices $cb]
    dict for {sub dd} [zt::leafspice::parse_text "$pix\n$bias"] {
        foreach dev [dict get $dd devices] {
            set n [string tolower [dict get $dev name]]
            if {![dict exists [dict get $dev params] l]} continue
            set nets [lmap x [dict get $dev nets] {expr {$x eq "sel_n" ? "selb" : $x}}]
            expect {[dict get $db $n nets] eq $nets} "built $n nets [dict get $db $n nets]"
            expect {[dict get $db $n w] == [zt::leafspice::um [dict get $dev params w]] && [dict get $db $n l] == [zt::leafspice::um [dict get $dev params l]]} "built $n size as in leaves/"
        }
    }
    set pp [dict get [zt::leafspice::parse_text [dict get $cb pix.spice]] pix3t ports]
    expect {$pp eq {vdd vrst rst_n sel col pd vss}} "built pixel's ports as the bench connects them: $pp"
    expect {[zt::hand::headroom::sel_at_drain $db] && [zt::hand::headroom::selmodel $db] eq "sg13_lv_pmos"} "built: PMOS select in the drain"
    expect {[dict exists $db xminvp] && [dict exists $db xminvn]} "built: the bench's inverter drives the select"
    expect {[catch {zt::hand::headroom::circuit {{active_low nosuch}}}]} "an active-low edit of no port is an error"
}

test leaf.headroom_every_grid_point_present {
    set r [headroom_study]
    foreach tab {grid rec_grid built_grid} {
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
    # the recommended and the built grids have their select in the drain (no
    # drop in col_hi)
    set r [headroom_study]
    foreach tab {grid rec_grid built_grid} {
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
    # the options run at the milestone design's sink current where they edit
    # the bias; the recommended combination meets the INL row over the whole
    # grid, with the swing to spare
    set r [headroom_study]
    set limit [expr {[dict get [zt::row cds_inl] limit] / 100.0}]
    set edits [zt::hand::headroom::variant_edits]
    dict for {p vs} [dict get $r arch] {
        set i0 [dict get $vs a sink_ids]
        dict for {v f} $vs {
            expect {![dict exists $f failed]} "$v at $p simulated"
            if {[zt::hand::headroom::touches_bias [dict get $edits $v]]} {
                expect {abs([dict get $f sink_ids] / $i0 - 1) < 0.01} "$v at $p: sink [dict get $f sink_ids] A vs milestone $i0 A"
            }
        }
    }
    dict for {p f} [dict get $r rec_grid] {
        set e [dict get $f inl_top]
        expect {$e ne "" && $e <= $limit} "recommended column at $p: INL [zt::hand::headroom::pct $e] %"
        expect {[dict get $f margin] >= 0} "recommended column at $p: swing margin [dict get $f margin] V"
    }
    # the milestone column misses where the recommendation meets: the options
    # table is a comparison, not two copies of one column
    set np [llength [zt::hand::headroom::inl_passing [dict get $r grid]]]
    expect {$np < [dict size [dict get $r grid]]} "milestone column short of the INL row somewhere ($np points meet it)"
}

test leaf.headroom_built_column {
    # the column as built (leaves/, at the spec's iref) over the grid: it keeps
    # the recommendation's select in the drain, so its INL from pd = vdd stays
    # within the row at every point; from the read's reset level (spec read
    # vrst_below) it must meet the row at the row's own corners; and it is
    # printed as its own row and table
    set r [headroom_study]
    set limit [expr {[dict get [zt::row cds_inl] limit] / 100.0}]
    set bg [dict get $r built_grid]
    dict for {p f} $bg {
        set e [dict get $f inl_top]
        expect {$e ne "" && $e <= $limit} "built column at $p: INL from pd = vdd [zt::hand::headroom::pct $e] %"
        expect {abs([dict get $f pd_read] - ([dict get $f vdd] - [dict get [zt::spec] read vrst_below])) < 1e-6} "$p read level at vdd - vrst_below"
    }
    foreach c [dict get [zt::row cds_inl] cond corners] {
        set p [zt::hand::headroom::corner_point $c]
        set e [dict get $bg $p inl_read]
        expect {$e ne "" && $e <= $limit} "built column at the INL row's corner $c: INL from the read level [zt::hand::headroom::pct $e] %"
    }
    # at the spec's iref the built reference gives the sink current the spec
    # names, within the mirror's spread over the grid
    set ib [dict get [zt::spec] column ibias]
    set p [zt::hand::headroom::corner_point tt]
    expect {abs([dict get $bg $p sink_ids] / $ib - 1) < 0.25} "built sink at tt [dict get $bg $p sink_ids] A near $ib A"
    set txt [zt::hand::headroom::report $r]
    expect {[string match "*built column (leaves/ as they are now), every grid point*" $txt]} "report has the built grid"
    dict for {p vs} [dict get $r arch] {
        expect {[dict exists $vs $zt::hand::headroom::built]} "built is an option row at [zt::hand::headroom::ptname $p]"
    }
    expect {[regexp -line {^built +built \(leaves/} $txt]} "report prints the built option row"
}

test leaf.headroom_built_matches_hand_rows {
    # two decks, one circuit: the headroom's DC transfer of the built column
    # from the read's reset level against the rows' DC transfer (hand/rows.tcl)
    # at the INL row's corners: column top and INL
    set r [headroom_study]
    foreach c [dict get [zt::row cds_inl] cond corners] {
        set f [dict get $r built_grid [zt::hand::headroom::corner_point $c]]
        set a [dict get [hand_an] $c]
        set hr [expr {[dict get $f inl_read] * 100}]; set rw [lindex [dict get $a inl_dc] 0]
        puts [format "  %-3s col top: headroom %.4f V, rows %.4f V; INL headroom %.3f %%, rows %.3f %%" $c \
            [dict get $f col_hi_read] [dict get $a levels col_hi] $hr $rw]
        expect {abs([dict get $f col_hi_read] - [dict get $a levels col_hi]) < 1e-3} "$c column top within 1 mV"
        expect {abs($hr - $rw) < 0.02} "$c INL within 0.02 % (of range) of the rows' DC transfer"
    }
}
