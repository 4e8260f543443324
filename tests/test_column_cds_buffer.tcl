# Column level, the column buffer: its settling into the spec's load within
# its window at the CI corners (time and error, and just past each limit),
# against its slew floor, a hand settling time from its own operating point
# and its reads on a deck of the leaves; the CDS INL through it beside the
# held pair's; its current in the current row.

proc buffer_runs {style} { return [dict get [cds_schematic $style] buffer] }

test column.buffer_settles_in_its_window {
  foreach style [styles] {
    puts "  style $style"
    # the error at t_buf (against the level at the end of a nwin t_buf window)
    # under the settling row's limit, and the settling time inside t_buf, at
    # every INL corner; the verdict both sides of each on the real figures
    set b [dict get [zt::spec] buffer]
    set lim [dict get [zt::row settling] limit]
    set tb [expr {1e9 * [dict get $b t_buf]}]
    set corners [dict keys [buffer_runs $style]]
    expect {[lsort $corners] eq [lsort [dict get [zt::row cds_inl] cond corners]]} "buffer bench at every INL corner ($corners)"
    dict for {c d} [buffer_runs $style] {
        set f [dict get $d raw]
        foreach w {s r} what {"vs read (falls)" "vr read (rises)"} {
            set x [dict get $f $w]
            puts [format "  %-3s %-16s step %+.3f V, error at t_buf %.4f mV (limit %.1f), settled in %.0f ns of %.0f (margin %.0f ns), slew %.2f V/us" \
                $c $what [dict get $x step] [dict get $x err_mv] $lim [dict get $x ts_ns] $tb [dict get $x margin_ns] [dict get $x slew]]
        }
        # the read's full step: vr - vs is the CDS range, the buffer moves by it
        set st [dict get $f r step]
        expect {$st > 0.95 * [dict get [zt::row cds_inl] cond range_v]} "$c the vr read rises by the range ($st V)"
        foreach {what fig gate} [list error [dict get $f err_mv] $lim time [dict get $f ts_ns] $tb] {
            expect {[zt::cds::buffer_verdict $fig $gate] eq "pass"} "$c buffer settling $what $fig within $gate"
            # the same gate with its limit just under the real figure fails, just over passes
            foreach {x want} {0.98 fail 1.02 pass} {
                expect {[zt::cds::buffer_verdict $fig [expr {$fig * $x}]] eq $want} "$c $what gate at ${x}x its figure: $want"
            }
        }
        expect {[zt::cds::buffer_verdict failed $tb] eq "fail"} "a bench with no figure fails"
    }
  }
}

test column.buffer_vs_slew_floor_and_hand {
  foreach style [styles] {
    puts "  style $style"
    # rising (vr) read: the slew within 20 % of the buffer's current over its
    # load, the settling time no shorter than the slew alone takes (a faster
    # one is a bench bug) and within 35 % of the hand's slew + one pole C/gm
    # (gm the follower's own at the end of the read); the falling read is not
    # current-limited (the follower pulls down): at least 5x faster slew
    set b [dict get [zt::spec] buffer]
    set cl [dict get $b load_f]
    set eps [expr {[dict get [zt::row settling] limit] * 1e-3}]
    dict for {c d} [buffer_runs $style] {
        set f [dict get $d raw]
        set ib [expr {[dict get $f ibuf] * 1e-6}]
        set slew_h [expr {$ib / $cl * 1e-6}]
        set r [dict get $f r]
        set step [dict get $r step]
        set t_slew [expr {$step / ($ib / $cl) * 1e9}]
        set t_hand [expr {1e9 * [zt::hand::settle_time fall $step $eps $cl $ib [dict get $f gm] 1e9]}]
        puts [format "  %-3s ibuf %.3f uA, gm %.2f uS: slew %.3f V/us (hand I/C %.3f); settling %.0f ns, slew alone %.0f ns, hand %.0f ns; vs read slew %.1f V/us" \
            $c [dict get $f ibuf] [expr {[dict get $f gm] * 1e6}] [dict get $r slew] $slew_h [dict get $r ts_ns] $t_slew $t_hand [dict get $f s slew]]
        expect {abs([dict get $r slew] / $slew_h - 1) < 0.2} "$c rising slew within 20 % of Ibuf / C_load"
        expect {[dict get $r ts_ns] > 0.8 * $t_slew} "$c settling no faster than the slew allows"
        expect {[dict get $r ts_ns] / $t_hand > 0.65 && [dict get $r ts_ns] / $t_hand < 1.5} "$c settling within 35 % of the hand"
        expect {[dict get $f s slew] > 5 * [dict get $r slew]} "$c the falling read is not current-limited"
    }
  }
}

test column.buffer_vs_leaf_chain {
  foreach style [styles] {
    puts "  style $style"
    # each reported figure of the buffer's settling against its reads on a
    # deck of the leaves (lib/settle_chain.tcl: the hold caps behind their
    # off T switches, started at the levels the bench's read left, a buffer
    # a column on one reference, the spec's load): per read the settled time
    # and the error at t_buf (let off under the spec's floor only where both
    # are under it), and the two figures the bench reports, its larger error
    # and its longer time, whatever their size. The errors at t_buf are the
    # held nodes' own drift over the window as much as the buffer's tail
    # (hand/README.md, "Settling figures against second opinions").
    set floor [dict get [zt::spec] benches buffer floor_mv]
    set net [slice_netlist $style]
    set cols [zt::bench::cols_of [zt::bench::top_ports $net [top_of $style]]]
    set holds [dict create]
    dict for {c d} [buffer_runs $style] { dict set holds $c [dict get $d raw hold] }
    set ch [zt::chain::run_buffer $holds schematic $cols [srun bufchain $style] $style]
    dict for {c d} [buffer_runs $style] {
        set f [dict get $d raw]; set k [dict get $ch $c]
        foreach w {s r} what {"vs read" "vr read"} {
            puts [format "  %-3s %s: chain step %+.4f V (bench %+.4f)" $c $what [dict get $k $w step] [dict get $f $w step]]
            expect_second "$c $what: settled time (ns)" [dict get $f $w ts_ns] [dict get $k $w ts_ns]
            expect_second_or_floor "$c $what: error at t_buf (mV)" [dict get $f $w err_mv] [dict get $k $w err_mv] $floor
        }
        expect_second "$c the reported error at t_buf (mV)" [dict get $f err_mv] [dict get $k err_mv]
        expect_second "$c the reported settled time (ns)" [dict get $f ts_ns] [dict get $k ts_ns]
    }
  }
}

test column.buffer_inl_and_gain {
  foreach style [styles] {
    puts "  style $style"
    # the CDS INL through the buffer is computed beside the held pair's and the
    # row's figure is the larger; the buffer's gain (its vr read less its vs
    # read over vr - vs) is that of a follower with its well on its source:
    # 0.97-1.0 (a body-effect follower would give about 0.85)
    dict for {c d} [dict get [cds_schematic $style] inl] {
        set f [dict get $d raw]
        set g [expr {[dict get $f gain_buf] / [dict get $f gain]}]
        puts [format "  %-3s INL held pair %.3f %%, through the buffer %.3f %%, figure %.3f %%; buffer gain %.4f" \
            $c [dict get $f inl_caps] [dict get $f inl_buf] [dict get $d figures cds_inl] $g]
        expect {[dict get $d figures cds_inl] == max([dict get $f inl_caps], [dict get $f inl_buf])} "$c figure is the larger"
        expect {$g > 0.97 && $g <= 1.0} "$c buffer gain $g"
    }
  }
}
