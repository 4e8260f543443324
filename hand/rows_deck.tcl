# rows_deck.tcl: the operating-point deck of the hand analysis, one corner
# (hand/bench_hand_op.sp, filled by zt::fill), its run and the read of what
# it wrote. The template holds every fixed line; made here are only the lines
# repeated per device value (from the device dict at the top of
# hand/rows.tcl), per pd point of the sweep and per droop case.
namespace eval zt::hand::rows {}
if {[info commands ::zt::bench::pool] eq ""} { source [file join $::zt::root lib bench.tcl] }

# ngspice lines that read and echo device values: ZT <prefix><dev>_<val> v
proc zt::hand::rows::echo_vals {prefix spec} {
    variable devs
    set t ""
    dict for {d vals} $spec {
        set path [zt::hand::rows::dev [dict get $devs $d]]
        foreach v $vals {
            append t "let zz = $path\[$v\]\necho \"ZT ${prefix}${d}_$v \$&zz\"\n"
        }
    }
    return $t
}

# The pd points of the sweep, top (the reset level) first, down by pd_span
# or to 0 V, whichever comes first.
proc zt::hand::rows::pd_points {top} {
    variable pd_span; variable pd_steps
    set span [expr {min($pd_span, $top)}]
    set out {}
    for {set i 0} {$i <= $pd_steps} {incr i} {
        lappend out [format %.6f [expr {$top - $span * $i / double($pd_steps)}]]
    }
    return $out
}

# Fill the deck for one corner. Each repeated part goes in without its last
# newline (the template's line ends it).
proc zt::hand::rows::deck {corner} {
    variable devs; variable sweepvals; variable off; variable offvals; variable off1
    variable edge_sink; variable edge_sf
    variable fmin; variable fmax; variable dc_step; variable edge_step; variable edge_pad
    set kit [zt::kit]
    set c [zt::corner $corner]
    set spec [zt::spec]
    set vdd [dict get $c vdd]
    set top [vtop $corner]
    dict for {d dv} $devs { dict set all $d [lindex $dv 3] }
    # every device value at the reset level; then (template) the levels the
    # droop cases and the edges use, kept in shell variables (they outlive
    # the plot)
    set ophi [echo_vals hi_ $all]
    # the edges (template): pd one column step under the reset level (from
    # the DC transfer), then the held node forced over the step with pd there
    # (the falling edge's end) and at the reset level (the rising edge's end)
    set sweep ""
    set i 0
    foreach p [pd_points $top] {
        append sweep "alter vpd dc = $p\nop\necho \"ZT s${i}_pd $p\"\n"
        append sweep "echo \"ZT s${i}_col \$&v(col)\"\n"
        append sweep [echo_vals s${i}_ $sweepvals]
        incr i
    }
    # the droop (template: no row selected, sel_n high; a saturated pixel, pd
    # at 0 V, selected), then each case
    set droop ""
    foreach {name cv} [droop_cases] {
        lassign $cv cvar hvar
        append droop "alter vhc dc = \$$cvar\nalter vho dc = \$$hvar\nop\n"
        append droop "echo \"ZT dr_${name}_vcol \$&v(hcol)\"\necho \"ZT dr_${name}_vhold \$&v(hout)\"\n"
        append droop "echo \"ZT dr_${name}_vmid \$&v(xoff.mid)\"\n"
        append droop "let zz = i(vho)\necho \"ZT dr_${name}_itot \$&zz\"\n"
        append droop "let zz = [zt::hand::rows::dev $off1 ids]\necho \"ZT dr_${name}_ids1 \$&zz\"\n"
        foreach v $offvals {
            append droop "let zz = [zt::hand::rows::dev $off $v]\necho \"ZT dr_${name}_$v \$&zz\"\n"
        }
    }
    set pts [pd_points $top]
    # @PD_TOP@ is the reset level as computed, @VTOP@ the same at 6 decimals
    set map [list @CORNER@ $corner @MODELS@ [file join $kit libs.tech ngspice models] \
        @MOS@ [dict get $c mos] @CAP@ [dict get $c cap] @DIO@ [dict get $c dio] \
        @LEAVES@ [file join $::zt::root leaves] @TEMP@ [dict get $c temp] @VDD@ $vdd \
        @VTOP@ [format %.6f $top] @PD_TOP@ $top \
        @IREF@ [dict get $spec column iref] @OPHI@ [string trimright $ophi \n] @FMIN@ $fmin @FMAX@ $fmax \
        @RANGE@ [dict get $spec rows cds_inl cond range_v] @STEP@ [dict get $spec rows settling cond step_v] \
        @EDGE_PAD@ $edge_pad @EDGE_STEP@ $edge_step \
        @ISK@ [zt::hand::rows::dev $edge_sink ids] @ISF@ [zt::hand::rows::dev $edge_sf ids] \
        @PDLO@ [lindex $pts end] @PDSTEP@ $dc_step \
        @SWEEPOPS@ [string trimright $sweep \n] @DROOPOPS@ [string trimright $droop \n] @SWITCH@ [zt::hand::rows::leaf switch]]
    return [zt::fill [file join $::zt::root hand bench_hand_op.sp] $map]
}

# Run the decks of the given corners in parallel; dict corner -> raw ZT dict
# (plus dc: list of {pd col vr}; edge_fall, edge_rise: lists of {vhold inet
# isink isf}, inet the current the forced held node takes from the chain,
# positive when it would charge the hold cap).
proc zt::hand::rows::run {corners rundir} {
    set tasks {}
    foreach c $corners { lappend tasks [list $c [file join $rundir hand_$c] [deck $c]] }
    set out [dict create]
    set res [zt::bench::pool $tasks]
    foreach c $corners {
        set r [dict get $res $c]
        set raw [dict get $r raw]; set rd [dict get $r rundir]
        if {![dict exists $raw done]} { error "hand deck $c failed: see [file join $rd ngspice.out]" }
        set dc {}
        foreach w [read_table [file join $rd dc_transfer.txt]] {
            if {[llength $w] >= 4} { lappend dc [list [lindex $w 0] [lindex $w 1] [lindex $w 3]] }
        }
        dict set raw dc $dc
        foreach e {fall rise} {
            set pts {}
            foreach w [read_table [file join $rd edge_$e.txt]] {
                # wrdata: x y pairs; i(vcf) is what flows from the held node
                # into the source, i.e. what the chain delivers to the node
                if {[llength $w] >= 6} { lappend pts [list [lindex $w 0] [lindex $w 1] [lindex $w 3] [lindex $w 5]] }
            }
            if {[llength $pts] < 3} { error "hand deck $c: no edge_$e sweep in $rd" }
            dict set raw edge_$e $pts
        }
        dict set out $c $raw
    }
    return $out
}
# The numeric rows of a wrdata file.
proc zt::hand::rows::read_table {path} {
    set out {}
    foreach l [split [zt::read_file $path] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] && [string is double -strict [lindex $w 0]]} { lappend out $w }
    }
    return $out
}
