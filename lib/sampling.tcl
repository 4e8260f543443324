# sampling.tcl: the ideal-threshold switch bench that referees the
# sampling-time-error closed forms (hand/sampling.tcl).
#   plan       one run's conditions from style, x = A*w*tTR/Vdd and a few knobs
#   deck       benches/bench_sampling_ideal.sp filled for one plan
#   run_plans  the runs in parallel (zt::bench::pool), fresh run folders
#   harmonics  projection of held values onto sin/cos(k*theta_j) at the nominal
#              sample phases: fundamental, signed HD2/HD3, total distortion, SDR
# Coherent sampling: N samples over mcyc input cycles, gcd(mcyc, N) = 1, so the
# nominal phases theta_j = w*t0_j are N equally spaced points of the circle and
# the projection is exactly orthogonal. mcyc may exceed N (undersampling): the
# input then runs fast against the clock period and tTR stays a small part of it.
if {[info commands ::zt::fill] eq ""} { source [file join [file dirname [info script]] fill.tcl] }
namespace eval zt::sampling {
    variable styles {nmos pmos nmos_diff cmos cmos_skew}
    # Defaults of a plan. A is the amplitude the x of the seed paper uses: the
    # single-ended input amplitude, or the differential amplitude for nmos_diff
    # (each side then swings A/2). kgain scales the switch control and ov
    # overdrives the clock ramps (see the bench); options: extra .options text.
    variable defaults {
        vdd 1.2 vm 0.6 vth 0.2 vthp 0.2 a 0.3 n 64 mcyc 97 tper 1e-6 eps 0.0
        kgain 1e6 ron 1e-5 roff 1e15 chold 1e-12 method gear ov 0.6 options {}
    }
}
if {![namespace exists ::zt] || ![info exists ::zt::root]} {
    source [file join [file dirname [info script]] zt.tcl]
}
if {[info commands ::zt::bench::start] eq ""} {
    source [file join $::zt::root lib bench.tcl]
}

proc zt::sampling::pi {} { return [expr {acos(-1.0)}] }
proc zt::sampling::gcd {a b} {
    while {$b} { lassign [list $b [expr {$a % $b}]] a b }
    return $a
}

# One run's conditions. opts override the defaults above. Timing inside each
# clock period tper (all as fractions of tper): nominal sampling instant t0 at
# 0.40, hold read at 0.75, clocks return at 0.85 (edge 0.02). The NMOS clock
# falls Vdd -> 0 in tTR and reaches vm + vth at t_refn = t0 + tskew/2; the PMOS
# clock rises 0 -> Vdd in tTR and reaches vm - vthp at t_refp = t0 - tskew/2,
# tskew = t_refn - t_refp = 2*eps*A*tTR/Vdd (cmos_skew only). tTR is chosen so
# that A*w*tTR/Vdd = x exactly.
proc zt::sampling::plan {style x {opts {}}} {
    variable styles; variable defaults
    if {$style ni $styles} { error "unknown sampling style $style (want one of $styles)" }
    set p [dict merge $defaults $opts]
    dict set p style $style
    dict set p x $x
    dict with p {}
    if {[gcd $mcyc $n] != 1} { error "mcyc $mcyc and n $n are not coprime: sampling is not coherent" }
    set f [expr {double($mcyc) / ($n * $tper)}]
    set w [expr {2.0 * [pi] * $f}]
    set ttr [expr {$x * $vdd / ($a * $w)}]
    if {$style ne "cmos_skew"} { set eps 0.0 }
    set tskew [expr {2.0 * $eps * $a * $ttr / $vdd}]
    # input amplitude on each switch
    set ain [expr {$style eq "nmos_diff" ? $a / 2.0 : $a}]
    set t0 [expr {0.40 * $tper}]
    set trefn [expr {$t0 + ($style eq "cmos_skew" ? $tskew / 2.0 : 0.0)}]
    set trefp [expr {$t0 - ($style eq "cmos_skew" ? $tskew / 2.0 : 0.0)}]
    # ramps run ov past both rails (see the bench): Vdd + ov -> -ov
    set tramp [expr {$ttr * (1.0 + 2.0 * $ov / $vdd)}]
    set tsn [expr {$trefn - $ttr * ($vdd + $ov - $vm - $vth) / $vdd}]
    set tsp [expr {$trefp - $ttr * ($vm - $vthp + $ov) / $vdd}]
    set tread [expr {0.75 * $tper}]
    set tret [expr {0.85 * $tper}]
    set tedge [expr {0.02 * $tper}]
    # the switch's threshold crossing must lie inside each ramp for every input
    if {$vm + $ain + $vth >= $vdd || $vm - $ain + $vth <= 0} {
        error "nmos crossing level leaves the clock swing (vm $vm, A $ain, vth $vth, vdd $vdd)"
    }
    if {$vm + $ain - $vthp >= $vdd || $vm - $ain - $vthp <= 0} {
        error "pmos crossing level leaves the clock swing (vm $vm, A $ain, vthp $vthp, vdd $vdd)"
    }
    foreach {name ts} [list nmos $tsn pmos $tsp] {
        if {$ts < 0.05 * $tper || $ts + $tramp > 0.70 * $tper} {
            error "$name ramp [format %.3g $ts]..[format %.3g [expr {$ts + $tramp}]] s leaves the period window (tTR [format %.3g $ttr] s)"
        }
    }
    dict set p f $f
    dict set p w $w
    dict set p ttr $ttr
    dict set p eps $eps
    dict set p tskew $tskew
    dict set p ain $ain
    dict set p t0 $t0
    dict set p trefn $trefn
    dict set p trefp $trefp
    # the largest time step: half the time from a ramp's first corner to the
    # earliest crossing on it (see the bench: after a corner, ngspice's switch
    # step control still uses the flat-clock rate of change and can step over
    # a crossing that is close)
    set dn [expr {$ttr * ($vdd + $ov - ($vm + $ain + $vth)) / $vdd}]
    set dp [expr {$ttr * ($ov + $vm - $ain - $vthp) / $vdd}]
    dict set p tmax [expr {min($tper / 50.0, 0.5 * min($dn, $dp))}]
    dict set p tramp $tramp
    dict set p tsn $tsn
    dict set p tsp $tsp
    dict set p tread $tread
    dict set p tret $tret
    dict set p tedge $tedge
    return $p
}

# Nominal sample phases theta_j = w*(t0 + j*tper), reduced mod 2 pi.
proc zt::sampling::thetas {p} {
    set th {}
    set tp [expr {2.0 * [pi]}]
    for {set j 0} {$j < [dict get $p n]} {incr j} {
        set t [expr {[dict get $p t0] + $j * [dict get $p tper]}]
        lappend th [expr {fmod([dict get $p w] * $t, $tp)}]
    }
    return $th
}

# Which switches a style has: list of {name side kind} (side p|m, kind n|p).
proc zt::sampling::switches {style} {
    switch -- $style {
        nmos      { return {{sn_p p n}} }
        pmos      { return {{sp_p p p}} }
        nmos_diff { return {{sn_p p n} {sn_m m n}} }
        cmos - cmos_skew { return {{sn_p p n} {sp_p p p}} }
    }
}

# benches/bench_sampling_ideal.sp filled for one plan.
proc zt::sampling::deck {p} {
    dict with p {}
    set sw [switches $style]
    set on {}
    foreach s $sw { lappend on [lindex $s 0] }
    set g {%.15g}
    # a line prefix that keeps (empty) or comments out (*) a style's parts
    set keep [keep_prefix $on]
    set pw_n [expr {$tret - ($tsn + $tramp)}]
    set pw_p [expr {$tret - ($tsp + $tramp)}]
    set map [list \
        @STYLE@ $style @X@ [format $g $x] @EPS@ [format $g $eps] \
        @VDD@ [format $g $vdd] @VM@ [format $g $vm] \
        @AP@ [format $g $ain] @AM@ [format $g [expr {-$ain}]] @FIN@ [format $g $f] \
        @VTHN@ [format $g $vth] @VTHP@ [format $g $vthp] @K@ [format $g $kgain] \
        @RON@ [format $g $ron] @ROFF@ [format $g $roff] @CHOLD@ [format $g $chold] \
        @TSN@ [format $g $tsn] @TSP@ [format $g $tsp] @TTR@ [format $g $ttr] \
        @TRAMP@ [format $g $tramp] @OV@ [format $g $ov] \
        @CLKHI@ [format $g [expr {$vdd + $ov}]] @CLKLO@ [format $g [expr {-$ov}]] \
        @THW@ [format $g [expr {0.02 * $tper}]] \
        @TEDGE@ [format $g $tedge] @PWN@ [format $g $pw_n] @PWP@ [format $g $pw_p] \
        @TPER@ [format $g $tper] @T0@ [format $g $t0] @TREAD@ [format $g $tread] \
        @N@ $n @TSTOP@ [format $g [expr {$n * $tper}]] \
        @TSTEP@ [format $g [expr {$tper / 200.0}]] @TMAX@ [format $g [dict get $p tmax]] \
        @METHOD@ $method @OPTIONS@ $options \
        @SN_P@ [dict get $keep sn_p] @SP_P@ [dict get $keep sp_p] @SN_M@ [dict get $keep sn_m] \
        @DIFF@ [expr {$style eq "nmos_diff" ? "" : "*"}]]
    return [zt::fill bench_sampling_ideal $map]
}
proc zt::sampling::keep_prefix {on} {
    set d [dict create]
    foreach s {sn_p sp_p sn_m} { dict set d $s [expr {$s in $on ? "" : "*"}] }
    return $d
}

# The raw ZT figures of one run as samples: held values (hi/lo split, see the
# bench) and each switch's measured opening instant as an offset from t0_j.
proc zt::sampling::decode {p raw} {
    set n [dict get $p n]
    set out [dict create]
    foreach side {p m} {
        if {$side eq "m" && [dict get $p style] ne "nmos_diff"} { continue }
        set v {}
        for {set j 0} {$j < $n} {incr j} {
            foreach part {hi lo} {
                set k h${side}_${part}_$j
                if {![dict exists $raw $k] || ![string is double -strict [dict get $raw $k]]} {
                    error "bench gave no $k"
                }
            }
            lappend v [expr {([dict get $raw h${side}_hi_$j] + [dict get $raw h${side}_lo_$j]) * 1e-5}]
        }
        dict set out hold_$side $v
    }
    foreach s [switches [dict get $p style]] {
        set name [lindex $s 0]
        set v {}
        for {set j 0} {$j < $n} {incr j} {
            set k t${name}_$j
            if {![dict exists $raw $k] || ![string is double -strict [dict get $raw $k]]} {
                error "bench gave no $k"
            }
            lappend v [dict get $raw $k]
        }
        dict set out t_$name $v
    }
    return $out
}

# Held samples (deviation from the mid level) of one run, from the hold caps.
proc zt::sampling::held {p dec} {
    set ys {}
    if {[dict get $p style] eq "nmos_diff"} {
        foreach a [dict get $dec hold_p] b [dict get $dec hold_m] { lappend ys [expr {$a - $b}] }
    } else {
        foreach a [dict get $dec hold_p] { lappend ys [expr {$a - [dict get $p vm]}] }
    }
    return $ys
}

# The input(s) at time t: {v_p v_m} (v_m only for nmos_diff).
proc zt::sampling::vin {p t} {
    set s [expr {[dict get $p ain] * sin([dict get $p w] * $t)}]
    return [list [expr {[dict get $p vm] + $s}] [expr {[dict get $p vm] - $s}]]
}

# The bench's second number: the ideal input evaluated at the opening instants
# ngspice measured on the switch controls (zero crossings interpolated between
# time points), the later of the two for cmos. Independent of the hold caps.
proc zt::sampling::at_instants {p dec} {
    set style [dict get $p style]
    set ys {}
    for {set j 0} {$j < [dict get $p n]} {incr j} {
        set t0j [expr {[dict get $p t0] + $j * [dict get $p tper]}]
        if {$style ne "pmos"} { set tn [expr {$t0j + [lindex [dict get $dec t_sn_p] $j]}] }
        switch -- $style {
            nmos { lappend ys [expr {[lindex [vin $p $tn] 0] - [dict get $p vm]}] }
            pmos {
                set tp [expr {$t0j + [lindex [dict get $dec t_sp_p] $j]}]
                lappend ys [expr {[lindex [vin $p $tp] 0] - [dict get $p vm]}]
            }
            nmos_diff {
                set tm [expr {$t0j + [lindex [dict get $dec t_sn_m] $j]}]
                lappend ys [expr {[lindex [vin $p $tn] 0] - [lindex [vin $p $tm] 1]}]
            }
            default {
                set tp [expr {$t0j + [lindex [dict get $dec t_sp_p] $j]}]
                lappend ys [expr {[lindex [vin $p [expr {max($tn, $tp)}]] 0] - [dict get $p vm]}]
            }
        }
    }
    return $ys
}

# Harmonic analysis of samples ys at phases thetas (coherent: N distinct equally
# spaced phases). Harmonic k (1..N/2) is a_k cos(k th) + b_k sin(k th). The
# fundamental is F sin(th + phi1); harmonic k is read in the fundamental's frame
# th' = th + phi1: inphase (on sin k th', signed) and quad (on cos k th').
# dist = rss of harmonics 2..N/2 over F (DC excluded); sdr = -20 log10 dist.
proc zt::sampling::harmonics {thetas ys} {
    set n [llength $ys]
    if {$n != [llength $thetas] || $n < 8} { error "harmonics: want N >= 8 samples with phases" }
    set r [dict create]
    set dist2 0.0; set even2 0.0; set odd2 0.0
    for {set k 1} {$k <= $n / 2} {incr k} {
        set a 0.0; set b 0.0
        foreach th $thetas y $ys {
            set a [expr {$a + $y * cos($k * $th)}]
            set b [expr {$b + $y * sin($k * $th)}]
        }
        set sc [expr {$k == $n / 2 ? 1.0 / $n : 2.0 / $n}]
        set a [expr {$a * $sc}]; set b [expr {$b * $sc}]
        if {$k == 1} {
            set F [expr {hypot($a, $b)}]
            set phi [expr {atan2($a, $b)}]
            dict set r fund $F
            dict set r phase $phi
            continue
        }
        set R [expr {hypot($a, $b)}]
        set psi [expr {atan2($a, $b) - $k * $phi}]
        set rel [expr {$R / $F}]
        dict set r h $k [list mag $rel inphase [expr {$rel * cos($psi)}] quad [expr {$rel * sin($psi)}]]
        set dist2 [expr {$dist2 + $rel * $rel}]
        if {$k % 2} { set odd2 [expr {$odd2 + $rel * $rel}] } else { set even2 [expr {$even2 + $rel * $rel}] }
    }
    foreach k {2 3} {
        dict set r hd$k [dict get $r h $k inphase]
        dict set r hd${k}q [dict get $r h $k quad]
        dict set r hd${k}m [dict get $r h $k mag]
    }
    dict set r dist [expr {sqrt($dist2)}]
    dict set r even [expr {sqrt($even2)}]
    dict set r odd [expr {sqrt($odd2)}]
    dict set r sdr [expr {$dist2 > 0 ? -10.0 * log10($dist2) : 999.0}]
    return $r
}

# Analysis of one finished run: the held values and the second number, each
# through the same projection.
proc zt::sampling::analyse_run {p raw} {
    if {![dict exists $raw done] || ![dict exists $raw tend]} { error "bench did not finish" }
    set tstop [expr {[dict get $p n] * [dict get $p tper]}]
    if {[dict get $raw tend] < $tstop * (1 - 1e-5)} {
        error "transient stopped at [dict get $raw tend] s of $tstop s"
    }
    set dec [decode $p $raw]
    set th [thetas $p]
    set ys [held $p $dec]
    set yi [at_instants $p $dec]
    return [dict create held $ys hold [harmonics $th $ys] instant [harmonics $th $yi] instant_held $yi]
}

# Run plans ({name plan ...}) in parallel under rundir/<name>, at most
# zt::bench::jobs at once. progress: a command prefix called with {name result}
# as each ends. Returns dict name -> {plan p result r} (r: analyse_run, or
# {error msg}).
proc zt::sampling::run_plans {plans rundir {progress {}}} {
    variable R
    set tasks {}
    array unset R
    foreach {name p} $plans {
        set R(plan,$name) $p
        lappend tasks [list $name [file join $rundir $name] [deck $p]]
    }
    set R(progress) $progress
    zt::bench::pool $tasks [namespace current]::run_done
    set out [dict create]
    foreach {name p} $plans { dict set out $name [dict create plan $p result $R(result,$name)] }
    return $out
}
proc zt::sampling::run_done {name raw rd} {
    variable R
    if {[catch {analyse_run $R(plan,$name) $raw} r]} {
        set r [dict create error "$r ([file join $rd ngspice.out])"]
    }
    set R(result,$name) $r
    if {[llength $R(progress)]} { {*}$R(progress) $name $r }
}

# ------------------------------------------------------------------ sweeps
# The cases of a sweep as {name plan ...}; each plan carries its label (set:
# which amplitude/frequency/supply set; eps; x).
#   short  what CI runs: x = 0.01, 0.05, 0.1 for nmos, pmos, nmos_diff, cmos
#          and cmos_skew at eps 0.5, plus nmos at x = 0.05 in two more sets
#   full   x = 0.01 .. 0.1 (six values) for every style, cmos_skew at eps 0.25,
#          0.5, 0.75, 1.5 and -0.5, nmos in four sets at every x, and the
#          switch-resolution study (nmos_diff x = 0.01 and nmos x = 0.05 at
#          control gains K = 1, 1e2, 1e4, 1e6)
# Sets (same x, different A, f, tTR, supply): s0 A 0.3 V, 97 cycles in 64 us
# (the base); s1 A 0.15 V (tTR x2); s2 45 cycles (f /2.16, tTR x2.16);
# s3 Vdd 1.32 V, mid 0.66 V, A 0.25 V, 71 cycles.
namespace eval zt::sampling {
    variable sets {
        s0 {}
        s1 {a 0.15}
        s2 {mcyc 45}
        s3 {vdd 1.32 vm 0.66 a 0.25 mcyc 71}
    }
    variable x_short {0.01 0.05 0.1}
    variable x_full {0.01 0.02 0.03 0.05 0.07 0.1}
}
proc zt::sampling::case {style x eps set {extra {}}} {
    variable sets
    set opts [dict merge [dict get $sets $set] [list eps $eps] $extra]
    set p [plan $style $x $opts]
    dict set p set $set
    set k [expr {[dict exists $extra kgain] ? "_k[dict get $extra kgain]" : ""}]
    set name ${style}_e${eps}_x${x}_$set$k
    return [list $name $p]
}
proc zt::sampling::cases {which} {
    variable x_short; variable x_full
    set c {}
    switch -- $which {
        short {
            foreach x $x_short {
                foreach {s e} {nmos 0.0 pmos 0.0 nmos_diff 0.0 cmos 0.0 cmos_skew 0.5} {
                    lappend c {*}[case $s $x $e s0]
                }
            }
            foreach set {s1 s2} { lappend c {*}[case nmos 0.05 0.0 $set] }
        }
        full {
            foreach x $x_full {
                foreach {s e} {nmos 0.0 pmos 0.0 nmos_diff 0.0 cmos 0.0 cmos_skew 0.25
                               cmos_skew 0.5 cmos_skew 0.75 cmos_skew 1.5 cmos_skew -0.5} {
                    lappend c {*}[case $s $x $e s0]
                }
                foreach set {s1 s2 s3} { lappend c {*}[case nmos $x 0.0 $set] }
            }
            foreach k {1 1e2 1e4} {
                lappend c {*}[case nmos_diff 0.01 0.0 s0 [list kgain $k]]
                lappend c {*}[case nmos 0.05 0.0 s0 [list kgain $k]]
            }
        }
        default { error "cases: short or full, not $which" }
    }
    return $c
}

# Run cases and hold each against the hand numbers (needs hand/sampling.tcl,
# which sources this file). One row per case: style eps x set kgain (and the
# set's a f ttr vdd mcyc), seed
# corrected leading exact (SDR, dB), bench (held values), instant (the bench's
# second number), diff = bench - corrected, hd2 hd3 (bench, inphase, signed),
# hd2m hd3m (magnitudes), even odd (rss of even / odd>=3 harmonics), hd2_exact,
# err (max |held - exact held| over A), error (if the run failed).
proc zt::sampling::sweep {cases rundir {progress {}}} {
    set res [run_plans $cases $rundir $progress]
    set rows {}
    foreach {name p} $cases {
        set r [dict get $res $name result]
        dict with p {}
        set row [dict create name $name style $style eps $eps x $x set [dict get $p set] kgain $kgain \
            a $a f $f ttr $ttr vdd $vdd mcyc $mcyc \
            seed [sdr_seed $style $x $eps] corrected [sdr_corrected $style $x $eps] \
            leading [sdr_leading $style $x $eps]]
        set ex [exact_samples $p]
        set e [harmonics [thetas $p] $ex]
        dict set row exact [dict get $e sdr]
        dict set row hd2_exact [dict get $e hd2]
        dict set row hd3_exact [dict get $e hd3]
        if {[dict exists $r error]} {
            dict set row error [dict get $r error]
            lappend rows $row
            continue
        }
        set h [dict get $r hold]
        dict set row bench [dict get $h sdr]
        dict set row instant [dict get $r instant sdr]
        dict set row diff [expr {[dict get $h sdr] - [dict get $row corrected]}]
        foreach k {hd2 hd3 hd2m hd3m hd2q hd3q even odd dist} { dict set row $k [dict get $h $k] }
        set err 0.0
        foreach a [dict get $r held] b $ex { set err [expr {max($err, abs($a - $b))}] }
        dict set row err [expr {$err / $a}]
        lappend rows $row
    }
    return $rows
}
# The row of a sweep with the given fields (style x ?eps? ?set? ?kgain?).
proc zt::sampling::find_row {rows args} {
    set want [dict merge {eps 0.0 set s0 kgain 1e6} $args]
    foreach r $rows {
        set ok 1
        dict for {k v} $want {
            set rv [dict get $r $k]
            if {[string is double -strict $v] && [string is double -strict $rv]} {
                if {abs($rv - $v) > 1e-12 * max(1.0, abs($v))} { set ok 0; break }
            } elseif {$rv ne $v} { set ok 0; break }
        }
        if {$ok} { return $r }
    }
    error "no sweep row with $args"
}
