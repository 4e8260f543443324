# bench.tcl: fill a bench template for one corner and view (through zt::fill), run ngspice in a
# fresh run folder (one thread), and write the figures as a result file the
# checker reads. Benches take every limit and condition from spec/spec.tcl.
namespace eval zt::bench {}
foreach f {leafspice fill} { source [file join [file dirname [info script]] $f.tcl] }
if {![namespace exists ::zt::floorplan]} { source [file join [file dirname [info script]] floorplan.tcl] }

# Ports of the top subckt in a netlist file (schematic or extracted): the bench
# connects by name, so either view drops in.
proc zt::bench::top_ports {netlist top} {
    foreach l [zt::leafspice::lines [zt::read_file $netlist]] {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $top} {
            return [lrange $w 2 end]
        }
    }
    error "no .subckt $top in $netlist"
}

# The leaf of each instance of the top subckt in a schematic netlist: dict
# instance name (lower case, as ngspice names it: xshr_0) -> leaf subckt.
proc zt::bench::inst_leaves {netlist top} {
    set d [zt::leafspice::parse $netlist]
    if {![dict exists $d $top]} { error "no .subckt $top in $netlist" }
    set out [dict create]
    foreach dev [dict get $d $top devices] {
        dict set out [string tolower [dict get $dev name]] [dict get $dev model]
    }
    return $out
}
# The sample switch's leaf in a schematic netlist (the style's choice): the
# subckt of column 0's switches xshr_0 and xshs_0, which must agree. Benches
# that build the switch alone fill @SWITCH@ with it.
proc zt::bench::switch_leaf {netlist} {
    set got {}
    dict for {sub d} [zt::leafspice::parse $netlist] {
        foreach dev [dict get $d devices] {
            if {[string tolower [dict get $dev name]] in {xshr_0 xshs_0}} { lappend got [dict get $dev model] }
        }
    }
    if {[llength $got] != 2 || [lindex $got 0] ne [lindex $got 1]} {
        error "$netlist: no one switch leaf for xshr_0 and xshs_0 (got: $got)"
    }
    return [lindex $got 0]
}
# ngspice's name of the device a leaf declares for `role` inside instance
# `inst` (xshr_0) of the bench's x1 (the array): @n.x1.xshr_0.xms1.nsg13_lv_nmos[gds].
proc zt::bench::dev {leaves inst role {param ""}} {
    if {![dict exists $leaves $inst]} { error "no instance $inst in the array" }
    return [zt::leaf::op x1.$inst [dict get $leaves $inst] $role $param]
}

# Rows from the port list (rst_n_<r>).
proc zt::bench::rows_of {ports} {
    return [llength [lsearch -all -regexp $ports {^rst_n_[0-9]+$}]]
}
proc zt::bench::cols_of {ports} {
    return [llength [lsearch -all -regexp $ports {^col_[0-9]+$}]]
}

# Fill bench_settling for a corner. opts: dict of overrides used by tests
# (iref: bias reference current; limit_mv: the error used for settling time)
# and by scripts/settle_resolution.tcl (reltol, default 1e-4; tmax, the
# step transient's largest time step, default 2 ns: ngspice's own default
# there, the smaller of tstep and a fiftieth of the span).
proc zt::bench::settling_deck {corner view netlist top opts} {
    set kit [zt::kit]
    set c [zt::corner $corner]
    set row [zt::row settling]
    set col [dict get [zt::spec] column]
    set ports [top_ports $netlist $top]
    set rows [rows_of $ports]
    set iref [dict get $col iref]
    if {[dict exists $opts iref]} { set iref [dict get $opts iref] }
    # The column's own step: row 0 selected and out of reset, each column's
    # pd of it on an ideal source (pdsrc, the template's step), as the read
    # moves the column when light or the select moves pd; the other rows in
    # reset and deselected. (A pixel out of reset with its pd left floating
    # has a DC level the kit's diode model, a breakdown fit, cannot settle:
    # the operating point failed at SS 125 C. Stepped through the reset PMOS
    # instead, pd lagged where that PMOS turns off: at SS 1.08 V -40 C the
    # falling edge read 34 mV at 1 us, pd's lag, not the column's.)
    set rowsrc ""
    for {set r 0} {$r < $rows} {incr r} {
        append rowsrc "Vrstn$r rst_n_$r 0 [expr {$r == 0 ? {{vdd}} : 0}]\n"
        append rowsrc "Vseln$r sel_n_$r 0 [expr {$r == 0 ? 0 : {{vdd}}}]\n"
    }
    set pdsrc ""
    for {set k 0} {$k < [cols_of $ports]} {incr k} {
        append pdsrc "Vpd$k x1.pd_0_$k 0 pwl(0 {vtop} {t1} {vtop} {t1+tr} {vlo} {t2} {vlo} {t2+tr} {vtop})\n"
    }
    # Operating-point figures for the hand check: only the schematic keeps
    # the hierarchical device names.
    set opprint ""
    if {$view eq "schematic"} {
        set cols [cols_of $ports]
        set lv [inst_leaves $netlist $top]
        set n [dev $lv xpix_0_0 follower]
        append opprint "let gm_sf = $n\[gm\]\necho \"ZT gm_sf \$&gm_sf\"\n"
        # the T-switch's two NMOS in series: one conductance
        set n1 [dev $lv xshr_0 pass_col gds]
        set n2 [dev $lv xshr_0 pass gds]
        append opprint "let gds_sw = 1 / (1 / $n1 + 1 / $n2)\necho \"ZT gds_sw \$&gds_sw\"\n"
        append opprint "let isink = 0\n"
        for {set k 0} {$k < $cols} {incr k} {
            append opprint "let isink = isink + [dev $lv xbias_$k sink ids]\n"
        }
        append opprint "echo \"ZT isink \$&isink\"\n"
        # the column buffers' current sources (the current row counts them)
        append opprint "let ibuf = 0\n"
        for {set k 0} {$k < $cols} {incr k} {
            append opprint "let ibuf = ibuf + abs([dev $lv xbuf_$k source ids])\n"
        }
        append opprint "echo \"ZT ibuf \$&ibuf\"\n"
        append opprint "let ibias0 = [dev $lv xbias_0 sink ids]\necho \"ZT ibias0 \$&ibias0\"\n"
    }
    # small-signal figures at the end of each level, for the hand check
    set transave ""; set tranprint ""
    if {$view eq "schematic"} {
        set gm [dev $lv xpix_0_0 follower gm]
        set g1 [dev $lv xshr_0 pass_col gds]
        set g2 [dev $lv xshr_0 pass gds]
        set ids [dev $lv xbias_0 sink ids]
        set transave "save v(vr_0) v(col_0) $gm $g1 $g2 $ids"
        foreach {sfx at} {lo 11.99u hi 21.99u} {
            foreach {k v} [list gm_$sfx $gm g1_$sfx $g1 g2_$sfx $g2 ib_$sfx $ids] {
                append tranprint "meas tran $k find $v at=$at\necho \"ZT $k \$&$k\"\n"
            }
            append tranprint "let gds_$sfx = 1 / (1 / g1_$sfx + 1 / g2_$sfx)\necho \"ZT gds_$sfx \$&gds_$sfx\"\n"
        }
    }
    # the column buffer follows vr (rdr on): its gate at a level a read
    # leaves it at, so it draws its bias (left floating, the gate sat where
    # leaks put it, near vdd at SS, and the buffer drew 0.02 uA)
    set bufctl "Vrds rds 0 0\nVrdsn rds_n 0 {vdd}\nVrdr rdr 0 {vdd}\nVrdrn rdr_n 0 0\n"
    set limit_v [expr {[dict get $row limit] * 1e-3}]
    if {[dict exists $opts limit_mv]} { set limit_v [expr {[dict get $opts limit_mv] * 1e-3}] }
    # every gate-drive source's current at each operating point (ig_<source>,
    # ig_<source>_tight): the rows' controls, each column's pd, the switches'
    # and the buffer's controls
    set gates {Vshr Vshs Vrds Vrdsn Vrdr Vrdrn}
    for {set r 0} {$r < $rows} {incr r} { lappend gates Vrstn$r Vseln$r }
    for {set k 0} {$k < [cols_of $ports]} {incr k} { lappend gates Vpd$k }
    set igate ""; set igate_t ""
    foreach g $gates {
        set n [string tolower $g]
        append igate "let ig_$n = i($n)\necho \"ZT ig_$n \$&ig_$n\"\n"
        append igate_t "let ig_${n}_t = i($n)\necho \"ZT ig_${n}_tight \$&ig_${n}_t\"\n"
    }
    set sb [dict get [zt::spec] benches settling]
    set reltol [expr {[dict exists $opts reltol] ? [dict get $opts reltol] : 1e-4}]
    set tmax [expr {[dict exists $opts tmax] ? [dict get $opts tmax] : 2e-9}]
    set map [list \
        @CORNER@ $corner @VIEW@ $view \
        @MODELS@ [file join $kit libs.tech ngspice models] \
        @MOS@ [dict get $c mos] @CAP@ [dict get $c cap] @DIO@ [dict get $c dio] \
        @NETLIST@ [file normalize $netlist] \
        @TEMP@ [dict get $c temp] @VDD@ [dict get $c vdd] @IREF@ $iref \
        @VTOP@ [expr {[dict get $c vdd] - [dict get [zt::spec] read vrst_below]}] \
        @ROWSRC@ $rowsrc @PDSRC@ [string trimright $pdsrc \n] @PORTCONN@ [join $ports { }] @TOP@ $top @OUT@ vr_0 \
        @STEP@ [dict get $row cond step_v] @LIMIT_V@ $limit_v \
        @REFNET@ bench_refs.spice @BUFFER@ [buffer_parts $ports $bufctl] \
        @OPPRINT@ $opprint @IGATE@ [string trimright $igate \n] @IGATE_TIGHT@ [string trimright $igate_t \n] \
        @RSHUNT@ [dict get $sb rshunt] @TRANSAVE@ $transave @TRANPRINT@ $tranprint @RELTOL@ $reltol @TMAX@ $tmax \
        @TFALL@ [expr {2e-6 + [dict get $row cond t_settle]}] \
        @TRISE@ [expr {12e-6 + [dict get $row cond t_settle]}]]
    return [zt::fill bench_settling $map]
}

# The bench-only references (one per array; not laid out): the sink's
# (col_bias_ref) and the column buffer's (col_buf_ref), from their leaves.
proc zt::bench::refs_text {} {
    set t [zt::netlist::subckt_text [zt::leafspice::leaf_path $::zt::root col_bias] col_bias_ref]
    append t \n [zt::netlist::subckt_text [zt::leafspice::leaf_path $::zt::root col_buf] col_buf_ref]
    return $t
}

# The column buffer's bench parts: its bias (the spec's iref out of the
# bench-only reference), its read controls (held off unless ctl gives them)
# and the spec's load, the next release's ADC input, on every column's out.
proc zt::bench::buffer_parts {ports {ctl ""}} {
    set b [dict get [zt::spec] buffer]
    set t "* the column buffer: bias reference (bench-only), read controls, the ADC input's load\n"
    append t "Irefb vbp 0 [dict get $b iref]\nXrefb vbp vdd col_buf_ref\n"
    if {$ctl eq ""} {
        append t "Vrds rds 0 0\nVrdsn rds_n 0 {vdd}\nVrdr rdr 0 0\nVrdrn rdr_n 0 {vdd}\n"
    } else {
        append t $ctl
    }
    foreach p $ports {
        if {[regexp {^out_[0-9]+$} $p]} { append t "Cl_$p $p vss [dict get $b load_f]\n" }
    }
    return $t
}

# Parse "ZT key value" lines from ngspice output.
proc zt::bench::parse_out {text} {
    set d [dict create]
    foreach l [split $text \n] {
        if {[regexp {^ZT\s+(\S+)\s+(\S+)} $l -> k v]} { dict set d $k $v }
    }
    return $d
}

# Start ngspice on a deck in its own run folder; return the channel. The caller
# collects with finish. Running several at once is how corners run in parallel.
# files: extra {name text} written into the run folder first.
proc zt::bench::start {rundir deck {files {}}} {
    zt::fresh_dir $rundir
    zt::spiceinit $rundir
    dict for {name text} $files { zt::write_file [file join $rundir $name] $text }
    zt::write_file [file join $rundir deck.sp] $deck
    set cwd [pwd]
    cd $rundir
    set ch [open "|ngspice -b deck.sp 2>ngspice.err" r]
    cd $cwd
    return $ch
}
proc zt::bench::finish {ch rundir} {
    set out [read $ch]
    catch {close $ch}
    zt::write_file [file join $rundir ngspice.out] $out
    return [parse_out $out]
}

# How many ngspice runs at once: ZT_JOBS, else the machine's cores (one
# thread a run).
proc zt::bench::jobs {} {
    if {[info exists ::env(ZT_JOBS)] && [string is integer -strict $::env(ZT_JOBS)] && $::env(ZT_JOBS) > 0} {
        return $::env(ZT_JOBS)
    }
    if {[catch {exec nproc} np] || ![string is integer -strict $np] || $np < 1} { return 2 }
    return $np
}

# Run decks at most jobs() at once, each in its own fresh run folder, taking
# them as they finish. tasks: list of {key rundir deck ?files?}. done: a
# command prefix called with {key raw rundir} as each ends. Returns dict
# key -> {raw ZT-dict rundir folder}.
# Every 30 s while runs go on, a progress line on stderr names the runs (their
# run folders) and how many of how many are done.
proc zt::bench::pool {tasks {done {}}} {
    variable P
    array unset P
    set P(left) $tasks; set P(running) 0; set P(out) [dict create]; set P(done) $done
    set P(total) [llength $tasks]; set P(names) {}
    set P(timer) [after 30000 [namespace current]::pool_status]
    set max [jobs]
    while {[llength $P(left)] || $P(running)} {
        while {$P(running) < $max && [llength $P(left)]} {
            set P(left) [lassign $P(left) task]
            lassign $task key rd deck files
            set ch [start $rd $deck $files]
            fconfigure $ch -blocking 0
            set P(buf,$ch) ""
            lappend P(names) [file tail $rd]
            fileevent $ch readable [list [namespace current]::pool_read $ch $key $rd]
            incr P(running)
        }
        vwait [namespace current]::P(tick)
    }
    after cancel $P(timer)
    return $P(out)
}
proc zt::bench::pool_status {} {
    variable P
    zt::progress "ngspice" [dict size $P(out)] $P(total) $P(names)
    set P(timer) [after 30000 [namespace current]::pool_status]
}
proc zt::bench::pool_read {ch key rd} {
    variable P
    append P(buf,$ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    catch {close $ch}
    zt::write_file [file join $rd ngspice.out] $P(buf,$ch)
    set raw [parse_out $P(buf,$ch)]
    unset P(buf,$ch)
    dict set P(out) $key [dict create raw $raw rundir $rd]
    set P(names) [lsearch -all -inline -exact -not $P(names) [file tail $rd]]
    incr P(running) -1
    if {[llength $P(done)]} { {*}$P(done) $key $raw $rd }
    set P(tick) 1
}

# Figures of bench_settling in spec units, from the raw ZT values.
proc zt::bench::settling_figures {raw ncols} {
    set f [dict create]
    foreach k {done step err_fall err_rise ivdd ivrst} {
        if {![dict exists $raw $k] || ![string is double -strict [dict get $raw $k]]} {
            return [dict create settling failed current failed note "bench gave no $k"]
        }
    }
    set ef [dict get $raw err_fall]; set er [dict get $raw err_rise]
    set err [expr {max($ef, $er)}]
    # A column that cannot swing the full step has not met the row at all.
    if {[dict exists $raw swing_short] || [dict get $raw step] < 0.99 * [dict get [zt::row settling] cond step_v]} {
        dict set f settling_note "column swing [format %.3f [dict get $raw step]] V < step"
        dict set f settling failed
    } else {
        dict set f settling [expr {$err * 1e3}]
    }
    # Column current: all that the supplies give (vdd, which also feeds the
    # bias reference, and vrst where it sources), over the number of columns,
    # at an operating point that is a DC solution: no gate-drive source may
    # carry more than the spec's igate_max (a transient op that stopped with
    # the caps still charging left 0.3-0.9 uA in them and vdd 8 % low).
    lassign [gate_worst $raw ""] gname gi
    if {$gname eq ""} {
        dict set f current failed
        dict set f current_note "bench gave no gate-drive source currents (ig_*)"
    } elseif {$gi > [dict get [zt::spec] benches settling igate_max]} {
        dict set f current failed
        dict set f current_note [format "operating point not a DC solution: %s carries %.3g A" $gname $gi]
    } else {
        dict set f current [current_of $raw "" $ncols]
    }
    return $f
}
# The column current (uA) from a bench_settling raw result's supplies: ivdd
# and ivrst where it sources, over ncols; sfx "" (the operating point) or
# _tight (the same solved at reltol 1e-7, abstol 1e-15).
proc zt::bench::current_of {raw sfx ncols} {
    set ivrst [dict get $raw ivrst$sfx]
    set itot [expr {[dict get $raw ivdd$sfx] + ($ivrst > 0 ? $ivrst : 0)}]
    return [expr {$itot / $ncols * 1e6}]
}
# The gate-drive source carrying the most current at an operating point of a
# bench_settling raw result (sfx "" or _tight): {name amperes}, or {"" 0}
# where the raw result holds none (or one that is not a number).
proc zt::bench::gate_worst {raw sfx} {
    set name ""; set worst 0.0
    dict for {k v} $raw {
        if {![regexp "^ig_(.*)$sfx\$" $k -> g] || ($sfx eq "" && [string match *_tight $k])} continue
        if {![string is double -strict $v] || [catch {expr {abs($v) < 1e300}} ok] || !$ok} { return {"" 0} }
        if {$name eq "" || abs($v) > $worst} { set name $g; set worst [expr {abs($v)}] }
    }
    return [list $name $worst]
}
# The current row's second opinion from a bench_settling raw result: the
# supplies at the operating point solved again at reltol 1e-7 (abstol 1e-15),
# where no gate-drive source carries more than igate_max; "" where the tight
# solution is missing or carries gate current.
proc zt::bench::current_second {raw ncols} {
    lassign [gate_worst $raw _tight] g gi
    if {$g eq "" || $gi > [dict get [zt::spec] benches settling igate_max]} { return "" }
    foreach k {ivdd_tight ivrst_tight} { if {![dict exists $raw $k] || ![string is double -strict [dict get $raw $k]]} { return "" } }
    return [current_of $raw _tight $ncols]
}

# Write one result file: {bench corner view figures raw}.
proc zt::bench::write_result {path bench corner view figures raw} {
    zt::write_file $path [list bench $bench corner $corner view $view figures $figures raw $raw]\n
}

# Run bench_settling at the given corners, in parallel, on one netlist.
# Returns dict corner -> {figures raw}; writes results/<bench>_<corner>_<view>.tcl
proc zt::bench::run_settling {netlist top view corners rundir resultdir {opts {}}} {
    set pairs {}
    foreach c $corners { lappend pairs $c $netlist }
    return [run_settling_each $pairs $top $view $rundir $resultdir $opts]
}

# The same with a netlist per corner ({corner netlist ...}): the extracted
# view, where each corner has its own RC extraction.
proc zt::bench::run_settling_each {pairs top view rundir resultdir {opts {}}} {
    set chans {}
    set ref [refs_text]
    foreach {corner netlist} $pairs {
        set rd [file join $rundir settling_${view}_$corner]
        set deck [settling_deck $corner $view $netlist $top $opts]
        # the bench-only bias reference goes into the run folder, from its leaf
        set ch [start $rd $deck [dict create bench_refs.spice $ref]]
        dict set chans $corner [list $ch $rd [cols_of [top_ports $netlist $top]]]
    }
    set out [dict create]
    dict for {corner cr} $chans {
        lassign $cr ch rd ncols
        set raw [finish $ch $rd]
        set fig [settling_figures $raw $ncols]
        dict set raw second [dict create current [current_second $raw $ncols]]
        if {$resultdir ne ""} {
            write_result [file join $resultdir bench_settling_${corner}_$view.tcl] bench_settling $corner $view $fig $raw
        }
        dict set out $corner [dict create figures $fig raw $raw]
    }
    return $out
}

# A leaf's own bench (leaves/<leaf>/bench_<leaf>.sp) at one corner: the
# standard fields filled from the spec, extra fields from map. Runs in a fresh
# run folder; returns the ZT figures it echoed.
proc zt::bench::run_leaf {leaf corner rundir map} {
    set kit [zt::kit]
    set c [zt::corner $corner]
    set std [list @CORNER@ $corner @MODELS@ [file join $kit libs.tech ngspice models] \
        @MOS@ [dict get $c mos] @CAP@ [dict get $c cap] @DIO@ [dict get $c dio] \
        @TEMP@ [dict get $c temp] @VDD@ [dict get $c vdd] \
        @LEAF@ [zt::leafspice::leaf_path $::zt::root $leaf]]
    set deck [zt::fill [file join $::zt::root leaves $leaf bench_$leaf.sp] [concat $std $map]]
    return [finish [start $rundir $deck] $rundir]
}
