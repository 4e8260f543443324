# bufnoise.tcl: the CDS noise row at the column buffer's output, analysis
# and attempts. The row is measured where the column hands its levels over:
# the buffer's vr read less its vs read on the spec's load (200 fF), each as
# the load holds it at the end of its window. Analysis (hand/README.md, "CDS
# noise at the buffer's output"): a load of C sampled full band carries
# sqrt(kT/C) a sample from whatever drives it through a resistance (the
# follower's 1/gm), sqrt(2kT/C) on the difference of two samples: 234.5 uV
# at 125 C for 200 fF, over the 150 uV row before the buffer's own excess
# (its current source, its reference) or the hold caps' part. Only a band
# limit built into the column lowers it: more capacitance on out (a cap of
# its own), which the buffer must then slew across the CDS range within its
# window, from a current the current row (8 uA at 1.32 V) leaves little of.
# The attempts (each the buffer alone, hand/bench_bufnoise.sp, filled and
# run by hand/bufnoise_deck.tcl) and what each leaves the row:
#   built  the buffer as built
#   a1     its reference filtered (a cap from vbp to vdd, one an array): the
#          reference's noise, mirrored into every column, leaves the band
#   a2     a1 and a band limit of its own (a cap on out, every column), the
#          bias as built
#   a3     a2 with the buffer (and its bias) a3's m times, so that it slews
#          the range onto the larger load in its window
# Each is held at the noise row's corners (the hand's part at the hold caps
# and the attempt's buffer part, in power: an estimate, the part at the caps
# from the hand), at the buffer's settling (its error at t_buf against the
# settling row's limit) and at the current row (the hand's column current at
# its corner plus what the attempt adds to the buffer's).
namespace eval zt::hand::bufnoise {
    # name -> {what, cf (F, vbp to vdd), co (F, on out), m (the buffer's multiple)}
    variable attempts {
        built {what "as built" cf 0 co 0 m 1}
        a1    {what "reference filtered: 10 pF from vbp to vdd" cf 10e-12 co 0 m 1}
        a2    {what "a1 and 2 pF on out (a band limit of its own), bias as built" cf 10e-12 co 2e-12 m 1}
        a3    {what "a2 with the buffer and its bias x10" cf 10e-12 co 2e-12 m 10}
    }
}
if {[info commands ::zt::hand::bufnoise::deck] eq ""} { source [file join $::zt::root hand bufnoise_deck.tcl] }
if {[info commands ::zt::cds::cds_weighted] eq ""} { source [file join $::zt::root lib runner.tcl] }

# The corners the study runs: the noise row's, and the current row's.
proc zt::hand::bufnoise::corners {} {
    set cs [zt::bench_corners bench_noise]
    foreach c [dict get [zt::row current] cond corners] { if {$c ni $cs} { lappend cs $c } }
    return $cs
}

# The attempts' figures from their runs ({attempt corner} -> raw, with bsp
# the spectrum) and the hand analysis (an, zt::hand::rows::analyse): per
# attempt and corner, the buffer's current, one sample's noise, the CDS of
# its two reads (dt apart, the noise read's timing), its settling error; per
# attempt, the row's estimate at each noise corner, the current at the
# current row's corner, and what it misses.
proc zt::hand::bufnoise::analyse {runs an} {
    variable attempts
    set tm [zt::cds::noise_timing]
    set dt [expr {[dict get $tm o_rdr] - [dict get $tm o_rds]}]
    set lim_n [dict get [zt::row cds_noise] limit]
    set lim_s [dict get [zt::row settling] limit]
    set lim_i [dict get [zt::row current] limit]
    set out [dict create]
    dict for {a at} $attempts {
        set f [dict create what [dict get $at what]]
        foreach c [corners] {
            set raw [dict get $runs $a $c]
            set sp [dict get $raw bsp]
            dict set f $c [dict create ibuf [dict get $raw ibuf] err_mv [dict get $raw err_mv] \
                sample_uv [expr {1e6 * sqrt([zt::cds::cds_weighted $sp ""])}] \
                cds_uv [expr {1e6 * sqrt([zt::cds::cds_weighted $sp $dt])}]]
        }
        set miss {}
        foreach c [zt::bench_corners bench_noise] {
            set e [estimate $runs $an $a $c]
            set est [dict get $e row_uv]
            dict set f $c caps_uv [dict get $e caps_uv]
            dict set f $c row_uv $est
            if {$est > $lim_n} { lappend miss "noise $c [format %.0f $est] uV" }
            if {[dict get $f $c err_mv] > $lim_s} { lappend miss "buffer settling $c [format %.3g [dict get $f $c err_mv]] mV" }
        }
        foreach c [dict get [zt::row current] cond corners] {
            set cur [dict get $an $c current]
            set i [expr {1e6 * ([dict get $cur wide] + [dict get $f $c ibuf] - [dict get $runs built $c ibuf])}]
            dict set f $c current_ua $i
            if {$i > $lim_i} { lappend miss "current $c [format %.2f $i] uA" }
        }
        dict set f misses $miss
        dict set out $a $f
    }
    return $out
}

# The hand's estimate of the noise row at the buffer's output for attempt a
# at corner c, from its run (runs: as run returns) and the hand analysis
# (an): the attempt's buffer CDS (its .noise spectrum through the two reads'
# difference, dt the noise read's timing) and the hand's part at the hold
# caps (zt::hand::rows::figure), in power. {cds_uv caps_uv row_uv}
proc zt::hand::bufnoise::estimate {runs an a c} {
    set tm [zt::cds::noise_timing]
    set dt [expr {[dict get $tm o_rdr] - [dict get $tm o_rds]}]
    set cds [expr {1e6 * sqrt([zt::cds::cds_weighted [dict get $runs $a $c bsp] $dt])}]
    set caps [zt::hand::rows::figure $an $c cds_noise]
    return [dict create cds_uv $cds caps_uv $caps row_uv [expr {hypot($caps, $cds)}]]
}
# The hand's estimate of the row as measured (at the output, the column as
# built) at each of the noise row's corners: corner -> estimate's dict. runs
# needs the built attempt only (run ... built).
proc zt::hand::bufnoise::output {runs an} {
    set out [dict create]
    foreach c [zt::bench_corners bench_noise] { dict set out $c [estimate $runs $an built $c] }
    return $out
}

# The table of the attempts (Markdown).
proc zt::hand::bufnoise::report {res} {
    set nc [zt::bench_corners bench_noise]
    set ic [dict get [zt::row current] cond corners]
    set t "| attempt | what |"
    foreach c $nc { append t " $c: buffer CDS / row estimate (uV) / settling error (mV) |" }
    foreach c $ic { append t " $c: current (uA) |" }
    append t " misses |\n|---|---|[string repeat ---| [expr {[llength $nc] + [llength $ic] + 1}]]\n"
    dict for {a f} $res {
        append t "| $a | [dict get $f what] |"
        foreach c $nc { append t [format " %.0f / %.0f / %.3g |" [dict get $f $c cds_uv] [dict get $f $c row_uv] [dict get $f $c err_mv]] }
        foreach c $ic { append t [format " %.2f |" [dict get $f $c current_ua]] }
        append t " [expr {[llength [dict get $f misses]] ? [join [dict get $f misses] {; }] : {none}}] |\n"
    }
    return $t
}
