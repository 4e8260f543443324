# Leaf level, the files with one job each (issue 15): the one template filler
# (lib/fill.tcl) fills, and refuses a field left unfilled and a map key the
# template lacks; every deck builder of lib/ and hand/ fills its template
# through it with nothing left over; no file of lib/ or hand/ fills a template
# another way; lib/ calls nothing in hand/; each CDS file of lib/ sources
# alone; every file of lib/ and hand/ opens by saying what it holds; hand/
# keeps its analysis apart from its deck text and its reports.

# Source every .tcl of a folder's files as text: {name text ...}.
proc rooms_files {dir} {
    set out {}
    foreach f [lsort [glob -directory [file join $zt::root $dir] *.tcl]] { lappend out [file tail $f] [zt::read_file $f] }
    if {![llength $out]} { error "no .tcl files in $dir" }
    return $out
}

test leaf.fill_fills_and_refuses_leftovers_and_unused_keys {
    set tpl "* Template: @KEY@ fields are filled by the test.\nV1 a 0 @VDD@\n.temp @TEMP@\n* again @VDD@\n"
    set d [file join $::T(run) rooms]
    file mkdir $d
    zt::write_file [file join $d t.sp] $tpl
    set want "* Template: @KEY@ fields are filled by the test.\nV1 a 0 1.2\n.temp @TEMP@x\n* again 1.2\n"
    # one pass: a value holding a field's name is not filled again
    set got [zt::fill [file join $d t.sp] [list @VDD@ 1.2 @TEMP@ @TEMP@x]]
    expect {$got eq $want} "fills every field, each place, in one pass (got: $got)"
    expect {[zt::fill_text t $tpl {@TEMP@ 27 @VDD@ 1.08}] eq [string map {@TEMP@ 27 @VDD@ 1.08} $tpl]} "the map's order does not matter"
    foreach {map want what} {
        {@VDD@ 1.2}                    {field @TEMP@ left unfilled}        "a field left unfilled"
        {}                             {fields @TEMP@, @VDD@ left unfilled} "every field left unfilled"
        {@VDD@ 1.2 @TEMP@ 27 @VDDX@ 1} {map key @VDDX@ is not in the template} "a map key not in the template"
        {@VDD@ 1.2 @TEMP@ 27 @VDD@ 1}  {map key @VDD@ given twice}          "a key given twice"
        {@VDD@ 1.2 @TEMP@ 27 vdd 1}    {map key 'vdd' is not an @KEY@ field} "a key not of the @KEY@ form"
        {@VDD@ 1.2 @TEMP@ 27 @KEY@ x}  {@KEY@ names the fields, it is not one} "@KEY@ as a key"
        {@VDD@ 1.2 @TEMP@}             {the map has an odd number of words} "an odd map"
    } {
        set code [catch {zt::fill [file join $d t.sp] $map} msg]
        expect {$code == 1} "$what is an error"
        expect {[string first $want $msg] >= 0 && [llength [split $msg \n]] == 1} "$what: one line naming it (got: $msg)"
        expect {[string first t.sp $msg] >= 0} "$what: the error names the template ($msg)"
    }
    expect {[catch {zt::fill no_such_bench {}} msg] && [string match "*no template*no_such_bench.sp*" $msg]} "a missing template is an error ($msg)"
    # a name is a bench under benches/
    expect {[catch {zt::fill bench_read {@CORNER@ tt}} msg] && [string match "*benches/bench_read.sp*left unfilled*" $msg]} \
        "a bench name reads benches/<name>.sp ($msg)"
}

test leaf.fill_every_deck_builder_fills_its_template {
    # every deck builder of lib/ and hand/ on its real map: the filler raises
    # on any field left over or key unused, and the deck holds no @FIELD@
    set c [lindex [dict get [zt::spec] ci_corners] 0]
    set vdd [dict get [zt::corner $c] vdd]
    set vrst [expr {$vdd - [dict get [zt::spec] read vrst_below]}]
    set d [file join $::T(run) rooms]
    file mkdir $d
    # the first style's compiled 2x2 schematic (its netlist view only)
    set net [slice_netlist [first_style]]
    set top [top_of [first_style]]
    set decks [dict create \
        cds_array [zt::cds::array_text $c schematic $net $top] \
        cds_array_buf [zt::cds::array_text $c schematic $net $top {buf 1}] \
        cds_array_noise [zt::cds::array_text $c schematic $net $top [zt::cds::noise_array_opts 7]] \
        cds_array_static [zt::cds::array_text $c schematic $net $top {static 1}] \
        bench_read [zt::cds::read_deck $c schematic] \
        bench_inl [zt::cds::inl_deck $c schematic {0 1e-9 2e-9} 2] \
        bench_buffer [zt::cds::buffer_deck $c schematic 1e-9 2] \
        bench_droop [zt::cds::droop_deck $c schematic $vdd $vrst 1e-9 2] \
        bench_droop_op [zt::cds::droop_op_deck $c schematic $vdd $vrst [dict create top_none {vr0 1.0 vs0 1.0}]] \
        bench_noise_static [zt::cds::noise_static_deck $c schematic $net] \
        bench_settling [zt::bench::settling_deck $c schematic $net $top {}] \
        bench_settling_chain [zt::chain::settling_deck $c schematic 2 2] \
        bench_settling_chain_x [zt::chain::settling_deck $c extracted 2 2 {col_0 1e-14 vr_0 5e-14}] \
        bench_buffer_chain [zt::chain::buffer_deck $c schematic {vr 0.7 vs 0.2} 2] \
        bench_mc_offset [zt::mc::offset_deck $c schematic 1 2 0.8] \
        bench_offset_sens [zt::sens::deck $net [first_style] $c bottom 0.8 \
            [zt::sens::params [zt::sens::sample_devices [zt::sens::column $net [first_style]]] [zt::sens::kit_sigmas]]] \
        bench_offset_sens_array [zt::sens::array_deck $c extracted bottom "tran 5e-9 1e-6\n"] \
        bench_sampling_ideal [zt::sampling::deck [zt::sampling::plan nmos 0.05]] \
        bench_hand_op [zt::hand::rows::deck $c]]
    if {[info commands ::zt::hand::headroom::deck] eq ""} { source [file join $zt::root hand headroom.tcl] }
    dict set decks bench_headroom [zt::hand::headroom::deck mos_tt {{1.2 27}} $zt::hand::headroom::built]
    set sz [dict create a 1e-24 b 1e-20 isw 1e-24 c 1e-21 lorentz {1e3 1e5} buf {a 1e-25 c 1e-22} ref {a 1e-26 c 1e-23}]
    lassign [zt::cds::noise_tran_decks $c schematic $net $top $sz [dict get $decks bench_noise_static] 12] st rd
    dict set decks bench_noise_static_case $st
    dict set decks bench_noise_cds $rd
    dict for {name text} $decks {
        set left [lsearch -all -inline -not [regexp -all -inline {@[A-Z][A-Z0-9_]*@} $text] @KEY@]
        expect {![llength $left]} "$name: no field left ([join [lsort -unique $left] { }])"
        expect {[string length $text] > 100} "$name: a deck"
    }
}

test leaf.fill_is_the_only_template_filler {
    # no file of lib/ or hand/ fills a template by its own string map of a
    # file it reads (a command's continued lines taken as one)
    set bad {}
    foreach dir {lib hand} {
        foreach {name text} [rooms_files $dir] {
            foreach cmd [regexp -all -inline {string map[^\n]*(?:\\\n[^\n]*)*} $text] {
                if {[string first read_file $cmd] >= 0} { lappend bad "$dir/$name: [string range $cmd 0 60]" }
            }
        }
    }
    expect {![llength $bad]} "templates filled only by zt::fill ([join $bad {; }])"
}

test leaf.lib_calls_nothing_in_hand {
    # lib/ is below hand/: no lib file calls a zt::hand proc or sources hand/
    set bad {}
    foreach {name text} [rooms_files lib] {
        set n 0
        foreach l [split $text \n] {
            incr n
            if {[string match "*zt::hand*" $l] || [regexp {source\M.*\mhand\M} $l]} { lappend bad "lib/$name:$n: [string trim $l]" }
        }
    }
    expect {![llength $bad]} "no zt::hand in lib/*.tcl ([join $bad {; }])"
    # the hold cap the benches use is the one the hand analysis prints
    foreach c [dict get [zt::spec] ci_corners] {
        set cap [dict get [zt::corner $c] cap]
        set h [zt::caps::hold_cap $cap]
        expect {[dict get [zt::hand::hold_cap $cap] vr] == [dict get $h vr] && [dict get $h vr] == [dict get $h vs]} \
            "$c: one hold cap for lib and hand, vr and vs alike ($h)"
    }
    expect {[catch {zt::caps::mim_density cap_none} msg] && [llength [split $msg \n]] == 1 && [string match "*cap_none*" $msg]} \
        "a cap section the kit lacks is a one-line error ($msg)"
}

test leaf.cds_files_source_alone {
    # each file of the CDS read sources into a fresh interpreter with only
    # lib/zt.tcl before it (its own sources bring what it needs), and the
    # runner brings every proc of the read benches
    set want {timing controls array_text run_files deck tstep meas_reads parse_reads fit rms read_deck inl_figures
        buffer_figures iph_at_range droop_deck droop_figures noise_static_deck noise_figures run_view}
    foreach f {fill read measure stats caps benches_read benches_droop benches_noise runner} {
        set i [interp create]
        set code [catch {
            $i eval [list source [file join $zt::root lib zt.tcl]]
            $i eval [list source [file join $zt::root lib $f.tcl]]
        } msg]
        expect {$code == 0} "lib/$f.tcl sources alone ($msg)"
        if {$f eq "runner"} {
            foreach p $want { expect {[$i eval [list info commands ::zt::cds::$p]] ne ""} "runner.tcl brings zt::cds::$p" }
            expect {[$i eval {info commands ::zt::hand::*}] eq ""} "the runner loads nothing of hand/"
        }
        interp delete $i
    }
}

test leaf.files_say_what_they_hold {
    # every file of lib/ and hand/ opens with a comment naming it and what it holds
    set bad {}
    foreach dir {lib hand} {
        foreach {name text} [rooms_files $dir] {
            set first [lindex [split $text \n] 0]
            if {![regexp "^# [string map {. \\.} $name]: \\S" $first]} { lappend bad "$dir/$name" }
        }
    }
    expect {![llength $bad]} "each file opens with '# <name>: what it holds' ([join $bad {, }])"
}

test leaf.hand_analysis_apart_from_decks_and_reports {
    # hand/: the analysis files (rows.tcl, headroom.tcl) hold no deck text,
    # the deck files (*_deck.tcl) no device instance path (those stand in the
    # analysis files' dicts, one place), the report files (*_report.tcl) run
    # nothing and fill nothing
    set files [rooms_files hand]
    foreach need {rows.tcl rows_deck.tcl rows_report.tcl headroom.tcl headroom_deck.tcl headroom_report.tcl} {
        expect {[dict exists $files $need]} "hand/$need exists"
    }
    set bad {}
    foreach {name what} {rows.tcl analysis headroom.tcl analysis rows_deck.tcl deck headroom_deck.tcl deck
                         rows_report.tcl report headroom_report.tcl report} {
        set n 0
        foreach l [split [dict get $files $name] \n] {
            incr n
            if {[regexp {^\s*#} $l]} continue
            switch -- $what {
                analysis { set hit [regexp {echo \\"ZT|\malter\M|\mwrdata\M|\mlet zz\M|\mmeas (dc|tran)\M|zt::fill} $l] }
                deck     { set hit [regexp {@n\.} $l] }
                report   { set hit [regexp {zt::fill|zt::bench::|echo \\"ZT} $l] }
            }
            if {$hit} { lappend bad "hand/$name:$n ($what): [string trim $l]" }
        }
    }
    expect {![llength $bad]} "each hand file keeps to its job ([join $bad {; }])"
}
