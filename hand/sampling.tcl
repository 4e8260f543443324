# sampling.tcl: input-dependent sampling-time error (Hayasaka & Kobayashi),
# namespace zt::sampling. Three independent numbers for each style and
# x = A*w*tTR/Vdd (and eps for cmos_skew):
#   sdr_seed       the seed paper's closed forms, as printed
#   sdr_corrected  corrected closed forms (hand/README.md has the derivation)
#   exact          the implicit instant equation solved by Newton at the N
#                  nominal instants of a bench plan, through the same
#                  harmonic projection as the bench (lib/sampling.tcl)
# Styles: nmos, pmos, nmos_diff, cmos (eps 0), cmos_skew (eps).
# SDR everywhere: fundamental over the rss of all harmonics (DC excluded).
# Signs: a harmonic is read in the fundamental's own frame th' (fundamental
# = F sin th'); "inphase" is its coefficient on sin(k th'), "quad" on cos(k th').
if {![namespace exists ::zt] || ![info exists ::zt::root]} {
    source [file join [file dirname [info script]] .. lib zt.tcl]
}
source [file join $::zt::root lib sampling.tcl]

# ---------------------------------------------------------------- seed forms
# As printed (eqs. of sections 2.1, 2.2, 4.1, 4.2): nmos and pmos 20log(2/x);
# nmos_diff 20log(32/x^2) ("twice, plus 18 dB"); cmos 20log(3 pi/(2x))
# ("+7.44 dB"); cmos_skew: +7.44 - 10log(gamma) for |eps| < 1, the nmos/pmos
# figure beyond.
proc zt::sampling::seed_gamma {eps} {
    set c [expr {sqrt(1.0 - $eps * $eps)}]
    set as [expr {asin($eps)}]
    return [expr {2.25 * $as * $as + 13.5 * $c * $as * $eps \
        + ((1.0 + 5.0 * $eps * $eps) ** 2 + 81.0 / 4.0 * $eps * $eps) * (1.0 - $eps * $eps)}]
}
proc zt::sampling::sdr_seed {style x {eps 0.0}} {
    set nm [expr {20.0 * log10(2.0 / $x)}]
    set c744 [expr {20.0 * log10(3.0 * [pi] / 4.0)}]
    switch -- $style {
        nmos - pmos { return $nm }
        nmos_diff { return [expr {20.0 * log10(32.0 / ($x * $x))}] }
        cmos { return [expr {$nm + $c744}] }
        cmos_skew {
            if {abs($eps) >= 1.0} { return $nm }
            return [expr {$nm + $c744 - 10.0 * log10([seed_gamma $eps])}]
        }
    }
    error "unknown style $style"
}
# The seed's HD2 and HD3 relative to the fundamental, signed as the seed writes
# them (its nmos sin(2wt) term is +x/2; its eps <= -1 "PMOS" case is -x/2).
# cmos: the seed's harmonics sit on cos(3wt) (quad); cmos_skew HD2 on sin(2wt).
proc zt::sampling::hd_seed {style x {eps 0.0}} {
    set pi [pi]
    switch -- $style {
        nmos { return [dict create hd2 [expr {$x / 2.0}] hd3 [expr {$x * $x / 8.0}]] }
        pmos { return [dict create hd2 [expr {-$x / 2.0}] hd3 [expr {$x * $x / 8.0}]] }
        nmos_diff { return [dict create hd2 0.0 hd3 [expr {$x * $x / 32.0}]] }
        cmos { return [dict create hd2 0.0 hd3 [expr {2.0 * $x / (3.0 * $pi)}]] }
        cmos_skew {
            if {$eps >= 1.0} { return [hd_seed nmos $x] }
            if {$eps <= -1.0} { return [hd_seed pmos $x] }
            set c [expr {sqrt(1.0 - $eps * $eps)}]
            return [dict create hd2 [expr {$x / $pi * (asin($eps) + 3.0 * $eps * $c)}] \
                hd3 [expr {2.0 * $x / (3.0 * $pi) * (1.0 + 5.0 * $eps * $eps) * $c}]]
        }
    }
    error "unknown style $style"
}

# ------------------------------------------------------------ Bessel J_n(z)
# (1/2pi) * integral over a period of cos(n t - z sin t): the trapezoid rule on
# m points is exact up to J_{m-n}(z), negligible with m well above n + |z|.
proc zt::sampling::besselj {n z} {
    set m [expr {64 + 2 * ($n + int(abs($z)))}]
    set s 0.0
    set tp [expr {2.0 * [pi] / $m}]
    for {set i 0} {$i < $m} {incr i} {
        set t [expr {$i * $tp}]
        set s [expr {$s + cos($n * $t - $z * sin($t))}]
    }
    return [expr {$s / $m}]
}

# --------------------------------------------------------- corrected forms
# Single switch (Kepler): with s = (held - M)/A, s = sin(th - x s) (nmos) or
# sin(th + x s) (pmos) exactly; its Fourier series is Kepler's:
#   s = (2/x) sum_n (-/+1)^(n+1) J_n(n x)/n sin(n th)
# so HD_n = J_n(n x)/(n J_1(x)), sign (-1)^(n+1) for nmos, + for pmos.
# nmos_diff: each side is the nmos series at x/2; the difference keeps the odd
# harmonics only: HD_n = J_n(n x/2)/(n J_1(x/2)), n odd.
proc zt::sampling::kepler_harmonics {style x {nmax 0}} {
    if {$nmax == 0} { set nmax 60 }
    set h [dict create]
    switch -- $style {
        nmos - pmos {
            set f [besselj 1 $x]
            for {set n 2} {$n <= $nmax} {incr n} {
                set v [expr {[besselj $n [expr {$n * $x}]] / ($n * $f)}]
                if {$style eq "nmos" && $n % 2 == 0} { set v [expr {-$v}] }
                dict set h $n $v
            }
        }
        nmos_diff {
            set xp [expr {$x / 2.0}]
            set f [besselj 1 $xp]
            for {set n 2} {$n <= $nmax} {incr n} {
                dict set h $n [expr {$n % 2 ? [besselj $n [expr {$n * $xp}]] / ($n * $f) : 0.0}]
            }
        }
        default { error "kepler_harmonics: $style has no Kepler series" }
    }
    return $h
}

# CMOS, first order in x: the switch opens at the later of the NMOS and PMOS
# instants, t0 + tau*|s - eps| (tau = A tTR/Vdd), so
#   s ~ sin th + x g(th),   g = cos th |sin th - eps| = d/dth [ (1/2)(sin th - eps)|sin th - eps| ]
# g's harmonics in closed form: h = (1/2) P S with P = (sin th - eps)^2 (a
# trig polynomial of degree 2) and S = sgn(sin th - eps), whose series is
#   S = -2a/pi - sum_m 2 sin(2 m a)/(m pi) cos(2 m th) + sum_k odd 4 cos(k a)/(k pi) sin(k th),
# a = asin(eps) (clipped to +-pi/2 for |eps| >= 1); g_k = i k h_k.
# Returns dict k -> {a b}: g = sum a_k cos(k th) + b_k sin(k th), k = 0..kmax.
proc zt::sampling::skew_g {eps kmax} {
    set pi [pi]
    set e [expr {max(-1.0, min(1.0, double($eps)))}]
    set al [expr {asin($e)}]
    # complex coefficients S_m (m >= 0; S_-m = conj): {re im}
    set S(0) [list [expr {-2.0 * $al / $pi}] 0.0]
    for {set m 1} {$m <= $kmax + 3} {incr m} {
        if {$m % 2 == 0} {
            set am [expr {-4.0 * sin($m * $al) / ($m * $pi)}]
            set S($m) [list [expr {$am / 2.0}] 0.0]
        } else {
            set bm [expr {4.0 * cos($m * $al) / ($m * $pi)}]
            set S($m) [list 0.0 [expr {-$bm / 2.0}]]
        }
        set S(-$m) [list [lindex $S($m) 0] [expr {-[lindex $S($m) 1]}]]
    }
    # P = (1/2 + eps^2) - 2 eps sin th - (1/2) cos 2th, with the unclipped eps
    set P(0) [list [expr {0.5 + $eps * $eps}] 0.0]
    set P(1) [list 0.0 $eps]
    set P(-1) [list 0.0 [expr {-$eps}]]
    set P(2) {-0.25 0.0}
    set P(-2) {-0.25 0.0}
    set g [dict create]
    for {set k 0} {$k <= $kmax} {incr k} {
        set hr 0.0; set hi 0.0
        foreach j {-2 -1 0 1 2} {
            lassign $P($j) pr pi_
            lassign $S([expr {$k - $j}]) sr si
            set hr [expr {$hr + 0.5 * ($pr * $sr - $pi_ * $si)}]
            set hi [expr {$hi + 0.5 * ($pr * $si + $pi_ * $sr)}]
        }
        # G_k = i k H_k; a_k = 2 Re G_k, b_k = -2 Im G_k (k > 0)
        set gr [expr {-$k * $hi}]
        set gi [expr {$k * $hr}]
        dict set g $k [list [expr {($k ? 2.0 : 1.0) * $gr}] [expr {-2.0 * $gi}]]
    }
    return $g
}
# The three figures of g in closed form (|eps| <= 1; beyond, the nmos/pmos
# limit a1 = |eps|, b2 = -sgn(eps)/2, a3 = 0):
#   a1 (cos th)   = (2/(3 pi)) [ sqrt(1-eps^2)(2+eps^2) + 3 eps asin eps ]
#   b2 (sin 2th)  = -(1/pi)  [ asin eps + eps sqrt(1-eps^2)(5-2eps^2)/3 ]
#   a3 (cos 3th)  = -(4/(5 pi)) (1-eps^2)^(5/2)
# and, by Parseval (mean g^2 = 1/8 + eps^2/2, g has no DC), the rss of all
# its harmonics above the fundamental: sqrt(1/4 + eps^2 - a1^2).
proc zt::sampling::skew_closed {eps} {
    set pi [pi]
    if {abs($eps) >= 1.0} {
        set a1 [expr {abs($eps)}]
        set b2 [expr {$eps > 0 ? -0.5 : 0.5}]
        set a3 0.0
    } else {
        set c [expr {sqrt(1.0 - $eps * $eps)}]
        set as [expr {asin($eps)}]
        set a1 [expr {2.0 / (3.0 * $pi) * ($c * (2.0 + $eps * $eps) + 3.0 * $eps * $as)}]
        set b2 [expr {-1.0 / $pi * ($as + $eps * $c * (5.0 - 2.0 * $eps * $eps) / 3.0)}]
        set a3 [expr {-4.0 / (5.0 * $pi) * $c ** 5}]
    }
    set d [expr {sqrt(max(0.0, 0.25 + $eps * $eps - $a1 * $a1))}]
    return [dict create a1 $a1 b2 $b2 a3 $a3 dist $d]
}

# Corrected harmonic figures: dict hd2 hd3 (inphase, signed), hd2q hd3q
# (quad), dist (rss of all harmonics over the fundamental), sdr (dB).
# nmos, pmos, nmos_diff: the Kepler series, exact to all orders in x.
# cmos, cmos_skew: first order in x for the total (Parseval, skew_closed);
# the harmonics in the fundamental's frame th' = th + x a1, to second order:
#   HD2  inphase x b2,                    quad x^2 (-eps - 2 a1 b2)
#   HD3  inphase x^2 (3/8 + 3 a1 a3),     quad x a3
# (the x^2 terms come from the implicit equation's second order,
# x^2 [ (3/8) sin 3th - eps cos 2th - (1/8 + eps^2/2) sin th ], and from
# turning the first-order terms into the fundamental's frame). Their share of
# the total is below 0.01 dB up to x = 0.1, so the total stays first order.
proc zt::sampling::corrected {style x {eps 0.0}} {
    switch -- $style {
        nmos - pmos - nmos_diff {
            set h [kepler_harmonics $style $x]
            set s 0.0
            dict for {n v} $h { set s [expr {$s + $v * $v}] }
            set d [expr {sqrt($s)}]
            return [dict create hd2 [dict get $h 2] hd3 [dict get $h 3] hd2q 0.0 hd3q 0.0 \
                dist $d sdr [expr {-20.0 * log10($d)}]]
        }
        cmos - cmos_skew {
            if {$style eq "cmos"} { set eps 0.0 }
            set c [skew_closed $eps]
            set a1 [dict get $c a1]; set b2 [dict get $c b2]; set a3 [dict get $c a3]
            set d [expr {$x * [dict get $c dist]}]
            return [dict create hd2 [expr {$x * $b2}] hd2q [expr {$x * $x * (-$eps - 2.0 * $a1 * $b2)}] \
                hd3 [expr {$x * $x * (0.375 + 3.0 * $a1 * $a3)}] hd3q [expr {$x * $a3}] \
                dist $d sdr [expr {-20.0 * log10($d)}]]
        }
    }
    error "unknown style $style"
}
proc zt::sampling::sdr_corrected {style x {eps 0.0}} {
    return [dict get [corrected $style $x $eps] sdr]
}
# The one-line leading-order forms (what to remember):
#   nmos, pmos  20log(2/x)                   HD2 -x/2 (nmos), +x/2 (pmos)
#   nmos_diff   20log(32/(3 x^2))            HD3 3x^2/32 (seed: x^2/32)
#   cmos        20log(2/x) + 5.54 dB         all odd harmonics, rss 0.2643 x
#   cmos_skew   -20log(x sqrt(1/4 + eps^2 - a1(eps)^2))
proc zt::sampling::sdr_leading {style x {eps 0.0}} {
    switch -- $style {
        nmos - pmos { return [expr {20.0 * log10(2.0 / $x)}] }
        nmos_diff { return [expr {20.0 * log10(32.0 / (3.0 * $x * $x))}] }
        cmos { return [expr {-20.0 * log10($x * [dict get [skew_closed 0.0] dist])}] }
        cmos_skew { return [expr {-20.0 * log10($x * [dict get [skew_closed $eps] dist])}] }
    }
    error "unknown style $style"
}

# -------------------------------------------------------------- exact model
# Opening instant of one switch near tref by Newton on its clock-crossing
# equation (linear ramp, ideal sine): NMOS clk(t) = v(t) + Vth, PMOS
# clkb(t) = v(t) - |Vthp|. side p or m (the m input is vm - ain sin).
proc zt::sampling::instant {p kind side tref} {
    dict with p {}
    set sg [expr {$side eq "p" ? 1.0 : -1.0}]
    set t $tref
    for {set i 0} {$i < 50} {incr i} {
        set v [expr {$vm + $sg * $ain * sin($w * $t)}]
        set dv [expr {$sg * $ain * $w * cos($w * $t)}]
        if {$kind eq "n"} {
            # clk = vm + vth - vdd/ttr (t - tref): falling, at vm + vth at tref
            set F [expr {$vm + $vth - $vdd / $ttr * ($t - $tref) - $v - $vth}]
            set dF [expr {-$vdd / $ttr - $dv}]
        } else {
            # clkb = vm - vthp + vdd/ttr (t - tref): rising
            set F [expr {$v - $vthp - ($vm - $vthp + $vdd / $ttr * ($t - $tref))}]
            set dF [expr {$dv - $vdd / $ttr}]
        }
        set dt [expr {-$F / $dF}]
        set t [expr {$t + $dt}]
        if {abs($dt) < 1e-22 + 1e-16 * abs($t)} { break }
    }
    return $t
}
# Held samples (deviation from mid level, or the difference for nmos_diff) at
# the plan's N nominal instants.
proc zt::sampling::exact_samples {p} {
    set ys {}
    set style [dict get $p style]
    for {set j 0} {$j < [dict get $p n]} {incr j} {
        set dj [expr {$j * [dict get $p tper]}]
        set trn [expr {[dict get $p trefn] + $dj}]
        set trp [expr {[dict get $p trefp] + $dj}]
        switch -- $style {
            nmos { set t [instant $p n p $trn]; lappend ys [expr {[lindex [vin $p $t] 0] - [dict get $p vm]}] }
            pmos { set t [instant $p p p $trp]; lappend ys [expr {[lindex [vin $p $t] 0] - [dict get $p vm]}] }
            nmos_diff {
                set tp [instant $p n p $trn]; set tm [instant $p n m $trn]
                lappend ys [expr {[lindex [vin $p $tp] 0] - [lindex [vin $p $tm] 1]}]
            }
            default {
                set t [expr {max([instant $p n p $trn], [instant $p p p $trp])}]
                lappend ys [expr {[lindex [vin $p $t] 0] - [dict get $p vm]}]
            }
        }
    }
    return $ys
}
proc zt::sampling::exact {p} {
    return [harmonics [thetas $p] [exact_samples $p]]
}

# ----------------------------------------------------- short-window sampling
# The second seed (Kurihara et al.): the short-window mode's ratio of the
# switching window to the RC time constant, r = tau2/tau1, solves 1 + 2r = e^r
# (the non-zero root). Newton from r = 1.5.
proc zt::sampling::short_window_ratio {} {
    set r 1.5
    for {set i 0} {$i < 60} {incr i} {
        set d [expr {(exp($r) - 1.0 - 2.0 * $r) / (exp($r) - 2.0)}]
        set r [expr {$r - $d}]
        if {abs($d) < 1e-15} { break }
    }
    return $r
}

# ------------------------------------------------------------------ report
# The closed forms side by side (no simulator): seed, corrected, and the exact
# model on the bench's default plan, at x = 0.01, 0.05, 0.1.
proc zt::sampling::forms_report {} {
    set t "sampling-time error (hand/sampling.tcl; x = A w tTR/Vdd, SDR over all harmonics)\n"
    append t [format "  %-9s %5s %5s  %8s %9s %8s  %9s %9s\n" style eps x seed corrected exact "HD2" "HD3"]
    append t "  (dB; HD2 on sin 2th', HD3 its larger part: cmos on cos 3th'; th' = the fundamental's phase)\n"
    foreach {s e} {nmos 0.0 pmos 0.0 nmos_diff 0.0 cmos 0.0 cmos_skew 0.25 cmos_skew 0.5 cmos_skew 0.75 cmos_skew 1.5} {
        foreach x {0.01 0.05 0.1} {
            set c [corrected $s $x $e]
            set ex [exact [plan $s $x [list eps $e]]]
            # HD3: its larger part (cmos: on cos 3th', quad; beyond |eps| = 1 inphase)
            set h3 [expr {abs([dict get $c hd3q]) > abs([dict get $c hd3]) ? [dict get $c hd3q] : [dict get $c hd3]}]
            append t [format "  %-9s %5.2f %5.2f  %8.2f %9.2f %8.2f  %+9.2e %+9.2e\n" $s $e $x \
                [sdr_seed $s $x $e] [dict get $c sdr] [dict get $ex sdr] [dict get $c hd2] $h3]
        }
    }
    append t "  seed slips: nmos HD2 sign (it is -x/2 on the falling edge, +x/2 on the rising one); nmos_diff\n"
    append t "  HD3 3x^2/32 not x^2/32 (-9.54 dB); cmos HD3 4x/(5 pi) not 2x/(3 pi) and the other odd\n"
    append t "  harmonics (-1.91 dB); skewed cmos HD2/HD3 (hand/README.md).\n"
    append t [format "  short-window ratio: 1 + 2r = e^r gives r = tau2/tau1 = %.4f\n" [short_window_ratio]]
    return $t
}
