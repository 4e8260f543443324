# bufnoise_deck.tcl: the deck of the buffer-noise attempts (hand/bench_bufnoise.sp,
# filled by zt::fill), one an attempt and corner, their run and the read of
# what each wrote (hand/bufnoise.tcl holds the attempts and the analysis).
namespace eval zt::hand::bufnoise {}
if {[info commands ::zt::bench::pool] eq ""} { source [file join $::zt::root lib bench.tcl] }
if {[info commands ::zt::cds::parse_spectrum] eq ""} { source [file join $::zt::root lib runner.tcl] }

# The deck of attempt at (its dict: cf co m) at a corner; the input steps up
# by the CDS range to vtop (the column's level at the reset).
proc zt::hand::bufnoise::deck {name at corner vtop} {
    set s [zt::spec]
    set c [zt::corner $corner]
    set tb [dict get $s buffer t_buf]
    set parts ""
    if {[dict get $at cf] > 0} { append parts "Cf vbp vdd [dict get $at cf]\n" }
    if {[dict get $at co] > 0} { append parts "Co out 0 [dict get $at co]\n" }
    set t0 2e-6
    set te [dict get $s read t_edge]
    return [zt::fill [file join $::zt::root hand bench_bufnoise.sp] [list @CORNER@ $corner @ATTEMPT@ $name \
        @MODELS@ [file join [zt::kit] libs.tech ngspice models] @MOS@ [dict get $c mos] @CAP@ [dict get $c cap] \
        @LEAF@ [zt::leafspice::leaf_path $::zt::root [zt::floorplan::shared buffer]] @TEMP@ [dict get $c temp] \
        @VDD@ [dict get $c vdd] @IREFB@ [dict get $s buffer iref] @LOADF@ [dict get $s buffer load_f] \
        @VTOP@ [format %.4f $vtop] @VBOT@ [format %.4f [expr {$vtop - [dict get [zt::row cds_inl] cond range_v]}]] \
        @TUP@ [expr {$t0 + $te}] @M@ [dict get $at m] @PARTS@ [string trimright $parts \n] \
        @TBUF@ [expr {$t0 + $tb}] @TFIN@ [expr {$t0 + [dict get $s benches buffer nwin] * $tb}] \
        @TSTOP@ [expr {$t0 + [dict get $s benches buffer nwin] * $tb + 20e-9}]]]
}

# Run every attempt (or those named) at every corner (an: the hand analysis,
# for the column's level at the reset); returns {attempt corner} -> raw (the
# ZT values, bsp the spectrum {f s}).
proc zt::hand::bufnoise::run {an rundir {names ""}} {
    variable attempts
    foreach a $names { if {![dict exists $attempts $a]} { error "bufnoise: no attempt '$a' (attempts: [dict keys $attempts])" } }
    set tasks {}
    dict for {a at} $attempts {
        if {$names ne "" && $a ni $names} continue
        foreach c [corners] {
            lappend tasks [list $a/$c [file join $rundir ${a}_$c] [deck $a $at $c [dict get $an $c levels col_hi]]]
        }
    }
    set out [dict create]
    dict for {key r} [zt::bench::pool $tasks] {
        lassign [split $key /] a c
        set text [zt::read_file [file join [dict get $r rundir] ngspice.out]]
        set raw [dict get $r raw]
        foreach k {ibuf sample err_mv done} {
            if {![dict exists $raw $k] || ![string is double -strict [dict get $raw $k]]} { error "bufnoise $a $c: no $k (see [dict get $r rundir]/ngspice.out)" }
        }
        dict set raw bsp [zt::cds::parse_spectrum $text bsp]
        dict set out $a $c $raw
    }
    return $out
}
