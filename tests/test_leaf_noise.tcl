# Leaf level, the noise bench's parts on known inputs: the TRNOISE source's
# density against the a + b/f it was sized for (a periodogram of the source
# alone in ngspice), and the standard error of an rms over several series
# against the scatter of the rms over many synthetic draws.

# A Hann-windowed periodogram of xs (sample step dt) averaged over segments of
# m samples, at the bin nearest frequency f and the one either side: {one-sided
# density, the mean of 1/f over those three bins}.
proc psd_at {xs dt m f} {
    set nseg [expr {[llength $xs] / $m}]
    set pi [expr {acos(-1)}]
    set w {}; set w2 0.0
    for {set i 0} {$i < $m} {incr i} { set v [expr {0.5 - 0.5 * cos(2 * $pi * $i / $m)}]; lappend w $v; set w2 [expr {$w2 + $v * $v}] }
    set k0 [expr {round($f * $m * $dt)}]
    set sum 0.0; set cnt 0; set inv 0.0
    for {set s 0} {$s < $nseg} {incr s} {
        set seg [lrange $xs [expr {$s * $m}] [expr {($s + 1) * $m - 1}]]
        set mean [expr {[tcl::mathop::+ 0.0 {*}$seg] / $m}]
        foreach k [list [expr {$k0 - 1}] $k0 [expr {$k0 + 1}]] {
            set re 0.0; set im 0.0
            set om [expr {2 * $pi * $k / $m}]
            set i 0
            foreach x $seg wi $w {
                set y [expr {($x - $mean) * $wi}]
                set re [expr {$re + $y * cos($om * $i)}]; set im [expr {$im - $y * sin($om * $i)}]
                incr i
            }
            set sum [expr {$sum + 2.0 * $dt * ($re * $re + $im * $im) / $w2}]
            set inv [expr {$inv + $m * $dt / $k}]
            incr cnt
        }
    }
    return [list [expr {$sum / $cnt}] [expr {$inv / $cnt}]]
}

test leaf.noise_source_density {
    # one column's current-noise sources as bench_noise writes them (sized
    # by noise_sizes' rule for the Lorentzians) for a chosen a + b/f (1/f
    # above the white part up to 10 MHz), driven into 1 Ohm: the density
    # within 30 % of a + b/f where the 1/f part rules, where both meet and
    # where the white part rules (a factor 2 in either amplitude, or the 1/f
    # and white amplitudes swapped, lands far outside); the same seed gives
    # the same waveform twice
    set ts [dict get [zt::spec] benches noise ts]
    set a 1e-24; set b 1e-17
    set fk [lsort -real [dict get [zt::spec] benches noise lorentz]]
    set r [expr {exp(log([lindex $fk end] / [lindex $fk 0]) / ([llength $fk] - 1))}]
    set sz [dict create a $a b $b isw 1e-30 lorentz $fk c [expr {2.0 * $b * log($r) / acos(-1)}]]
    set d [zt::fresh_dir [file join $::T(run) leaf noise_source]]
    set src [zt::cds::noise_sources $sz n nr ns 1.0]
    expect {[regexp {Bncol 0 n I = 1e-6 \* v\(nw\)( \+ v\(nl\d\))+} $src]} "white plus Lorentzians into the column node"
    set tstop 4e-4
    set deck "* noise source density\n$src\nR1 n 0 1\nRr nr 0 1\nRs ns 0 1\nVshs shs 0 0\nVshr shr 0 0\n"
    append deck ".control\nsetseed [dict get [zt::spec] benches noise seed]\ntran $ts $tstop\nlinearize v(n)\nwrdata wave.txt v(n)\necho \"ZT done 1\"\n.endc\n.end\n"
    set r [zt::bench::finish [zt::bench::start $d $deck] $d]
    expect {[dict exists $r done]} "the source's transient ran ($d)"
    set xs {}
    foreach l [split [zt::read_file $d/wave.txt] \n] { if {[llength $l] == 2} { lappend xs [lindex $l 1] } }
    # the same deck again: the same waveform (the figures' seeds are fixed)
    set d2 [zt::fresh_dir [file join $::T(run) leaf noise_source_again]]
    set r2 [zt::bench::finish [zt::bench::start $d2 $deck] $d2]
    expect {[dict exists $r2 done] && [zt::read_file $d2/wave.txt] eq [zt::read_file $d/wave.txt]} "the same seed draws the same sources twice"
    expect {[llength $xs] > 190000} "[llength $xs] samples"
    foreach f {2e5 2e6 1e8} {
        lassign [psd_at $xs $ts 8192 $f] m inv
        set want [expr {$a + $b * $inv}]
        puts [format "  %8.3g Hz: density %.3g A^2/Hz, a + b/f %.3g (ratio %.2f)" $f $m $want [expr {$m / $want}]]
        expect {$m / $want > 0.7 && $m / $want < 1.3} "density at $f Hz within 30 % of a + b/f"
    }
}

test leaf.noise_rms_se_on_known_draws {
    # rms_se on Gaussian draws of known sigma, two series with different
    # means (each series' own mean is taken out): the rms near sigma, and its
    # standard error near the scatter of the rms over 200 draws, white and
    # with a lag-1 correlation of 0.6 (where the correction widens it); each
    # within 25 %: a factor 2, or the correction left out, fails
    expr {srand(4242)}
    set pi [expr {acos(-1)}]
    proc gauss {} { return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2 * acos(-1) * rand())}] }
    foreach rho {0.0 0.6} {
        set rs {}; set ses {}
        for {set d 0} {$d < 200} {incr d} {
            set series {}
            foreach m {0.0 5.0} {
                set xs {}; set e [gauss]
                for {set i 0} {$i < 100} {incr i} {
                    set e [expr {$rho * $e + sqrt(1 - $rho * $rho) * [gauss]}]
                    lappend xs [expr {$m + 2.0 * $e}]
                }
                lappend series $xs
            }
            set st [zt::cds::rms_se $series]
            lappend rs [dict get $st rms]; lappend ses [dict get $st se]
        }
        set mr [expr {[tcl::mathop::+ {*}$rs] / 200.0}]
        set sd [zt::cds::rms $rs]
        set mse [expr {[tcl::mathop::+ {*}$ses] / 200.0}]
        puts [format "  lag-1 %.1f: rms %.3f (sigma 2), scatter of the rms %.4f, mean standard error %.4f" $rho $mr $sd $mse]
        expect {abs($mr / 2.0 - 1) < 0.05} "rms near sigma with each series' mean out ($mr)"
        expect {$mse / $sd > 0.75 && $mse / $sd < 1.25} "standard error $mse near the scatter $sd at lag-1 $rho"
    }
    # fewer than two degrees of freedom is an error, not a figure
    expect {[catch {zt::cds::rms_se {{1.0} {2.0}}}]} "one sample a series: error"
}

test leaf.noise_output_case_buffer_dot_noise {
    # the case c-noise-output (tests/fixtures/c-noise-output, copied from
    # ../shared/cases): ngspice .noise of the project's col_buf leaf alone
    # (its reference fed 0.1 uA, an ideal input, 200 fF on out, 1 Hz to
    # 100 GHz, SS 1.08 V 125 C), run as the case says (beside the kit's
    # .spiceinit, PDK=ihp-sg13g2): onoise_total 3.325e-04 V within 5 % (the
    # case's answer on the leaves of ae0c0f6), and within 5 % of what the
    # noise bench's static deck gives for the same buffer at ss (its input at
    # the column's level, 1 kHz up): the full-band noise one sample of the
    # load carries, over its sqrt(kT/C)
    set d [zt::fresh_dir [file join $::T(run) noise_output_case]]
    set kit [zt::kit]
    file copy -force [file join $kit libs.tech ngspice .spiceinit] $d/.spiceinit
    set deck [zt::read_file [file join $zt::root tests fixtures c-noise-output buffer_noise_ss_hot.sp]]
    zt::write_file $d/deck.sp [string map [list @COL_BUF@ [zt::leafspice::leaf_path $zt::root col_buf]] $deck]
    set cwd [pwd]; cd $d
    set rc [catch {exec env PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) ngspice -b deck.sp 2>@1} out]
    cd $cwd
    zt::write_file $d/ngspice.out $out
    expect {[regexp {onoise_total = (\S+)} $out -> v] && [string is double -strict $v]} "the case deck prints onoise_total (see $d/ngspice.out)"
    set k 1.380649e-23
    set ktc [expr {sqrt($k * 398.15 / 200e-15)}]
    puts [format "  case c-noise-output: onoise_total %.4e V (the case's answer 3.325e-04), sqrt(kT/C) of the load %.1f uV" $v [expr {1e6 * $ktc}]]
    expect {abs($v / 3.325e-4 - 1) < 0.05} "onoise_total $v within 5 % of 3.325e-04"
    expect {$v > $ktc} "one sample carries more than the load's sqrt(kT/C)"
    set st [zt::fresh_dir [file join $::T(run) noise_output_static]]
    set net [slice_netlist [first_style]]
    set raw [zt::bench::finish [zt::bench::start $st [zt::cds::noise_static_deck ss schematic $net] \
        [zt::cds::run_files ss schematic $net [top_of [first_style]]]] $st]
    set b [dict get $raw buf_total]
    puts [format "  the noise bench's static deck at ss: the buffer's output %.4e V (input at the column's level %.3f V)" $b [dict get $raw col_hi]]
    expect {abs($b / $v - 1) < 0.05} "the static deck's buffer $b within 5 % of the case's $v"
}

# Reads as bench_noise echoes them (ZT rd k cds dpd vr vs pdr pds colr cols
# bs br) for one column: n reads, the caps' CDS alternating +-xc and the
# buffer's alternating +-xb about fixed levels (rms over the series with its
# mean out: x sqrt(n / (n - 1))).
proc synth_reads {tag n xc xb} {
    set t ""
    for {set k 0} {$k < $n} {incr k} {
        set s [expr {$k % 2 ? -1.0 : 1.0}]
        set cds [expr {0.01 + $s * $xc}]
        set bs 0.5; set br [expr {$bs + 0.01 + $s * $xb}]
        append t "ZT $tag $k $cds 0 0.6 0.59 0 0 0 0 $bs $br\n"
    }
    return $t
}

test leaf.noise_figure_under_load_floor_is_a_bench_bug {
    # the figure is the rms of the buffer's vr read less its vs read; one
    # under the spec's load's sqrt(2kT/C) at the corner's temperature (no
    # band limit is built between the buffer and the load) is a bench bug:
    # no figure, the row fails. Just under the floor (0.98x) fails, just over
    # (1.02x) is a figure; the part at the caps is taken from vr - vs.
    set k 1.380649e-23
    set c ff_hot
    set tk [expr {[dict get [zt::corner $c] temp] + 273.15}]
    # as built the column puts no capacitance of its own on the buffer's
    # output (zt::caps::buffer_out_cap): the floor is the spec's load's
    expect {[zt::caps::buffer_out_cap [dict get [zt::corner $c] cap]] == 0.0} "no band limit built on the buffer's output"
    set floor [expr {sqrt(2 * $k * $tk / [dict get [zt::spec] buffer load_f])}]
    set static {track_band 6e-5 ktc_-40 3e-5 ktc_27 3.5e-5 ktc_125 4e-5}
    # 41 reads a column, the first left out: 40 values of +-x each with a
    # zero mean, pooled over two columns with 78 degrees of freedom
    set n 41
    set m [expr {$n - 1}]
    set g [expr {sqrt($m / ($m - 1.0))}]
    foreach {f want} {0.98 failed 1.02 figure} {
        set xb [expr {$f * $floor / $g}]
        set rd "[synth_reads rd $n 100e-6 $xb][synth_reads rd_c1 $n 100e-6 $xb]"
        set r [zt::cds::noise_figures $c $static {} $rd "" 2 $n]
        set v [dict get $r cds_noise]
        puts [format "  output at %.2fx the load's floor %.1f uV: figure %s%s" $f [expr {1e6 * $floor}] [zt::check::fmt $v] \
            [expr {[dict exists $r note] ? "; [dict get $r note]" : ""}]]
        if {$want eq "failed"} {
            expect {$v eq "failed" && [string match "bench bug:*" [dict get $r note]]} "under the floor: a bench bug, no figure"
            set vd [zt::check::row_verdict cds_noise [zt::row cds_noise] [list [list bench bench_noise corner ss view schematic figures {cds_noise 120}] \
                [list bench bench_noise corner ff_hot view schematic figures [dict create cds_noise $v]]]]
            expect {[dict get $vd verdict] eq "fail"} "the row fails on it (whatever the other corner gives)"
        } else {
            expect {abs($v / ($f * $floor * 1e6) - 1) < 1e-6} "just over the floor: the figure ($v uV)"
            expect {abs([dict get $r cds_noise_caps] / (100.0 * $g) - 1) < 1e-6} "the part at the caps from vr - vs ([dict get $r cds_noise_caps] uV)"
        }
    }
}
