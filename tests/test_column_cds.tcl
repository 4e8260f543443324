# Column level, the CDS read: bench_read, bench_inl, bench_droop and
# bench_noise on the compiled 2x2 schematic of every built style at the
# corners their rows name, their figures against the spec (and just past each
# limit), each against a second computation, the spec values the decks used,
# and the hold caps at a quarter failing the noise row (the first style).

test column.cds_rows_pass_on_schematic {
  foreach style [styles] {
    puts "  style $style"
    set r [cds_schematic $style]
    foreach {row bench b} [cds_rows] {
        dict for {c d} [dict get $r $b] {
            puts [format "  %-9s %-6s %s %s" $row $c [zt::check::fmt [dict get $d figures $row]] [dict get [zt::row $row] unit]]
        }
        set res {}
        dict for {c d} [dict get $r $b] { lappend res [list bench $bench corner $c view schematic figures [dict get $d figures]] }
        set v [zt::check::row_verdict $row [zt::row $row] $res]
        expect_row $row $v "at [dict get [zt::row $row] cond corners]"
    }
  }
}

test column.cds_rows_edges_on_real_figures {
  foreach style [styles] {
    puts "  style $style"
    # each row's gate on its real worst figure, as held (a figure with a
    # standard error, the noise: figure + se_k standard errors): a limit just
    # under it fails, just over it passes (all three are max-rows); for the
    # noise a limit between the figure and its held value fails too
    set r [cds_schematic $style]
    foreach {row bench b} [cds_rows] {
        set res {}
        dict for {c d} [dict get $r $b] { lappend res [list bench $bench corner $c view schematic figures [dict get $d figures]] }
        set spec [zt::row $row]
        set v0 [zt::check::row_verdict $row $spec $res]
        set w [dict get $v0 held]
        expect {[dict get $spec side] eq "max"} "$row is a max-row"
        foreach {f want} {0.98 fail 1.02 pass} {
            dict set spec limit [expr {$w * $f}]
            set v [zt::check::row_verdict $row $spec $res]
            expect {[dict get $v verdict] eq $want} "$row with its limit at ${f}x its held worst figure: $want"
        }
        if {$row eq "cds_noise"} {
            expect {[dict get $v0 se] > 0 && $w > [dict get $v0 worst]} "the noise comes with its standard error ([dict get $v0 se])"
            dict set spec limit [expr {([dict get $v0 worst] + $w) / 2.0}]
            expect {[dict get [zt::check::row_verdict $row $spec $res] verdict] eq "fail"} "noise: a limit above the figure but within 2 standard errors fails"
        }
    }
  }
}

test column.cds_inl_vs_dc_transfer {
  foreach style [styles] {
    puts "  style $style"
    # the INL bench's gain (slope of vr - vs against the photodiode's change)
    # against the follower path's DC transfer over the same pd span (the hand
    # deck's dc sweep, pd on a source, the switch tracking): the same sign and
    # within 5 %; the bench's INL no more than the DC path's plus 0.3 % of the
    # range (what the read adds to the DC path: the column's lag behind the
    # falling pd, the switch's charge, the buffer). Not the same quantity, so
    # no bound from below here: the INL is held both ways against the same
    # reads with pd forced (column.cds_inl_vs_forced_pd). Printed beside it
    # the parts (hand/README.md): the column at the signal sample against
    # dpd (colr - cols), its lag over the DC transfer at the range's end
    # (cols less the DC column at that pd), the held pair and the buffer.
    set r [cds_schematic $style]
    set range [dict get [zt::row cds_inl] cond range_v]
    dict for {c d} [dict get $r inl] {
        set f [dict get $d raw]
        set pts [dict get $f points]
        set top [dict get [lindex $pts 0] pdr]
        set lo [dict get [lindex $pts [expr {[dict get $f used] - 1}]] pds]
        set xs {}; set ys {}
        foreach p [dict get [hand_ops $style] $c dc] {
            lassign $p pd col vr
            if {$pd >= $lo && $pd <= $top} { lappend xs $pd; lappend ys $vr }
        }
        lassign [zt::cds::fit $xs $ys] g a dev
        set dcinl [expr {100.0 * $dev / $range}]
        puts [format "  %-3s bench gain %.4f INL %.3f %%; DC transfer gain %.4f INL %.3f %% over pd %.3f..%.3f V (%d points)" \
            $c [dict get $f gain] [dict get $f inl] $g $dcinl $lo $top [llength $xs]]
        # the column at the signal sample, from the bench's own points
        set cx {}; set cy {}
        foreach p [lrange $pts 0 [expr {[dict get $f used] - 1}]] { lappend cx [dict get $p dpd]; lappend cy [expr {[dict get $p colr] - [dict get $p cols]}] }
        lassign [zt::cds::fit $cx $cy] gc ac devc
        set pe [lindex $pts [expr {[dict get $f used] - 1}]]
        set dcc ""
        set prev ""
        foreach p [lsort -real -index 0 [dict get [hand_ops $style] $c dc]] {
            if {$prev ne "" && [lindex $p 0] >= [dict get $pe pds]} {
                lassign $prev x0 y0; lassign $p x1 y1
                set dcc [expr {$y0 + ($y1 - $y0) * ([dict get $pe pds] - $x0) / ($x1 - $x0)}]
                break
            }
            set prev $p
        }
        expect {$dcc ne ""} "$c DC transfer reaches the range's end"
        puts [format "  %-3s parts: column at the signal sample INL %.3f %% (gain %.4f), its lag over the DC transfer at the range's end %+.2f mV; held pair %.3f %%; through the buffer %.3f %%" \
            $c [expr {100.0 * $devc / $range}] $gc [expr {1e3 * ([dict get $pe cols] - $dcc)}] [dict get $f inl_caps] [dict get $f inl_buf]]
        expect {[llength $xs] > 20} "$c DC transfer covers the span"
        expect {abs([dict get $f gain] / $g - 1) < 0.05} "$c gain within 5 % of the DC transfer's"
        expect {[dict get $f inl] <= $dcinl + 0.3} "$c INL within the DC path's + 0.3 %"
        expect {[dict get $f used] >= 11 && [dict get $f span] >= 0.99 * $range} "$c range covered in 11 points or more"
    }
  }
}

test column.cds_inl_vs_forced_pd {
  foreach style [styles] {
    puts "  style $style"
    # the INL's second opinion (lib/inl_forced.tcl): the INL bench's reads
    # again with the photodiode forced by an ideal source, each level set
    # (not measured) and ramping at the slope the light gives at the signal
    # sample, from the dark read's own change to where the bench's range
    # ends; held at the row's corners and at the grid points the spec holds
    # the row at (grid_held). The figure within the spec's second_tol of it,
    # and the figure scaled by 1.5 and by 1/1.5 failing (expect_second).
    set inl [dict get [cds_schematic $style] inl]
    set held [inl_held $style]
    if {[dict exists $held inl]} { set inl [dict merge $inl [dict get $held inl]] }
    set want [concat [dict get [zt::row cds_inl] cond corners] [zt::grid::held_points bench_inl]]
    foreach c $want { expect {[dict exists $inl $c]} "$c: bench_inl has a figure there" }
    set pairs {}
    dict for {c -} $inl { lappend pairs $c [slice_netlist $style] }
    set sec [zt::cds::inl_forced $pairs [top_of $style] schematic $inl [srun inl_forced $style]]
    dict for {c d} $inl {
        set f [dict get $d raw]; set s [dict get $sec $c]
        expect {[string is double -strict [dict get $s inl]]} "$c: the forced levels give a figure ([expr {[dict exists $s note] ? [dict get $s note] : {}}])"
        puts [format "  %-13s bench INL %.3f %% (caps %.3f, buffer %.3f, gain %.4f); forced pd %.3f %% (caps %.3f, buffer %.3f, gain %.4f); dark read: pd change %+.2f mV, slope %.2f mV/us" \
            $c [dict get $f inl] [dict get $f inl_caps] [dict get $f inl_buf] [dict get $f gain] \
            [dict get $s inl] [dict get $s inl_caps] [dict get $s inl_buf] [dict get $s gain] [expr {1e3 * [dict get $s d0]}] [expr {1e-3 * [dict get $s s0]}]]
        # the forcing held: each read's measured pd change is its set level
        expect {[dict get $s dpd_err] < 1e-4} "$c: each forced read's pd change within 0.1 mV of its level ([dict get $s dpd_err] V)"
        expect_second "$c cds_inl schematic" [dict get $d figures cds_inl] [dict get $s inl]
    }
  }
}

test column.inl_forced_figures_on_known_curve {
    # the forced INL's figures on made-up reads: vr - vs linear in the set
    # level but for a bump e at the middle of 13 points symmetric about it
    # (the best-fit slope keeps g, the line rises by e / n: the largest
    # deviation is e (n - 1) / n, at the bump); the buffer's pair with a
    # bump twice that; the figure is the larger; levels short of the range
    # and a missing read give no figure
    set n [dict get [zt::spec] benches inl points]
    set range [dict get [zt::row cds_inl] cond range_v]
    expect {$n % 2 == 1} "an odd count of points (the bump at the middle one)"
    set g 0.84; set e 1e-3
    set mk {{n g e range {skip -1} {short 1.0}} {
        set t "ZT darkpd -0.002 1000\n"
        set m [expr {($n - 1) / 2}]
        for {set k 0} {$k < $n} {incr k} {
            if {$k == $skip} continue
            set dk [expr {-0.002 + $short * $range / $g * $k / ($n - 1.0)}]
            set cds [expr {$g * $dk + ($k == $m ? $e : 0.0)}]
            set cdsb [expr {0.99 * $g * $dk + ($k == $m ? 2 * $e : 0.0)}]
            append t "ZT lvl $k $dk 1e5\n"
            append t "ZT pt$k 0 $cds [expr {$dk + 1e-6}] 0.74 [expr {0.74 - $cds}] 1.15 [expr {1.15 - $dk}] 0.741 0.7 1.0 [expr {1.0 + $cdsb}]\n"
        }
        return $t
    }}
    set f [zt::cds::inl_forced_figures [apply $mk $n $g $e $range]]
    set want [expr {100.0 * $e * ($n - 1) / $n / $range}]
    puts [format "  caps %.5f %% (expected %.5f), buffer %.5f %%, figure %.5f %%, gain %.5f" [dict get $f inl_caps] $want [dict get $f inl_buf] [dict get $f inl] [dict get $f gain]]
    expect {abs([dict get $f inl_caps] / $want - 1) < 1e-6} "the bump's deviation e (n - 1) / n at the caps"
    expect {abs([dict get $f inl_buf] / (2 * $want) - 1) < 1e-6} "twice that through the buffer"
    expect {[dict get $f inl] == [dict get $f inl_buf]} "the figure is the larger of the two"
    expect {abs([dict get $f gain] / $g - 1) < 1e-9} "the slope is g"
    expect {abs([dict get $f dpd_err] - 1e-6) < 1e-9} "the measured pd change against the set level"
    expect {[dict get $f d0] == -0.002 && [dict get $f s0] == 1000} "the dark read's change and slope"
    set f [zt::cds::inl_forced_figures [apply $mk $n $g $e $range -1 0.95]]
    expect {[dict get $f inl] eq "failed"} "levels spanning 95 % of the range give no figure"
    set f [zt::cds::inl_forced_figures [apply $mk $n $g $e $range 3]]
    expect {[dict get $f inl] eq "failed"} "a level without its read gives no figure"
    set f [zt::cds::inl_forced_figures [string map {"ZT darkpd" "ZT other"} [apply $mk $n $g $e $range]]]
    expect {[dict get $f inl] eq "failed"} "no dark read, no figure"
}

test column.droop_vs_operating_point {
  foreach style [styles] {
    puts "  style $style"
    # each case's transient leak (its change after the first 0.5 us, when the
    # column's own step has coupled its kick through the switch, scaled to
    # t_hold) against the leak the operating point gives with the held node on
    # a source (I * t_hold / C): same sign and within 2x where it is above the
    # transient's resolution (10 uV). The two agreed only within 22-75 %
    # until bench_droop ran at gmin 1e-15: ngspice's source stepping, which
    # its operating point reaches, had left gmin from every node to ground
    # in the transient (benches/bench_droop.sp; the figures before and after
    # in hand/README.md, the droop row). The worst figure is the largest
    # single-cap change over every case, kick included (held against its
    # second opinion in column.droop_second_opinion).
    set r [cds_schematic $style]
    dict for {c d} [dict get $r droop] {
        set f [dict get $d raw]
        set worst 0.0
        dict for {name k} [dict get $f cases] {
            puts [format "  %-3s %-8s vr %.3f V: %+.4f mV (op %+.4f); vs %.3f V: %+.4f mV (op %+.4f); vr-vs %+.4f mV; column %.3f V" \
                $c $name [dict get $k vr] [dict get $k dvr] [dict get $k exp_vr] [dict get $k vs] [dict get $k dvs] \
                [dict get $k exp_vs] [dict get $k dcds] [dict get $k col]]
            foreach n {vr vs} {
                set worst [expr {max($worst, abs([dict get $k d$n]))}]
                set t [dict get $k leak_$n]; set e [expr {-[dict get $k exp_$n]}]
                if {abs($t) > 0.01} {
                    expect {$t / $e > 0.5 && $t / $e < 2.0} "$c $name $n droop $t mV within 2x of the operating point's $e mV"
                }
            }
        }
        expect {abs($worst - [dict get $d figures droop]) < 1e-9} "$c figure is the worst single cap"
        # the cases span the held level's two ends and the column's extremes
        set cols {}; foreach {n k} [dict get $f cases] { lappend cols [dict get $k col] }
        expect {[tcl::mathfunc::min {*}$cols] < 0.15 && [tcl::mathfunc::max {*}$cols] > 0.6} "$c column low and high in the hold"
    }
  }
}

test column.droop_second_opinion {
  foreach style [styles] {
    puts "  style $style"
    # the droop figure (the transient's worst single-cap change over t_hold)
    # against zt::cds::droop_second: each case's leak from the operating point
    # (I t_hold / C) plus the kick the held node's capacitances couple in from
    # the nodes that move over the hold (the schematic has none: the leak
    # alone). Held with expect_second; each case and cap besides within a
    # tenth of the figure of its second opinion.
    set r [cds_schematic $style]
    dict for {c d} [dict get $r droop] {
        set f [dict get $d raw]
        set s [dict get $f second]
        expect {$s ne ""} "$c: the droop has its second opinion"
        foreach h {vr_0 vs_0} {
            expect {[dict get $f coupling $h total] == 0.0 && ![dict size [dict get $f coupling $h couple]]} "$c: no capacitance on $h in the schematic"
        }
        expect_droop_vs_second "$style $c" $d
    }
  }
}

test column.droop_second_computation {
    # droop_coupling and droop_second on a netlist written here: the top
    # subckt's C elements on vr_0 and vs_0 (a port and an inner node, a value
    # on a continued line, ground and a zero left out of the coupling, a C
    # in another subckt not read), and the second opinion's leak and kick
    # from given currents and swings
    set d [file join $::T(run) droop_second]
    file mkdir $d
    set net [file join $d t.spice]
    zt::write_file $net [join {
        ".subckt other vr_0 vss" "C9 vr_0 vss 1p" ".ends other"
        ".subckt tt vdd vss col_0 vr_0 vs_0"
        "C1 vr_0 col_0 0.2f" "C2 a_1# vr_0 1.5f" "C3 vr_0 vss" "+ 30f" "C4 vr_0 vdd 0" "C5 vs_0 col_0 2e-16"
        "C6 vr_0 a_1# 0.5f" "X1 vr_0 vss cap_cmim w=7u l=36u"
        ".ends tt"
    } \n]
    set cp [zt::cds::droop_coupling $net tt]
    expect {abs([dict get $cp vr_0 total] - 32.2e-15) < 1e-21} "vr_0's capacitance: every C on it, ground and zero included ([dict get $cp vr_0 total])"
    expect {[lsort [dict keys [dict get $cp vr_0 couple]]] eq {col_0 x1.a_1#}} "vr_0 couples to a port by its name and an inner node as x1.<name> ([dict get $cp vr_0 couple])"
    expect {abs([dict get $cp vr_0 couple x1.a_1#] - 2e-15) < 1e-21 && abs([dict get $cp vs_0 total] - 2e-16) < 1e-22} "two Cs between the same nodes add ($cp)"
    set nodes [zt::cds::droop_couple_nodes $cp]
    expect {$nodes eq {col_0 x1.a_1#}} "the nodes droop_deck measures: each once ($nodes)"
    expect {[zt::cds::spice_value 0.4887f] == 0.4887e-15 && [zt::cds::spice_value 2MEG] == 2e6 && [zt::cds::spice_value 1e-3] == 1e-3} "SPICE values with their suffixes"
    # one case: vr leaks 30 pA out, the column falls 1 V, the inner node rises 0.5 V
    set c [lindex [dict get [zt::row droop] cond corners] 0]
    set held [dict create top_none {vr0 0.96 vs0 0.95}]
    set op [dict create top_none {ir 30e-12 is -10e-12}]
    set sw [dict create top_none {-1.0 0.5}]
    set s [zt::cds::droop_second $c $held $op $cp $sw $nodes]
    set hc [zt::caps::hold_cap [dict get [zt::corner $c] cap]]
    set th [dict get [zt::row droop] cond t_hold]
    set Cr [expr {[dict get $hc vr] + 32.2e-15}]; set Cs [expr {[dict get $hc vs] + 2e-16}]
    set wr [expr {1e3 * (-30e-12 * $th + 0.2e-15 * -1.0 + 2e-15 * 0.5) / $Cr}]
    set ws [expr {1e3 * (10e-12 * $th + 2e-16 * -1.0) / $Cs}]
    puts [format "  vr %+.5f mV (want %+.5f), vs %+.5f mV (want %+.5f)" [dict get $s cases top_none vr total] $wr [dict get $s cases top_none vs total] $ws]
    expect {abs([dict get $s cases top_none vr total] - $wr) < 1e-9 && abs([dict get $s cases top_none vs total] - $ws) < 1e-9} "the leak I t / C and the kick sum C_k dV_k / C on each cap"
    expect {abs([dict get $s droop] - max(abs($wr), abs($ws))) < 1e-9 && [dict get $s case] eq "top_none"} "the second opinion is the worst single cap"
    # a case without its operating point or its swings gives none
    expect {[zt::cds::droop_second $c $held {} $cp $sw $nodes] eq ""} "no operating point, no second opinion"
    expect {[zt::cds::droop_second $c $held $op $cp [dict create top_none {-1.0}] $nodes] eq ""} "a swing missing, no second opinion"
}

test column.noise_static_checks {
  foreach style [styles] {
    puts "  style $style"
    # the kT/C proof on the noise bench's own transient sources (a switch on
    # its hold cap, its thermal noise drawn as bench_noise draws it, sized
    # from its .noise at each temperature): within 10 % of sqrt(kT/C) at -40,
    # 27 and 125 C, held with se_k of its standard errors inside that; the
    # same from .noise within 10 %; the transient of the static case within
    # 15 % of the .noise it was sized from; the CDS figure (the buffer's
    # output) above sqrt(2kT/C) of the spec's load, and its part at the hold
    # caps above theirs
    set r [cds_schematic $style]
    dict for {c d} [dict get $r noise] {
        set f [dict get $d raw]
        foreach t {-40 27 125} {
            set m [dict get $f ktc_$t]; set h [dict get $f ktc_hand_$t]
            set k [dict get $f ktc_tran $t]
            puts [format "  %-6s kT/C at %4d C: bench transient %.1f +- %.1f uV over %d samples (lag-1 %.2f), .noise %.1f uV, sqrt(kT/C) %.1f uV" \
                $c $t [dict get $k tran_uv] [dict get $k se_uv] [dict get $k samples] [dict get $k rho1] $m $h]
            expect {abs([dict get $k ktc_uv] / $h - 1) < 1e-9} "$c the proof's kT/C is the hold cap's"
            expect {abs([dict get $k tran_uv] / $h - 1) < 0.10} "$c the bench's transient sources give kT/C within 10 % at $t C"
            set sk [dict get [zt::spec] se_k]
            expect {0.10 * $h - abs([dict get $k tran_uv] - $h) > $sk * [dict get $k se_uv]} "$c at $t C inside 10 % by more than $sk standard errors (the spec's se_k, as the checker holds a statistical figure)"
            expect {abs($m / $h - 1) < 0.10} "$c kT/C at $t C within 10 % (.noise)"
        }
        set st [dict get $f static_tran_uv]; set sn [dict get $f static_noise_uv]
        puts [format "  %-6s static case: transient %.1f uV rms, .noise %.1f uV; CDS at the buffer's output %.1f +- %.1f uV over %d samples (%d reads x %d columns, columns %s uV, lag-1 correlation %.2f), the load's floor %.1f uV" \
            $c $st $sn [dict get $f cds_noise] [dict get $f cds_noise_se] [dict get $f samples] [dict get $f reads] [dict get $f cols] \
            [join [lmap x [dict get $f rms_col] {format %.1f $x}] /] [dict get $f rho1] [dict get $f floor_out_uv]]
        puts [format "  %-6s part at the hold caps: %.1f +- %.1f uV (columns %s uV), their floor %.1f uV" \
            $c [dict get $f cds_noise_caps] [dict get $f cds_noise_caps_se] [join [lmap x [dict get $f rms_col_caps] {format %.1f $x}] /] [dict get $f floor_uv]]
        expect {abs($st / $sn - 1) < 0.15} "$c static transient within 15 % of .noise"
        expect {[dict get $f cds_noise] > [dict get $f floor_out_uv]} "$c CDS noise at the output above the load's sqrt(2kT/C)"
        expect {[dict get $f cds_noise_caps] > [dict get $f floor_uv]} "$c CDS noise at the caps above their sqrt(2kT/C)"
        expect {[dict get $f cds_noise] > [dict get $f cds_noise_caps]} "$c the output carries more than the caps"
        expect {[dict get $f samples] >= [dict get [zt::spec] benches noise samples_ci]} "$c at least CI's samples_ci counted"
        # the columns are samples of one figure: each column's own rms within
        # 4 of its standard errors of the other's (a column without sources,
        # or one read at the wrong node, sits far off)
        foreach part {"" _caps} {
            lassign [dict get $f rms_col$part] r0 r1
            set se1 [expr {[dict get $f cds_noise${part}_se] * sqrt(2.0)}]
            expect {abs($r0 - $r1) < 4 * sqrt(2.0) * $se1} "$c columns agree$part: $r0 and $r1 uV"
        }
        # the figure and its part at the caps against their second opinion:
        # the same sources in the frequency domain through the read's three
        # states' transfers, the buffer's own from its .noise spectrum
        # (lib/benches_noise.tcl noise_fd)
        set fd [dict get $f fd]
        puts [format "  %-6s second opinion: vr %.1f, vs %.1f, the release's on vs %.1f uV (g %.3f, k %.3f): caps %.1f; buffer %.1f; output %.1f uV" \
            $c [dict get $fd vr_uv] [dict get $fd vs_uv] [dict get $fd rel_uv] [dict get $fd gpd] [dict get $fd kpd] [dict get $fd caps_uv] [dict get $f buf_cds_uv] [dict get $fd out_uv]]
        expect_second "$c CDS noise at the buffer's output" [dict get $d figures cds_noise] [dict get $f second]
        expect_second "$c CDS noise, part at the hold caps" [dict get $f cds_noise_caps] [dict get $f second_caps]
        # the standard error: rms / sqrt(2 dof), widened by the reads' lag-1
        # correlation; a factor 2 either way is a bug
        set plain [expr {[dict get $f cds_noise] / sqrt(2.0 * ([dict get $f samples] - [dict get $f cols]))}]
        expect {[dict get $f cds_noise_se] >= $plain && [dict get $f cds_noise_se] < 2 * $plain} "$c standard error [dict get $f cds_noise_se] between 1x and 2x of rms/sqrt(2 dof) $plain"
    }
  }
}

test column.cds_vs_hand_analysis {
  foreach style [styles] {
    puts "  style $style"
    # each figure against the milestone's hand analysis of the built column:
    # within a factor of 2 each way (noise and INL), and the droop no larger
    # than the hand's worst case by more than 2x
    set r [cds_schematic $style]
    foreach {row - b} [cds_rows] {
        dict for {c d} [dict get $r $b] {
            set m [dict get $d figures $row]
            set h [zt::hand::rows::figure [hand_an $style] $c $row]
            if {$row ne "cds_noise"} { puts [format "  %-9s %-6s bench %.4g hand %.4g" $row $c $m $h] }
            if {$row eq "droop"} {
                # the hand models the leak (the figure also holds the kicks of
                # the hold's first edges)
                set lk [dict get $d raw leak]
                expect {$lk / $h > 0.5 && $lk / $h < 2.0} "$c droop's leak $lk mV within 2x of hand $h"
            } elseif {$row eq "cds_noise"} {
                # the hand's budget is the part at the hold caps
                set m [dict get $d raw cds_noise_caps]
                puts [format "  %-9s %-6s part at the hold caps: bench %.4g hand %.4g" $row $c $m $h]
                expect {$m / $h > 0.5 && $m / $h < 2.0} "$c the noise's part at the caps $m within 2x of hand $h"
            } else {
                expect {$m / $h > 0.5 && $m / $h < 2.0} "$c $row bench $m within 2x of hand $h"
            }
        }
    }
  }
}

test column.cds_benches_use_spec_values {
  foreach style [styles] {
    puts "  style $style"
    # what each run used (the decks it ran) against spec/spec.tcl
    cds_schematic $style
    set s [zt::spec]
    foreach {b corners} [list read [cds_corners] inl [dict get $s rows cds_inl cond corners] \
            droop [dict get $s rows droop cond corners] noise [dict get $s rows cds_noise cond corners]] {
        # read, INL and noise run with the column buffer's read after the hold
        set tm [zt::cds::timing [expr {$b in {read inl noise}}]]
        foreach c $corners {
            set cd [zt::corner $c]
            set rd [file join [srun cds $style] [expr {$b eq "noise" ? "noise" : $b}]_schematic_$c]
            set arr [zt::read_file $rd/array.sp]
            expect {[regexp "cornerMOSlv.lib [dict get $cd mos]\n" $arr]} "$b $c loads [dict get $cd mos]"
            expect {[regexp "cornerCAP.lib [dict get $cd cap]\n" $arr]} "$b $c loads [dict get $cd cap]"
            expect {[regexp "\n.temp [dict get $cd temp]\n" $arr]} "$b $c at [dict get $cd temp] C"
            set vr [format %.4f [expr {[dict get $cd vdd] - [dict get $s read vrst_below]}]]
            expect {[regexp "\n.param vdd=[dict get $cd vdd] vrst=$vr " $arr]} "$b $c at [dict get $cd vdd] V, reset level $vr V"
            expect {[regexp "\nIref vdd vbn [dict get $s column iref]\n" $arr]} "$b $c bias reference"
            # the read's timing: windows, reset, period
            set pw [expr {[dict get $tm t_win] - [dict get $tm t_edge]}]
            expect {[regexp "Vshs shs 0 pulse\\(0 \\{vdd\\} [expr {[dict get $tm s0] + [dict get $tm o_shs]}] [dict get $tm t_edge] [dict get $tm t_edge] $pw " $arr]} "$b $c shs window"
            expect {[regexp "Vshr shr 0 pulse\\(0 \\{vdd\\} [expr {[dict get $tm s0] + [dict get $tm o_shr]}] " $arr]} "$b $c shr after the reset"
            expect {abs([dict get $tm o_shr] - [dict get $tm o_rst] - [dict get $s read t_rst]) < 1e-15} "reset lasts t_rst before shr"
            expect {[regexp "per=[dict get $tm period]\n" $arr]} "$b $c period"
            # the buffer: its bias, its load, and its windows where it reads
            set bs [dict get $s buffer]
            expect {[regexp "\nIrefb vbp 0 [dict get $bs iref]\n" $arr]} "$b $c buffer reference"
            expect {[regexp "\nCl_out_0 out_0 vss [dict get $bs load_f]\n" $arr]} "$b $c buffer load"
            if {$b in {read inl noise}} {
                set d [expr {[dict get $tm s0] + [dict get $tm o_rds]}]
                expect {[regexp "Vrds rds 0 pwl\\(0 0 $d 0 [expr {$d + [dict get $tm t_edge]}] \\{vdd\\} [expr {$d + [dict get $bs t_buf]}] \\{vdd\\} " $arr]} "$b $c vs read for t_buf"
                expect {[dict get $tm o_rdr] > [dict get $tm o_rds] + [dict get $bs t_buf]} "$b $c vr read after the vs read"
            } else {
                expect {[regexp "\nVrds rds 0 0\n" $arr]} "$b $c buffer held off"
            }
        }
    }
    # the droop's hold and the noise's counts
    set th [dict get $s rows droop cond t_hold]
    lassign [zt::cds::droop_window [zt::cds::timing]] - t0 t1
    expect {abs($t1 - $t0 - $th) < 1e-15} "droop window is t_hold"
    set deck [zt::read_file [file join [srun cds $style] droop_schematic_ff_hot deck.sp]]
    expect {[regexp "at=$t1\n" $deck]} "droop read at the end of t_hold"
    foreach c [dict get $s rows cds_noise cond corners] {
        set deck [zt::read_file [file join [srun cds $style] noise_schematic_$c deck.sp]]
        set n [dict get $s benches noise]
        expect {[regexp "setseed [dict get $n seed]\n" $deck]} "$c noise seed"
        # both columns of the 2x2 read, each with its own sources, over enough
        # reads for CI's samples_ci
        set nr [expr {int(ceil([dict get $n samples_ci] / 2.0)) + 1}]
        expect {[regexp -all "while kk < $nr\n" $deck] == 2} "$c noise: two columns over $nr reads"
        # each column's current noise sized from the static case's .noise fit
        # a + b/f: white values of rms sqrt(a / 2 ts) (in uA), and a
        # Lorentzian at each of the spec's corners (in A)
        set sz [dict get [cds_schematic $style] noise $c raw sizes]
        set na [format %g [expr {1e6 * sqrt([dict get $sz a] / (2.0 * [dict get $n ts]))}]]
        foreach {sfx node} {"" col_0 _c1 col_1} {
            expect {[string first "\nVnw$sfx nw$sfx 0 dc 0 trrandom(2 [format %g [dict get $n ts]] 0 $na 0)\n" $deck] >= 0} "$c column $node: white, rms $na uA"
            expect {[regexp -all "\nCnl\\d$sfx " $deck] == [llength [dict get $n lorentz]]} "$c column $node: a Lorentzian at each corner"
            expect {[regexp "\nBncol$sfx 0 $node I = 1e-6 \\* v\\(nw$sfx\\)( \\+ v\\(nl\\d$sfx\\)){[llength [dict get $n lorentz]]}\n" $deck]} "$c its current into $node"
        }
        # the column buffer's own noise into each column's out, its
        # reference's into vbp, each sized from the static deck's .noise
        foreach {tag node sfx} {b out_0 "" b out_1 _c1 r vbp ""} {
            set p [dict get $sz [expr {$tag eq "b" ? "buf" : "ref"}]]
            set na [format %g [expr {1e6 * sqrt([dict get $p a] / (2.0 * [dict get $n ts]))}]]
            expect {[dict get $p a] > 0 && [string first "\nVn${tag}w$sfx n${tag}w$sfx 0 dc 0 trrandom(2 [format %g [dict get $n ts]] 0 $na 0)\n" $deck] >= 0} "$c $node: white, rms $na uA"
            expect {[regexp -all "\nCn${tag}l\\d$sfx " $deck] == [llength [dict get $n lorentz]]} "$c $node: a Lorentzian at each corner"
            expect {[regexp "\nBn[expr {$tag eq "b" ? "buf" : "ref"}]$sfx 0 $node I = 1e-6 \\* v\\(n${tag}w$sfx\\)( \\+ v\\(n${tag}l\\d$sfx\\)){[llength [dict get $n lorentz]]}\n" $deck]} "$c its current into $node"
        }
        expect {[regexp {v\(vr_1\)} $deck] && [regexp {v\(vr_0\)} $deck] && [regexp {v\(out_1\)} $deck] && [regexp {v\(out_0\)} $deck]} "$c each column read, at the caps and the buffer's output"
        expect {[regexp -all "meas tran m_br find v\\(out_\\d\\)" $deck] == 2} "$c each column's buffer output measured"
        expect {[regexp "trrandom\\(2 [format %g [dict get $n ts]] " $deck]} "$c noise source step"
        expect {[dict get [zt::corner $c] temp] == [dict get $s rows cds_noise cond temp]} "$c is at the row's temperature"
    }
  }
}

test column.fault_caps_quarter_fails_noise {
    # planted fault tests/faults/caps_quarter.patch (both hold caps at a
    # quarter of their area) on a copy of the project: the copy's noise gate
    # (scripts/row.tcl on its compiled schematic) fails at FF 1.32 V 125 C.
    # The row misses on the unfaulted column too (spec row_misses: the
    # buffer's load), so the gate's failure alone shows nothing: the fault
    # must show in the part at the hold caps, which the unfaulted column keeps
    # under the limit and the quarter caps take over it, by more than the two
    # figures' scatter (at SS the quarter caps measured 162 uV there, 8 % over:
    # too near the limit for a fault that must be caught every time)
    set good [dict get [cds_schematic [first_style]] noise ff_hot raw]
    set lim [dict get [zt::row cds_noise] limit]
    set gc [dict get $good cds_noise_caps]; set gse [dict get $good cds_noise_caps_se]
    expect {[zt::check::held max $gc $gse] < $lim} "unfaulted ff_hot noise at the caps $gc +- $gse uV, held, under the limit"
    set nr [dict get [zt::spec] benches noise fault_samples]
    expect {[fault_row_args caps_quarter] eq [list cds_noise ff_hot -samples $nr]} "the gate: noise at ff_hot over fault_samples"
    set r [fault_row_gate caps_quarter]
    puts "  faulted: [dict get $r line]"
    expect {[dict get $r rc] == 1} "the faulted copy's noise gate fails at ff_hot (exit [dict get $r rc]: [dict get $r line])"
    set res [zt::check::load_results [dict get $r results]]
    set nres {}
    foreach x $res { if {[dict get $x bench] eq "bench_noise" && [dict get $x corner] eq "ff_hot"} { lappend nres $x } }
    expect {[llength $nres] == 1 && [dict get [lindex $nres 0] raw samples] >= $nr} "the fault's run counts $nr samples or more"
    set v [zt::check::row_verdict cds_noise [dict merge [zt::row cds_noise] {cond {temp 125 corners ff_hot}}] $res]
    set fr [dict get [lindex $nres 0] raw]
    set fc [dict get $fr cds_noise_caps]; set fse [dict get $fr cds_noise_caps_se]
    puts "  faulted ff_hot noise [zt::check::fmt [dict get $v worst]] uV at the output (unfaulted [zt::check::fmt [dict get $good cds_noise]]), at the caps [zt::check::fmt $fc] +- [zt::check::fmt $fse] uV (unfaulted [zt::check::fmt $gc] +- [zt::check::fmt $gse]), limit $lim"
    expect {[dict get $v verdict] eq "fail"} "quarter caps fail the noise row (got [dict get $v verdict])"
    expect {$fc > $lim} "quarter caps take the part at the caps over the limit ($fc +- $fse uV)"
    expect {$fc - $gc > 2 * hypot($fse, $gse)} "the part at the caps rises by more than twice the two figures' scatter"
}

test column.fault_noise_over_sqrt2_fails_second_opinion {
    # planted fault noise_over_sqrt2 (the case c-second-opinion's patch, kept
    # as it came in tests/fixtures/: the CDS noise figure and its standard
    # error reported 1/sqrt(2) of what the reads give) on a copy of the
    # project: the copy's second-opinion gate on the noise (scripts/row.tcl
    # -second at ff_hot over fault_samples) fails, where the project's figure
    # agrees with its second opinion (column.noise_static_checks); the
    # figure stays above the load's floor, so that check alone lets it by
    set good [dict get [cds_schematic [first_style]] noise ff_hot]
    set gs [zt::check::second [dict get $good figures cds_noise] [dict get $good raw second]]
    expect {[dict get $gs ok]} "the project's ff_hot figure agrees with its second opinion (ratio [dict get $gs ratio])"
    set nr [dict get [zt::spec] benches noise fault_samples]
    expect {[fault_row_args noise_over_sqrt2] eq [list cds_noise ff_hot -samples $nr -second]} "the gate: the noise's second opinion at ff_hot over fault_samples"
    set r [fault_row_gate noise_over_sqrt2]
    puts "  faulted: [join [lrange [split [string trim [dict get $r out]] \n] end-1 end] { | }]"
    expect {[dict get $r rc] == 1} "the faulted copy's second-opinion gate fails (exit [dict get $r rc]: [dict get $r line])"
    set res [zt::check::load_results [dict get $r results]]
    set x ""
    foreach y $res { if {[dict get $y bench] eq "bench_noise"} { set x $y } }
    expect {$x ne ""} "the faulted copy's run wrote its noise result"
    set f [dict get $x figures cds_noise]
    set ratio [expr {$f / [dict get $x raw second]}]
    puts [format "  faulted figure %.1f uV, its second opinion %.1f uV (ratio %.3f); the load's floor %.1f uV" $f [dict get $x raw second] $ratio [dict get $x raw floor_out_uv]]
    expect {abs($ratio * sqrt(2.0) - [dict get $gs ratio]) < 0.15} "the faulted ratio is 1/sqrt(2) of the project's, within the 60 samples' scatter"
    expect {$f > [dict get $x raw floor_out_uv]} "the faulted figure is over the load's floor (that check does not catch it)"
}
