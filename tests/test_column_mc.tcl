# Column level, mismatch: the CI Monte Carlo (the offset row's seeds_ci
# seeds; offset and INL at tt, droop at ff_hot, spec mismatch corners_ci) on
# the compiled 2x2 schematic of every built style, each row held by the
# spec's one rule; the offset against its second opinion (the kit's sigmas
# through one column's sensitivities, lib/sens.tcl); the run repeated to the
# last digit and converged at its reltol; a switch of one column's pair mis-sized failing the offset row
# (the first style); the decks against the spec.

proc mc_gain {style c} { return [zt::mc::inputs [cds_schematic $style] $c gain] }

test column.mc_rows_pass_by_the_rule {
  foreach style [styles] {
    puts "  style $style"
    # each row's Monte Carlo figure against its limit; INL and droop held at
    # mean + k sigma over the seeds (the figure is that, from the seeds' own)
    set all [mc_ci $style]
    set k [dict get [zt::spec] mismatch rule_k]
    dict for {row byc} $all {
        dict for {c r} $byc {
            set f [dict get $r figures $row]; set raw [dict get $r raw]
            set res [list [list bench [zt::measure $row] corner $c view mc figures [list $row $f]]]
            set spec [dict merge [zt::row $row] [list cond [list corners $c]]]
            set v [zt::check::row_verdict $row $spec $res]
            if {$row eq "offset_sigma"} {
                set l [dict get $raw worst_level]
                puts [format "  %-12s %-6s sigma %.4f mV (mean %.4f) over %d offsets, worst level %s" $row $c $f [dict get $raw $l mean_buf] [dict get $raw $l n] $l]
                expect {[dict get $raw $l n] == [mc_n] * [dict get $raw cols]} "every column of every seed counted"
            } else {
                puts [format "  %-12s %-6s mean %.4g sigma %.3g -> %.4g %s (worst seed %s: %.4g)" $row $c [dict get $raw mean] \
                    [dict get $raw sigma] $f [dict get [zt::row $row] unit] [dict get $raw worst_seed] [dict get $raw worst]]
                expect {abs($f - [dict get $raw mean] - $k * [dict get $raw sigma]) < 1e-9} "$row figure is mean + $k sigma"
                expect {[dict get $raw n] == [mc_n]} "$row: all [mc_n] seeds gave a figure"
                # the seeds' figures against the nominal bench's: the mean within 20 %
                set nom [dict get [cds_schematic $style] [regsub {^bench_} [zt::measure $row] {}] $c figures $row]
                expect {abs([dict get $raw mean] / $nom - 1) < 0.2} "$row mean [dict get $raw mean] within 20 % of the nominal $nom"
            }
            expect {[dict get $v verdict] eq "pass"} "$row passes at $c over mismatch ($v)"
            # the gate on the real figure: a limit just under it fails, just over passes
            foreach {x want} {0.98 fail 1.02 pass} {
                dict set spec limit [expr {$f * $x}]
                expect {[dict get [zt::check::row_verdict $row $spec $res] verdict] eq $want} "$row limit at ${x}x its figure: $want"
            }
        }
    }
  }
}

test column.mc_offset_vs_second_opinion {
  foreach style [styles] {
    puts "  style $style"
    # the array's offset (the CI Monte Carlo: every column of every seed,
    # through the buffer) against its second opinion, zt::sens::run: one
    # column built from its leaves on the nominal models, each mismatch
    # parameter of every device that carries one sample and not the other
    # moved by + and - one kit sigma, the half-differences summed in power,
    # no draw. Held at each level within the spec's second_tol, a factor 1.5
    # either way failing (expect_second). The follower, select and sink are
    # common to both samples, and the buffer reads both through one follower:
    # through it the sigma stays within 20 uV rss of the held pair's, where a
    # buffer per level would add sqrt(2) x the follower's Vth sigma.
    set c [lindex [dict get [mc_where] offset_sigma] 0]
    set r [dict get [mc_ci $style] offset_sigma $c]
    set s [offset_second $style]
    set bl [zt::floorplan::shared buffer]
    set d [zt::leafspice::parse [zt::leafspice::leaf_path $zt::root $bl]]
    set fi [zt::leaf::inst $bl follower]
    foreach dev [dict get $d $bl devices] { if {[dict get $dev name] eq $fi} { set p [dict get $dev params] } }
    set pvt [expr {0.0022 * 1e3 / sqrt([zt::leafspice::um [dict get $p w]] * [zt::leafspice::um [dict get $p l]])}]
    # the devices it moves: both switches' every device and the buffer's
    # devices on vr or vs, never the pixel, the sink or the buffer's follower
    set sw [zt::bench::switch_leaf [slice_netlist $style]]
    set devs [dict keys [dict get $s devices]]
    foreach inst {xshs_0 xshr_0} {
        foreach role {pass pass_col} {
            set dv "$inst.[string tolower [zt::leaf::inst $sw $role]]"
            expect {$dv in $devs} "the second opinion moves $dv ($role)"
        }
    }
    foreach dv [list xbuf_0.[string tolower $fi] xpix_0_0.[string tolower [zt::leaf::inst [zt::floorplan::shared pixel] follower]]] {
        expect {$dv ni $devs} "the second opinion leaves $dv, common to both samples"
    }
    foreach l [dict keys [zt::mc::levels]] {
        set a [dict get $r raw $l]
        set o [dict get $s $l]
        expect {![llength [dict get $o bad]]} "$l: every parameter moved and read ([join [dict get $o bad] {; }])"
        expect {[llength [dict get $o terms]] == [dict get $s pars]} "$l: [dict get $s pars] terms"
        puts [format "  %-6s Monte Carlo held %.4f buffer %.4f mV; second opinion held %.4f buffer %.4f mV (%d parameters)" \
            $l [dict get $a sigma_caps] [dict get $a sigma_buf] [expr {1e-3 * [dict get $o sigma_caps]}] \
            [expr {1e-3 * [dict get $o sigma_buf]}] [llength [dict get $o terms]]]
        expect_second "$style offset sigma, $l level, through the buffer" [dict get $a sigma_buf] [expr {1e-3 * [dict get $o sigma_buf]}]
        # first order holds: each term that carries 1 % of the power moves the
        # offset by about as much each way, in opposite directions
        foreach t [dict get $o terms] {
            lassign $t path par sg cp cm bp bm
            if {(($bp - $bm) / 2.0) ** 2 < 0.01 * [dict get $o sigma_buf] ** 2} continue
            expect {$bp * $bm < 0 && abs(abs($bp) / abs($bm) - 1) < 0.25} "$l: $path $par moves the offset $bp and $bm uV at + and - one sigma"
        }
        expect {abs([dict get $a sigma_buf] ** 2 - [dict get $a sigma_caps] ** 2) < 0.02 ** 2} "$l buffer adds under 20 uV rss"
        expect {[dict get $a sigma_buf] < 0.1 * sqrt(2) * $pvt} "$l buffer's offset cancels (a follower per level: [format %.2f [expr {sqrt(2) * $pvt}]] mV)"
    }
    # the offset bench's figure is the buffer's, at the worse level, the same
    # level as the second opinion's
    expect {[dict get $r figures offset_sigma] == max([dict get $r raw dark sigma_buf], [dict get $r raw bottom sigma_buf])} "figure is the worse level through the buffer"
    expect {[dict get $s worst_level] eq [dict get $r raw worst_level]} "the second opinion's worse level is the Monte Carlo's ([dict get $s worst_level])"
  }
}

test column.mc_offset_repeats_exactly {
  foreach style [styles] {
    puts "  style $style"
    # the CI Monte Carlo's first seeds run again in fresh run folders give
    # every offset of theirs to the last digit (each seed is its own ngspice
    # run: three stand for the forty)
    set c [lindex [dict get [mc_where] offset_sigma] 0]
    set a [dict get [mc_ci $style] offset_sigma $c]
    set again 3
    set b [zt::mc::run_offset [slice_netlist $style] [top_of $style] schematic $c $again [mc_gain $style $c] [srun mc_again $style] "" again]
    foreach l [dict keys [zt::mc::levels]] {
        set first [lmap x [dict get $a raw $l samples] {expr {[lindex $x 0] in [zt::mc::seeds $again] ? $x : [continue]}}]
        expect {[llength $first] == $again * [dict get $a raw cols]} "$l: the first seeds' offsets found"
        expect {$first eq [dict get $b raw $l samples]} "$l: every offset of the first $again seeds repeats"
    }
    # and a different seed list does not (the seeds do draw)
    set s0 [lindex [dict get $a raw dark samples] 0]
    set s1 [lindex [dict get $a raw dark samples] 2]
    expect {[lindex $s0 2] != [lindex $s1 2]} "seeds differ from each other"
  }
}

test column.mc_offset_converged {
  foreach style [styles] {
    puts "  style $style"
    # the Monte Carlo's transients are converged at their reltol: the first
    # seed run again at reltol 1e-6 moves none of its offsets by 0.2 of the
    # figure (an error common to a run's offsets that size adds 2 % to it)
    set c [lindex [dict get [mc_where] offset_sigma] 0]
    set r [dict get [mc_ci $style] offset_sigma $c]
    set f [dict get $r figures offset_sigma]
    set ch [mc_offset_rerun_change $r [slice_netlist $style] [top_of $style] schematic $c [mc_gain $style $c] [srun mc_rerun $style] 1e-6]
    puts [format "  first seed at reltol 1e-6: its offsets within %.1f uV of reltol %s's (figure %.1f uV)" [expr {1e3 * $ch}] $zt::mc::reltol_default [expr {1e3 * $f}]]
    expect {$ch < 0.2 * $f} "the first seed's offsets at reltol 1e-6 within 0.2 x the figure of reltol $zt::mc::reltol_default's ([expr {1e3 * $ch}] uV)"
  }
}

test column.fault_switch_missized_fails_offset {
    # planted fault tests/faults/switch_missized.patch (column 0's signal
    # switch with its held-side NMOS at twice its width) on a copy of the
    # project: its charge no longer cancels the reset switch's, that column's
    # offset moves by the extra pedestal and the copy's offset gate (the Monte
    # Carlo by scripts/row.tcl on its compiled schematic, the same seeds; the
    # sigma over every column of every seed) fails the row; unfaulted it passes
    set c [lindex [dict get [mc_where] offset_sigma] 0]
    set good [dict get [mc_ci [first_style]] offset_sigma $c figures offset_sigma]
    set lim [dict get [zt::row offset_sigma] limit]
    expect {$good < $lim} "unfaulted offset $good mV passes"
    expect {[fault_row_args switch_missized] eq [list offset_sigma $c -seeds [mc_n]]} "the gate: offset at $c over the CI seeds"
    set r [fault_row_gate switch_missized]
    puts "  faulted: [dict get $r line]"
    expect {[dict get $r rc] == 1} "the faulted copy's offset gate fails at $c (exit [dict get $r rc]: [dict get $r line])"
    set res [zt::check::load_results [dict get $r results]]
    set v [zt::check::row_verdict offset_sigma [zt::row offset_sigma] $res]
    expect {[dict get $v verdict] eq "fail"} "mis-sized switch fails the offset row (got [dict get $v verdict])"
    # where it moves: column 0's mean offset at the worst level, against column 1's
    set mc {}
    foreach x $res { if {[dict get $x bench] eq [zt::measure offset_sigma]} { lappend mc $x } }
    expect {[llength $mc] == 1} "one Monte Carlo result"
    set raw [dict get [lindex $mc 0] raw]
    set l [dict get $raw worst_level]
    set means {}
    foreach col {0 1} {
        set xs {}
        foreach s [dict get $raw $l samples] { if {[lindex $s 1] == $col} { lappend xs [lindex $s 3] } }
        lappend means [lindex [zt::mc::stats $xs] 0]
    }
    puts [format "  faulted offset sigma %s mV (unfaulted %s mV, limit %s mV); at the %s level column 0's mean %.3f mV, column 1's %.3f mV" \
        [zt::check::fmt [dict get $v worst]] [zt::check::fmt $good] $lim $l {*}$means]
    expect {abs([lindex $means 0] - [lindex $means 1]) > $lim} "column 0's mean moves against column 1's by more than the limit"
}

test column.mc_decks_use_spec_values {
  foreach style [styles] {
    puts "  style $style"
    # the Monte Carlo decks against the spec: mismatch sections, corner, seeds,
    # setseed before every reset, the levels, the buffer's windows and load
    mc_ci $style
    set s [zt::spec]
    set sd [zt::mc::seeds [mc_n]]
    expect {[lindex $sd 0] == [dict get $s mismatch seed0] && [llength $sd] == [mc_n]} "seeds from seed0, seeds_ci of them"
    dict for {row cs} [mc_where] {
        foreach c $cs {
            set cd [zt::corner $c]
            foreach seed [list [lindex $sd 0] [lindex $sd end]] {
                set b [dict get {bench_mc offset bench_inl inl bench_droop droop} [zt::measure $row]]
                set rd [file join [srun mc $style] mc_${b}_schematic_${c}_$seed]
                set arr [zt::read_file $rd/array.sp]
                set deck [zt::read_file $rd/deck.sp]
                expect {[regexp "cornerMOSlv.lib [dict get $cd mos][dict get $s mismatch mos_suffix]\n" $arr]} "$row $c loads the MOS mismatch section"
                expect {[regexp "cornerCAP.lib [dict get $cd cap][dict get $s mismatch cap_suffix]\n" $arr]} "$row $c loads the cap mismatch section"
                expect {[regexp "\n.temp [dict get $cd temp]\n" $arr] && [regexp "\n.param vdd=[dict get $cd vdd] " $arr]} "$row $c at its temperature and supply"
                set nreset [llength [regexp -all -inline {\nreset\n} $deck]]
                set nseed [llength [regexp -all -inline "\nsetseed $seed\nreset\n" $deck]]
                expect {$nreset > 0 && $nreset == $nseed} "$row $c seed $seed: setseed $seed before each of $nreset resets"
                expect {[regexp {num_threads=1} $deck]} "$row $c one thread"
            }
        }
    }
    # the offset deck: the pixel held in reset, vrst at each level by the chain's gain
    set c [lindex [dict get [mc_where] offset_sigma] 0]
    set rd [file join [srun mc $style] mc_offset_schematic_${c}_[lindex $sd 0]]
    set arr [zt::read_file $rd/array.sp]; set deck [zt::read_file $rd/deck.sp]
    expect {[regexp "\nVrstn0 rst_n_0 0 0\n" $arr]} "offset: row 0 held in reset"
    set vtop [expr {[dict get [zt::corner $c] vdd] - [dict get $s read vrst_below]}]
    foreach {l drop} [dict get $s mismatch levels] {
        expect {[regexp "alterparam vrst = [format %.4f [expr {$vtop - $drop / [mc_gain $style $c]}]]\n" $deck]} "offset: level $l at vrst $vtop - $drop / gain"
    }
    expect {[regexp "\nCl_out_0 out_0 vss [dict get $s buffer load_f]\n" $arr]} "offset: the buffer drives its spec load"
  }
}
