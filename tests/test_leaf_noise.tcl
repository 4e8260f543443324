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
