# runner.tcl: run the read-based benches of one view (zt::cds::run_view):
# five stages, each a pool of parallel ngspice runs, each stage's decks
# from the figures of the one before; writes a result file per bench and
# corner. Sources every CDS file it runs: a caller sources this one.
namespace eval zt::cds {}
foreach f {read measure stats caps benches_read inl_forced benches_droop benches_noise} {
    source [file join [file dirname [info script]] $f.tcl]
}

# Progress lines for runs longer than a minute.
proc zt::cds::progress {what key raw rd} {
    puts stderr "  [clock format [clock seconds] -format %H:%M:%S] $what $key done"
}

# Where a run's transient stopped: ngspice's "Timestep too small; time = T"
# in its error output, T; "" where it ran through.
proc zt::cds::tran_stopped {rundir} {
    set f [file join $rundir ngspice.err]
    if {![file exists $f]} { return "" }
    if {[regexp {Timestep too small; time = ([^,]+),} [zt::read_file $f] -> t]} { return [string trim $t] }
    return ""
}

# The columns of a corner's netlist (pairs: {corner netlist ...}).
proc zt::cds::cols_at {pairs c top} {
    return [zt::bench::cols_of [zt::bench::top_ports [dict get $pairs $c] $top]]
}

# Run the read-based benches of one view. pairs: {corner netlist ...} (the
# extracted view has one netlist per corner); which: benches among read inl
# buffer droop noise, each at its row's corners that are in pairs. Stages,
# each a pool of parallel runs: 1 bench_read (CDS per ampere); 2 bench_inl
# (also at the droop corners: the current that puts vs at the bottom of the
# range) and the noise static decks; 3 INL re-scaled once if short of the
# range, the noise transients; 4a the buffer's settling at the INL corners;
# 4 droop; 5 droop's operating points. Read, INL, buffer and noise run with
# the column buffer's read after the hold (timing 1; the noise's over every
# read, noise_array_opts); droop without (its raw result also holds the
# figure's second opinion, droop_second, and the held nodes' coupling). Writes
# results/<bench>_<corner>_<view>.tcl; returns dict bench -> corner ->
# {figures raw rundir}. opts: iref (bias), schematic (the netlist whose leaf
# subckts the noise static deck uses; default the first netlist), noise_samples
# (the noise transient's samples, when not the spec's: a fault's short run,
# CI's short form), proofs (1: the noise's static case and kT/C proof also
# where noise_samples is given), only
# ({bench corners ...}: a bench at some of its corners), at ({bench corners
# ...}: other corners than the rows name, e.g. grid points), no_droop_op (the
# grid: no operating-point second opinion for the droop).
proc zt::cds::run_view {pairs top view which rundir resultdir {opts {}}} {
    set rows [zt::spec]
    # each bench at every corner of the rows it yields (the spec's measure)
    set at [dict create]
    foreach b {inl droop noise} { dict set at $b [zt::bench_corners bench_$b] }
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
        lappend tasks [list inl/$c [file join $rundir inl_${view}_$c] [inl_deck $c $view [dict get $cur $c] [cols_at $pairs $c $top]] [dict get $filesb $c]]
    }
    foreach c [dict get $at noise] {
        lappend tasks [list static/$c [file join $rundir noisestatic_${view}_$c] [noise_static_deck $c $view $sch] [dict get $files $c]]
        lappend tasks [list states/$c [file join $rundir noisestates_${view}_$c] [noise_states_deck $c $view $sch] \
            [dict create bench_refs.spice [dict get $files $c bench_refs.spice]]]
    }
    set inl [dict create]; set static [dict create]; set states [dict create]
    dict for {key r} [zt::bench::pool $tasks $prog] {
        lassign [split $key /] b c
        if {$b eq "states"} {
            # the read's states' transfers (the noise figures' second opinion)
            foreach k {done gpd kpd} { if {![dict exists $r raw $k] || ![string is double -strict [dict get $r raw $k]]} { error "noise states $c $view gave no $k: see [dict get $r rundir]/ngspice.out" } }
            set text [zt::read_file [file join [dict get $r rundir] ngspice.out]]
            set sp [dict create]
            foreach {tag - -} [states_fd] { dict set sp $tag [parse_spectrum $text $tag] }
            dict set states $c [dict create states $sp gpd [dict get $r raw gpd] kpd [dict get $r raw kpd]]
        } elseif {$b eq "inl"} {
            dict set inl $c [dict create figures [inl_figures [zt::read_file [file join [dict get $r rundir] ngspice.out]] [dict get $cur $c]] rundir [dict get $r rundir]]
        } else {
            if {![dict exists $r raw done]} { error "noise static $c $view failed: see [dict get $r rundir]/ngspice.out" }
            # the buffer's full-band output spectrum beside its scalars
            set raw [dict get $r raw]
            dict set raw bufspec [parse_spectrum [zt::read_file [file join [dict get $r rundir] ngspice.out]] bsp]
            dict set static $c [dict create raw $raw text [zt::read_file [file join [dict get $r rundir] deck.sp]]]
        }
    }
    # 3. the INL sweep again, its last point where the coarse one crossed the
    # range (the photodiode is not linear in its light); the noise transients
    set tasks {}
    dict for {c d} $inl {
        set ib [iph_at_range [dict get $d figures]]
        if {$ib eq ""} continue
        dict set cur $c [inl_currents [expr {1.002 * $ib}]]
        lappend tasks [list inl/$c [file join $rundir inl2_${view}_$c] [inl_deck $c $view [dict get $cur $c] [cols_at $pairs $c $top]] [dict get $filesb $c]]
    }
    set sizes [dict create]; set long {}
    dict for {c d} $states { dict set static $c raw [dict merge [dict get $static $c raw] $d] }
    dict for {c d} $static {
        set sz [noise_sizes $c [dict get $d raw]]
        dict set sizes $c $sz
        lassign [noise_tran_decks $c $view [dict get $pairs $c] $top $sz [dict get $d text] \
            [expr {[dict exists $opts noise_samples] ? [dict get $opts noise_samples] : ""}]] st rd
        # the static case's transient (the check of the sources against
        # .noise) and the kT/C proof on the sources at each temperature,
        # once per schematic: at the spec's samples, or where opts proofs
        # asks (CI's short form), not in a fault's short run
        if {$view eq "schematic" && (![dict exists $opts noise_samples] || ([dict exists $opts proofs] && [dict get $opts proofs]))} {
            lappend tasks [list nst/$c [file join $rundir noisest_${view}_$c] $st [dict create bench_refs.spice [dict get $files $c bench_refs.spice]]]
            foreach t {-40 27 125} {
                lappend tasks [list ktc/$c/$t [file join $rundir noisektc_${view}_${c}_$t] [noise_ktc_deck $c $sch [dict get $d raw] $sz $t]]
            }
        }
        # its array.sp: with the column buffer's phase over every read
        set nr [noise_nreads [dict get $pairs $c] $top [expr {[dict exists $opts noise_samples] ? [dict get $opts noise_samples] : ""}]]
        lappend long [list nrd/$c [file join $rundir noise_${view}_$c] $rd \
            [run_files $c $view [dict get $pairs $c] $top [dict merge $opts [noise_array_opts $nr]]]]
    }
    # the noise transients (the longest runs by far) start first, the rest
    # fill the cores beside them
    set tasks [concat $long $tasks]
    set ntext [dict create]
    set again {}
    dict for {key r} [zt::bench::pool $tasks $prog] {
        lassign [split $key /] b c t
        set text [zt::read_file [file join [dict get $r rundir] ngspice.out]]
        switch -- $b {
            ktc { dict set ntext $c ktc $t [noise_ktc_figure $c $t $text] }
            inl { dict set inl $c [dict create figures [inl_figures $text [dict get $cur $c]] rundir [dict get $r rundir]] }
            nst { dict set ntext $c st $text }
            nrd {
                dict set ntext $c rd $text; dict set ntext $c rundir [dict get $r rundir]
                set stop [tran_stopped [dict get $r rundir]]
                if {$stop ne ""} { lappend again $c $stop [dict get $r rundir] }
            }
        }
    }
    # A noise transient that stopped ("timestep too small") runs once more,
    # the same deck and draws under the trapezoidal rule: the extracted
    # transients stopped at the start conductance's release under gear in
    # some builds and under trap in others (Magic writes an extraction's
    # elements in another order each build; measured at SS 125 C on
    # 2b16943's CI build). The figure's raw result says which rule gave it.
    set tasks {}
    foreach {c stop rd} $again {
        set deck [zt::read_file [file join $rd deck.sp]]
        if {[string first "method=gear" $deck] < 0} continue
        set files [dict create]
        foreach f [glob -nocomplain -directory $rd *.sp *.spice] { if {[file tail $f] ne "deck.sp"} { dict set files [file tail $f] [zt::read_file $f] } }
        lappend tasks [list nrd/$c ${rd}_trap [string map {method=gear method=trap} $deck] $files]
        dict set ntext $c gear_stopped $stop
    }
    if {[llength $tasks]} {
        dict for {key r} [zt::bench::pool $tasks $prog] {
            lassign [split $key /] b c
            dict set ntext $c rd [zt::read_file [file join [dict get $r rundir] ngspice.out]]
            dict set ntext $c rundir [dict get $r rundir]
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
        set cols [cols_at $pairs $c $top]
        regexp {while kk < (\d+)} [zt::read_file [file join [dict get $d rundir] deck.sp]] -> nr
        set f [noise_figures $c [dict get $static $c raw] [dict get $sizes $c] [dict get $d rd] $st $cols $nr]
        if {[dict exists $d ktc]} { dict set f ktc_tran [dict get $d ktc] }
        # the integration rule of the transient the figure is from
        dict set f method [expr {[dict exists $d gear_stopped] ? "trap" : "gear"}]
        if {[dict exists $d gear_stopped]} { dict set f gear_stopped [dict get $d gear_stopped] }
        set fig [dict create cds_noise [dict get $f cds_noise]]
        if {[dict exists $f cds_noise_se]} { dict set fig cds_noise_se [dict get $f cds_noise_se] }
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
    # 4. droop: vs at the bottom of the range from the INL points; each node
    # the held nodes couple to (the extraction's capacitances) measured too
    set tasks {}; set coup [dict create]
    foreach c [dict get $at droop] {
        set vdd [dict get [zt::corner $c] vdd]
        set vrst [expr {$vdd - [dict get [timing] vrst_below]}]
        set ib [iph_at_range [dict get $inl $c figures]]
        dict set coup $c [droop_coupling [dict get $pairs $c] $top]
        lappend tasks [list $c [file join $rundir droop_${view}_$c] [droop_deck $c $view $vdd $vrst $ib \
            [zt::bench::cols_of [zt::bench::top_ports [dict get $pairs $c] $top]] "" \
            [droop_couple_nodes [dict get $coup $c]]] [dict get $files $c]]
    }
    set held [dict create]; set tasks2 {}
    dict for {c r} [zt::bench::pool $tasks $prog] {
        set vdd [dict get [zt::corner $c] vdd]
        set vrst [expr {$vdd - [dict get [timing] vrst_below]}]
        set text [zt::read_file [file join [dict get $r rundir] ngspice.out]]
        set h [parse_droop $text]
        dict set held $c [dict create held $h swings [parse_droop $text dk] rundir [dict get $r rundir] iph_b [iph_at_range [dict get $inl $c figures]]]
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
        # the figure's second opinion: the operating point's leak plus the
        # coupled kick ("" without the operating point: the grid)
        dict set f second [droop_second $c [dict get $held $c held] $op [dict get $coup $c] \
            [dict get $held $c swings] [droop_couple_nodes [dict get $coup $c]]]
        dict set f coupling [dict get $coup $c]
        set fig [dict create droop [dict get $f droop]]
        dict set out droop $c [dict create figures $fig raw $f rundir [dict get $held $c rundir]]
        if {$resultdir ne ""} { zt::bench::write_result [file join $resultdir bench_droop_${c}_$view.tcl] bench_droop $c $view $fig $f }
    }
    return $out
}
