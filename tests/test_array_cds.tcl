# Array level, the CDS read after extraction: bench_inl, bench_droop and
# bench_noise on the compiled 2x2's extracted netlists, each corner on the RC
# extraction the spec pairs with it (ff_hot on ff's low R, low C), against
# the spec and against the hand analysis of the built column. CI's short
# form: the noise bench at the row's corners over the spec's samples_ci
# samples (100, both columns read), as on the schematic (make cds: samples).
# Every built style.

# (cds_extracted: tests/harness.tcl, a background job the run starts first)

test array.cds_rows_pass_extracted {
  foreach style [styles] {
    set r [cds_extracted $style]
    foreach {row bench b} [cds_rows] {
        set res {}
        dict for {c d} [dict get $r $b] {
            puts [format "  %-6s %-9s %-6s %s %s (hand %.3g)" $style $row $c [zt::check::fmt [dict get $d figures $row]] \
                [dict get [zt::row $row] unit] [zt::hand::rows::figure [hand_an $style] $c $row]]
            lappend res [list bench $bench corner $c view extracted figures [dict get $d figures]]
        }
        set rw [zt::row $row]
        set v [zt::check::row_verdict $row $rw $res]
        expect_row $row $v "$style: extracted at [dict get $rw cond corners]"
    }
  }
}

test array.cds_extracted_runs_on_its_rc_pair {
  foreach style [styles] {
    # each corner's decks include the extraction the spec pairs with it
    cds_extracted $style
    set b [array_build $style]
    foreach {b2 c} {inl tt inl ss inl ff droop ff_hot noise ss noise ff_hot} {
        set arr [zt::read_file [file join [srun cds_ext $style] ${b2}_extracted_$c array.sp]]
        set want [zt::flow::pex_netlist $b [top_of $style] $c]
        expect {[string first [file normalize $want] $arr] >= 0} "$style: $b2 $c includes [file tail $want]"
        set rc [dict get [zt::corner $c] rc]
        set pc [lindex [split [file tail $want] .] end-1]
        expect {[dict get [zt::corner $pc] rc] eq $rc} "$style: $c's extraction is $rc"
    }
    # the noise transient over CI's samples_ci samples (its short form): both
    # columns read, the cold first read of each left out
    foreach c [zt::bench_corners bench_noise] {
        set deck [zt::read_file [file join [srun cds_ext $style] noise_extracted_$c deck.sp]]
        set n [dict get [zt::spec] benches noise samples_ci]
        set nr [expr {int(ceil($n / 2.0)) + 1}]
        expect {[regexp -all "while kk < $nr\n" $deck] == 2} "$style: extracted noise at $c, two columns over $nr reads"
        set raw [dict get [cds_extracted $style] noise $c raw]
        expect {[dict get $raw samples] == 2 * ($nr - 1) && [dict get $raw samples] >= $n && [dict get $raw cols] == 2} "$style: $c $n samples or more, the cold first read of each column left out ([dict get $raw samples])"
    }
  }
}

test array.cds_extracted_near_hand {
    # the extracted figures within 2x of the hand analysis (noise, INL) and
    # the droop under twice the hand's worst case
  foreach style [styles] {
    set r [cds_extracted $style]
    foreach {row - b} [cds_rows] {
        dict for {c d} [dict get $r $b] {
            set m [dict get $d figures $row]; set h [zt::hand::rows::figure [hand_an $style] $c $row]
            if {$row eq "droop"} {
                # the hand models the leak; the figure also holds the kick the
                # hold's first edges couple in through the extracted parasitics
                # (both held against the second opinion in
                # array.droop_second_opinion_extracted)
                set lk [dict get $d raw leak]
                puts [format "  %-6s %-6s droop %.4f mV, of which leak %.4f mV (hand %.4f)" $style $c $m $lk $h]
                expect {$lk / $h > 0.5 && $lk / $h < 2.0} "$style: $c droop's leak $lk mV within 2x of hand $h"
            } elseif {$row eq "cds_noise"} {
                # the hand's budget is the part at the hold caps; the figure
                # and that part against their second opinion (noise_fd, from
                # the schematic's leaves: the extraction's parasitics are what
                # they leave out)
                set m [dict get $d raw cds_noise_caps]
                puts [format "  %-6s %-6s noise's part at the hold caps %.1f uV (hand %.1f)" $style $c $m $h]
                expect {$m / $h > 0.5 && $m / $h < 2.0} "$style: $c the noise's part at the caps $m within 2x of hand $h"
                expect_second "$style: $c extracted CDS noise at the output" [dict get $d figures cds_noise] [dict get $d raw second]
                expect_second "$style: $c extracted CDS noise, part at the caps" $m [dict get $d raw second_caps]
            } else {
                expect {$m / $h > 0.5 && $m / $h < 2.0} "$style: $c $row $m within 2x of hand $h"
            }
        }
    }
  }
}

test array.cds_inl_extracted_vs_forced_pd {
    # the extracted view's INL at its corners against its second opinion on
    # the same extraction (lib/inl_forced.tcl: the INL bench's reads with the
    # photodiode forced by an ideal source, each level set and ramping at the
    # light's slope; each corner on its RC pair): within the spec's
    # second_tol, and the figure scaled by 1.5 and by 1/1.5 failing
  foreach style [styles] {
    set r [cds_extracted $style]
    set b [array_build $style]; set t [top_of $style]
    set inl [dict get $r inl]
    foreach c [dict get [zt::row cds_inl] cond corners] { expect {[dict exists $inl $c]} "$style: extracted bench_inl has a figure at $c" }
    set pairs {}
    dict for {c -} $inl { lappend pairs $c [zt::flow::pex_netlist $b $t $c] }
    set sec [zt::cds::inl_forced $pairs $t extracted $inl [srun inl_forced_ext $style]]
    dict for {c d} $inl {
        set f [dict get $d raw]; set s [dict get $sec $c]
        expect {[string is double -strict [dict get $s inl]]} "$style: $c the forced levels give a figure ([expr {[dict exists $s note] ? [dict get $s note] : {}}])"
        puts [format "  %-6s %-3s extracted: bench INL %.3f %% (caps %.3f, buffer %.3f, gain %.4f); forced pd %.3f %% (caps %.3f, buffer %.3f, gain %.4f)" \
            $style $c [dict get $f inl] [dict get $f inl_caps] [dict get $f inl_buf] [dict get $f gain] \
            [dict get $s inl] [dict get $s inl_caps] [dict get $s inl_buf] [dict get $s gain]]
        expect {[dict get $s dpd_err] < 1e-4} "$style: $c each forced read's pd change within 0.1 mV of its level ([dict get $s dpd_err] V)"
        set arr [zt::read_file [file join [dict get $s rundir] array.sp]]
        expect {[string first [file normalize [zt::flow::pex_netlist $b $t $c]] $arr] >= 0} "$style: $c the forced deck includes $c's RC extraction"
        expect_second "$style $c cds_inl extracted" [dict get $d figures cds_inl] [dict get $s inl]
    }
  }
}

test array.droop_second_opinion_extracted {
    # the extracted droop figure against zt::cds::droop_second: each case's
    # leak from the operating point on the extracted netlist plus the kick
    # the extraction's capacitances on the held node couple in from the nodes
    # that move over the hold (each node's change measured in the same
    # transient). Held with expect_second; each case and cap besides within a
    # tenth of the figure of its second opinion.
  foreach style [styles] {
    set r [cds_extracted $style]
    dict for {c d} [dict get $r droop] {
        set f [dict get $d raw]
        set s [dict get $f second]
        expect {$s ne ""} "$style: $c droop has its second opinion"
        foreach h {vr_0 vs_0} {
            set cp [dict get $f coupling $h couple]
            expect {[dict size $cp] > 0 && [dict get $f coupling $h total] > 0} "$style: $c the extraction puts coupling capacitances on $h"
            # the largest couplings, for the record
            set big {}
            foreach {n v} $cp { lappend big [list $n $v] }
            set big [lrange [lsort -real -decreasing -index 1 $big] 0 2]
            puts [format "  %-6s %-6s %s: %.1f fF in all, largest couplings %s" $style $c $h [expr {1e15 * [dict get $f coupling $h total]}] \
                [join [lmap x $big {format "%s %.3f fF" [lindex $x 0] [expr {1e15 * [lindex $x 1]}]}] ", "]]
        }
        expect_droop_vs_second "$style extracted $c" $d
    }
  }
}

test array.mc_offset_extracted_at_its_corners {
    # the offset row's Monte Carlo on the extraction at each of its corners
    # (a typical and two extreme ones): each a figure, the row passing there,
    # each deck on its corner's extraction and models
  foreach style [styles] {
    set t [top_of $style]
    set n [dict get [zt::row offset_sigma] cond seeds_ci]
    set res {}
    dict for {c r} [mc_extracted $style] {
        set fx [dict get $r figures offset_sigma]
        set s [dict get [mc_ci $style] offset_sigma $c figures offset_sigma]
        puts [format "  %-6s %-3s extracted offset sigma %s mV (schematic %s mV)" $style $c [zt::check::fmt $fx] [zt::check::fmt $s]]
        expect {[zt::check::number $fx] && $fx > 0} "$style: $c a figure ($fx)"
        set arr [zt::read_file [file join [srun mc_ext $style] mc_offset_extracted_${c}_[lindex [zt::mc::seeds $n] 0] array.sp]]
        set net [zt::flow::pex_netlist [array_build $style] $t $c]
        expect {[string first [file normalize $net] $arr] >= 0} "$style: $c's decks run [file tail $net]"
        expect {[lindex [split [zt::read_file $net] \n] 0] eq "* zinnia-tiler: Magic extraction style [dict get [zt::corner $c] rc]"} "$style: $c's extraction made with [dict get [zt::corner $c] rc]"
        # the extraction's offset is 0.70 of the schematic's (hand/README.md: the kit draws each finger): within a factor 2 of it
        expect {$fx / $s > 0.5 && $fx / $s < 1.25} "$style: $c extracted/schematic [expr {$fx / $s}] within 0.5-1.25"
        lappend res [list bench [zt::measure offset_sigma] corner $c view extracted figures [dict get $r figures]]
    }
    expect {[lsort [dict keys [mc_extracted $style]]] eq [lsort [dict get [zt::row offset_sigma] cond corners]]} "$style: run at each of the row's corners"
    set v [zt::check::row_verdict offset_sigma [zt::row offset_sigma] $res]
    expect {[dict get $v verdict] eq "pass"} "$style: offset passes after extraction at its corners ($v)"
  }
}

test array.mc_offset_extracted {
    # the offset row after extraction: the CI Monte Carlo on tt's RC
    # extraction (view extracted), held against the limit and against its
    # second opinion, zt::sens::extracted at the worse level: the schematic's
    # terms that carry 95 % of its power recomputed on the extracted netlist
    # (each device's fingers, which Magic extracts as instances of their own,
    # moved together in column 0 by + and in column 1 by - the step that
    # gives their independent draws in power), the rest carried from the
    # schematic with the fingers' count; within the spec's second_tol, a
    # factor 1.5 either way failing. Its mean (the layout's systematic part)
    # printed beside the schematic's
  foreach style [styles] {
    set c [lindex [dict get [zt::spec] mismatch corners_ci offset_sigma] 0]
    set n [dict get [zt::row offset_sigma] cond seeds_ci]
    set t [top_of $style]
    set net [zt::flow::pex_netlist [array_build $style] $t $c]
    set gain [zt::mc::inputs [cds_schematic $style] $c gain]
    set r [dict get [mc_extracted $style] $c]
    set s [dict get [mc_ci $style] offset_sigma $c]
    foreach l [dict keys [zt::mc::levels]] {
        puts [format "  %-6s %-6s extracted sigma %.4f mV mean %+.4f mV; schematic sigma %.4f mV mean %+.4f mV (through the buffer)" $style $l \
            [dict get $r raw $l sigma_buf] [dict get $r raw $l mean_buf] [dict get $s raw $l sigma_buf] [dict get $s raw $l mean_buf]]
    }
    set fx [dict get $r figures offset_sigma]
    set row [zt::row offset_sigma]
    dict set row cond corners [list $c]
    set v [zt::check::row_verdict offset_sigma $row [list [list bench [zt::measure offset_sigma] corner $c view extracted figures [dict get $r figures]]]]
    expect {[dict get $v verdict] eq "pass"} "$style: offset passes after extraction at $c ($fx mV)"
    # converged at its reltol: the first seed again at 1e-6 moves none of
    # its offsets by 0.2 of the figure
    set ch [mc_offset_rerun_change $r $net $t extracted $c $gain [srun mc_ext_rerun $style] 1e-6]
    puts [format "  %-6s first seed at reltol 1e-6: its offsets within %.1f uV of reltol %s's (figure %.1f uV)" $style [expr {1e3 * $ch}] $zt::mc::reltol_default [expr {1e3 * $fx}]]
    expect {$ch < 0.2 * $fx} "$style: the first seed's offsets at reltol 1e-6 within 0.2 x the figure of reltol $zt::mc::reltol_default's ([expr {1e3 * $ch}] uV)"
    set sch [offset_second $style]
    set l [dict get $sch worst_level]
    expect {[dict get $r raw worst_level] eq $l} "$style: the extraction's worse level is the schematic's ($l)"
    set x [zt::sens::extracted $net $t $style $c $l $gain $sch [srun sens_ext $style]]
    expect {![llength [dict get $x bad]]} "$style: every recomputed parameter moved and read ([join [dict get $x bad] {; }])"
    expect {[dict get $x share_recomputed] >= 0.95} "$style: the recomputed terms carry [format %.3f [dict get $x share_recomputed]] of the schematic's power"
    # the extraction draws each finger: a device of ng fingers is ng instances
    dict for {path nf} [dict get $x fingers] {
        expect {$nf == [dict get $sch devices $path ng]} "$style: $path extracted as [dict get $sch devices $path ng] instances (got $nf)"
    }
    puts [format "  %-6s %-6s second opinion %.4f mV (schematic's %.4f mV; %d terms recomputed, %d carried)" $style $l \
        [expr {1e-3 * [dict get $x sigma_buf]}] [expr {1e-3 * [dict get $sch $l sigma_buf]}] [dict get $x recomputed] [dict get $x carried]]
    expect_second "$style extracted offset sigma, $l level, through the buffer" $fx [expr {1e-3 * [dict get $x sigma_buf]}]
    set arr [zt::read_file [file join [srun mc_ext $style] mc_offset_extracted_${c}_[lindex [zt::mc::seeds $n] 0] array.sp]]
    expect {[string first [file normalize $net] $arr] >= 0} "$style: the extracted decks include $c's RC extraction"
    set arr [zt::read_file [file join [srun sens_ext $style] sensx_${c}_$l array.sp]]
    expect {[string first [file normalize $net] $arr] >= 0 && [regexp "cornerMOSlv.lib [dict get [zt::corner $c] mos]\n" $arr]} \
        "$style: the second opinion runs $c's RC extraction on the nominal models"
  }
}
