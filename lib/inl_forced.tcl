# inl_forced.tcl: the CDS INL's second opinion (benches/bench_inl_forced.sp):
# the INL bench's samples simulated again with the photodiode forced by an
# ideal source instead of lit, its deck, its figures and its run.
#
# What a sample of the read depends on: the photodiode's level at the signal
# sample and how fast it is falling there (the column lags a falling pd by
# its time constant, and the T-switch, barely on near the reset level, lags
# the column), the switch's charge as it opens, the hold and the buffer's
# read. bench_inl makes them with a photocurrent on a floating pd and reads
# the pd's change dpd. Here pd is a source: each level dk is set, not
# measured, and ramps at the slope the light gives at the sample, sk = s0 +
# (dk - d0) / T (the light's charge on the pd's capacitance, taken the same
# at every level, over T, the time from the reset's release to the sample;
# d0 and s0 the photodiode's own change and slope in a dark read of the same
# deck, pd floating: the reset's release, the select's kicks, what pd loses
# in the dark). Levels: the spec's points from d0 to where bench_inl's range
# ends. Everything after pd (column, sink, switches, caps, buffer) is the
# same netlist, run again.
namespace eval zt::cds {}
foreach {f p} {read ::zt::cds::timing measure ::zt::cds::meas_reads stats ::zt::cds::fit} {
    if {[info commands $p] eq ""} { source [file join [file dirname [info script]] $f.tcl] }
}

# The instants the forcing uses (from the read's timing with the buffer's
# phase): ts the signal sample (shs starts to open, where bench_inl reads
# pd), tr the reset sample, tsel the select switched on, trst the reset
# starting to switch on, t_light the light's time from the release to ts,
# dt the span the dark read's slope is taken over (the last half window).
proc zt::cds::forced_instants {tm} {
    dict with tm {
        return [dict create ts [expr {$s0 + $o_shs + $t_win}] tr [expr {$s0 + $o_shr + $t_win}] \
            tsel [expr {$s0 + $o_sel + $t_edge}] trst [expr {$s0 + $o_rst}] \
            t_light [expr {$o_shs + $t_win - $t_edge / 2.0}] dt [expr {$t_win / 2.0}] t_edge $t_edge]
    }
}

# The deck at one corner: the dark read, then n levels from the dark read's
# d0 to dend (V, the photodiode's change where bench_inl's range ends).
proc zt::cds::inl_forced_deck {corner view dend} {
    set tm [timing 1]
    set n [dict get [zt::spec] benches inl points]
    set stop [expr {[dict get [instants $tm 0] t_m] + [dict get $tm t_gap]}]
    set fi [forced_instants $tm]
    dict with fi {}
    # the time step: the edge gap, 4x bench_inl's (a smooth ramp in place of
    # the light; the solver's own error control holds the edges)
    set step [dict get $tm t_gap]
    set pd "v(x1.pd_0_0)"
    set dark "meas tran zd_s find $pd at=$ts\nmeas tran zd_h find $pd at=[expr {$ts - $dt}]\nmeas tran zd_r find $pd at=$tr\n"
    append dark "let zd = zd_r - zd_s\nlet zs = (zd_h - zd_s) / $dt\nset d0 = \"\$&zd\"\nset s0 = \"\$&zs\"\n"
    append dark "echo \"ZT darkpd \$&zd \$&zs\""
    set lv ""
    set t1 [expr {$tsel + $t_edge}]
    for {set k 0} {$k < $n} {incr k} {
        append lv "let zk = (\$d0) + ($dend - (\$d0)) * $k / [expr {$n - 1}]\n"
        append lv "let zs = (\$s0) + (zk - (\$d0)) / $t_light\n"
        append lv "let z1 = -zk + zs * [expr {$ts - $t1}]\nlet z2 = -zk\nlet z3 = -zk - zs * [expr {$trst - $ts}]\n"
        append lv "set p1 = \"\$&z1\"\nset p2 = \"\$&z2\"\nset p3 = \"\$&z3\"\n"
        append lv "echo \"ZT lvl $k \$&zk \$&zs\"\n"
        append lv "alter @vpdf\[pwl\] = \[ 0 0 $tsel 0 $t1 \$p1 $ts \$p2 $trst \$p3 [expr {$trst + $t_edge}] 0 \]\n"
        append lv "tran $step $stop\n[meas_reads $tm 0 1 pt$k]"
    }
    # the dark read at bench_inl's step, ending after the reset sample (it
    # gives d0 and s0 only)
    return [deck bench_inl_forced [list @CORNER@ $corner @VIEW@ $view @TSTEP@ [tstep $tm] @TSTOP@ [expr {$tr + $t_edge}] \
        @MEAS_DARK@ [string trimright $dark \n] @LEVELS@ [string trimright $lv \n]]]
}

# Figures of bench_inl_forced: the levels (dk set, sk, the pd change the
# reads measured, vr - vs and the buffer's vr read less its vs read), the
# best-fit line of vr - vs against dk, its largest deviation in % of the
# range (inl_caps), the same through the buffer (inl_buf), inl the larger
# (as bench_inl's figure); d0 and s0 of the dark read; dpd_err the largest
# difference of a read's measured pd change from its set level (the forcing
# held). No figure (inl failed, with a note) when the dark read or a level's
# read is missing, or the levels' vr - vs does not span the range within 2 %.
proc zt::cds::inl_forced_figures {text} {
    set range [dict get [zt::spec] rows cds_inl cond range_v]
    set f [dict create]
    set lv [dict create]
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] ne "ZT"} continue
        switch -- [lindex $w 1] {
            darkpd { dict set f d0 [lindex $w 2]; dict set f s0 [lindex $w 3] }
            lvl  { dict set lv [lindex $w 2] [dict create dk [lindex $w 3] sk [lindex $w 4]] }
        }
    }
    if {![dict exists $f s0] || ![string is double -strict [dict get $f s0]]} {
        return [dict merge $f [dict create inl failed note "the dark read gave no pd change and slope"]]
    }
    set xs {}; set ys {}; set bs {}; set pts {}; set err 0.0
    set n [dict get [zt::spec] benches inl points]
    for {set k 0} {$k < $n} {incr k} {
        set r [lindex [parse_reads $text pt$k] 0]
        if {![dict exists $lv $k] || $r eq "" || ![string is double -strict [dict get $r cds]] || ![dict exists $r cdsb]} {
            return [dict merge $f [dict create inl failed note "level $k gave no read" points $pts]]
        }
        set p [dict merge $r [dict get $lv $k]]
        lappend pts $p
        lappend xs [dict get $p dk]; lappend ys [dict get $p cds]; lappend bs [dict get $p cdsb]
        set err [expr {max($err, abs([dict get $p dpd] - [dict get $p dk]))}]
    }
    lassign [fit $xs $ys] g a dev
    lassign [fit $xs $bs] gb ab devb
    set span [expr {[lindex $ys end] - [lindex $ys 0]}]
    dict set f inl_caps [expr {100.0 * $dev / $range}]
    dict set f inl_buf [expr {100.0 * $devb / $range}]
    dict set f inl [expr {max([dict get $f inl_caps], [dict get $f inl_buf])}]
    dict set f gain $g; dict set f gain_buf $gb; dict set f span $span; dict set f dpd_err $err; dict set f points $pts
    if {abs($span / $range - 1.0) > 0.02} {
        dict set f note "the levels span [format %.4f $span] V of vr - vs against the range's $range"
        dict set f inl failed
    }
    return $f
}

# The second opinion of bench_inl at each corner of inl (a zt::cds::run_view
# result's inl: corner -> {raw ...}, the bench's figures there) on the
# netlists of pairs ({corner netlist ...}), in parallel: dict corner ->
# figures (inl_forced_figures; inl is the figure held against the bench's).
# The levels end where the bench's range ends (its last point's dpd).
proc zt::cds::inl_forced {pairs top view inl rundir {opts {}}} {
    set tasks {}
    dict for {c d} $inl {
        set raw [dict get $d raw]
        if {![dict exists $raw used] || [dict get $raw used] < 2} { error "bench_inl $c $view has no points to end the levels at" }
        set dend [dict get [lindex [dict get $raw points] [expr {[dict get $raw used] - 1}]] dpd]
        lappend tasks [list $c [file join $rundir inlforced_${view}_$c] [inl_forced_deck $c $view $dend] \
            [run_files $c $view [dict get $pairs $c] $top [dict merge $opts {buf 1}]]]
    }
    set out [dict create]
    dict for {c r} [zt::bench::pool $tasks] {
        set f [inl_forced_figures [zt::read_file [file join [dict get $r rundir] ngspice.out]]]
        dict set f rundir [dict get $r rundir]
        dict set out $c $f
    }
    return $out
}
