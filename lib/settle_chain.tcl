# settle_chain.tcl: the second opinions of the settling figures, each a deck
# of the column built from the leaves' own subckts, not the compiled array:
# the settling row's error t_settle after the column's own step, pd driven
# (benches/bench_settling_chain.sp; the extracted view's chain carries the
# extraction's capacitance on the column and the held node), and the column
# buffer's reads (benches/bench_buffer_chain.sp). Deck, run and figures each.
# What the chains' settings change in their figures, and the benches':
# hand/README.md, "Settling figures against second opinions".
namespace eval zt::chain {
    # reltol of the chain decks (bench_settling's and bench_buffer's): each
    # error is read against a later level of the same transient
    variable reltol 1e-4
    # the settling chain's largest time step (s)
    variable tmax 2e-9
    # the falling edge starts at t0 (s) after the operating point; each
    # edge's final level is read nfin t_settle after it
    variable t0 10e-9
    variable nfin 3
    # secant steps on operating points for the pd that puts vr_0 one step
    # under its reset level; the first guess is pd moved by the step / gain1
    variable secant 6
    variable gain1 0.8
    # the bench path on each vs_<k> of the settling chain (ohm)
    variable rvs 1e9
    # the buffer chain's largest time step (s; "": its time step, t_gap / 4,
    # as bench_buffer's)
    variable buffer_tmax ""
}
foreach {f p} {bench ::zt::bench::pool fill ::zt::fill} {
    if {[info commands $p] eq ""} { source [file join [file dirname [info script]] $f.tcl] }
}
if {[info commands ::zt::cds::timing] eq ""} { source [file join [file dirname [info script]] read.tcl] }
if {![namespace exists ::zt::floorplan]} { source [file join [file dirname [info script]] floorplan.tcl] }

# The leaves of a style's column (default the spec's first style).
proc zt::chain::leaf {tile {style ""}} {
    if {$style eq ""} { set style [lindex [zt::floorplan::styles] 0] }
    return [zt::floorplan::tile_leaf $style $tile]
}

# The subckt of a leaf's bench-only reference (its role ref).
proc zt::chain::ref_sub {leaf} { return [dict get [zt::leaf::device $leaf ref] subckt] }

# A SPICE value with its scale suffix (1.28f, 0.5p, 3e-15) in SI units.
proc zt::chain::value {v} {
    set v [string tolower $v]
    if {![regexp {^([-+0-9.e]+)(meg|[afpnumk])?$} $v -> num sfx]} { error "not a SPICE value: $v" }
    set k [dict get {"" 1.0 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $sfx]
    return [expr {double($num) * $k}]
}

# The capacitance an extracted netlist puts on a net: every C element with
# the net on either side, summed (F).
proc zt::chain::node_cap {pex net} {
    set sum 0.0
    foreach l [zt::leafspice::lines [zt::read_file $pex]] {
        set w [regexp -all -inline {\S+} $l]
        if {![string match -nocase c* [lindex $w 0]] || [llength $w] < 4} continue
        if {[lindex $w 1] eq $net || [lindex $w 2] eq $net} { set sum [expr {$sum + [value [lindex $w 3]]}] }
    }
    return $sum
}

# The extraction's capacitance on each column's line and reset-held node, for
# the extracted view's chain: {col_<k> F vr_<k> F ...}.
proc zt::chain::extracted_caps {pex cols} {
    set out [dict create]
    for {set k 0} {$k < $cols} {incr k} {
        foreach n {col vr} { dict set out ${n}_$k [node_cap $pex ${n}_$k] }
    }
    return $out
}

# bench_settling_chain for a corner: cols columns of rows pixels each (row 0
# read, the rest idle); xcaps, {col_<k> F vr_<k> F ...} lumped to vss (the
# extracted view), or empty (the schematic).
proc zt::chain::settling_deck {corner view rows cols {xcaps {}} {style ""}} {
    variable reltol; variable tmax; variable t0; variable nfin; variable secant; variable gain1; variable rvs
    set s [zt::spec]
    set c [zt::corner $corner]
    set row [zt::row settling]
    set step [dict get $row cond step_v]
    set vtop [expr {[dict get $c vdd] - [dict get $s read vrst_below]}]
    set px [leaf pixel $style]; set sw [leaf switch $style]
    set col ""
    for {set k 0} {$k < $cols} {incr k} {
        append col "* column $k\nXpix0_$k vdd vrst rst_n0 sel_n0 col_$k pd vss $px\n"
        for {set r 1} {$r < $rows} {incr r} { append col "Xpix${r}_$k vdd vrst rst_ni sel_ni col_$k pd${r}_$k vss $px\n" }
        append col "Xbias_$k col_$k vbn vss [leaf bias $style]\n"
        append col "Xshr_$k col_$k vr_$k shr vdd vss $sw\nXshs_$k col_$k vs_$k shs vdd vss $sw\n"
        append col "Xcaps_$k vr_$k vs_$k vss [leaf caps $style]\nRvs_$k vs_$k vss $rvs\n"
        append col "Xbuf_$k vr_$k vs_$k rds rds_n rdr rdr_n vbp out_$k vdd vss [leaf buffer $style]\n"
        append col "Cl_$k out_$k vss [dict get $s buffer load_f]\n"
        foreach n {col vr} {
            if {[dict exists $xcaps ${n}_$k]} { append col "Cx${n}_$k ${n}_$k vss [dict get $xcaps ${n}_$k]\n" }
        }
    }
    set ts [dict get $row cond t_settle]
    set te [dict get $s read t_edge]
    return [zt::fill bench_settling_chain [list @CORNER@ $corner @VIEW@ $view \
        @MODELS@ [file join [zt::kit] libs.tech ngspice models] \
        @MOS@ [dict get $c mos] @CAP@ [dict get $c cap] @DIO@ [dict get $c dio] \
        @LEAVES@ [file join $::zt::root leaves] @PIXEL@ $px @BIAS@ [leaf bias $style] \
        @SWITCH@ $sw @CAPS@ [leaf caps $style] @BUF@ [leaf buffer $style] \
        @BIAS_REF@ [ref_sub [leaf bias $style]] @BUF_REF@ [ref_sub [leaf buffer $style]] \
        @TEMP@ [dict get $c temp] @RELTOL@ $reltol @VDD@ [dict get $c vdd] @VTOP@ [format %.6f $vtop] \
        @IREF@ [dict get $s column iref] @IREFB@ [dict get $s buffer iref] @COLUMNS@ [string trimright $col \n] \
        @RVS@ $rvs @STEP@ $step @PD1@ [format %.6f [expr {$vtop - $step / $gain1}]] @SECANT@ $secant \
        @T0@ $t0 @T1@ [expr {$t0 + $te}] @TSTEP@ 1e-9 @TMAX@ $tmax \
        @TREAD@ [expr {$t0 + $ts}] @NFIN@ $nfin @TFIN@ [expr {$t0 + $nfin * $ts}] \
        @TFIN1@ [expr {$t0 + $nfin * $ts + $te}] @TREAD2@ [expr {$t0 + ($nfin + 1) * $ts}] \
        @TEND@ [expr {$t0 + 2 * $nfin * $ts}] @TSTOP@ [expr {$t0 + 2 * $nfin * $ts + 20e-9}] \
        @LIMIT_V@ [expr {[dict get $row limit] * 1e-3}]]]
}

# The chain's figures from its ZT values: each edge's error (mV, its size)
# and settling time to the row's limit (s), the step vr made (V), the larger
# error (settling, mV). A value missing or not a number is an error: a second
# opinion that gave none is no second opinion.
proc zt::chain::settling_figures {raw} {
    foreach k {done step err_fall err_rise ts_fall ts_rise off_rise} {
        if {![dict exists $raw $k] || ![string is double -strict [dict get $raw $k]]} { error "bench_settling_chain gave no $k" }
    }
    set ef [expr {1e3 * abs([dict get $raw err_fall])}]
    set er [expr {1e3 * abs([dict get $raw err_rise])}]
    return [dict create err_fall $ef err_rise $er settling [expr {max($ef, $er)}] \
        ts_fall [dict get $raw ts_fall] ts_rise [dict get $raw ts_rise] step [dict get $raw step] \
        off_rise [dict get $raw off_rise]]
}

# Run the chain at corners, in parallel (ZT_JOBS): rows and cols, the
# slice's; xcaps {corner {col_0 F vr_0 F ...} ...} for the extracted view (a
# corner without one runs the schematic's chain). Returns dict corner -> the
# figures, rundir beside them.
proc zt::chain::run_settling {corners view rows cols rundir {xcaps {}} {style ""}} {
    set tasks {}
    foreach c $corners {
        set xc [expr {[dict exists $xcaps $c] ? [dict get $xcaps $c] : {}}]
        lappend tasks [list $c [file join $rundir chain_${view}_$c] [settling_deck $c $view $rows $cols $xc $style]]
    }
    set out [dict create]
    dict for {c r} [zt::bench::pool $tasks] {
        if {[catch {settling_figures [dict get $r raw]} f]} { error "$f at $c: see [dict get $r rundir]/ngspice.out" }
        dict set out $c [dict merge $f [dict create rundir [dict get $r rundir]]]
    }
    return $out
}

# bench_buffer_chain for a corner: hold {vr V vs V}, the levels every
# column's hold caps start at (bench_buffer's column 0's, as its vs read
# opens); cols, the slice's. The controls: rdr on until t_a, then the vs
# read and the vr read, each window nwin t_buf long between the 50 % points
# of its edges, t_gap apart (spec read, buffer).
proc zt::chain::buffer_deck {corner view hold cols {style ""}} {
    variable reltol; variable buffer_tmax
    set s [zt::spec]
    set c [zt::corner $corner]
    set nwin [dict get $s benches buffer nwin]
    set tb [dict get $s buffer t_buf]
    set te [dict get $s read t_edge]
    set tg [dict get $s read t_gap]
    set lim [expr {[dict get [zt::row settling] limit] * 1e-3}]
    set w [expr {$nwin * $tb}]
    # rdr on from the start to t_a; each window opens at d (its edge's start)
    set ta 100e-9
    set ds [expr {$ta + $te + $tg}]
    set dr [expr {$ds + $w + $te + $tg}]
    set ctl ""
    foreach {n pts} [list rds [list 0 0 $ds 0 [expr {$ds + $te}] 1 [expr {$ds + $w}] 1 [expr {$ds + $w + $te}] 0] \
                          rdr [list 0 1 $ta 1 [expr {$ta + $te}] 0 $dr 0 [expr {$dr + $te}] 1 [expr {$dr + $w}] 1 [expr {$dr + $w + $te}] 0]] {
        set hi {}; set lo {}
        foreach {x y} $pts { lappend hi $x [expr {$y ? "{vdd}" : 0}]; lappend lo $x [expr {$y ? 0 : "{vdd}"}] }
        append ctl "V$n $n 0 pwl([join $hi { }])\nV${n}n ${n}_n 0 pwl([join $lo { }])\n"
    }
    set sw [leaf switch $style]
    set col ""; set ic ""
    for {set k 0} {$k < $cols} {incr k} {
        append col "* column $k\nXshr_$k col vr_$k sh vdd vss $sw\nXshs_$k col vs_$k sh vdd vss $sw\n"
        append col "Xcaps_$k vr_$k vs_$k vss [leaf caps $style]\n"
        append col "Rvr_$k vr_$k vss $::zt::cds::hold_path\nRvs_$k vs_$k vss $::zt::cds::hold_path\n"
        append col "Xbuf_$k vr_$k vs_$k rds rds_n rdr rdr_n vbp out_$k vdd vss [leaf buffer $style]\n"
        append col "Cl_$k out_$k vss [dict get $s buffer load_f]\n"
        append ic " v(vr_$k)=[dict get $hold vr] v(vs_$k)=[dict get $hold vs]"
    }
    append col ".ic$ic"
    set m ""
    foreach {k d} [list s $ds r $dr] {
        set t0 [expr {$d + $te / 2.0}]
        set t1 [expr {$t0 + $tb}]
        set tend [expr {$d + $w}]
        append m "meas tran b0_$k find v(out_0) at=$t0\nmeas tran b1_$k find v(out_0) at=$t1\nmeas tran bf_$k find v(out_0) at=$tend\n"
        append m "let d_$k = v(out_0) - bf_$k\nmeas tran d1_$k find d_$k at=$t1\nmeas tran de_$k find d_$k at=$tend\n"
        append m "let err_$k = d1_$k - de_$k\nlet a_$k = abs(d_$k)\n"
        append m "meas tran tl_$k when a_$k=$lim fall=LAST from=$t0 to=$tend\nlet ts_$k = tl_$k - $t0\nlet st_$k = bf_$k - b0_$k\n"
        append m "echo \"ZT chain_$k \$&err_$k \$&ts_$k \$&st_$k\"\n"
    }
    return [zt::fill bench_buffer_chain [list @CORNER@ $corner @VIEW@ $view \
        @MODELS@ [file join [zt::kit] libs.tech ngspice models] @MOS@ [dict get $c mos] @CAP@ [dict get $c cap] \
        @LEAVES@ [file join $::zt::root leaves] @SWITCH@ $sw @CAPS@ [leaf caps $style] \
        @BUF@ [leaf buffer $style] @BUF_REF@ [ref_sub [leaf buffer $style]] @NWIN@ $nwin \
        @TEMP@ [dict get $c temp] @RELTOL@ $reltol @VDD@ [dict get $c vdd] \
        @VR@ [dict get $hold vr] @IREFB@ [dict get $s buffer iref] \
        @COLUMNS@ $col @CONTROLS@ [string trimright $ctl \n] \
        @TSTEP@ [expr {$tg / 4.0}] @TMAX@ [expr {$buffer_tmax ne "" ? $buffer_tmax : $tg / 4.0}] @TSTOP@ [expr {$dr + $w + $te + $tg}] \
        @MEAS@ [string trimright $m \n]]]
}

# The buffer chain's figures: per read (s: vs, r: vr) the error at t_buf
# (mV, its size), the settling time (ns), the step (V); the larger error and
# the longer time. No figure is an error.
proc zt::chain::buffer_figures {text} {
    set f [dict create]
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] ne "ZT" || ![regexp {^chain_([sr])$} [lindex $w 1] -> k]} continue
        lassign [lrange $w 2 end] err ts st
        foreach v [list $err $ts $st] { if {![string is double -strict $v]} { error "bench_buffer_chain: no figure in '$l'" } }
        dict set f $k [dict create err_mv [expr {1e3 * abs($err)}] ts_ns [expr {1e9 * $ts}] step $st]
    }
    foreach k {s r} { if {![dict exists $f $k]} { error "bench_buffer_chain gave no $k read" } }
    dict set f err_mv [expr {max([dict get $f s err_mv], [dict get $f r err_mv])}]
    dict set f ts_ns [expr {max([dict get $f s ts_ns], [dict get $f r ts_ns])}]
    return $f
}

# Run the buffer chain at corners (holds: corner -> {vr V vs V}; cols, the
# slice's), in parallel; dict corner -> the figures, rundir beside them.
proc zt::chain::run_buffer {holds view cols rundir {style ""}} {
    set tasks {}
    dict for {c h} $holds { lappend tasks [list $c [file join $rundir bufchain_${view}_$c] [buffer_deck $c $view $h $cols $style]] }
    set out [dict create]
    dict for {c r} [zt::bench::pool $tasks] {
        set text [zt::read_file [file join [dict get $r rundir] ngspice.out]]
        if {[catch {buffer_figures $text} f]} { error "$f at $c: see [dict get $r rundir]/ngspice.out" }
        dict set out $c [dict merge $f [dict create rundir [dict get $r rundir]]]
    }
    return $out
}
