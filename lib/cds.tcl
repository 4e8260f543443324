# cds.tcl: the CDS read of the compiled array and the benches built on it:
# bench_read (one read, its waveform), bench_inl (CDS INL), bench_droop (hold
# droop) and bench_noise (CDS noise, transient with seeded sources sized from
# .noise). Every timing, level and count comes from spec/spec.tcl: the read
# dict, the rows' conds, the benches dict.
namespace eval zt::cds {
    variable k 1.380649e-23
}
if {[info commands ::zt::bench::start] eq ""} { source [file join [file dirname [info script]] bench.tcl] }

# ------------------------------------------------------------------ timing

# The read's timing, from the spec. One read k (s_k its start, when the pixel
# leaves reset): integrate t_int; select; shs open t_win; reset on; after t_rst
# shr open t_win (reset still on); s_(k+1) = release. Edges take t_edge; every
# window is t_win between the 50 % points of its edges. Returns a dict of the
# spec values and the derived offsets (from s_k) and the period.
# The reset sample is taken with the reset on. Tried: reset released before
# shr, so pd floats in both samples. The floating pd keeps the column's noise
# of the instant it was released (its charge is fixed then, and the follower's
# Cgs ties it to the column), so each sample carries the noise of a different
# release (482 uV at SS, measured), and
# the photocurrent moves the reset level too.
# buf: 0, the read alone (the noise and droop benches); n > 0, the column
# buffer's read follows the hold (rds: vs, then rdr: vr), each window n t_buf
# long (1 in the read and INL benches, longer in the buffer's settling bench,
# which reads the level at t_buf against the level at the window's end); the
# period grows by the buffer's phase.
proc zt::cds::timing {{buf 0}} {
    set s [zt::spec]
    set r [dict get $s read]
    dict set r t_win [dict get $s rows settling cond t_settle]
    dict set r t_buf [dict get $s buffer t_buf]
    dict set r buf $buf
    dict with r {
        # offsets from s_k (start of each edge)
        set o_desel   $t_gap
        set o_sel     [expr {$t_int - $t_edge}]
        set o_shs     [expr {$t_int + $t_gap}]
        set o_shs_end [expr {$o_shs + $t_win + $t_edge}]
        set o_rst     [expr {$o_shs_end + $t_gap}]
        set o_shr     [expr {$o_rst + $t_rst}]
        set o_shr_end [expr {$o_shr + $t_win + $t_edge}]
        set period    [expr {$o_shr_end + $t_gap}]
        set o_rds ""; set o_rdr ""; set w_buf 0
        if {$buf > 0} {
            set w_buf     [expr {$buf * $t_buf}]
            set o_rds     $period
            set o_rdr     [expr {$o_rds + $w_buf + $t_edge + $t_gap}]
            set period    [expr {$o_rdr + $w_buf + $t_edge + $t_gap}]
        }
        # the first read starts after a reset of t_rst (the deck starts in reset);
        # until t_init the bench holds every held node on its column
        set s0 $t_rst
        set t_init [expr {$s0 / 2.0}]
    }
    foreach v {o_desel o_sel o_shs o_shs_end o_rst o_shr o_shr_end period s0 o_rds o_rdr w_buf t_init} { dict set r $v [set $v] }
    return $r
}

# The buffer's read controls for a timing with a buffer phase ("" without:
# zt::bench::buffer_parts then holds them off): each transmission gate's two
# gates, complementary, open for the window between 50 % points.
# Over nreads reads (a PWL each: rdr is also on until t_init, so the
# follower's gate starts at vr, as after a read).
proc zt::cds::buffer_controls {tm {nreads 1}} {
    if {[dict get $tm buf] <= 0} { return "" }
    set t ""
    dict with tm {
        foreach {n o} [list rds $o_rds rdr $o_rdr] {
            set pts [expr {$n eq "rdr" ? [list 0 1 $t_init 1 [expr {$t_init + $t_edge}] 0] : {0 0}}]
            for {set k 0} {$k < $nreads} {incr k} {
                set d [expr {$s0 + $k * $period + $o}]
                lappend pts $d 0 [expr {$d + $t_edge}] 1 [expr {$d + $w_buf}] 1 [expr {$d + $w_buf + $t_edge}] 0
            }
            set hi {}; set lo {}
            foreach {x y} $pts { lappend hi $x [expr {$y ? "{vdd}" : 0}]; lappend lo $x [expr {$y ? 0 : "{vdd}"}] }
            append t "V$n $n 0 pwl([join $hi { }])\nV${n}n ${n}_n 0 pwl([join $lo { }])\n"
        }
    }
    return $t
}

# The corners the CDS rows name (INL, droop, noise), each once: where the
# read benches run.
proc zt::cds::corners {} {
    set s [zt::spec]
    set cs {}
    foreach r {cds_inl droop cds_noise} { foreach c [dict get $s rows $r cond corners] { if {$c ni $cs} { lappend cs $c } } }
    return $cs
}

# The instants of read k: signal sample (shs 50 % fall), reset sample (shr
# 50 % fall), and the hold instant the CDS value is read at (next release).
proc zt::cds::instants {tm k} {
    dict with tm {
        set sk [expr {$s0 + $k * $period}]
        return [dict create sk $sk \
            t_s [expr {$sk + $o_shs + $t_win + $t_edge / 2.0}] \
            t_r [expr {$sk + $o_shr + $t_win + $t_edge / 2.0}] \
            t_m [expr {$sk + $period}]]
    }
}

# The control sources of the read (row 0 reads, row 1 does what the droop
# bench asks from th on, other rows stay in reset and deselected).
proc zt::cds::controls {rows tm {hold_reset 0}} {
    dict with tm {
        set te $t_edge
        set pw_win [expr {$t_win - $te}]
        set t "Vshs shs 0 pulse(0 {vdd} [expr {$s0 + $o_shs}] $te $te $pw_win {per})\n"
        append t "Vshr shr 0 pulse(0 {vdd} [expr {$s0 + $o_shr}] $te $te $pw_win {per})\n"
        # reset (active low): on from 0, off from s_k to the edge before shr's window
        if {$hold_reset} {
            # the offset bench: row 0 kept in reset, so both samples take one input
            append t "Vrstn0 rst_n_0 0 0\n"
        } else {
            append t "Vrstn0 rst_n_0 0 pulse(0 {vdd} $s0 $te $te [expr {$o_rst - $te}] {per})\n"
        }
        # select (active low): on from 0, off while the pixel integrates
        append t "Vseln0 seln0p 0 pulse(0 {vdd} [expr {$s0 + $o_desel}] $te $te [expr {$o_sel - $o_desel - $te}] {per})\n"
        append t "Vdesel0 sel_n_0 seln0p pwl(0 0 {th} 0 {th+$te} {desel0_h})\n"
    }
    for {set r 1} {$r < $rows} {incr r} {
        if {$r == 1} {
            append t "Vrstn1 rst_n_1 0 pwl(0 {rst1_0} {th} {rst1_0} {th+$te} {rst1_h})\n"
            append t "Vseln1 sel_n_1 0 pwl(0 {vdd} {th} {vdd} {th+$te} {seln1_h})\n"
        } else {
            append t "Vrstn$r rst_n_$r 0 0\nVseln$r sel_n_$r 0 {vdd}\n"
        }
    }
    return $t
}

# Photocurrent sources on rows 0 and 1 of every column (hierarchical net
# names: the schematic's pd_<r>_<c>, the layout's labels of the same name).
proc zt::cds::light {rows cols} {
    set t ""
    for {set c 0} {$c < $cols} {incr c} {
        append t "Iph0_$c x1.pd_0_$c 0 {iph}\n"
        if {$rows > 1} { append t "Iph1_$c x1.pd_1_$c 0 {iph1}\n" }
    }
    return $t
}

# The array include (benches/cds_array.sp) for a corner and view.
proc zt::cds::array_text {corner view netlist top {opts {}}} {
    set kit [zt::kit]
    set c [zt::corner $corner]
    set s [zt::spec]
    set tm [timing [expr {[dict exists $opts buf] ? [dict get $opts buf] : 0}]]
    set ports [zt::bench::top_ports $netlist $top]
    set rows [zt::bench::rows_of $ports]
    set cols [zt::bench::cols_of $ports]
    set holdr ""
    foreach n {vr vs} {
        for {set k 0} {$k < $cols} {incr k} { append holdr "R${n}_$k ${n}_$k vss 1e12\n" }
    }
    if {![dict exists $opts static] && [dict get $tm buf] > 0} {
        # the start of a read, in the single-read benches (read, INL, buffer,
        # the offset's Monte Carlo; the noise bench leaves its first read out
        # and the droop bench reads the change over its hold, as before):
        # every held node on its column until t_init (a bench conductance of
        # 1 mS, ramped off over an edge), as after the reads before it. Left
        # to its own operating point a held node sits where its off devices'
        # leaks and the 1 TOhm path put it (vr at 0.91 V at SS, where the T,
        # barely on, brings it down to the reset level too slowly: an INL
        # point 6 % off), which no repeated read sees. (In the extracted SS
        # noise transient, with its random sources, an ideal switch here or
        # this conductance stopped it at the ramp: "timestep too small".)
        append holdr "Vinit zt_init 0 pwl(0 1 [dict get $tm t_init] 1 [expr {[dict get $tm t_init] + [dict get $tm t_edge]}] 0)\n"
        foreach n {vr vs} {
            for {set k 0} {$k < $cols} {incr k} {
                append holdr "Binit_${n}_$k ${n}_$k col_$k I = 1e-3 * v(zt_init) * (v(${n}_$k) - v(col_$k))\n"
            }
        }
    }
    set vdd [dict get $c vdd]
    set iref [dict get $s column iref]
    if {[dict exists $opts iref]} { set iref [dict get $opts iref] }
    set map [list @CORNER@ $corner @VIEW@ $view \
        @MODELS@ [file join $kit libs.tech ngspice models] \
        @MOS@ [dict get $c mos] @CAP@ [dict get $c cap] @DIO@ [dict get $c dio] \
        @NETLIST@ [file normalize $netlist] @TEMP@ [dict get $c temp] \
        @VDD@ $vdd @VRST@ [format %.4f [expr {$vdd - [dict get $tm vrst_below]}]] \
        @PERIOD@ [dict get $tm period] @IREF@ $iref \
        @CONTROLS@ [expr {[dict exists $opts static] ? [controls_static $rows] : [controls $rows $tm [dict exists $opts hold_reset]]}] \
        @VRSTSRC@ [expr {[dict exists $opts vrst_src] ? [dict get $opts vrst_src] : "Vrst vrst 0 {vrst}"}] \
        @BUFFER@ [zt::bench::buffer_parts $ports [buffer_controls $tm [expr {[dict exists $opts nreads] ? [dict get $opts nreads] : 1}]]] \
        @LIGHT@ [light $rows $cols] @HOLDR@ $holdr \
        @PORTCONN@ [join $ports { }] @TOP@ $top]
    return [string map $map [zt::read_file [file join $::zt::root benches cds_array.sp]]]
}

# Files every read bench's run folder gets: array.sp and the bench reference.
proc zt::cds::run_files {corner view netlist top {opts {}}} {
    return [dict create array.sp [array_text $corner $view $netlist $top $opts] bench_refs.spice [zt::bench::refs_text]]
}

# .control lines that measure reads k0..k1-1 of the last transient and echo
# one line each: ZT rd k cds dpd vr vs pd_r pd_s col_r col_s (the held values
# at the next release, pd and the column where each sample is taken)
proc zt::cds::meas_reads {tm k0 k1 {tag rd}} {
    dict with tm {
        # pd and the column as each sample switch starts to open (the start
        # of its falling edge: later the switch's own charge kicks both)
        set a [expr {$s0 + $o_shs + $t_win}]
        set b [expr {$s0 + $o_shr + $t_win}]
        set m [expr {$s0 + $period}]
        set ca $a; set cb $b
        # the buffer's output as each of its windows starts to close
        set bs [expr {$buf > 0 ? $s0 + $o_rds + $t_buf : ""}]
        set br [expr {$buf > 0 ? $s0 + $o_rdr + $t_buf : ""}]
    }
    set t "let kk = $k0\nwhile kk < $k1\n"
    foreach {v e} [list ta $a tb $b tm $m tca $ca tcb $cb tbs $bs tbr $br] {
        if {$e ne ""} { append t "  let $v = $e + kk * $period\n" }
    }
    append t "  meas tran m_vr find v(vr_0) at=\$&tm\n"
    append t "  meas tran m_vs find v(vs_0) at=\$&tm\n"
    append t "  meas tran m_pdr find v(x1.pd_0_0) at=\$&tb\n"
    append t "  meas tran m_pds find v(x1.pd_0_0) at=\$&ta\n"
    append t "  meas tran m_colr find v(col_0) at=\$&tcb\n"
    append t "  meas tran m_cols find v(col_0) at=\$&tca\n"
    append t "  let m_cds = m_vr - m_vs\n  let m_dpd = m_pdr - m_pds\n"
    set more ""
    if {$bs ne ""} {
        append t "  meas tran m_bs find v(out_0) at=\$&tbs\n  meas tran m_br find v(out_0) at=\$&tbr\n"
        set more " \$&m_bs \$&m_br"
    }
    append t "  echo \"ZT $tag \$&kk \$&m_cds \$&m_dpd \$&m_vr \$&m_vs \$&m_pdr \$&m_pds \$&m_colr \$&m_cols$more\"\n"
    append t "  let kk = kk + 1\nend\n"
    return $t
}

# The "ZT <tag> ..." lines of an ngspice output: list of dicts.
proc zt::cds::parse_reads {text {tag rd} {prefix ""}} {
    set out {}
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] ne "ZT" || [lindex $w 1] ne $tag} continue
        if {$prefix ne "" && [lindex $w 2] ne $prefix} continue
        set v [lrange $w [expr {$prefix eq "" ? 2 : 3}] end]
        set d [dict create]
        foreach n {k cds dpd vr vs pdr pds colr cols bs br} x $v { if {$x ne ""} { dict set d $n $x } }
        # through the column buffer: its vr read less its vs read
        if {[dict exists $d br] && [string is double -strict [dict get $d br]] && [string is double -strict [dict get $d bs]]} {
            dict set d cdsb [expr {[dict get $d br] - [dict get $d bs]}]
        }
        lappend out $d
    }
    return $out
}

# Fill an analysis template (benches/<name>.sp) with a map.
proc zt::cds::deck {name map} {
    return [string map $map [zt::read_file [file join $::zt::root benches $name.sp]]]
}

# ------------------------------------------------------------------ fits

# Least-squares line through {x y} pairs: {slope intercept max|dev|}.
proc zt::cds::fit {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set b [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set a [expr {($sy - $b * $sx) / $n}]
    set m 0.0
    foreach x $xs y $ys { set m [expr {max($m, abs($y - $a - $b * $x))}] }
    return [list $b $a $m]
}

proc zt::cds::rms {xs} {
    set n [llength $xs]
    set m 0.0; foreach x $xs { set m [expr {$m + $x}] }; set m [expr {$m / $n}]
    set v 0.0; foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
    return [expr {sqrt($v / ($n - 1))}]
}

# Static control sources (the droop bench's second opinion: an operating
# point in each column condition, set by alter); every switch off.
proc zt::cds::controls_static {rows} {
    set t "Vshs shs 0 0\nVshr shr 0 0\nVrstn0 rst_n_0 0 dc 0\nVseln0 sel_n_0 0 dc 0\n"
    for {set r 1} {$r < $rows} {incr r} {
        if {$r == 1} { append t "Vrstn1 rst_n_1 0 dc 0\nVseln1 sel_n_1 0 dc {vdd}\n" } \
        else { append t "Vrstn$r rst_n_$r 0 0\nVseln$r sel_n_$r 0 {vdd}\n" }
    }
    return $t
}

# ------------------------------------------------------------------ benches

# One ngspice step size for every read transient: a tenth of an edge gap.
proc zt::cds::tstep {tm} { return [expr {[dict get $tm t_gap] / 4.0}] }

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

proc zt::cds::inl_deck {corner view currents} {
    set tm [timing 1]
    set stop [expr {[dict get [instants $tm 0] t_m] + [dict get $tm t_gap]}]
    set pts ""
    set i 0
    foreach ip $currents {
        append pts "alterparam iph = $ip\nreset\ntran [tstep $tm] $stop\n[meas_reads $tm 0 1 pt$i]"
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

# The droop bench's column conditions during the hold: row 0 deselected, and
#   none: no row selected (the sink takes the column to 0 V)
#   sat:  row 1 selected with a saturated pixel (pd at 0 V: the column at 0 V)
#   hi:   row 1 selected in reset (the column at its highest)
# values: desel0_h rst1_h seln1_h sat_h (transient), r0 s0 r1 s1 pd1 (operating point).
proc zt::cds::droop_columns {vdd vrst} {
    return [list \
        none [list tran [list desel0_h $vdd rst1_0 0 rst1_h 0 seln1_h $vdd sat_h 0] op [list r0 0 s0 $vdd r1 $vdd s1 $vdd pd1 $vrst]] \
        sat  [list tran [list desel0_h $vdd rst1_0 0 rst1_h 0 seln1_h 0 sat_h 1] op [list r0 0 s0 $vdd r1 $vdd s1 0 pd1 0]] \
        hi   [list tran [list desel0_h $vdd rst1_0 0 rst1_h 0 seln1_h 0 sat_h 0] op [list r0 0 s0 $vdd r1 $vdd s1 0 pd1 $vrst]]]
}

# The hold window: from the end of the reset sample's window, t_hold long;
# the column condition starts at the release that follows.
proc zt::cds::droop_window {tm} {
    set i [instants $tm 0]
    set th [dict get $i t_m]
    set t0 [expr {$th - [dict get $tm t_gap] + [dict get $tm t_edge]}]
    return [list $th $t0 [expr {$t0 + [dict get [zt::row droop] cond t_hold]}]]
}

# Cases: held level (top: a dark read, bot: a read lit by iph_b) x column;
# only: one case (the Monte Carlo's), else all six.
proc zt::cds::droop_deck {corner view vdd vrst iph_b cols {only ""}} {
    set sat ""
    set sat "Ssat0 x1.pd_1_0 satlv satc 0 swsat\n"
    set tm [timing]
    lassign [droop_window $tm] th t0 t1
    set cases ""
    foreach {held iph} [list top 0 bot $iph_b] {
        foreach {col v} [droop_columns $vdd $vrst] {
            set name ${held}_$col
            if {$only ne "" && $name ne $only} continue
            append cases "* $name\nalterparam iph = $iph\n"
            foreach {p x} [dict get $v tran] { append cases "alterparam $p = $x\n" }
            append cases "reset\ntran [tstep $tm] [expr {$t1 + [dict get $tm t_gap]}]\n"
            # also the change after the first 0.5 us (the column's own step
            # couples a kick through the switch at the start; what follows is leak)
            set tq [expr {$t0 + 0.5e-6}]
            foreach n {vr vs} {
                append cases "meas tran ${n}0 find v(${n}_0) at=$t0\nmeas tran ${n}1 find v(${n}_0) at=$t1\n"
                append cases "meas tran ${n}q find v(${n}_0) at=$tq\n"
                append cases "let d$n = ${n}1 - ${n}0\nlet l$n = ${n}1 - ${n}q\n"
            }
            append cases "meas tran colh find v(col_0) at=[expr {($t0 + $t1) / 2}]\n"
            append cases "echo \"ZT dr $name \$&vr0 \$&vs0 \$&dvr \$&dvs \$&colh \$&lvr \$&lvs\"\n"
        }
    }
    return [deck bench_droop [list @CORNER@ $corner @VIEW@ $view @TH@ $th @CASES@ $cases @SATSW@ $sat]]
}

proc zt::cds::parse_droop {text {tag dr}} {
    set out [dict create]
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] ne "ZT" || [lindex $w 1] ne $tag} continue
        set d [dict create]
        foreach n [expr {$tag eq "dr" ? {vr0 vs0 dvr dvs col lvr lvs} : {ir is col}}] x [lrange $w 3 end] { dict set d $n $x }
        dict set out [lindex $w 2] $d
    }
    return $out
}

# The operating-point deck: each case's column condition and held levels.
proc zt::cds::droop_op_deck {corner view vdd vrst held} {
    set cases ""
    dict for {name h} $held {
        set col [lindex [split $name _] 1]
        set v [dict get [droop_columns $vdd $vrst] $col op]
        foreach {p src} {r0 vrstn0 s0 vseln0 r1 vrstn1 s1 vseln1 pd1 vpd1} {
            append cases "alter $src dc = [dict get $v $p]\n"
        }
        append cases "alter vfr dc = [dict get $h vr0]\nalter vfs dc = [dict get $h vs0]\nop\n"
        append cases "let ir = -i(vfr)\nlet is = -i(vfs)\necho \"ZT do $name \$&ir \$&is \$&v(col_0)\"\n"
    }
    return [deck bench_droop_op [list @CORNER@ $corner @VIEW@ $view @CASES@ $cases \
        @PDSRC@ "Vpd1 x1.pd_1_0 0 dc $vrst\n"]]
}

# ------------------------------------------------------------------ buffer

# bench_buffer deck: windows nwin t_buf long (spec buffer), at photocurrent iph.
# Per window w (s: vs read, falling; r: vr read, rising): "ZT buf_w err ts
# slew step v0 vend" with err the level at t_buf less the level at the
# window's end (V), ts the last time the output is off its end by the
# settling row's limit (s, from the window's opening), slew (V/s) between
# 20 and 80 % of the step.
proc zt::cds::buffer_deck {corner view iph nwin} {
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
            append m "meas tran b1_$w find v(out_0) at=$t1\nlet err_$w = b1_$w - bf_$w\n"
            append m "let e_$w = abs(v(out_0) - bf_$w)\nmeas tran tl_$w when e_$w=$lim fall=LAST from=$t0 to=$te\n"
            append m "let ts_$w = tl_$w - $t0\nlet st_$w = bf_$w - b0_$w\n"
            append m "let v20_$w = b0_$w + 0.2 * st_$w\nlet v80_$w = b0_$w + 0.8 * st_$w\n"
            set dir [expr {$w eq "s" ? "fall" : "rise"}]
            append m "meas tran t20_$w when v(out_0)=\$&v20_$w $dir=1 from=$t0\nmeas tran t80_$w when v(out_0)=\$&v80_$w $dir=1 from=$t0\n"
            append m "let sl_$w = abs(0.6 * st_$w / (t80_$w - t20_$w))\n"
            append m "echo \"ZT buf_$w \$&err_$w \$&ts_$w \$&sl_$w \$&st_$w \$&b0_$w \$&bf_$w\"\n"
        }
        if {$view eq "schematic"} {
            set ib [zt::leaf::op x1.xbuf_0 [zt::floorplan::shared buffer] source ids]
            set gm [zt::leaf::op x1.xbuf_0 [zt::floorplan::shared buffer] follower gm]
            set save "save v(out_0) v(vr_0) v(vs_0) $ib $gm"
            set tq [expr {$s0 + $o_rdr + $w_buf - $t_gap}]
            append m "meas tran ibuf find $ib at=$tq\nmeas tran gmf find $gm at=$tq\necho \"ZT buf_op \$&ibuf \$&gmf\"\n"
        }
    }
    return [deck bench_buffer [list @CORNER@ $corner @VIEW@ $view @NWIN@ $nwin @IPH@ $iph @SAVE@ $save \
        @TSTEP@ [tstep $tm] @TSTOP@ $stop @MEAS@ $m]]
}

# The buffer's gate: its settling figure (error in mV, or time in ns) against
# its limit (the settling row's limit, or t_buf); no figure fails.
proc zt::cds::buffer_verdict {fig limit} {
    return [expr {[string is double -strict $fig] && $fig < $limit ? "pass" : "fail"}]
}

# The buffer's figures: per window the error at t_buf (mV), the settling time
# (ns) and its margin against t_buf, the slew (V/us), the step; the worst
# error and the longest settling time; the current (uA) and gm.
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

# ------------------------------------------------------------------ runners

# Progress lines for runs longer than a minute.
proc zt::cds::progress {what key raw rd} {
    puts stderr "  [clock format [clock seconds] -format %H:%M:%S] $what $key done"
}

# Run the read-based benches of one view. pairs: {corner netlist ...} (the
# extracted view has one netlist per corner); which: benches among read inl
# buffer droop noise, each at its row's corners that are in pairs. Stages,
# each a pool of parallel runs: 1 bench_read (CDS per ampere); 2 bench_inl
# (also at the droop corners: the current that puts vs at the bottom of the
# range) and the noise static decks; 3 INL re-scaled once if short of the
# range, the noise transients; 4a the buffer's settling at the INL corners;
# 4 droop; 5 droop's operating points. Read, INL and buffer run with the
# column buffer's read after the hold (timing 1); noise and droop without. Writes
# results/<bench>_<corner>_<view>.tcl; returns dict bench -> corner ->
# {figures raw rundir}. opts: iref (bias), schematic (the netlist whose leaf
# subckts the noise static deck uses; default the first netlist), noise_reads
# (the noise transient's reads, when not the spec's: a fault's short run), only
# ({bench corners ...}: a bench at some of its corners), at ({bench corners
# ...}: other corners than the rows name, e.g. grid points), no_droop_op (the
# grid: no operating-point second opinion for the droop).
proc zt::cds::run_view {pairs top view which rundir resultdir {opts {}}} {
    set rows [zt::spec]
    set at [dict create inl [dict get $rows rows cds_inl cond corners] \
        droop [dict get $rows rows droop cond corners] noise [dict get $rows rows cds_noise cond corners]]
    # opts at: {bench corners ...} in place of the rows' own (the grid)
    if {[dict exists $opts at]} { set at [dict merge $at [dict get $opts at]] }
    foreach b {inl droop noise} {
        set l {}
        if {$b in $which} { foreach c [dict get $at $b] { if {[dict exists $pairs $c]} { lappend l $c } } }
        # opts only: {bench corners} limits a bench to some of its corners
        if {[dict exists $opts only $b]} {
            set l2 {}; foreach c $l { if {$c in [dict get $opts only $b]} { lappend l2 $c } }; set l $l2
        }
        dict set at $b $l
    }
    set need [lsort -unique [concat [dict get $at inl] [dict get $at droop] [dict get $at noise]]]
    if {"read" in $which} { set need [lsort -unique [concat $need [dict keys $pairs]]] }
    set sch [expr {[dict exists $opts schematic] ? [dict get $opts schematic] : [lindex $pairs 1]}]
    set files [dict create]
    # array.sp without the buffer's phase (noise, droop) and with it (read, INL)
    foreach c $need {
        dict set files $c [run_files $c $view [dict get $pairs $c] $top $opts]
        dict set filesb $c [run_files $c $view [dict get $pairs $c] $top [dict merge $opts {buf 1}]]
    }
    set prog [list [namespace current]::progress $view]
    set out [dict create]
    # 1. the read
    set tasks {}
    foreach c $need { lappend tasks [list $c [file join $rundir read_${view}_$c] [read_deck $c $view] [dict get $filesb $c]] }
    set gains [dict create]
    dict for {c r} [zt::bench::pool $tasks $prog] {
        set f [read_figures [zt::read_file [file join [dict get $r rundir] ngspice.out]]]
        if {$f eq ""} { error "bench_read $c $view gave no read: see [dict get $r rundir]/ngspice.out" }
        dict set gains $c [dict get $f gain]
        dict set out read $c [dict create figures {} raw $f rundir [dict get $r rundir]]
        if {$resultdir ne ""} { zt::bench::write_result [file join $resultdir bench_read_${c}_$view.tcl] bench_read $c $view {} $f }
    }
    # 2. INL (at its corners and the droop's), noise static decks
    set tasks {}; set cur [dict create]
    foreach c [lsort -unique [concat [dict get $at inl] [dict get $at droop]]] {
        # a coarse sweep 10 % past the range by the probe's CDS per ampere
        dict set cur $c [inl_currents [expr {1.1 * [dict get $rows rows cds_inl cond range_v] / [dict get $gains $c]}]]
        lappend tasks [list inl/$c [file join $rundir inl_${view}_$c] [inl_deck $c $view [dict get $cur $c]] [dict get $filesb $c]]
    }
    foreach c [dict get $at noise] {
        lappend tasks [list static/$c [file join $rundir noisestatic_${view}_$c] [noise_static_deck $c $view $sch] [dict get $files $c]]
    }
    set inl [dict create]; set static [dict create]
    dict for {key r} [zt::bench::pool $tasks $prog] {
        lassign [split $key /] b c
        if {$b eq "inl"} {
            dict set inl $c [dict create figures [inl_figures [zt::read_file [file join [dict get $r rundir] ngspice.out]] [dict get $cur $c]] rundir [dict get $r rundir]]
        } else {
            if {![dict exists $r raw done]} { error "noise static $c $view failed: see [dict get $r rundir]/ngspice.out" }
            dict set static $c [dict create raw [dict get $r raw] text [zt::read_file [file join [dict get $r rundir] deck.sp]]]
        }
    }
    # 3. the INL sweep again, its last point where the coarse one crossed the
    # range (the photodiode is not linear in its light); the noise transients
    set tasks {}
    dict for {c d} $inl {
        set ib [iph_at_range [dict get $d figures]]
        if {$ib eq ""} continue
        dict set cur $c [inl_currents [expr {1.002 * $ib}]]
        lappend tasks [list inl/$c [file join $rundir inl2_${view}_$c] [inl_deck $c $view [dict get $cur $c]] [dict get $filesb $c]]
    }
    set sizes [dict create]
    dict for {c d} $static {
        set sz [noise_sizes $c [dict get $d raw]]
        dict set sizes $c $sz
        lassign [noise_tran_decks $c $view [dict get $pairs $c] $top $sz [dict get $d text] \
            [expr {[dict exists $opts noise_reads] ? [dict get $opts noise_reads] : ""}]] st rd
        # the static case's transient (the check of the sources against
        # .noise) once per schematic, not in a fault's short run
        if {$view eq "schematic" && ![dict exists $opts noise_reads]} {
            lappend tasks [list nst/$c [file join $rundir noisest_${view}_$c] $st [dict create bench_refs.spice [dict get $files $c bench_refs.spice]]]
        }
        lappend tasks [list nrd/$c [file join $rundir noise_${view}_$c] $rd [dict get $files $c]]
    }
    set ntext [dict create]
    dict for {key r} [zt::bench::pool $tasks $prog] {
        lassign [split $key /] b c
        set text [zt::read_file [file join [dict get $r rundir] ngspice.out]]
        switch -- $b {
            inl { dict set inl $c [dict create figures [inl_figures $text [dict get $cur $c]] rundir [dict get $r rundir]] }
            nst { dict set ntext $c st $text }
            nrd { dict set ntext $c rd $text; dict set ntext $c rundir [dict get $r rundir] }
        }
    }
    dict for {c d} $inl {
        if {$c ni [dict get $at inl]} continue
        set f [dict get $d figures]
        set fig [dict create cds_inl [dict get $f inl]]
        dict set out inl $c [dict create figures $fig raw $f rundir [dict get $d rundir]]
        if {$resultdir ne ""} { zt::bench::write_result [file join $resultdir bench_inl_${c}_$view.tcl] bench_inl $c $view $fig $f }
    }
    dict for {c d} $ntext {
        set st [expr {[dict exists $d st] ? [dict get $d st] : ""}]
        set f [noise_figures $c [dict get $static $c raw] [dict get $sizes $c] [dict get $d rd] $st]
        set fig [dict create cds_noise [dict get $f cds_noise]]
        dict set out noise $c [dict create figures $fig raw $f rundir [dict get $d rundir]]
        if {$resultdir ne ""} { zt::bench::write_result [file join $resultdir bench_noise_${c}_$view.tcl] bench_noise $c $view $fig $f }
    }
    # 4a. the column buffer's settling at the full range (at the INL corners)
    if {"buffer" in $which} {
        set tasks {}
        foreach c [dict get $at inl] {
            if {![dict exists $inl $c]} continue
            set ib [iph_at_range [dict get $inl $c figures]]
            if {$ib eq ""} continue
            set nwin [dict get [zt::spec] benches buffer nwin]
            lappend tasks [list $c [file join $rundir buffer_${view}_$c] [buffer_deck $c $view $ib $nwin] \
                [run_files $c $view [dict get $pairs $c] $top [dict merge $opts [list buf $nwin]]]]
        }
        dict for {c r} [zt::bench::pool $tasks $prog] {
            set f [buffer_figures [zt::read_file [file join [dict get $r rundir] ngspice.out]]]
            dict set out buffer $c [dict create figures {} raw $f rundir [dict get $r rundir]]
            if {$resultdir ne ""} { zt::bench::write_result [file join $resultdir bench_buffer_${c}_$view.tcl] bench_buffer $c $view {} $f }
        }
    }
    # 4. droop: vs at the bottom of the range from the INL points
    set tasks {}
    foreach c [dict get $at droop] {
        set vdd [dict get [zt::corner $c] vdd]
        set vrst [expr {$vdd - [dict get [timing] vrst_below]}]
        set ib [iph_at_range [dict get $inl $c figures]]
        lappend tasks [list $c [file join $rundir droop_${view}_$c] [droop_deck $c $view $vdd $vrst $ib \
            [zt::bench::cols_of [zt::bench::top_ports [dict get $pairs $c] $top]]] [dict get $files $c]]
    }
    set held [dict create]; set tasks2 {}
    dict for {c r} [zt::bench::pool $tasks $prog] {
        set vdd [dict get [zt::corner $c] vdd]
        set vrst [expr {$vdd - [dict get [timing] vrst_below]}]
        set h [parse_droop [zt::read_file [file join [dict get $r rundir] ngspice.out]]]
        dict set held $c [dict create held $h rundir [dict get $r rundir] iph_b [iph_at_range [dict get $inl $c figures]]]
        # not over the grid: the operating point is a second opinion held at
        # the CI corners, and at some grid points (fs 1.32 V 125 C) it does not
        # converge (ngspice falls back to a transient op whose currents are
        # 1.8 uA that no device carries)
        if {![dict exists $opts no_droop_op]} {
            lappend tasks2 [list $c [file join $rundir droopop_${view}_$c] [droop_op_deck $c $view $vdd $vrst $h] \
                [run_files $c $view [dict get $pairs $c] $top [dict merge $opts {static 1}]]]
        }
    }
    # 5. the droop's operating points
    set opr [zt::bench::pool $tasks2 $prog]
    foreach c [dict keys $held] {
        set op [expr {[dict exists $opr $c] ? [parse_droop [zt::read_file [file join [dict get $opr $c rundir] ngspice.out]] do] : {}}]
        set f [droop_figures $c [dict get $held $c held] $op]
        dict set f iph_b [dict get $held $c iph_b]
        set fig [dict create droop [dict get $f droop]]
        dict set out droop $c [dict create figures $fig raw $f rundir [dict get $held $c rundir]]
        if {$resultdir ne ""} { zt::bench::write_result [file join $resultdir bench_droop_${c}_$view.tcl] bench_droop $c $view $fig $f }
    }
    return $out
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
# change of vr - vs, and the operating point's expectation I * t_hold / C.
proc zt::cds::droop_figures {corner held op} {
    set th [dict get [zt::row droop] cond t_hold]
    set C [dict get [zt::hand::hold_cap [dict get [zt::corner $corner] cap]] vr]
    set worst 0.0; set wcase ""; set cases [dict create]
    dict for {name h} $held {
        set dvr [expr {1e3 * [dict get $h dvr]}]; set dvs [expr {1e3 * [dict get $h dvs]}]
        # the operating point's expectation, where it ran and converged
        set er ""; set es ""
        if {[dict exists $op $name ir] && [string is double -strict [dict get $op $name ir]] && [string is double -strict [dict get $op $name is]]} {
            set er [expr {1e3 * [dict get $op $name ir] * $th / $C}]; set es [expr {1e3 * [dict get $op $name is] * $th / $C}]
        }
        # the leak part: the change after the first 0.5 us, scaled to t_hold
        set sc [expr {1e3 * $th / ($th - 0.5e-6)}]
        dict set cases $name [dict create dvr $dvr dvs $dvs dcds [expr {$dvr - $dvs}] \
            leak_vr [expr {$sc * [dict get $h lvr]}] leak_vs [expr {$sc * [dict get $h lvs]}] \
            exp_vr $er exp_vs $es vr [dict get $h vr0] vs [dict get $h vs0] col [dict get $h col]]
        foreach v [list $dvr $dvs] { if {abs($v) >= $worst} { set worst [expr {abs($v)}]; set wcase $name } }
    }
    # the leak part's worst (what the hand and the operating point model; the
    # figure also holds the kicks the hold's first edges couple in)
    set leak 0.0
    dict for {n k} $cases { foreach v {leak_vr leak_vs} { set leak [expr {max($leak, abs([dict get $k $v]))}] } }
    return [dict create droop $worst case $wcase cases $cases cap $C leak $leak]
}

# ------------------------------------------------------------------ noise

# The static deck's frequency grid: points per decade, fmin, fmax, and the
# two grid points the column's current density is read at (f1 in the 1/f
# region, f2 in the white one).
proc zt::cds::noise_grid {} {
    return [dict create ppd 20 fmin 1e3 fmax 1e11 f1 1e4 f2 1e6]
}
proc zt::cds::grid_index {g f} {
    return [expr {round([dict get $g ppd] * log10($f / [dict get $g fmin]))}]
}

# The static deck for a corner, from a schematic netlist (its leaf subckts).
proc zt::cds::noise_static_deck {corner view schematic} {
    set kit [zt::kit]
    set c [zt::corner $corner]
    set s [zt::spec]
    set g [noise_grid]
    set ktc ""
    foreach t {-40 27 125} {
        append ktc "option temp=$t\nnoise v(kvr) vk dec [dict get $g ppd] [dict get $g fmin] [dict get $g fmax]\n"
        append ktc "echo \"ZT ktc_$t \$&onoise_total\"\n"
    }
    set vdd [dict get $c vdd]
    set fl [lindex [lsort -real [dict get $s benches noise lorentz]] 0]
    return [string map [list @CORNER@ $corner @VIEW@ $view \
        @MODELS@ [file join $kit libs.tech ngspice models] \
        @MOS@ [dict get $c mos] @CAP@ [dict get $c cap] @DIO@ [dict get $c dio] \
        @NETLIST@ [file normalize $schematic] @TEMP@ [dict get $c temp] @VDD@ $vdd \
        @VRST@ [format %.4f [expr {$vdd - [dict get $s read vrst_below]}]] \
        @IREF@ [dict get $s column iref] @PPD@ [dict get $g ppd] @FMIN@ [dict get $g fmin] \
        @FMAX@ [dict get $g fmax] @FL@ $fl \
        @I1@ [grid_index $g [dict get $g f1]] @I2@ [grid_index $g [dict get $g f2]] @KTC@ $ktc \
        @SWITCH@ [zt::bench::switch_leaf $schematic]] \
        [zt::read_file [file join $::zt::root benches bench_noise_static.sp]]]
}

# Source sizes from the static deck: the column's current density a + b/f
# (A^2/Hz), the Lorentzians that make b/f, the switch's current density.
proc zt::cds::noise_sizes {corner raw} {
    variable k
    set g [noise_grid]
    set f1 [dict get $g f1]; set f2 [dict get $g f2]
    set si1 [expr {[dict get $raw scol1] / [dict get $raw zcol1] ** 2}]
    set si2 [expr {[dict get $raw scol2] / [dict get $raw zcol2] ** 2}]
    set b [expr {max(0.0, ($si1 - $si2) / (1.0 / $f1 - 1.0 / $f2))}]
    set a [expr {max(0.0, $si2 - $b / $f2)}]
    set T [expr {[dict get [zt::corner $corner] temp] + 273.15}]
    set rsw [expr {[dict get $raw sw_sv0] / (4 * $k * $T)}]
    set fk [lsort -real [dict get [zt::spec] benches noise lorentz]]
    # corners spaced by r on average: each Lorentzian c/f_k/(1+(f/f_k)^2), c = 2 b ln r / pi
    set r [expr {exp(log([lindex $fk end] / [lindex $fk 0]) / ([llength $fk] - 1))}]
    set c [expr {2.0 * $b * log($r) / acos(-1)}]
    return [dict create a $a b $b si1 $si1 si2 $si2 rsw $rsw isw [expr {4 * $k * $T / $rsw}] \
        lorentz $fk c $c]
}

# Transient noise sources for a column node and its two switches (into the
# held nodes while each switch's control is high). Units: 1 V of a source
# node is 1 uA.
proc zt::cds::noise_sources {sz col vr vs vdd} {
    set ts [dict get [zt::spec] benches noise ts]
    set t "* white part of the column's current noise\n"
    append t [format "Vnw nw 0 dc 0 trrandom(2 %g 0 %g 0)\n" $ts [expr {1e6 * sqrt([dict get $sz a] / (2 * $ts))}]]
    set sum "v(nw)"
    set i 0
    foreach fk [dict get $sz lorentz] {
        # every source on the white step: with longer steps for the slow
        # Lorentzians the transient stopped at its first points (measured)
        set tsk $ts
        set ak [expr {[dict get $sz c] / $fk}]
        append t "* 1/f part, Lorentzian at $fk Hz\n"
        append t [format "Vnl$i nl${i}i 0 dc 0 trrandom(2 %g 0 %g 0)\nRnl$i nl${i}i nl$i 1k\nCnl$i nl$i 0 %g\n" \
            $tsk [expr {1e6 * sqrt($ak / (2 * $tsk))}] [expr {1.0 / (2 * acos(-1) * 1e3 * $fk)}]]
        append sum " + v(nl$i)"
        incr i
    }
    append t "Bncol 0 $col I = 1e-6 * ($sum)\n"
    set sig [expr {1e6 * sqrt([dict get $sz isw] / (2 * $ts))}]
    append t "* each sample switch's thermal noise, a current across it while it conducts\n"
    append t [format "Vnss nss 0 dc 0 trrandom(2 %g 0 %g 0)\nVnsr nsr 0 dc 0 trrandom(2 %g 0 %g 0)\n" $ts $sig $ts $sig]
    append t "Bnss $col $vs I = 1e-6 * v(nss) * v(shs) / $vdd\n"
    append t "Bnsr $col $vr I = 1e-6 * v(nsr) * v(shr) / $vdd\n"
    return $t
}

# The two transients of a corner: the static case (samples of the tracking
# vr) and the CDS read of the view's array.
# reads: the CDS reads of the transient (default the spec's benches noise reads).
proc zt::cds::noise_tran_decks {corner view netlist top sz static_text {reads ""}} {
    set s [zt::spec]
    set n [dict get $s benches noise]
    set vdd [dict get [zt::corner $corner] vdd]
    set tm [timing]
    # static: samples 1 us apart after 5 us
    set ns [dict get $n static_samples]
    set meas "let kk = 0\nwhile kk < $ns\n  let tt = 5u + kk * 1u\n  meas tran m_v find v(vr) at=\$&tt\n"
    append meas "  echo \"ZT st \$&kk \$&m_v\"\n  let kk = kk + 1\nend\n"
    set circ [string range $static_text 0 [expr {[string first ".control" $static_text] - 1}]]
    set st [deck bench_noise [list @READS@ $ns @CORNER@ $corner @VIEW@ schematic @CASE@ static \
        @CIRCUIT@ $circ @SOURCES@ [noise_sources $sz col vr vs $vdd] @SEED@ [dict get $n seed] \
        @TS@ [dict get $n ts] @TSTOP@ [expr {5e-6 + $ns * 1e-6}] @MEAS@ $meas]]
    # the CDS read, repeated
    set nr [expr {$reads eq "" ? [dict get $n reads] : $reads}]
    set stop [expr {[dict get [instants $tm [expr {$nr - 1}]] t_m] + [dict get $tm t_gap]}]
    set rd [deck bench_noise [list @READS@ $nr @CORNER@ $corner @VIEW@ $view @CASE@ cds \
        @CIRCUIT@ ".include array.sp" @SOURCES@ [noise_sources $sz col_0 vr_0 vs_0 $vdd] \
        @SEED@ [dict get $n seed] @TS@ [dict get $n ts] @TSTOP@ $stop @MEAS@ [meas_reads $tm 0 $nr rd]]]
    return [list $st $rd]
}

# Noise figures: rms of vr - vs over the reads (the first, from the cold
# start, left out), the static case's transient rms against its .noise, kT/C.
proc zt::cds::noise_figures {corner static_raw sz rd_text st_text} {
    variable k
    set reads [lrange [parse_reads $rd_text rd] 1 end]
    # a read the transient did not reach (it stopped) has no figure
    set cds {}; foreach r $reads { if {[dict exists $r cds] && [string is double -strict [dict get $r cds]]} { lappend cds [dict get $r cds] } }
    set f [dict create reads [llength $cds] sizes $sz static $static_raw]
    if {[llength $cds] < [llength $reads] || [llength $cds] < 10} {
        return [dict merge $f [list cds_noise failed note "[llength $cds] of [llength $reads] reads gave a figure"]]
    }
    dict set f cds_noise [expr {1e6 * [rms $cds]}]
    set C [dict get [zt::hand::hold_cap [dict get [zt::corner $corner] cap]] vr]
    set T [expr {[dict get [zt::corner $corner] temp] + 273.15}]
    dict set f floor_uv [expr {1e6 * sqrt(2 * $k * $T / $C)}]
    dict set f cap $C
    if {$st_text ne ""} {
        set v {}
        foreach l [split $st_text \n] { if {[regexp {^ZT st \S+ (\S+)} $l -> x]} { lappend v $x } }
        if {[llength $v] > 10} { dict set f static_tran_uv [expr {1e6 * [rms $v]}] }
        dict set f static_noise_uv [expr {1e6 * [dict get $static_raw track_band]}]
    }
    foreach t {-40 27 125} {
        dict set f ktc_$t [expr {1e6 * [dict get $static_raw ktc_$t]}]
        dict set f ktc_hand_$t [expr {1e6 * sqrt($k * ($t + 273.15) / $C)}]
    }
    return $f
}
