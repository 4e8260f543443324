# benches_read.tcl: the benches of the read itself, deck and figures each:
# bench_read (one dark and one lit read: CDS per ampere), bench_inl (the CDS
# INL over the range, at the held pair and through the column buffer; the
# photocurrent at the range's end) and bench_buffer (the column buffer's
# settling into its load within its window).
namespace eval zt::cds {}
foreach {f p} {read ::zt::cds::timing measure ::zt::cds::meas_reads stats ::zt::cds::fit} {
    if {[info commands $p] eq ""} { source [file join [file dirname [info script]] $f.tcl] }
}

# bench_read deck: dark and probe reads.
proc zt::cds::read_deck {corner view} {
    set tm [timing 1]
    set iprobe [dict get [zt::spec] benches read iprobe]
    set stop [expr {[dict get [instants $tm 0] t_m] + [dict get $tm t_gap]}]
    return [deck bench_read [list @CORNER@ $corner @VIEW@ $view @TSTEP@ [tstep $tm] @TSTOP@ $stop \
        @IPROBE@ $iprobe @MEAS_DARK@ [meas_reads $tm 0 1 dark] @MEAS_PROBE@ [meas_reads $tm 0 1 probe]]]
}

# Figures of bench_read: CDS dark and at the probe, CDS per ampere.
proc zt::cds::read_figures {text} {
    set d [lindex [parse_reads $text dark] 0]
    set p [lindex [parse_reads $text probe] 0]
    if {$d eq "" || $p eq ""} { return {} }
    set iprobe [dict get [zt::spec] benches read iprobe]
    return [dict create dark $d probe $p gain [expr {([dict get $p cds] - [dict get $d cds]) / $iprobe}]]
}

# The photocurrents of the INL points: n points from dark to imax.
proc zt::cds::inl_currents {imax} {
    set n [dict get [zt::spec] benches inl points]
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$imax * $i / ($n - 1.0)}] }
    return $out
}

# The first point sets iph and loads the circuit (reset; a Monte Carlo seed's
# mismatch is drawn there); each later point alters the row-0 photocurrent
# sources of the cols columns in place, so the circuit is not loaded again:
# the same ZT lines to the last digit as a reset a point (measured on a
# nominal and a mismatch deck), in two thirds of the time.
proc zt::cds::inl_deck {corner view currents cols} {
    set tm [timing 1]
    set stop [expr {[dict get [instants $tm 0] t_m] + [dict get $tm t_gap]}]
    set pts ""
    set i 0
    foreach ip $currents {
        if {$i == 0} {
            append pts "alterparam iph = $ip\nreset\n"
        } else {
            for {set c 0} {$c < $cols} {incr c} { append pts "alter iph0_$c dc = $ip\n" }
        }
        append pts "tran [tstep $tm] $stop\n[meas_reads $tm 0 1 pt$i]"
        incr i
    }
    return [deck bench_inl [list @CORNER@ $corner @VIEW@ $view @POINTS@ $pts]]
}

# INL figures from the points: those within the range of the dark point, the
# best-fit line of vr - vs against the photodiode's change, the largest
# deviation in % of the range; the same against the photocurrent (the
# photodiode's own C(V) included; printed, not gated); and the same again
# through the column buffer (its vr read less its vs read, at the same points),
# what leaves the column. The row's figure is the larger of the held pair's
# and the buffer's.
proc zt::cds::inl_figures {text currents} {
    set range [dict get [zt::spec] rows cds_inl cond range_v]
    set pts {}
    for {set i 0} {$i < [llength $currents]} {incr i} {
        set r [lindex [parse_reads $text pt$i] 0]
        if {$r eq "" || ![string is double -strict [dict get $r cds]]} break
        lappend pts [dict merge $r [dict create iph [lindex $currents $i]]]
    }
    if {[llength $pts] < 3} { return [dict create inl failed note "[llength $pts] points" points $pts span 0] }
    set c0 [dict get [lindex $pts 0] cds]
    set xs {}; set ys {}; set is {}; set bs {}
    foreach p $pts {
        # up to 2 % past the range: a Monte Carlo seed whose gain is a little
        # higher puts the sweep's last point just past it (1 of 500 at tt
        # missed by 0.05 mV with a 3 mV allowance, and its range came out short)
        if {[dict get $p cds] - $c0 > 1.02 * $range} break
        lappend xs [dict get $p dpd]; lappend ys [dict get $p cds]; lappend is [dict get $p iph]
        lappend bs [expr {[dict exists $p cdsb] ? [dict get $p cdsb] : ""}]
    }
    set span [expr {[lindex $ys end] - $c0}]
    lassign [fit $xs $ys] g a dev
    lassign [fit $is $ys] gi ai devi
    set inl_caps [expr {100.0 * $dev / $range}]
    set f [dict create inl $inl_caps inl_caps $inl_caps inl_iph [expr {100.0 * $devi / $range}] \
        gain $g used [llength $xs] span $span points $pts]
    if {[lsearch -not -regexp $bs {^[-+0-9.eE]+$}] < 0} {
        lassign [fit $xs $bs] gb ab devb
        dict set f inl_buf [expr {100.0 * $devb / $range}]
        dict set f gain_buf $gb
        dict set f inl [expr {max($inl_caps, 100.0 * $devb / $range)}]
    } else {
        # the buffer was read and gave no figure: the row has none either
        if {[llength [lsearch -all -inline -not $bs ""]]} { dict set f note "the buffer gave no read"; dict set f inl failed; return $f }
    }
    # the row asks the range covered in at least 11 points
    if {[llength $xs] < 11 || $span < 0.99 * $range} {
        dict set f note "[llength $xs] points over [format %.3f $span] V"
        dict set f inl failed
    }
    return $f
}

# The photocurrent at which vr - vs has moved by the range from dark, from
# the INL points (linear between the two that bracket it; beyond the last,
# its last slope).
proc zt::cds::iph_at_range {f} {
    set range [dict get [zt::spec] rows cds_inl cond range_v]
    if {![dict exists $f points] || [llength [dict get $f points]] < 2} { return "" }
    set pts [dict get $f points]
    set c0 [dict get [lindex $pts 0] cds]
    for {set i 1} {$i < [llength $pts]} {incr i} {
        set p [lindex $pts $i]; set q [lindex $pts [expr {$i - 1}]]
        if {[dict get $p cds] - $c0 >= $range || $i == [llength $pts] - 1} {
            set x0 [dict get $q iph]; set y0 [expr {[dict get $q cds] - $c0}]
            set x1 [dict get $p iph]; set y1 [expr {[dict get $p cds] - $c0}]
            return [expr {$x0 + ($range - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
}

# Droop figures: per case each cap's change (mV), the worst single cap, the
# bench_buffer deck: windows nwin t_buf long (spec buffer), at photocurrent iph.
# Per window w (s: vs read, falling; r: vr read, rising): "ZT buf_w err ts
# slew step v0 vend" with err the level at t_buf less the level at the
# window's end (V), ts the last time the output is off its end by the
# settling row's limit (s, from the window's opening), slew (V/s) between
# 20 and 80 % of the step. err is read as a difference from the level at
# t_buf: meas keeps 7 digits of what it reads, so the two levels' difference
# carried their 1e-7 V (1e-6 V over 1 V) steps; the difference keeps 7 digits
# of the error. "ZT buf_hold vr vs": the held levels as the vs read opens
# (the buffer's second opinion starts its hold caps there).
# opts (scripts/settle_resolution.tcl): reltol (default 1e-4), tmax (the
# transient's largest time step, default its step, ngspice's own default).
proc zt::cds::buffer_deck {corner view iph nwin {opts {}}} {
    set tm [timing $nwin]
    set lim [expr {[dict get [zt::row settling] limit] * 1e-3}]
    set save ""; set m ""
    dict with tm {
        set stop [expr {$s0 + $period + $t_gap}]
        foreach {w o} [list s $o_rds r $o_rdr] {
            set t0 [expr {$s0 + $o + $t_edge / 2.0}]
            set t1 [expr {$t0 + $t_buf}]
            set te [expr {$s0 + $o + $w_buf}]
            append m "meas tran b0_$w find v(out_0) at=$t0\nmeas tran bf_$w find v(out_0) at=$te\n"
            append m "meas tran b1_$w find v(out_0) at=$t1\nlet d_$w = v(out_0) - b1_$w\n"
            append m "meas tran d1_$w find d_$w at=$t1\nmeas tran de_$w find d_$w at=$te\nlet err_$w = d1_$w - de_$w\n"
            append m "let e_$w = abs(v(out_0) - bf_$w)\nmeas tran tl_$w when e_$w=$lim fall=LAST from=$t0 to=$te\n"
            append m "let ts_$w = tl_$w - $t0\nlet st_$w = bf_$w - b0_$w\n"
            append m "let v20_$w = b0_$w + 0.2 * st_$w\nlet v80_$w = b0_$w + 0.8 * st_$w\n"
            set dir [expr {$w eq "s" ? "fall" : "rise"}]
            append m "meas tran t20_$w when v(out_0)=\$&v20_$w $dir=1 from=$t0\nmeas tran t80_$w when v(out_0)=\$&v80_$w $dir=1 from=$t0\n"
            append m "let sl_$w = abs(0.6 * st_$w / (t80_$w - t20_$w))\n"
            append m "echo \"ZT buf_$w \$&err_$w \$&ts_$w \$&sl_$w \$&st_$w \$&b0_$w \$&bf_$w\"\n"
        }
        set th [expr {$s0 + $o_rds + $t_edge / 2.0}]
        append m "meas tran hr find v(vr_0) at=$th\nmeas tran hs find v(vs_0) at=$th\necho \"ZT buf_hold \$&hr \$&hs\"\n"
        if {$view eq "schematic"} {
            set ib [zt::leaf::op x1.xbuf_0 [zt::floorplan::shared buffer] source ids]
            set gm [zt::leaf::op x1.xbuf_0 [zt::floorplan::shared buffer] follower gm]
            set save "save v(out_0) v(vr_0) v(vs_0) $ib $gm"
            set tq [expr {$s0 + $o_rdr + $w_buf - $t_gap}]
            append m "meas tran ibuf find $ib at=$tq\nmeas tran gmf find $gm at=$tq\necho \"ZT buf_op \$&ibuf \$&gmf\"\n"
        }
    }
    set reltol [expr {[dict exists $opts reltol] ? [dict get $opts reltol] : 1e-4}]
    set tmax [expr {[dict exists $opts tmax] ? [dict get $opts tmax] : [tstep $tm]}]
    return [deck bench_buffer [list @CORNER@ $corner @VIEW@ $view @NWIN@ $nwin @IPH@ $iph @SAVE@ $save \
        @TSTEP@ [tstep $tm] @TSTOP@ $stop @TMAX@ $tmax @RELTOL@ $reltol @MEAS@ $m]]
}

# The buffer's gate: its settling figure (error in mV, or time in ns) against
# its limit (the settling row's limit, or t_buf); no figure fails.
proc zt::cds::buffer_verdict {fig limit} {
    return [expr {[string is double -strict $fig] && $fig < $limit ? "pass" : "fail"}]
}

# The buffer's figures: per window the error at t_buf (mV), the settling time
# (ns) and its margin against t_buf, the slew (V/us), the step; the worst
# error and the longest settling time; the current (uA) and gm; the held
# levels as the vs read opens (hold: vr, vs in V).
proc zt::cds::buffer_figures {text} {
    set f [dict create]
    set t_buf [dict get [zt::spec] buffer t_buf]
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] ne "ZT"} continue
        switch -glob -- [lindex $w 1] {
            buf_s - buf_r {
                lassign [lrange $w 2 end] err ts sl st v0 vf
                set k [string index [lindex $w 1] end]
                if {![string is double -strict $err] || ![string is double -strict $ts]} { dict set f $k failed; continue }
                dict set f $k [dict create err_mv [expr {1e3 * abs($err)}] ts_ns [expr {1e9 * $ts}] \
                    margin_ns [expr {1e9 * ($t_buf - $ts)}] slew [expr {$sl * 1e-6}] step $st v0 $v0 vend $vf]
            }
            buf_op { dict set f ibuf [expr {1e6 * abs([lindex $w 2])}]; dict set f gm [lindex $w 3] }
            buf_hold { dict set f hold [dict create vr [lindex $w 2] vs [lindex $w 3]] }
        }
    }
    set err ""; set ts ""
    foreach k {s r} {
        if {![dict exists $f $k] || [dict get $f $k] eq "failed"} { return [dict merge $f {err_mv failed ts_ns failed}] }
        set err [expr {$err eq "" ? [dict get $f $k err_mv] : max($err, [dict get $f $k err_mv])}]
        set ts [expr {$ts eq "" ? [dict get $f $k ts_ns] : max($ts, [dict get $f $k ts_ns])}]
    }
    dict set f err_mv $err; dict set f ts_ns $ts
    return $f
}
