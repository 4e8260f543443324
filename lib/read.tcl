# read.tcl: the CDS read of the compiled array. The read's timing (from the
# spec's read dict), its control sources (the read, the static case, the
# column buffer's read), the photocurrent sources, the array include
# (benches/cds_array.sp) and the files every read bench's run folder gets,
# and zt::cds::deck, which fills a bench template through zt::fill.
namespace eval zt::cds {
    # the bench path each held node carries to vss (ohm): the operating
    # point sees off switches only (the buffer's second opinion,
    # lib/settle_chain.tcl, carries the same)
    variable hold_path 1e12
}
foreach {f p} {bench ::zt::bench::start fill ::zt::fill} {
    if {[info commands $p] eq ""} { source [file join [file dirname [info script]] $f.tcl] }
}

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
    set cs {}
    foreach b {bench_inl bench_droop bench_noise} { foreach c [zt::bench_corners $b] { if {$c ni $cs} { lappend cs $c } } }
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
        for {set k 0} {$k < $cols} {incr k} { append holdr "R${n}_$k ${n}_$k vss $::zt::cds::hold_path\n" }
    }
    if {![dict exists $opts static] && [dict get $tm buf] > 0} {
        # the start of a read, in the benches with the buffer's phase (read,
        # INL, buffer, noise, the offset's Monte Carlo; the droop bench reads
        # the change over its hold):
        # every held node on its column until t_init (a bench conductance of
        # 1 mS, ramped off over an edge), as after the reads before it. Left
        # to its own operating point a held node sits where its off devices'
        # leaks and the 1 TOhm path put it (vr at 0.91 V at SS, where the T,
        # barely on, brings it down to the reset level too slowly: an INL
        # point 6 % off), which no repeated read sees. (Before the noise
        # bench read through the buffer, an ideal switch here or this
        # conductance stopped its extracted SS transient at the ramp,
        # "timestep too small"; with the buffer's phase it is the other way
        # round: without the conductance that transient stops at t_init.)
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
    return [zt::fill cds_array $map]
}

# Files every read bench's run folder gets: array.sp and the bench reference.
proc zt::cds::run_files {corner view netlist top {opts {}}} {
    return [dict create array.sp [array_text $corner $view $netlist $top $opts] bench_refs.spice [zt::bench::refs_text]]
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

# One ngspice step size for every read transient: a quarter of an edge gap.
proc zt::cds::tstep {tm} { return [expr {[dict get $tm t_gap] / 4.0}] }

# Fill an analysis template (benches/<name>.sp) with a map (zt::fill).
proc zt::cds::deck {name map} {
    return [zt::fill $name $map]
}
