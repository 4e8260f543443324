# Column level: bench_settling on the compiled 2x2 schematic of every built
# style at the CI corners, its figures against the spec, the hand analysis,
# the column's own step on a deck of its leaves and the device currents, and
# the planted bias fault (on the spec's first style).

test column.settling_meets_row_at_ci_corners {
  foreach style [styles] {
    puts "  style $style"
    set r [settling_schematic $style]
    # the current row's corners beyond the CI corners (tt and ss at 1.32 V)
    settling_held $style
    set res [zt::check::load_results [results_of $style]]
    # at the rows' own corners (the grid_held points are column.grid_held_points')
    set v [dict create settling [zt::check::row_verdict settling [zt::row settling] $res] \
        current [zt::check::row_verdict current [zt::row current] $res]]
    dict for {c d} $r {
        puts [format "  %-3s settling %s mV (fall %s, rise %s V), step %s V, ts fall/rise %s/%s ns, current %s uA" $c \
            [zt::check::fmt [dict get $d figures settling]] [dict get $d raw err_fall] [dict get $d raw err_rise] \
            [dict get $d raw step] [format %.0f [expr {[dict get $d raw ts_fall] * 1e9}]] \
            [format %.0f [expr {[dict get $d raw ts_rise] * 1e9}]] [zt::check::fmt [dict get $d figures current]]]
        expect {abs([dict get $d raw step] - 0.5) < 0.01} "$c column step is 0.5 V"
    }
    expect {[dict get $v settling verdict] eq "pass"} "settling row passes at tt ss ff ([dict get $v settling])"
    expect {[dict get $v current verdict] eq "pass"} "current row passes at 1.32 V ([dict get $v current])"
  }
}

test column.bench_uses_spec_values {
  foreach style [styles] {
    puts "  style $style"
    # what each run used (the deck it ran) against spec/spec.tcl
    settling_schematic $style
    set s [zt::spec]
    foreach c [dict get $s ci_corners] {
        set deck [zt::read_file [file join [srun sim $style] settling_schematic_$c deck.sp]]
        set cd [dict get $s corners $c]
        expect {[regexp "cornerMOSlv.lib [dict get $cd mos]\n" $deck]} "$c deck loads [dict get $cd mos]"
        expect {[regexp "cornerCAP.lib [dict get $cd cap]\n" $deck]} "$c deck loads [dict get $cd cap]"
        expect {[regexp "cornerDIO.lib [dict get $cd dio]\n" $deck]} "$c deck loads [dict get $cd dio]"
        expect {[regexp "\n.temp [dict get $cd temp]\n" $deck]} "$c deck at [dict get $cd temp] C"
        set vtop [expr {[dict get $cd vdd] - [dict get $s read vrst_below]}]
        expect {[regexp "\n.param vdd=[dict get $cd vdd] vtop=$vtop\n" $deck]} "$c deck at [dict get $cd vdd] V, step from the reset level $vtop V"
        expect {[regexp "\nIref vdd vbn [dict get $s column iref]\n" $deck]} "$c deck bias reference"
        expect {[regexp "let target = colhi - [dict get $s rows settling cond step_v]\n" $deck]} "$c step size"
        expect {[regexp "let lim = [expr {[dict get $s rows settling limit] * 1e-3}]\n" $deck]} "$c settling limit"
        set t [expr {2e-6 + [dict get $s rows settling cond t_settle]}]
        expect {[regexp "find v\\(vr_0\\) at=$t\n" $deck]} "$c error read at t1 + t_settle"
    }
  }
}

test column.settling_vs_hand_analysis {
  foreach style [styles] {
    puts "  style $style"
    # slew = Ibias/C and the settling times from the hand formula, with the
    # bench's own operating point for gm and Ron; tight enough to catch 2x.
    set s [zt::spec]
    set ib [expr {[dict get $s column iref] * [dict get $s column mirror_ratio]}]
    set eps [expr {[dict get $s rows settling limit] * 1e-3}]
    dict for {c d} [settling_schematic $style] {
        set raw [dict get $d raw]
        set ch [dict get [zt::hand::hold_cap [dict get $s corners $c cap]] vr]
        set sh [zt::hand::slew $ib $ch]
        set ss [dict get $raw slew_fall]
        set tf [zt::hand::settle_time fall 0.5 $eps $ch $ib [dict get $raw gm_lo] [dict get $raw gds_lo]]
        set tr [zt::hand::settle_time rise 0.5 $eps $ch $ib [dict get $raw gm_hi] [dict get $raw gds_hi]]
        puts [format "  %-3s slew fall sim %.2f hand %.2f V/us (rise sim %.2f); ts fall sim %.0f hand %.0f ns; rise sim %.0f hand %.0f ns" \
            $c [expr {$ss * 1e-6}] [expr {$sh * 1e-6}] [expr {[dict get $raw slew_rise] * 1e-6}] \
            [expr {[dict get $raw ts_fall] * 1e9}] [expr {$tf * 1e9}] [expr {[dict get $raw ts_rise] * 1e9}] [expr {$tr * 1e9}]]
        expect {$ss / $sh > 0.8 && $ss / $sh < 1.25} "$c falling slew within 20% of Ibias/C"
        expect {[dict get $raw ts_fall] / $tf > 0.65 && [dict get $raw ts_fall] / $tf < 1.5} "$c fall settling time within 35% of hand"
        expect {[dict get $raw ts_rise] / $tr > 0.65 && [dict get $raw ts_rise] / $tr < 1.5} "$c rise settling time within 35% of hand"
        # the sense: only the falling step is bias-limited
        expect {[dict get $raw slew_rise] > 2.0 * $ss} "$c rising step is not bias-limited"
    }
  }
}

test column.settling_vs_leaf_chain {
  foreach style [styles] {
    puts "  style $style"
    # bench_settling's figures against the column's own step on a deck of its
    # leaves (lib/settle_chain.tcl: pd on a source, the reset off): at each
    # CI corner each edge's settling time and its error at t_settle, the
    # error let off under the spec's floor only where both are under it
    # (expect_second_or_floor); the row's worst figure held whatever its
    # size. Both step pd on an ideal source with the reset off (the column's
    # own step); the bench on the compiled array, the chain on the leaves.
    set floor [dict get [zt::spec] benches settling floor_mv]
    set step [dict get [zt::row settling] cond step_v]
    set ch [settling_chain $style schematic]
    dict for {c d} [settling_schematic $style] {
        set k [dict get $ch $c]
        puts [format "  %-3s chain: step %.4f V, error fall %s rise %s mV, settled fall %.0f rise %.0f ns" $c [dict get $k step] \
            [zt::check::fmt [dict get $k err_fall]] [zt::check::fmt [dict get $k err_rise]] \
            [expr {1e9 * [dict get $k ts_fall]}] [expr {1e9 * [dict get $k ts_rise]}]]
        expect {abs([dict get $k step] - $step) < 1e-3} "$c the chain's step [dict get $k step] V is the row's $step V"
    }
    expect_settling_vs_chain "" [settling_schematic $style] $ch $floor
  }
}

test column.hand_rows_settling_vs_bench {
  foreach style [styles] {
    puts "  style $style"
    # the hand's settling times (hand/rows.tcl: the hold cap on the chain's DC
    # current at each of its levels, pd stepped) against bench_settling's,
    # each edge at each CI corner. Both step pd cleanly (the bench on an
    # ideal source, the reset off). When the bench stepped vrst through the
    # reset PMOS, the follower's Cgs kicked pd as the column fell and at SS
    # the PMOS, in weak inversion at the low level, recovered it slowly: the
    # hand's SS fall came out 11 % long against that bench.
    dict for {c d} [settling_schematic $style] {
        set raw [dict get $d raw]
        set st [dict get [hand_an $style] $c settling]
        set rf [expr {[dict get $st tfall] / [dict get $raw ts_fall]}]
        set rr [expr {[dict get $st trise] / [dict get $raw ts_rise]}]
        puts [format "  %-3s fall hand %.0f bench %.0f ns (%.2f); rise hand %.0f bench %.0f ns (%.2f)" $c \
            [expr {[dict get $st tfall] * 1e9}] [expr {[dict get $raw ts_fall] * 1e9}] $rf \
            [expr {[dict get $st trise] * 1e9}] [expr {[dict get $raw ts_rise] * 1e9}] $rr]
        expect {$rr > 0.8 && $rr < 1.25} "$c rising settling time within 20% of the bench"
        expect {$rf > 0.8 && $rf < 1.25} "$c falling settling time within 20% of the bench"
        # the margin the milestone states is time against the window
        expect {abs([dict get $st margin] - ([dict get $st window] - max([dict get $st tfall], [dict get $st trise]))) < 1e-15} "$c margin in time"
    }
  }
}

test column.current_vs_device_currents {
  foreach style [styles] {
    puts "  style $style"
    # the current figure (supplies over columns) against the sink and buffer
    # currents at the operating point plus both references, and against the
    # hand and the design's 5 uA
    set s [zt::spec]
    set iref [expr {[dict get $s column iref] + [dict get $s buffer iref]}]
    dict for {c d} [settling_schematic $style] {
        set raw [dict get $d raw]
        set ncol 2
        expect_current_vs_seconds $c $d $ncol
        set fig [dict get $d figures current]
        expect {[dict get $raw ibuf] / $ncol > 0.15e-6} "$c each column's buffer draws its bias ([dict get $raw ibuf] A for $ncol)"
        # the hand's sink current at the column's top (hand/rows.tcl), the
        # buffer's by its mirror ratio, shared references
        set hs [dict get [hand_an $style] $c current isink]
        set hb [dict get [hand_an $style] $c current ibuf]
        set hand [expr {(($hs + $hb) * $ncol + $iref) / $ncol * 1e6}]
        expect {abs($fig / $hand - 1) < 0.05} "$c current $fig uA within 5% of hand $hand uA"
        # and the design's 5 uA: the short sink's output resistance adds at most 40 %
        set nom [expr {([dict get $s column ibias] * $ncol + $iref) / $ncol * 1e6}]
        expect {$fig / $nom > 0.8 && $fig / $nom < 1.4} "$c current $fig uA within -20/+40 % of the design's $nom uA"
    }
  }
}

test column.current_case_c_current_grid {
  foreach style [styles] {
    puts "  style $style"
    # the case c-current-grid: at every point the current row is held (its
    # corners and the spec's grid_held), bench_settling's figure within 3 %
    # of the device sum it prints and of the supplies at an operating point
    # solved at reltol 1e-7 where no gate source carries over igate_max; the
    # row's worst where the device sums put it
    set pts [row_held_points current]
    set runs [dict merge [settling_schematic $style] [settling_held $style]]
    set worst ""
    foreach p $pts {
        expect {[dict exists $runs $p]} "the current row's point $p was run"
        set d [dict get $runs $p]
        expect_current_vs_seconds $p $d 2
        set dev [expr {[dict get $d raw isink] + [dict get $d raw ibuf]}]
        if {$worst eq "" || $dev > [lindex $worst 1]} { set worst [list $p $dev] }
    }
    set v [zt::check::verdicts [zt::spec] [zt::check::load_results [results_of $style]]]
    set cv [dict get $v current]
    puts "  current row: worst [zt::check::fmt [dict get $cv worst]] uA at [dict get $cv corner]/[dict get $cv view]; the device sums' greatest at [lindex $worst 0]"
    expect {[dict get $cv corner] eq [lindex $worst 0]} "the row's worst stands where the device sums are greatest ([lindex $worst 0]), not at [dict get $cv corner]"
    set f [dict get $runs [lindex $worst 0] figures current]
    expect {abs([dict get $cv worst] - $f) < 0.03 * $f} "the row's worst [dict get $cv worst] uA is the schematic's figure there ($f uA) within the extraction's 3 %"
  }
}

test column.fault_bias_quarter_fails_settling {
    # planted fault tests/faults/bias_quarter.patch (the column sink at a
    # quarter of its width) on a copy of the project: the copy's settling gate
    # (scripts/row.tcl on its compiled schematic) fails at SS, the corner where
    # the unfaulted column passes with the least margin
    settling_schematic [first_style]
    set good [zt::check::row_verdict settling [zt::row settling] [zt::check::load_results [results_of [first_style]]]]
    expect {[dict get $good verdict] eq "pass"} "unfaulted settling passes at its corners"
    expect {[fault_row_args bias_quarter] eq {settling ss}} "the gate: settling at ss"
    set r [fault_row_gate bias_quarter]
    puts "  faulted: [dict get $r line]"
    expect {[dict get $r rc] == 1} "the faulted copy's settling gate fails at ss (exit [dict get $r rc]: [dict get $r line])"
    set res [zt::check::load_results [dict get $r results]]
    set row [zt::row settling]
    set v [zt::check::row_verdict settling $row $res]
    puts "  faulted ss settling [zt::check::fmt [dict get $v worst]] mV (limit [dict get $row limit])"
    expect {[dict get $v verdict] eq "fail"} "quarter bias fails settling (got [dict get $v verdict])"
    # the gate both sides of its limit on the real figure: just over fails, just under passes
    set val [dict get $v worst]
    dict set row cond corners {ss}
    foreach {f want} {0.98 fail 1.02 pass} {
        dict set row limit [expr {$val * $f}]
        set v2 [zt::check::row_verdict settling $row $res]
        expect {[dict get $v2 verdict] eq $want} "limit at ${f}x the figure: $want"
    }
}

test column.fault_settling_no_rshunt_fails_current {
    # planted fault tests/faults/settling_no_rshunt.patch (bench_settling
    # without its shunt, the deck the current row was read from before) on a
    # copy of the project: the copy's current gate at ss 1.32 V -40 C gives
    # no figure (a gate-drive source over igate_max at its operating point)
    # and fails, where the unpatched bench gives a figure that passes
    set p ss_1v32_m40c
    expect {$p in [row_held_points current]} "the gate's point $p is one the current row is held at"
    expect {[fault_row_args settling_no_rshunt] eq [list current $p]} "the gate: current at $p"
    set good [dict get [settling_held [first_style]] $p]
    expect {[zt::check::number [dict get $good figures current]]} "unfaulted: a current figure at $p ([dict get $good figures current])"
    set r [fault_row_gate settling_no_rshunt]
    puts "  faulted: [dict get $r line]"
    expect {[dict get $r rc] == 1} "the faulted copy's current gate fails at $p (exit [dict get $r rc]: [dict get $r line])"
    set res [zt::check::load_results [dict get $r results]]
    expect {[llength $res] == 1} "the copy wrote its one result"
    set f [lindex $res 0]
    puts "  faulted figure: [dict get $f figures current] ([expr {[dict exists $f figures current_note] ? [dict get $f figures current_note] : "no note"}])"
    expect {[dict get $f figures current] eq "failed" && [string match "*not a DC solution*" [dict get $f figures current_note]]} "the copy gives no current figure: its operating point is no DC solution"
}

test column.settling_case_c_settling_step {
  foreach style [styles] {
    puts "  style $style"
    # the case c-settling-step: the settling row with the column's own step
    # (row 0 selected and out of reset, pd on an ideal source) at SS 1.08 V
    # -40 C (mos_ss, cap_wcs, dio_ss), the point the grid named for the row
    # when the bench stepped pd through the reset PMOS: each edge's error at
    # t_settle under 0.01 mV (the case's
    # independent bench: 0.001 and 0.005 mV), the row passing there, and each
    # edge against the leaf chain's (lib/settle_chain.tcl: let off under the
    # spec's floor only where both are under it; the worst figure held)
    set p ss_1v08_m40c
    expect {$p in [zt::grid::points_for settling]} "$p is a point of the settling row's grid"
    set c [zt::corner $p]
    expect {[dict get $c mos] eq "mos_ss" && [dict get $c cap] eq "cap_wcs" && [dict get $c dio] eq "dio_ss" && [dict get $c vdd] == 1.08 && [dict get $c temp] == -40} "$p is the case's corner ($c)"
    set rd [srun case_settling $style]
    set res [file join $rd results]
    set r [dict get [zt::bench::run_settling [slice_netlist $style] [top_of $style] schematic [list $p] $rd $res] $p]
    set deck [zt::read_file [file join $rd settling_schematic_$p deck.sp]]
    expect {[regexp {\nVrstn0 rst_n_0 0 \{vdd\}\n} $deck] && [regexp {\nVseln0 sel_n_0 0 0\n} $deck]} "row 0 selected and out of reset"
    expect {[regexp {\nVpd0 x1\.pd_0_0 0 pwl\(} $deck]} "pd_0_0 on an ideal source (the step)"
    set raw [dict get $r raw]
    set k [dict get [zt::chain::run_settling [list $p] schematic [zt::bench::rows_of [zt::bench::top_ports [slice_netlist $style] [top_of $style]]] \
        [zt::bench::cols_of [zt::bench::top_ports [slice_netlist $style] [top_of $style]]] [file join $rd chain] {} $style] $p]
    puts [format "  %s: the column's step %.4f V; error fall %s rise %s mV (chain %s / %s); settled fall %.0f rise %.0f ns (chain %.0f / %.0f)" $p \
        [dict get $raw step] [zt::check::fmt [expr {1e3 * [dict get $raw err_fall]}]] [zt::check::fmt [expr {1e3 * [dict get $raw err_rise]}]] \
        [zt::check::fmt [dict get $k err_fall]] [zt::check::fmt [dict get $k err_rise]] \
        [expr {1e9 * [dict get $raw ts_fall]}] [expr {1e9 * [dict get $raw ts_rise]}] [expr {1e9 * [dict get $k ts_fall]}] [expr {1e9 * [dict get $k ts_rise]}]]
    expect {abs([dict get $raw step] - [dict get [zt::row settling] cond step_v]) < 0.01} "a 0.5 V step of the column"
    foreach e {fall rise} {
        expect {1e3 * [dict get $raw err_$e] < 0.01} "$e: the error at 1 us under 0.01 mV ([expr {1e3 * [dict get $raw err_$e]}] mV)"
        expect_second "$p $e: settling time to the limit" [dict get $raw ts_$e] [dict get $k ts_$e]
        expect_second_or_floor "$p $e: error at t_settle (mV)" [expr {1e3 * [dict get $raw err_$e]}] [dict get $k err_$e] [dict get [zt::spec] benches settling floor_mv]
    }
    expect_second "$p the row's figure" [dict get $r figures settling] [dict get $k settling]
    set v [zt::check::row_verdict settling [dict merge [zt::row settling] [list cond [list corners $p]]] [zt::check::load_results $res]]
    expect {[dict get $v verdict] eq "pass"} "the settling row passes at $p ($v)"
  }
}
