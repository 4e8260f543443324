# mc.tcl: Monte Carlo over the kit's mismatch models, seeds fixed and listed.
# The offset row is measured here (bench_mc_offset: the same input on both
# samples, the column buffer included); the INL and droop benches run per
# seed too, each row held over its seeds by the spec's one rule (mean + k
# sigma). One ngspice run a seed, in its own run folder, spread over the
# cores by zt::bench::pool; in a run, setseed N before every reset draws the
# same devices for each of its analyses (measured: the op of a mismatch
# device repeats to every digit; a second seed differs).
namespace eval zt::mc {}
if {[info commands ::zt::cds::run_view] eq ""} { source [file join [file dirname [info script]] runner.tcl] }

# The seeds of an n-seed run: seed0 .. seed0 + n - 1 (spec mismatch).
proc zt::mc::seeds {n} {
    if {![string is integer -strict $n] || $n < 1} { error "seeds: a count of seeds, got '$n'" }
    set s0 [dict get [zt::spec] mismatch seed0]
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$s0 + $i}] }
    return $out
}

# The mismatch form of a corner (the kit's *_mismatch sections).
proc zt::mc::mm {corner} { return ${corner}_mm }

# A deck made for one seed: setseed before every reset.
proc zt::mc::seeded {deck seed} {
    set n [regsub -all {\nreset\n} $deck "\nsetseed $seed\nreset\n" out]
    if {$n == 0} { error "deck has no reset to seed" }
    return $out
}

# Mean and sample sigma of a list.
proc zt::mc::stats {xs} {
    set n [llength $xs]
    if {$n < 2} { error "stats of $n values" }
    set m 0.0; foreach x $xs { set m [expr {$m + $x}] }; set m [expr {$m / $n}]
    set v 0.0; foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
    return [list $m [expr {sqrt($v / ($n - 1))}]]
}

# How a row is held over mismatch (the same rule for every row): mean + k sigma
# of its figure over the seeds, k from the spec.
proc zt::mc::held {xs} {
    lassign [stats $xs] m s
    return [expr {$m + [dict get [zt::spec] mismatch rule_k] * $s}]
}

# ------------------------------------------------------------------ offset

# The offset levels: {name drop ...} (spec mismatch levels: how far under its
# reset level the column sits in each read).
proc zt::mc::levels {} { return [dict get [zt::spec] mismatch levels] }

# The array include for the offset bench: mismatch corner, the buffer's
# phase, row 0 held in reset (the level set by vrst, per read).
proc zt::mc::offset_files {corner view netlist top} {
    return [zt::cds::run_files [mm $corner] $view $netlist $top [dict create buf 1 hold_reset 1]]
}

# The offset's measurement after one read's transient, for one column: the
# held pair at the read's end and the buffer's two reads (vs, then vr, each at
# the end of its window), echoed as "ZT <tag> vr vs bs br d db": the four
# levels, then vr - vs and br - bs, each measured in ngspice as a difference
# (a level is echoed to 6 digits: the buffer's reads near 1 V, at the dark
# level, came in 10 uV steps; br - bs is read on out less bs's echoed value).
# tm: zt::cds::timing with the buffer's phase.
proc zt::mc::offset_meas {tm tag vr vs out} {
    dict with tm {
        set tmk [expr {$s0 + $period}]
        set tbs [expr {$s0 + $o_rds + $w_buf}]
        set tbr [expr {$s0 + $o_rdr + $w_buf}]
    }
    set t "meas tran m_vr find v($vr) at=$tmk\nmeas tran m_vs find v($vs) at=$tmk\n"
    append t "meas tran m_bs find v($out) at=$tbs\nmeas tran m_br find v($out) at=$tbr\n"
    append t "let zt_d = v($vr) - v($vs)\nmeas tran m_d find zt_d at=$tmk\n"
    append t "set zt_ref = \"\$&m_bs\"\nlet zt_q = v($out) - (\$zt_ref)\n"
    append t "meas tran m_q0 find zt_q at=$tbs\nmeas tran m_q1 find zt_q at=$tbr\nlet m_db = m_q1 - m_q0\n"
    append t "echo \"ZT $tag \$&m_vr \$&m_vs \$&m_bs \$&m_br \$&m_d \$&m_db\"\n"
    return $t
}

# The vrst that puts the column a level's drop under its reset level:
# gain, the read chain's gain from pd to the column (bench_inl's, nominal).
proc zt::mc::level_vrst {corner drop gain} {
    set vdd [dict get [zt::corner $corner] vdd]
    set vtop [expr {$vdd - [dict get [zt::spec] read vrst_below]}]
    return [format %.4f [expr {$vtop - $drop / $gain}]]
}

# The deck: one single read per level, each its own transient (vrst at the
# reset level less the level's drop; setseed before each reset, so every
# level sees the same devices), each starting as the reads do, the held
# nodes on the column and the buffer's gate on vr. Measured per read k and
# column c (offset_meas): "ZT mc k c vr vs bs br d db".
# gain: the read chain's gain from pd to the column (bench_inl's, nominal):
# a level drop at the column is drop / gain at vrst.
# reltol: the transient's, reltol_default unless given. At 1e-4 a run's
# integration error moved every column's offset of that run alike, by a
# share of the offset's own sigma at the bottom level, more on the
# extraction (hand/README.md, issue 7's table); column.mc_offset_converged
# and array.mc_offset_extracted hold the first seed at 1e-5 to itself at 1e-6.
namespace eval zt::mc { variable reltol_default 1e-5 }
proc zt::mc::offset_deck {corner view seed cols gain {reltol ""}} {
    variable reltol_default
    if {$reltol eq ""} { set reltol $reltol_default }
    set tm [zt::cds::timing 1]
    set t ""; set k 0
    set stop [expr {[dict get $tm s0] + [dict get $tm period] + [dict get $tm t_gap]}]
    foreach {name drop} [levels] {
        append t "* level $name\nalterparam per = 1\nalterparam vrst = [level_vrst $corner $drop $gain]\n"
        append t "setseed $seed\nreset\ntran [zt::cds::tstep $tm] $stop\n"
        for {set c 0} {$c < $cols} {incr c} {
            append t [offset_meas $tm "mc $k $c" vr_$c vs_$c out_$c]
        }
        incr k
    }
    return [zt::fill bench_mc_offset [list @CORNER@ [mm $corner] @VIEW@ $view @SEED@ $seed @RELTOL@ $reltol @LEVELS@ $t]]
}

# Parse one seed's output: list of {level col vr vs bs br d db}.
proc zt::mc::parse_offset {text} {
    set lv [dict keys [levels]]
    set out {}
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lrange $w 0 1] ne {ZT mc}} continue
        lassign [lrange $w 2 end] k c vr vs bs br d db
        lappend out [list [lindex $lv $k] $c $vr $vs $bs $br $d $db]
    }
    return $out
}

# Run the offset Monte Carlo: n seeds at a corner on one netlist. Returns
# {figures {offset_sigma mV} raw {...}}; writes results/bench_mc_<corner>_<view>.tcl.
# raw: seeds, per level the offsets (mV) at the held pair (caps) and through
# the buffer (buf), their mean and sigma, and every sample {seed col caps buf}.
# reltol: offset_deck's.
proc zt::mc::run_offset {netlist top view corner n gain rundir resultdir {tag ""} {reltol ""}} {
    set cols [zt::bench::cols_of [zt::bench::top_ports $netlist $top]]
    set files [offset_files $corner $view $netlist $top]
    set tasks {}
    foreach seed [seeds $n] {
        lappend tasks [list $seed [file join $rundir mc${tag}_offset_${view}_${corner}_$seed] \
            [offset_deck $corner $view $seed $cols $gain $reltol] $files]
    }
    set res [zt::bench::pool $tasks [list zt::mc::progress "offset $view $corner"]]
    return [offset_result $res $n $cols $view $corner $resultdir]
}

proc zt::mc::progress {what key raw rd} {
    variable done
    if {![info exists done($what)]} { set done($what) 0 }
    incr done($what)
    if {$done($what) % 10 == 0} { puts stderr "  [clock format [clock seconds] -format %H:%M:%S] mc $what: $done($what) seeds done" }
}

proc zt::mc::offset_result {res n cols view corner resultdir} {
    set lv [dict keys [levels]]
    set samples [dict create]
    foreach l $lv { dict set samples $l {} }
    set bad {}
    foreach seed [seeds $n] {
        set rows [parse_offset [zt::read_file [file join [dict get $res $seed rundir] ngspice.out]]]
        if {[llength $rows] != [llength $lv] * $cols} { lappend bad $seed; continue }
        foreach r $rows {
            set num 1
            foreach x [lrange $r 2 end] { if {![string is double -strict $x]} { set num 0 } }
            if {!$num} { lappend bad $seed; continue }
            lassign $r l c vr vs bs br d db
            dict lappend samples $l [list $seed $c [expr {1e3 * $d}] [expr {1e3 * $db}]]
        }
    }
    set raw [dict create seeds [seeds $n] cols $cols bad $bad]
    set fig ""
    foreach l $lv {
        set caps [lmap s [dict get $samples $l] {lindex $s 2}]
        set buf [lmap s [dict get $samples $l] {lindex $s 3}]
        if {[llength $buf] < 2} { set fig failed; continue }
        lassign [stats $caps] mc sc
        lassign [stats $buf] mb sb
        dict set raw $l [dict create n [llength $buf] mean_caps $mc sigma_caps $sc mean_buf $mb sigma_buf $sb \
            samples [dict get $samples $l]]
        if {$fig ne "failed" && ($fig eq "" || $sb > $fig)} { set fig $sb; dict set raw worst_level $l }
    }
    # every seed must give its reads: a seed that did not is a bench failure
    if {[llength $bad]} { set fig failed; dict set raw note "no reads from seeds [join $bad ,]" }
    set f [dict create offset_sigma $fig]
    if {$resultdir ne ""} {
        set b [zt::measure offset_sigma]
        zt::bench::write_result [file join $resultdir ${b}_${corner}_$view.tcl] $b $corner $view $f $raw
    }
    return [dict create figures $f raw $raw view $view]
}

# ------------------------------------------------------------------ INL, droop

# One deck run once per seed (setseed before each reset), spread over the
# cores: returns seed -> the run's ngspice output.
proc zt::mc::run_seeded {what deck files n rundir} {
    set tasks {}
    foreach seed [seeds $n] {
        lappend tasks [list $seed [file join $rundir mc_${what}_$seed] [seeded $deck $seed] $files]
    }
    set res [zt::bench::pool $tasks [list zt::mc::progress [string map {_ " "} $what]]]
    set out [dict create]
    foreach seed [seeds $n] { dict set out $seed [zt::read_file [file join [dict get $res $seed rundir] ngspice.out]] }
    return $out
}

# The INL bench per seed, at the nominal run's photocurrents and one more 2 %
# past the last (a seed whose gain is lower still spans the range; one whose
# gain is higher leaves it out). Row held at mean + k sigma over the seeds;
# view "mc" in the result file.
proc zt::mc::run_inl {netlist top view corner n currents rundir resultdir} {
    set cur [concat $currents [expr {1.02 * [lindex $currents end]}]]
    set files [zt::cds::run_files [mm $corner] $view $netlist $top {buf 1}]
    set cols [zt::bench::cols_of [zt::bench::top_ports $netlist $top]]
    set outs [run_seeded inl_${view}_$corner [zt::cds::inl_deck [mm $corner] $view $cur $cols] $files $n $rundir]
    set vals {}; set per [dict create]; set bad {}
    dict for {seed text} $outs {
        set f [zt::cds::inl_figures $text $cur]
        set v [dict get $f inl]
        if {![string is double -strict $v]} { lappend bad $seed; continue }
        lappend vals $v
        dict set per $seed [dict create cds_inl $v inl_caps [dict get $f inl_caps] inl_buf [dict get $f inl_buf] span [dict get $f span]]
    }
    return [held_result cds_inl $corner $vals $per $bad $resultdir]
}

# The droop bench per seed, the spec's one case (held low, no row selected),
# at the nominal run's photocurrent for the bottom of the range.
proc zt::mc::run_droop {netlist top view corner n iph_b rundir resultdir} {
    set vdd [dict get [zt::corner $corner] vdd]
    set vrst [expr {$vdd - [dict get [zt::cds::timing] vrst_below]}]
    set cols [zt::bench::cols_of [zt::bench::top_ports $netlist $top]]
    set case [dict get [zt::spec] mismatch droop_case]
    set files [zt::cds::run_files [mm $corner] $view $netlist $top]
    set outs [run_seeded droop_${view}_$corner [zt::cds::droop_deck [mm $corner] $view $vdd $vrst $iph_b $cols $case] $files $n $rundir]
    set vals {}; set per [dict create]; set bad {}
    dict for {seed text} $outs {
        set h [zt::cds::parse_droop $text]
        if {![dict exists $h $case] || ![string is double -strict [dict get $h $case dvr]]} { lappend bad $seed; continue }
        # the worst single cap, as the nominal bench's figure
        set v [expr {1e3 * max(abs([dict get $h $case dvr]), abs([dict get $h $case dvs]))}]
        lappend vals $v
        dict set per $seed [dict create droop $v dvr [dict get $h $case dvr] dvs [dict get $h $case dvs]]
    }
    return [held_result droop $corner $vals $per $bad $resultdir]
}

# A row's figure over its seeds by the spec's rule, with the mean, sigma,
# worst seed and the per-seed figures; a seed that gave none fails the row.
# The result names the row's own bench (its measure) with view mc.
proc zt::mc::held_result {row corner vals per bad resultdir} {
    set bench [zt::measure $row]
    set raw [dict create per_seed $per bad $bad n [llength $vals] rule_k [dict get [zt::spec] mismatch rule_k]]
    if {[llength $bad] || [llength $vals] < 2} {
        set fig failed
        dict set raw note "no figure from seeds [join $bad ,]"
    } else {
        lassign [stats $vals] m s
        set fig [held $vals]
        dict set raw mean $m; dict set raw sigma $s
        set w [lindex [lsort -real -decreasing $vals] 0]
        dict set raw worst $w
        dict for {seed d} $per { if {[dict get $d $row] == $w} { dict set raw worst_seed $seed; break } }
    }
    set f [dict create $row $fig]
    if {$resultdir ne ""} {
        zt::bench::write_result [file join $resultdir ${bench}_${corner}_mc.tcl] $bench $corner mc $f $raw
    }
    return [dict create figures $f raw $raw view mc]
}

# ------------------------------------------------------------------ sets

# The nominal figures the Monte Carlo needs at its corners: INL's
# photocurrents and, for droop, the photocurrent at the bottom of the range.
# nominal: a zt::cds::run_view result holding inl at the INL corners and
# droop at the droop corners.
proc zt::mc::inputs {nominal corner what} {
    switch -- $what {
        currents { return [lmap p [dict get $nominal inl $corner raw points] {dict get $p iph}] }
        iph_b    { return [dict get $nominal droop $corner raw iph_b] }
        gain    { return [dict get $nominal inl $corner raw gain] }
        coltop  { return [dict get $nominal read $corner raw dark colr] }
        default { error "no Monte Carlo input '$what' (currents, iph_b, gain, coltop)" }
    }
}

# Run the Monte Carlo of every row it holds at the given corners, n seeds:
# where = {offset_sigma {corners} cds_inl {corners} droop {corners}}. Returns
# row -> corner -> {figures raw}.
proc zt::mc::run_all {netlist top view n where nominal rundir resultdir} {
    set out [dict create]
    dict for {row corners} $where {
        foreach c $corners {
            # the row's own bench (its measure), under mismatch
            switch -- [zt::measure $row] {
                bench_mc     { set r [run_offset $netlist $top $view $c $n [inputs $nominal $c gain] $rundir $resultdir] }
                bench_inl    { set r [run_inl $netlist $top $view $c $n [inputs $nominal $c currents] $rundir $resultdir] }
                bench_droop  { set r [run_droop $netlist $top $view $c $n [inputs $nominal $c iph_b] $rundir $resultdir] }
                default      { error "no Monte Carlo for row $row (measured by [zt::measure $row])" }
            }
            dict set out $row $c $r
        }
    }
    return $out
}

# The offsets (mV) of the worst level through the buffer, every column of
# every seed: what the histogram shows.
proc zt::mc::offset_samples {r} {
    set l [dict get $r raw worst_level]
    return [lmap s [dict get $r raw $l samples] {lindex $s 3}]
}

# The Monte Carlo section of a report (Markdown): the rule, the seeds, per row
# and corner the mean, sigma, worst seed and the held figure against the
# limit; the offset per level at the held pair and through the buffer.
proc zt::mc::report {all n {png ""}} {
    set s [zt::spec]
    set sd [seeds $n]
    set t "Seeds [lindex $sd 0]..[lindex $sd end] ($n, one ngspice run each; the kit's *_mismatch sections). "
    append t "Rule for every row: its figure over the seeds held at mean + [dict get $s mismatch rule_k] sigma; the offset row's figure is itself the sigma of the column offset over every column of every seed.\n\n"
    append t "| row | corner | view | seeds | mean | sigma | worst seed | figure | limit | margin |\n|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {row byc} $all {
        set rw [dict get $s rows $row]
        dict for {c r} $byc {
            set f [dict get $r figures $row]
            set raw [dict get $r raw]
            set m [expr {[string is double -strict $f] ? [format "%.0f %%" [expr {100.0 * ([dict get $rw limit] - $f) / [dict get $rw limit]}]] : "-"}]
            if {$row eq "offset_sigma"} {
                set l [expr {[dict exists $raw worst_level] ? [dict get $raw worst_level] : ""}]
                set mean [expr {$l ne "" ? [format %.4f [dict get $raw $l mean_buf]] : "-"}]
                set sig [expr {$l ne "" ? [format %.4f [dict get $raw $l sigma_buf]] : "-"}]
                set ws "-"
            } else {
                set mean [expr {[dict exists $raw mean] ? [format %.4g [dict get $raw mean]] : "-"}]
                set sig [expr {[dict exists $raw sigma] ? [format %.3g [dict get $raw sigma]] : "-"}]
                set ws [expr {[dict exists $raw worst_seed] ? "[dict get $raw worst_seed] ([format %.4g [dict get $raw worst]])" : "-"}]
            }
            append t "| $row | $c | [expr {[dict exists $r view] ? [dict get $r view] : {schematic}}] | $n | $mean | $sig | $ws | [zt::check::fmt $f] [dict get $rw unit] | [dict get $rw limit] | $m |\n"
        }
    }
    if {[dict exists $all offset_sigma]} {
        append t "\nColumn offset after CDS, same input on both samples (mV), per level: at the held pair (vr - vs) and through the buffer (its vr read less its vs read):\n\n"
        append t "| corner | level | samples | mean caps | sigma caps | mean buffer | sigma buffer |\n|---|---|---|---|---|---|---|\n"
        dict for {c r} [dict get $all offset_sigma] {
            foreach {l drop} [levels] {
                if {![dict exists $r raw $l]} continue
                set d [dict get $r raw $l]
                append t [format "| %s | %s (%.2f V under the reset level) | %d | %.4f | %.4f | %.4f | %.4f |\n" $c $l $drop \
                    [dict get $d n] [dict get $d mean_caps] [dict get $d sigma_caps] [dict get $d mean_buf] [dict get $d sigma_buf]]
            }
        }
    }
    if {$png ne ""} { append t "\n!\[CDS offset histogram\]([file tail $png])\n" }
    return $t
}
