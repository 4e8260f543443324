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
        # the switch's white density at this temperature ktc_below under the
        # column's level (the transient kT/C proof's source and level: there
        # the switch's time constant on its cap stays over 4 source steps
        # and its samples come apart within a few us at every temperature)
        append ktc "alter vk dc = \$colbot\nnoise v(kvr) vk dec [dict get $g ppd] [dict get $g fmin] [dict get $g fmax]\n"
        append ktc "setplot previous\nlet sv0 = onoise_spectrum\[0\]^2\necho \"ZT sw_sv0_$t \$&sv0\"\nalter vk dc = \$colhi\n"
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
        @I1@ [grid_index $g [dict get $g f1]] @I2@ [grid_index $g [dict get $g f2]] @KTC@ $ktc \
        @SWITCH@ [zt::bench::switch_leaf $schematic] \
        @IREFB@ [dict get $s buffer iref] @LOADF@ [dict get $s buffer load_f] \
        @BELOW@ [dict get $s benches noise ktc_below]]]
}

# The states deck for a corner (bench_noise_states), from a schematic
# netlist's leaf subckts: one AC run a source of states_fd, |H|^2 echoed at
# every grid point, and the follower path's gain.
proc zt::cds::noise_states_deck {corner view schematic} {
    set c [zt::corner $corner]
    set s [zt::spec]
    set g [noise_grid]
    set states ""
    foreach {tag src node} [states_fd] {
        append states "alter $src acmag = 1\nac dec [dict get $g ppd] [dict get $g fmin] [dict get $g fmax]\n"
        append states "let kk = 0\nlet nn = length(frequency)\nwhile kk < nn\n  let ff = frequency\[kk\]\n"
        append states "  let hh = mag(v($node)\[kk\])^2\n  echo \"ZT $tag \$&kk \$&ff \$&hh\"\n  let kk = kk + 1\nend\n"
        # the signal sample's floating pd follows its column by k (at f2)
        if {$tag eq "hSc"} {
            set i2 [grid_index $g [dict get $g f2]]
            append states "let kpd = mag(v(pdS)\[$i2\]) / mag(v(colS)\[$i2\])\necho \"ZT kpd \$&kpd\"\n"
        }
        append states "alter $src acmag = 0\n"
    }
    set vdd [dict get $c vdd]
    return [zt::fill bench_noise_states [list @CORNER@ $corner @VIEW@ $view \
        @MODELS@ [file join [zt::kit] libs.tech ngspice models] \
        @MOS@ [dict get $c mos] @CAP@ [dict get $c cap] @DIO@ [dict get $c dio] \
        @NETLIST@ [file normalize $schematic] @TEMP@ [dict get $c temp] @VDD@ $vdd \
        @VRST@ [format %.4f [expr {$vdd - [dict get $s read vrst_below]}]] \
        @IREF@ [dict get $s column iref] @PPD@ [dict get $g ppd] @FMIN@ [dict get $g fmin] \
        @FMAX@ [dict get $g fmax] @SWITCH@ [zt::bench::switch_leaf $schematic] \
        @STATES@ [string trimright $states \n]]]
}

# The read's states in the static deck: {tag source node ...}: the unit
# current source and the node its transfer is read at (R the reset sample,
# S the signal sample, F the reset's release; c the column's current, w the
# on switch's).
proc zt::cds::states_fd {} {
    return {hRc icr vrR hRw iwr vrR hSc ics vsS hSw iws vsS hFc icf colF}
}

# Source sizes from the static deck: a current density a + b/f (A^2/Hz) at
# a node from its voltage density and impedance at f1 and f2 (ab_fit), for
# the column (col), the column buffer's output with its reference ideal
# (buf) and the buffer's reference at vbp (ref); the Lorentzians that make
# each b/f (each at the spec's corners, c = 2 b ln r / pi); the switch's
# current density.
proc zt::cds::ab_fit {raw tag} {
    set g [noise_grid]
    set f1 [dict get $g f1]; set f2 [dict get $g f2]
    set si1 [expr {[dict get $raw s${tag}1] / [dict get $raw z${tag}1] ** 2}]
    set si2 [expr {[dict get $raw s${tag}2] / [dict get $raw z${tag}2] ** 2}]
    set b [expr {max(0.0, ($si1 - $si2) / (1.0 / $f1 - 1.0 / $f2))}]
    set a [expr {max(0.0, $si2 - $b / $f2)}]
    return [list $a $b $si1 $si2]
}
proc zt::cds::noise_sizes {corner raw} {
    variable k
    lassign [ab_fit $raw col] a b si1 si2
    set T [expr {[dict get [zt::corner $corner] temp] + 273.15}]
    set rsw [expr {[dict get $raw sw_sv0] / (4 * $k * $T)}]
    set fk [lsort -real [dict get [zt::spec] benches noise lorentz]]
    # corners spaced by r on average: each Lorentzian c/f_k/(1+(f/f_k)^2), c = 2 b ln r / pi
    set r [expr {exp(log([lindex $fk end] / [lindex $fk 0]) / ([llength $fk] - 1))}]
    set c [expr {2.0 * $b * log($r) / acos(-1)}]
    set sz [dict create a $a b $b si1 $si1 si2 $si2 rsw $rsw isw [expr {4 * $k * $T / $rsw}] \
        lorentz $fk c $c]
    foreach tag {buf ref} {
        lassign [ab_fit $raw $tag] a b si1 si2
        dict set sz $tag [dict create a $a b $b si1 $si1 si2 $si2 c [expr {2.0 * $b * log($r) / acos(-1)}]]
    }
    return $sz
}

# Transient noise sources for a column node and its two switches (into the
# held nodes while each switch's control is high), seeded Gaussian values on
# the step ts (TRRANDOM, reproducible under setseed): the column's current
# noise, white plus the Lorentzians that make its 1/f part (each a value
# source through an RC of its corner), and each switch's thermal noise gated
# by its control. Units: 1 V of a white or switch source node is 1 uA; 1 V of
# a Lorentzian node is 1 A, through 1 MOhm, so its capacitor holds far less
# charge than the truncation error's floor (chgtol, 1e-14 C) and does not cut
# the time step (in uA through 1 kOhm, the Lorentzians' nodes doubled the
# transient's time points: 22614 against 11590 for the first 5 us of a read,
# measured). sfx: appended to every element and
# node name, so each column of an array gets sources of its own (column 0
# none, column c "_c<c>"). out: the column buffer's output node ("": none),
# which gets the buffer's own current noise (noise_current, tag b).
proc zt::cds::noise_sources {sz col vr vs vdd {sfx ""} {out ""}} {
    set t [noise_current "" Bncol $col [dict get $sz a] [dict get $sz c] [dict get $sz lorentz] $sfx \
        "white part of the column's current noise"]
    set ts [dict get [zt::spec] benches noise ts]
    set sig [expr {1e6 * sqrt([dict get $sz isw] / (2 * $ts))}]
    append t "* each sample switch's thermal noise, a current across it while it conducts\n"
    append t [format "Vnss$sfx nss$sfx 0 dc 0 trrandom(2 %g 0 %g 0)\nVnsr$sfx nsr$sfx 0 dc 0 trrandom(2 %g 0 %g 0)\n" $ts $sig $ts $sig]
    append t "Bnss$sfx $col $vs I = 1e-6 * v(nss$sfx) * v(shs) / $vdd\n"
    append t "Bnsr$sfx $col $vr I = 1e-6 * v(nsr$sfx) * v(shr) / $vdd\n"
    if {$out ne ""} {
        set b [dict get $sz buf]
        append t [noise_current b Bnbuf $out [dict get $b a] [dict get $b c] [dict get $sz lorentz] $sfx \
            "the column buffer's own current noise at its output (follower, current source, read gates)"]
    }
    return $t
}
# One node's current noise: white (density a, A^2/Hz) plus a Lorentzian at
# each corner of fk (c / f_k / (1 + (f / f_k)^2) each), into node through the
# B source bname. tag: put in every source's name (n<tag>w, n<tag>l<i>).
proc zt::cds::noise_current {tag bname node a c fk sfx what} {
    set ts [dict get [zt::spec] benches noise ts]
    set t "* $what\n"
    append t [format "Vn${tag}w$sfx n${tag}w$sfx 0 dc 0 trrandom(2 %g 0 %g 0)\n" $ts [expr {1e6 * sqrt($a / (2 * $ts))}]]
    set sum "1e-6 * v(n${tag}w$sfx)"
    set i 0
    foreach f $fk {
        # every source on the white step: with longer steps for the slow
        # Lorentzians the transient stopped at its first points (measured)
        set ak [expr {$c / $f}]
        append t "* 1/f part, Lorentzian at $f Hz (1 V = 1 A)\n"
        append t [format "Vn${tag}l$i$sfx n${tag}l${i}i$sfx 0 dc 0 trrandom(2 %g 0 %g 0)\nRn${tag}l$i$sfx n${tag}l${i}i$sfx n${tag}l$i$sfx 1meg\nCn${tag}l$i$sfx n${tag}l$i$sfx 0 %g\n" \
            $ts [expr {sqrt($ak / (2 * $ts))}] [expr {1.0 / (2 * acos(-1) * 1e6 * $f)}]]
        append sum " + v(n${tag}l$i$sfx)"
        incr i
    }
    append t "$bname$sfx 0 $node I = $sum\n"
    return $t
}
# The column buffer's reference noise, one source at vbp (one reference an
# array: every column's current source sees the same noise).
proc zt::cds::noise_ref_source {sz} {
    set r [dict get $sz ref]
    return [noise_current r Bnref vbp [dict get $r a] [dict get $r c] [dict get $sz lorentz] "" \
        "the column buffer's reference: its current noise at vbp"]
}

# The "ZT <tag> k f s" lines of a static deck's output: a spectrum, the list
# of {f s} (s the output density in V/sqrt(Hz), as ngspice's onoise_spectrum).
proc zt::cds::parse_spectrum {text tag} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp "^ZT $tag (\\d+) (\\S+) (\\S+)" $l -> k f v]} { lappend out [list $f $v] }
    }
    return $out
}

# The variance (V^2) of the difference of two samples of a stationary noise
# taken dt apart, from its one-sided density (a spectrum {f s}, s in
# V/sqrt(Hz)): int s(f)^2 4 sin^2(pi f dt) df over the spectrum's band, s^2
# taken as a power law between grid points, the weight's mean (2) once it
# turns faster than the sub-steps follow (f dt > 20). With dt "" the plain
# integral (one sample's variance).
proc zt::cds::cds_weighted {spec dt {sub 200}} {
    set pi [expr {acos(-1)}]
    set v 0.0
    for {set i 0} {$i < [llength $spec] - 1} {incr i} {
        lassign [lindex $spec $i] f0 s0
        lassign [lindex $spec $i+1] f1 s1
        set p0 [expr {$s0 * $s0}]; set p1 [expr {$s1 * $s1}]
        if {$f0 <= 0 || $f1 <= $f0} { error "cds_weighted: frequencies not rising ($f0, $f1)" }
        set lr [expr {log(double($f1) / $f0)}]
        set q [expr {($p0 > 0 && $p1 > 0) ? log($p1 / $p0) / $lr : 0.0}]
        set h [expr {$lr / $sub}]
        for {set j 0} {$j <= $sub} {incr j} {
            set x [expr {$j * $h}]
            set f [expr {$f0 * exp($x)}]
            set pf [expr {($p0 > 0 && $p1 > 0) ? $p0 * exp($q * $x) : $p0 + ($p1 - $p0) * $x / $lr}]
            if {$dt eq ""} { set w 1.0 } elseif {$f * $dt > 20} { set w 2.0 } else { set w [expr {4.0 * sin($pi * $f * $dt) ** 2}] }
            set c [expr {($j == 0 || $j == $sub) ? 0.5 : 1.0}]
            set v [expr {$v + $c * $h * $pf * $w * $f}]
        }
    }
    return $v
}

# The noise figures' second opinion, in the frequency domain from the same
# sources the transient draws (sizes sz: each a zero-order hold of step ts,
# so each density carries sinc^2(pi f ts); the column's white part and its
# Lorentzians, each on switch's white current) through the read's states'
# transfers (the states deck: R the reset sample, S the signal sample, F the
# reset's release) to what each sample holds: vr (R), vs (S) and, at the
# signal sample, the column's noise n_r at the release: from then on the
# floating pd follows its column by k (a divider of its capacitances), so
# pd - pd0 = k (col - col_r) and col - col0 = g (pd - pd0) + n: at the signal
# sample the column carries - g k / (1 - g k) n_r (g the follower path's gain
# gpd, k the states deck's kpd). The samples are taken as independent (the
# 1/f part shared between them left in: it makes this opinion high by its
# share). The output adds the buffer's own CDS from its .noise spectrum
# (bufspec, the two reads dt_buf apart). Returns {caps_uv out_uv vr_uv
# vs_uv rel_uv}.
proc zt::cds::noise_fd {sz states gpd kpd bufspec dt_buf} {
    set ts [dict get [zt::spec] benches noise ts]
    set pi [expr {acos(-1)}]
    set fk [dict get $sz lorentz]
    set var [dict create]
    foreach {node pairs} {vr {hRc c hRw w} vs {hSc c hSw w} rel {hFc c}} {
        set v 0.0
        foreach {tag src} $pairs {
            set pts {}
            foreach p [dict get $states $tag] {
                lassign $p f h2
                set x [expr {$pi * $f * $ts}]
                set zoh [expr {$x > 0 ? (sin($x) / $x) ** 2 : 1.0}]
                if {$src eq "c"} {
                    set si [dict get $sz a]
                    foreach k $fk { set si [expr {$si + [dict get $sz c] / $k / (1.0 + ($f / $k) ** 2)}] }
                } else {
                    set si [dict get $sz isw]
                }
                lappend pts [list $f [expr {sqrt($si * $zoh * $h2)}]]
            }
            set v [expr {$v + [cds_weighted $pts ""]}]
        }
        dict set var $node $v
    }
    set m [expr {$gpd * $kpd / (1.0 - $gpd * $kpd)}]
    set caps2 [expr {[dict get $var vr] + [dict get $var vs] + $m ** 2 * [dict get $var rel]}]
    set buf2 [cds_weighted $bufspec $dt_buf]
    return [dict create caps_uv [expr {1e6 * sqrt($caps2)}] out_uv [expr {1e6 * sqrt($caps2 + $buf2)}] \
        vr_uv [expr {1e6 * sqrt([dict get $var vr])}] vs_uv [expr {1e6 * sqrt([dict get $var vs])}] \
        rel_col_uv [expr {1e6 * sqrt([dict get $var rel])}] rel_uv [expr {1e6 * $m * sqrt([dict get $var rel])}] \
        gpd $gpd kpd $kpd]
}

# The kT/C proof on the noise bench's own transient sources: the switch
# alone, on, between an ideal source ktc_below under the column's level and
# its hold cap,
# with the sources noise_sources writes (the switch's thermal noise a seeded
# TRRANDOM current across it, sized from its .noise resistance at the
# temperature t: the static deck's sw_sv0_<t>), the held node sampled
# ktc_samples times, six of the switch's time constants on its cap apart
# (ktc_dt at least; spec benches noise). One deck a temperature.
proc zt::cds::noise_ktc_deck {corner schematic static_raw sz t} {
    variable k
    set c [zt::corner $corner]
    set n [dict get [zt::spec] benches noise]
    set T [expr {$t + 273.15}]
    set rsw [expr {[dict get $static_raw sw_sv0_$t] / (4 * $k * $T)}]
    set szt [dict merge $sz [dict create isw [expr {4 * $k * $T / $rsw}] a 0.0 c 0.0]]
    set vcol [expr {[dict get $static_raw col_hi] - [dict get $n ktc_below]}]
    # samples six time constants of the switch on its cap apart, or ktc_dt
    set C [dict get [zt::caps::hold_cap [dict get $c cap]] vr]
    set dt [expr {max([dict get $n ktc_dt], 6.0 * $rsw * $C)}]
    set vdd [dict get $c vdd]
    set ns [dict get $n ktc_samples]
    set t0 [expr {20 * $dt}]
    set meas "let kk = 0\nwhile kk < $ns\n  let tt = $t0 + kk * $dt\n  meas tran m_v find v(kvr) at=\$&tt\n"
    append meas "  echo \"ZT kt \$&kk \$&m_v\"\n  let kk = kk + 1\nend\n"
    return [zt::fill bench_noise_ktc [list @CORNER@ $corner @TEMP@ $t \
        @MODELS@ [file join [zt::kit] libs.tech ngspice models] \
        @MOS@ [dict get $c mos] @CAP@ [dict get $c cap] @DIO@ [dict get $c dio] \
        @NETLIST@ [file normalize $schematic] @VDD@ $vdd @VCOL@ [format %.4f $vcol] \
        @SWITCH@ [zt::bench::switch_leaf $schematic] @RSW@ [format %.4g $rsw] \
        @SOURCES@ [noise_sources $szt kcol kvr kvs $vdd] @SEED@ [dict get $n seed] \
        @TS@ [dict get $n ts] @TSTOP@ [expr {$t0 + $ns * $dt}] @MEAS@ $meas]]
}
# The proof's figure: the held node's rms over the samples against
# sqrt(kT/C) of the hold cap at the corner's cap section.
proc zt::cds::noise_ktc_figure {corner t text} {
    variable k
    set v {}
    foreach l [split $text \n] { if {[regexp {^ZT kt \S+ (\S+)} $l -> x] && [string is double -strict $x]} { lappend v $x } }
    set C [dict get [zt::caps::hold_cap [dict get [zt::corner $corner] cap]] vr]
    set want [dict get [zt::spec] benches noise ktc_samples]
    if {[llength $v] < $want} { return [dict create tran_uv failed samples [llength $v]] }
    set st [rms_se [list $v]]
    return [dict create tran_uv [expr {1e6 * [dict get $st rms]}] se_uv [expr {1e6 * [dict get $st se]}] \
        rho1 [dict get $st rho1] samples [llength $v] ktc_uv [expr {1e6 * sqrt($k * ($t + 273.15) / $C)}]]
}

# The reads of a noise transient that give samples CDS samples from an array
# of cols columns: every column is read at every read, the first read (from
# the cold start) left out.
proc zt::cds::noise_reads {samples cols} {
    return [expr {($samples + $cols - 1) / $cols + 1}]
}

# The noise read's timing: the read with the column buffer's phase after the
# hold (vs, then vr, each for t_buf onto the spec's load), where the column
# hands its levels over: the row is measured there.
proc zt::cds::noise_timing {} { return [timing 1] }

# The reads a noise transient of a corner's netlist runs (samples: "" for
# the spec's benches noise samples).
proc zt::cds::noise_nreads {netlist top samples} {
    set n [dict get [zt::spec] benches noise]
    set cols [zt::bench::cols_of [zt::bench::top_ports $netlist $top]]
    return [noise_reads [expr {$samples eq "" ? [dict get $n samples] : $samples}] $cols]
}

# The two transients of a corner: the static case (samples of the tracking
# vr) and the CDS read of the view's array, every column with its own sources
# and read at every read, the column buffer reading each column's held pair
# onto the spec's load after the hold (its own noise at each out, its
# reference's at vbp). Its array.sp: run_files with the buffer's phase over
# the reads (noise_array_opts).
# samples: the CDS samples to take (default the spec's benches noise samples).
proc zt::cds::noise_tran_decks {corner view netlist top sz static_text {samples ""}} {
    set s [zt::spec]
    set n [dict get $s benches noise]
    set vdd [dict get [zt::corner $corner] vdd]
    set tm [noise_timing]
    # static: samples 1 us apart after 5 us
    set ns [dict get $n static_samples]
    set meas "let kk = 0\nwhile kk < $ns\n  let tt = 5u + kk * 1u\n  meas tran m_v find v(vr) at=\$&tt\n"
    append meas "  echo \"ZT st \$&kk \$&m_v\"\n  let kk = kk + 1\nend\n"
    # the static deck's circuit up to its marker line (the static case alone)
    set cut [string first "* zt: the static case's transient takes the circuit above this line" $static_text]
    if {$cut < 0} { error "noise_tran_decks: the static deck has no marker line for its transient's circuit" }
    set circ [string range $static_text 0 [expr {$cut - 1}]]
    # each transient keeps only the nodes it measures (the whole circuit's
    # waveforms of a 100-read run took about 4 GB)
    set st [deck bench_noise [list @READS@ $ns @CORNER@ $corner @VIEW@ schematic @CASE@ static \
        @CIRCUIT@ $circ @SOURCES@ [noise_sources $sz col vr vs $vdd] @SEED@ [dict get $n seed] @SAVE@ "v(vr)" \
        @TS@ [dict get $n ts] @TSTOP@ [expr {5e-6 + $ns * 1e-6}] @MEAS@ $meas]]
    # the CDS read, repeated, every column read
    set cols [zt::bench::cols_of [zt::bench::top_ports $netlist $top]]
    set nr [noise_nreads $netlist $top $samples]
    set stop [expr {[dict get [instants $tm [expr {$nr - 1}]] t_m] + [dict get $tm t_gap]}]
    set src [noise_ref_source $sz]; set meas ""; set save {}
    for {set c 0} {$c < $cols} {incr c} {
        set sfx [expr {$c ? "_c$c" : ""}]
        append src [noise_sources $sz col_$c vr_$c vs_$c $vdd $sfx out_$c]
        append meas [meas_reads $tm 0 $nr rd$sfx $c]
        lappend save v(vr_$c) v(vs_$c) v(x1.pd_0_$c) v(col_$c) v(out_$c)
    }
    set rd [deck bench_noise [list @READS@ $nr @CORNER@ $corner @VIEW@ $view @CASE@ cds \
        @CIRCUIT@ ".include array.sp" @SOURCES@ $src @SAVE@ [join $save] \
        @SEED@ [dict get $n seed] @TS@ [dict get $n ts] @TSTOP@ $stop @MEAS@ $meas]]
    return [list $st $rd]
}
# The array options of the noise transient's array.sp: the buffer's phase
# over nr reads, with the read's start (every held node on its column until
# t_init, lib/read.tcl): without it the extracted SS transient stopped at
# t_init, "timestep too small" (measured; the first read is left out of the
# figure either way).
proc zt::cds::noise_array_opts {nr} { return [dict create buf 1 nreads $nr] }

# Noise figures: the rms of the CDS where the column hands it over (the
# buffer's vr read less its vs read, each as the load holds it at the end
# of its window: the row's figure) over every column's reads (the first,
# from the cold start, left out; each column's own mean removed) with its
# standard error (rms_se); the same at the hold caps (vr - vs at the next
# release: a part, cds_noise_caps); the static case's transient rms against
# its .noise, kT/C. A figure under the load's sqrt(2kT/C) is a bench bug, not
# a figure: no band limit is built between the buffer and its load, and the
# load samples full band. cols: the columns the transient read (tags rd,
# rd_c1, ...); reads: the reads it ran, the cold first included.
proc zt::cds::noise_figures {corner static_raw sz rd_text st_text cols reads} {
    variable k
    set series {}; set caps {}; set short {}
    for {set c 0} {$c < $cols} {incr c} {
        set rs [lrange [parse_reads $rd_text [expr {$c ? "rd_c$c" : "rd"}]] 1 end]
        # a read the transient did not reach (it stopped) has no figure
        set out {}; set cds {}
        foreach r $rs {
            if {[dict exists $r cdsb] && [string is double -strict [dict get $r cds]]} {
                lappend out [dict get $r cdsb]; lappend cds [dict get $r cds]
            }
        }
        if {[llength $out] < $reads - 1} { lappend short "column $c [llength $out] of [expr {$reads - 1}]" }
        lappend series $out; lappend caps $cds
    }
    set n [tcl::mathop::+ 0 {*}[lmap x $series {llength $x}]]
    set f [dict create samples $n reads $reads cols $cols sizes $sz static $static_raw]
    if {[llength $short] || $n < 10} {
        return [dict merge $f [list cds_noise failed note "reads that gave a figure: [join $short {, }]"]]
    }
    set st [rms_se $series]
    dict set f cds_noise [expr {1e6 * [dict get $st rms]}]
    dict set f cds_noise_se [expr {1e6 * [dict get $st se]}]
    dict set f rho1 [dict get $st rho1]
    dict set f rms_col [lmap x $series {expr {1e6 * [rms $x]}}]
    set C [dict get [zt::caps::hold_cap [dict get [zt::corner $corner] cap]] vr]
    set T [expr {[dict get [zt::corner $corner] temp] + 273.15}]
    dict set f floor_uv [expr {1e6 * sqrt(2 * $k * $T / $C)}]
    dict set f cap $C
    # the part at the hold caps
    set sc [rms_se $caps]
    dict set f cds_noise_caps [expr {1e6 * [dict get $sc rms]}]
    dict set f cds_noise_caps_se [expr {1e6 * [dict get $sc se]}]
    dict set f rms_col_caps [lmap x $caps {expr {1e6 * [rms $x]}}]
    # the load's floor: two full-band samples of the spec's load and of any
    # capacitance the column builds on the buffer's output beside it
    set CL [expr {[dict get [zt::spec] buffer load_f] + [zt::caps::buffer_out_cap [dict get [zt::corner $corner] cap]]}]
    dict set f load $CL
    dict set f floor_out_uv [expr {1e6 * sqrt(2 * $k * $T / $CL)}]
    # the buffer's own part from its .noise spectrum (the static deck): one
    # sample of the load, and the difference of its two reads (dt apart);
    # the second opinion of the figure and of its part at the caps (noise_fd,
    # from the states deck's transfers)
    set tm [noise_timing]
    set dtb [expr {[dict get $tm o_rdr] - [dict get $tm o_rds]}]
    if {[dict exists $static_raw bufspec] && [llength [dict get $static_raw bufspec]] > 1} {
        set sp [dict get $static_raw bufspec]
        dict set f buf_sample_uv [expr {1e6 * sqrt([cds_weighted $sp ""])}]
        dict set f buf_cds_uv [expr {1e6 * sqrt([cds_weighted $sp $dtb])}]
        if {[dict exists $static_raw states]} {
            set fd [noise_fd $sz [dict get $static_raw states] [dict get $static_raw gpd] [dict get $static_raw kpd] $sp $dtb]
            dict set f second [dict get $fd out_uv]
            dict set f second_caps [dict get $fd caps_uv]
            dict set f fd $fd
        }
    }
    if {[dict get $f cds_noise] < [dict get $f floor_out_uv]} {
        dict set f note [format "bench bug: CDS noise %.1f uV at the buffer's output under the load's sqrt(2kT/C) %.1f uV (no band limit is built before the load)" \
            [dict get $f cds_noise] [dict get $f floor_out_uv]]
        dict set f cds_noise_measured [dict get $f cds_noise]
        dict set f cds_noise failed
        dict unset f cds_noise_se
    }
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
