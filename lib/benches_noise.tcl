# benches_noise.tcl: the CDS noise bench, decks and figures: the static deck
# (bench_noise_static: .noise of the column, kT/C), the transient sources
# sized from it, the two transients (bench_noise: the static case and the
# repeated CDS read) and the noise figures.
namespace eval zt::cds {
    variable k 1.380649e-23
}
foreach {f p} {read ::zt::cds::timing measure ::zt::cds::meas_reads stats ::zt::cds::rms caps ::zt::caps::hold_cap} {
    if {[info commands $p] eq ""} { source [file join [file dirname [info script]] $f.tcl] }
}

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
    return [zt::fill bench_noise_static [list @CORNER@ $corner @VIEW@ $view \
        @MODELS@ [file join $kit libs.tech ngspice models] \
        @MOS@ [dict get $c mos] @CAP@ [dict get $c cap] @DIO@ [dict get $c dio] \
        @NETLIST@ [file normalize $schematic] @TEMP@ [dict get $c temp] @VDD@ $vdd \
        @VRST@ [format %.4f [expr {$vdd - [dict get $s read vrst_below]}]] \
        @IREF@ [dict get $s column iref] @PPD@ [dict get $g ppd] @FMIN@ [dict get $g fmin] \
        @FMAX@ [dict get $g fmax] @FL@ $fl \
        @I1@ [grid_index $g [dict get $g f1]] @I2@ [grid_index $g [dict get $g f2]] @KTC@ $ktc]]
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
    set C [dict get [zt::caps::hold_cap [dict get [zt::corner $corner] cap]] vr]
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
