# Sampling-time error (issue 5): the seed paper's closed forms, the corrected
# forms and the exact model (hand/sampling.tcl) against the ideal-threshold
# switch bench (benches/bench_sampling_ideal.sp, lib/sampling.tcl). The bench
# runs the short form: x = 0.01, 0.05, 0.1 per style, cmos_skew at eps 0.5,
# plus nmos at x = 0.05 in two more (A, f, tTR) sets; 17 ngspice runs of a
# fraction of a second each.
source [file join $zt::root hand sampling.tcl]

proc sampling_short {} {
    return [fixture sampling_short {
        zt::sampling::sweep [zt::sampling::cases short] [file join $::T(run) sampling]
    }]
}
# A row of the short sweep that ran, or a failure naming the run.
proc sampling_row {style x {eps 0.0} {set s0}} {
    set r [zt::sampling::find_row [sampling_short] style $style x $x eps $eps set $set]
    if {[dict exists $r error]} { error "bench run [dict get $r name] failed: [dict get $r error]" }
    return $r
}
set ::sampling_cases {nmos 0.0 pmos 0.0 nmos_diff 0.0 cmos 0.0 cmos_skew 0.5}

test leaf.sampling_seed_forms_give_specification_figures {
    # the specification's 32.0, 82.1 and 39.5 dB at x = 0.05 come from the seed's forms
    lassign [spec_grab {At A·ω·tTR/Vdd = ([0-9.]+) the first three give ([0-9.]+), ([0-9.]+) and ([0-9.]+) dB}] x a b c
    foreach {style want} [list nmos $a nmos_diff $b cmos $c] {
        set v [zt::sampling::sdr_seed $style $x]
        expect {abs($v - $want) < 0.05} "seed $style at x=$x: [format %.2f $v] dB ~ the specification's $want"
    }
    # hand.tcl's figures are the seed's
    expect {abs([zt::hand::sdr_nmos $x] - [zt::sampling::sdr_seed nmos $x]) < 0.01} "hand nmos = seed nmos"
    expect {abs([zt::hand::sdr_nmos_diff $x] - [zt::sampling::sdr_seed nmos_diff $x]) < 0.1} "hand nmos_diff = seed nmos_diff"
    expect {abs([zt::hand::sdr_cmos $x] - [zt::sampling::sdr_seed cmos $x]) < 0.01} "hand cmos = seed cmos"
    # the seed's skewed cmos: the nmos figure from |eps| = 1 on, continuous there
    expect {abs([zt::sampling::sdr_seed cmos_skew $x [expr {1.0 - 1e-9}]] - [zt::sampling::sdr_seed nmos $x]) < 0.01} "seed gamma(1) = 1 of the eps = 0 HD3"
    expect {abs([zt::sampling::sdr_seed cmos_skew $x 0.0] - [zt::sampling::sdr_seed cmos $x]) < 1e-9} "seed gamma(0) = 1"
}

test leaf.sampling_closed_forms_consistent {
    # Kepler series against the one-line leading forms at small x
    foreach s {nmos pmos nmos_diff cmos} {
        set d [expr {[zt::sampling::sdr_corrected $s 0.001] - [zt::sampling::sdr_leading $s 0.001]}]
        expect {abs($d) < 0.01} "$s corrected vs leading at x=0.001 ([format %.4f $d] dB)"
    }
    expect {abs([zt::sampling::sdr_leading nmos_diff 0.05] - 72.60) < 0.01} "nmos_diff 20log(32/(3x^2)) = 72.60 dB at 0.05"
    expect {abs([zt::sampling::sdr_leading cmos 0.05] - [zt::sampling::sdr_leading nmos 0.05] - 5.536) < 0.005} "cmos = nmos + 5.54 dB"
    set h [zt::sampling::kepler_harmonics nmos 0.05]
    expect {abs([dict get $h 2] + 0.025) < 1e-4 && abs([dict get $h 3] - 3 * 0.05 ** 2 / 8) < 1e-5} "nmos HD2 -x/2, HD3 3x^2/8"
    # cmos first order: closed a1, b2, a3 and Parseval against the convolved series and a quadrature
    foreach eps {0.0 0.3 0.7 -0.4 1.5} {
        set c [zt::sampling::skew_closed $eps]
        set g [zt::sampling::skew_g $eps 400]
        set s 0.0
        dict for {k ab} $g { if {$k >= 2} { set s [expr {$s + [lindex $ab 0] ** 2 + [lindex $ab 1] ** 2}] } }
        expect {abs([lindex [dict get $g 1] 0] - [dict get $c a1]) < 1e-9} "eps $eps: a1 closed = series"
        expect {abs([lindex [dict get $g 2] 1] - [dict get $c b2]) < 1e-9} "eps $eps: b2 closed = series"
        expect {abs([lindex [dict get $g 3] 0] - [dict get $c a3]) < 1e-9} "eps $eps: a3 closed = series"
        expect {abs(sqrt($s) - [dict get $c dist]) < 1e-4} "eps $eps: Parseval total = series rss"
        set m 4000; set b2 0.0
        for {set i 0} {$i < $m} {incr i} {
            set t [expr {2 * acos(-1) * ($i + 0.5) / $m}]
            set b2 [expr {$b2 + cos($t) * abs(sin($t) - $eps) * sin(2 * $t)}]
        }
        expect {abs(2 * $b2 / $m - [dict get $c b2]) < 1e-5} "eps $eps: b2 closed = quadrature"
    }
    # the second seed's short-window ratio
    set r [zt::sampling::short_window_ratio]
    expect {abs(1 + 2 * $r - exp($r)) < 1e-12 && abs($r - 1.2564) < 5e-5} "1 + 2r = e^r at r = [format %.5f $r]"
}

test leaf.sampling_exact_model_vs_corrected {
    # Newton on the instant equation at 64 instants: within 0.1 dB of the corrected forms
    foreach {s e} [concat $::sampling_cases {cmos_skew 0.25 cmos_skew 0.75 cmos_skew 1.5}] {
        foreach x {0.01 0.03 0.1} {
            set ex [dict get [zt::sampling::exact [zt::sampling::plan $s $x [list eps $e]]] sdr]
            set co [zt::sampling::sdr_corrected $s $x $e]
            expect {abs($ex - $co) < 0.1} "$s eps $e x $x: exact [format %.2f $ex] vs corrected [format %.2f $co]"
        }
    }
}

test leaf.sampling_bench_within_1dB_of_corrected {
    foreach {s e} $::sampling_cases {
        foreach x {0.01 0.05 0.1} {
            set r [sampling_row $s $x $e]
            puts [format "  %-9s eps %.2f x %.2f: seed %6.2f corrected %6.2f exact %6.2f bench %6.2f dB" $s $e $x \
                [dict get $r seed] [dict get $r corrected] [dict get $r exact] [dict get $r bench]]
            expect {abs([dict get $r diff]) < 1.0} "$s x=$x: bench [format %.2f [dict get $r bench]] within 1 dB of corrected [format %.2f [dict get $r corrected]]"
        }
    }
}

test leaf.sampling_bench_vs_exact_model {
    # the bench's held values against Newton's, sample by sample and as SDR;
    # the second in-bench number (input at the measured instants) too
    foreach {s e} $::sampling_cases {
        foreach x {0.01 0.05 0.1} {
            set r [sampling_row $s $x $e]
            expect {abs([dict get $r bench] - [dict get $r exact]) < 0.3} "$s x=$x: bench within 0.3 dB of exact"
            expect {abs([dict get $r instant] - [dict get $r exact]) < 0.3} "$s x=$x: instant within 0.3 dB of exact"
            expect {[dict get $r err] < 1e-6} "$s x=$x: held values within 1e-6 of A of the exact ones ([dict get $r err])"
        }
    }
}

test leaf.sampling_hd2_sign_flips_between_edges {
    foreach x {0.01 0.05 0.1} {
        set n [sampling_row nmos $x]; set p [sampling_row pmos $x]
        expect {[dict get $n hd2] < 0 && [dict get $p hd2] > 0} "x=$x: nmos HD2 negative, pmos positive ([dict get $n hd2], [dict get $p hd2])"
        expect {abs([dict get $n hd2] + $x / 2) < 0.02 * $x / 2} "x=$x: nmos HD2 = -x/2"
        expect {abs([dict get $p hd2] - $x / 2) < 0.02 * $x / 2} "x=$x: pmos HD2 = +x/2"
        # the seed writes the opposite signs (phi = +x sin th on the falling edge)
        expect {[dict get [zt::sampling::hd_seed nmos $x] hd2] > 0} "seed nmos HD2 positive (its sign slip)"
        # skew toward the NMOS (eps > 0): the NMOS edge sets the sign
        set k [sampling_row cmos_skew $x 0.5]
        expect {[dict get $k hd2] < 0 && abs([dict get $k hd2] / [dict get [zt::sampling::corrected cmos_skew $x 0.5] hd2] - 1) < 0.02} "x=$x: cmos_skew 0.5 HD2 = corrected, negative"
    }
}

test leaf.sampling_nmos_diff_cancels_even {
    foreach x {0.01 0.05 0.1} {
        set r [sampling_row nmos_diff $x]
        expect {[dict get $r even] < [dict get $r hd3m] / 100.0} "x=$x: even harmonics [dict get $r even] >= 40 dB under HD3 [dict get $r hd3m]"
        expect {abs([dict get $r hd3] / (3 * $x * $x / 32) - 1) < 0.02} "x=$x: HD3 = +3x^2/32 (seed x^2/32)"
    }
}

test leaf.sampling_cmos_odd_only {
    foreach x {0.01 0.05 0.1} {
        set r [sampling_row cmos $x]
        expect {[dict get $r hd2m] < [dict get $r hd3m] * 10 ** (-30 / 20.0)} "x=$x: HD2 [dict get $r hd2m] >= 30 dB under HD3 [dict get $r hd3m]"
        expect {abs([dict get $r hd3m] / (4 * $x / (5 * acos(-1))) - 1) < 0.02} "x=$x: |HD3| = 4x/(5 pi) (seed 2x/(3 pi))"
    }
}

test leaf.sampling_x_alone_sets_result {
    # nmos at x = 0.05 with A halved (tTR doubled) and f / 2.16 (tTR x 2.16)
    set a [sampling_row nmos 0.05]
    foreach set {s1 s2} {
        set b [sampling_row nmos 0.05 0.0 $set]
        expect {abs([dict get $a bench] - [dict get $b bench]) < 0.2} "set $set: [format %.3f [dict get $b bench]] vs s0 [format %.3f [dict get $a bench]] dB"
        expect {[dict get $b ttr] > 1.5 * [dict get $a ttr] && ([dict get $b a] != [dict get $a a] || [dict get $b f] != [dict get $a f])} \
            "set $set: A [dict get $b a] V, f [format %.4g [dict get $b f]] Hz, tTR [format %.3g [dict get $b ttr]] s against s0's [dict get $a a] V, [format %.4g [dict get $a f]] Hz, [format %.3g [dict get $a ttr]] s"
    }
}

test leaf.sampling_seed_forms_disproved_where_wrong {
    # a test that fails if the seed's nmos_diff, cmos or skewed-cmos form is put back
    foreach {s e} {nmos_diff 0.0 cmos 0.0 cmos_skew 0.5} {
        foreach x {0.01 0.05 0.1} {
            set r [sampling_row $s $x $e]
            expect {abs([dict get $r seed] - [dict get $r bench]) > 1.0} "$s x=$x: seed [format %.2f [dict get $r seed]] is > 1 dB off the bench [format %.2f [dict get $r bench]]"
        }
    }
    # and where the seed is right (nmos, pmos), it stays within 0.1 dB
    foreach s {nmos pmos} {
        foreach x {0.01 0.05 0.1} {
            set r [sampling_row $s $x]
            expect {abs([dict get $r seed] - [dict get $r bench]) < 0.1} "$s x=$x: seed within 0.1 dB"
        }
    }
}

test leaf.sampling_factor_two_in_x_is_caught {
    # x doubled costs 6.02 dB in the corrected form and the bench follows;
    # a form off by 2 in x would miss the bench by 6 dB
    foreach {s e slope} {nmos 0.0 1 nmos_diff 0.0 2 cmos 0.0 1 cmos_skew 0.5 1} {
        set c5 [zt::sampling::sdr_corrected $s 0.05 $e]
        set c10 [zt::sampling::sdr_corrected $s 0.1 $e]
        expect {abs($c5 - $c10 - 6.02 * $slope) < 0.1} "$s corrected: x 0.05 -> 0.1 costs [format %.2f [expr {$c5 - $c10}]] dB"
        set b5 [dict get [sampling_row $s 0.05 $e] bench]
        set b10 [dict get [sampling_row $s 0.1 $e] bench]
        expect {abs(($b5 - $b10) - ($c5 - $c10)) < 0.1} "$s bench follows ([format %.2f [expr {$b5 - $b10}]] dB)"
        expect {abs($b5 - $c10) > 5.0} "$s: corrected at 2x misses the bench by [format %.1f [expr {abs($b5 - $c10)}]] dB"
    }
}

test leaf.sampling_plan_rejects_bad_conditions {
    foreach {style x opts want} {
        bogus 0.05 {} "unknown sampling style"
        nmos 0.05 {mcyc 96} "not coprime"
        nmos 0.05 {a 0.5} "leaves the clock swing"
        nmos 2.0 {} "leaves the period window"
    } {
        set code [catch {zt::sampling::plan $style $x $opts} msg]
        expect {$code == 1 && [string match "*$want*" $msg]} "$style x $x $opts: error '$want' (got: $msg)"
    }
}

test leaf.sampling_failed_run_is_not_a_figure {
    # a run ngspice gives up on (reltol 1e-6: time step too small at a switch
    # event) comes back as an error naming its run folder, not as an SDR
    lassign [zt::sampling::case nmos_diff 0.01 0.0 s0 {options reltol=1e-6}] name p
    set res [zt::sampling::run_plans [list $name $p] [file join $::T(run) sampling_fail]]
    set r [dict get $res $name result]
    expect {[dict exists $r error] && [string match "*stopped at*ngspice.out*" [dict get $r error]]} \
        "aborted transient reported ([expr {[dict exists $r error] ? [dict get $r error] : {no error}}])"
}

test leaf.sampling_sdr_row_figure_from_the_ideal_switch {
    # the stretch row sdr_nmos_diff has no transistor nmos_diff switch yet: its
    # best figure is the ideal-threshold nmos_diff switch's at the row's x (a
    # transistor switch of the style adds its own errors to this one), written
    # as the row's result with view "ideal" and held against the row
    set row [zt::row sdr_nmos_diff]
    set x [dict get $row cond x]
    set r [sampling_row [dict get $row cond style] $x]
    set b [dict get $r bench]
    set c [zt::sampling::sdr_corrected nmos_diff $x]
    expect {abs($b - $c) < 1.0} "ideal nmos_diff at x=$x: bench [format %.2f $b] dB within 1 dB of the corrected form [format %.2f $c]"
    set corner [lindex [dict get $row cond corners] 0]
    zt::bench::write_result [file join $::T(run) results sdr_ideal_$corner.tcl] [zt::measure sdr_nmos_diff] $corner ideal \
        [list sdr_nmos_diff $b] [list x $x style nmos_diff corrected $c seed [dict get $r seed]]
    set v [zt::check::row_verdict sdr_nmos_diff $row [zt::check::load_results [file join $::T(run) results]]]
    puts [format "  sdr_nmos_diff: %.2f dB at x = %s (ideal-threshold switch), limit %s dB: %s" $b $x [dict get $row limit] [dict get $v verdict]]
    expect {[dict get $v worst] == $b && [dict get $v view] eq "ideal"} "the row takes the ideal switch's figure"
    expect {[dict get $v verdict] eq ([zt::check::worse min $b [dict get $row limit]] ? "fail" : "pass")} "held against the specification's [dict get $row limit] dB"
}
