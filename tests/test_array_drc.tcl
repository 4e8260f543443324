# Array level, the DRC gate's reach (issue 28): scripts/drc.tcl claims the
# kit's full deck, and each part of it is shown to count. For each part (the
# main deck's front-end tables, its back-end tables with a recommended rule,
# the maximal deck, the antenna deck, the main deck's geometry tables) a
# layout with that part's cases one grid step past their rules must fail the
# gate naming exactly those rules, and the same cases just inside must pass
# (tests/cases/make_drc_cases.tcl writes them into the run folder). The case
# c-drc-feol's two files, read as they are from ../shared/cases/c-drc-feol
# beside the project, hold their answers. A copy of the project with one
# part switched off in scripts/drc.tcl (the planted faults drc_no_*) must not
# give the project's answer on that part's case. Every gate run happens once,
# all at once.

# The generator's layouts and manifest (drc_cases.tcl: ok, parts, cases).
proc drc_cases {} {
    return [fixture drc_cases {
        set d [zt::fresh_dir [file join $::T(run) drc_cases]]
        lassign [run_cmd tclsh [file join $zt::root tests cases make_drc_cases.tcl] $d] rc msg
        if {$rc} { error "make_drc_cases: $msg" }
        zt::read_file [file join $d drc_cases.tcl]
    }]
}
# A file of the case c-drc-feol, where CI has it: beside the project.
proc c_drc_feol {name} { return [file normalize [file join $zt::root .. shared cases c-drc-feol $name.gds]] }

# The planted faults that switch a part of the deck off: the part's case the
# copy's gate runs on, and the word its check of the decks' logs says.
set ::DRC_PART_FAULTS {
    drc_no_angle       {case geometry says ANGLE}
    drc_no_antenna     {case antenna  says antenna}
    drc_no_beol        {case beol     says BEOL}
    drc_no_extra_rules {case extra    says sg13g2_maximal}
    drc_no_feol        {case feol     says FEOL}
    drc_no_offgrid     {case geometry says OFFGRID}
    drc_no_recommended {case beol     says RECOMMENDED}
}

# Every gate run of this file, at once: the case's two files (shared/<name>),
# the layout with every case just inside (ok), each part's past layout
# (part/<part>), each fault's copy on its part's layout (fault/<fault>).
# Returns dict job -> {rc verdict line rules}; rules from the run's
# drc_summary.tcl ({} when the gate wrote none).
proc drc_reach_gates {} {
    return [fixture drc_reach_gates {
        set c [drc_cases]
        set r [zt::fresh_dir [file join $::T(run) drc_reach]]
        set jobs [dict create]
        foreach n {act_space_bad act_space_ok} {
            dict set jobs shared/$n [list $r/shared_$n [zt::flow::drc_cmd [c_drc_feol $n] $n $r/shared_$n]]
        }
        dict set jobs ok [list $r/ok [zt::flow::drc_cmd [dict get $c ok gds] [dict get $c ok top] $r/ok]]
        dict for {p d} [dict get $c parts] {
            dict set jobs part/$p [list $r/part_$p [zt::flow::drc_cmd [dict get $d gds] [dict get $d top] $r/part_$p]]
        }
        dict for {f d} $::DRC_PART_FAULTS {
            set pd [dict get $c parts [dict get $d case]]
            dict set jobs fault/$f [list $r/fault_$f [fault_gate_cmd $f drc [dict get $pd gds] [dict get $pd top] $r/fault_$f]]
        }
        set out [dict create]
        dict for {k v} [zt::flow::parallel $jobs] {
            set dir [lindex [dict get $jobs $k] 0]
            set rules {}
            if {[file exists $dir/drc_summary.tcl]} { set rules [dict get [zt::read_file $dir/drc_summary.tcl] rules] }
            dict set out $k [dict create rc [dict get $v rc] verdict [zt::flow::verdict [dict get $v rc]] \
                line [lindex [split [string trim [dict get $v out]] \n] end] rules $rules]
        }
        set out
    }]
}
proc drc_job {k} { return [dict get [drc_reach_gates] $k] }
# What is wrong with a job's answer: its verdict not want, or the rules it
# names not exactly rules. Empty when it is that answer.
proc drc_answer_problems {k want rules} {
    set g [drc_job $k]
    set p {}
    if {[dict get $g verdict] ne $want} { lappend p "verdict [dict get $g verdict], want $want" }
    set named [lsort [dict keys [dict get $g rules]]]
    if {$named ne [lsort $rules]} { lappend p "rules named {$named}, want {[lsort $rules]}" }
    return $p
}
# A part's past layout fails naming exactly its cases' rules.
proc expect_drc_part {part} {
    set rules [dict get [drc_cases] parts $part rules]
    puts "  drc_$part: [dict get [drc_job part/$part] line]"
    set p [drc_answer_problems part/$part fail $rules]
    expect {![llength $p]} "drc_$part fails naming exactly $rules ([join $p {; }])"
}
# A part switched off in a copy's scripts/drc.tcl: the copy's gate on that
# part's layout does not give the project's answer, and either its check of
# the decks' logs names the part (a tool error) or the part's rules go unnamed.
proc expect_drc_fault_caught {f} {
    set d [dict get $::DRC_PART_FAULTS $f]
    set part [dict get $d case]
    set rules [dict get [drc_cases] parts $part rules]
    set p [drc_answer_problems part/$part fail $rules]
    expect {![llength $p]} "the project's gate fails drc_$part naming $rules ([join $p {; }])"
    set g [drc_job fault/$f]
    puts "  $f copy on drc_$part: [dict get $g line]"
    set p [drc_answer_problems fault/$f fail $rules]
    expect {[llength $p] > 0} "the $f copy's gate does not give the project's answer on drc_$part"
    if {[dict get $g verdict] eq "error"} {
        set line [dict get $g line]
        expect {[string match "*left out part of the full deck:*[dict get $d says]*" $line]} \
            "the $f copy's gate stops on its check of the decks' logs, naming [dict get $d says] ($line)"
    } else {
        set unnamed {}
        foreach r $rules { if {![dict exists [dict get $g rules] $r]} { lappend unnamed $r } }
        expect {[llength $unnamed] > 0} "the $f copy's gate leaves a rule of drc_$part unnamed ([dict get $g rules])"
    }
}

test array.drc_case_c_drc_feol {
    # ../shared/cases/c-drc-feol as they are, through the gate as the sign-off
    # runs it: two Activ squares under pSD 0.20 um apart (Act.b asks 0.21)
    # fail with the one item Act.b, 0.21 um apart pass
    foreach n {act_space_bad act_space_ok} {
        expect {[file isfile [c_drc_feol $n]]} "the case's $n.gds is at [c_drc_feol $n]"
    }
    foreach {n want rules} {act_space_bad fail Act.b act_space_ok pass {}} {
        set g [drc_job shared/$n]
        puts "  $n: [dict get $g line]"
        set p [drc_answer_problems shared/$n $want $rules]
        expect {![llength $p]} "$n: the gate's verdict $want, naming {$rules} ([join $p {; }])"
    }
    set got [dict get [drc_job shared/act_space_bad] rules]
    expect {$got eq {Act.b 1}} "act_space_bad: one item, Act.b, the kit deck's answer (got $got)"
}

test array.drc_cases_cover_each_part {
    # the generator's cases: every part of the deck has a case; each rule
    # name is one that part's decks in the kit write, and no other part's;
    # inside and past are one grid step apart (one database unit, 1 nm, for
    # the offgrid case)
    set c [drc_cases]
    set parts {antenna beol extra feol geometry}
    expect {[lsort [dict keys [dict get $c parts]]] eq $parts} "a past layout per part ([dict keys [dict get $c parts]])"
    set decks [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks]
    set globs {feol feol/*.drc beol beol/*.drc extra sg13g2_maximal.drc antenna antenna.drc geometry geometry/*.drc}
    # (an array of its own: the tests share one interpreter)
    array unset drc_rule_names
    foreach part $parts {
        set drc_rule_names($part) {}
        set files [glob -nocomplain -directory $decks {*}[dict get $globs $part]]
        expect {[llength $files] > 0} "the kit has $part decks ([dict get $globs $part])"
        foreach f $files {
            foreach {- n} [regexp -all -inline {\.output\(\s*['"]([^'"]+)['"]} [zt::read_file $f]] {
                lappend drc_rule_names($part) [regsub -all {#\{[^\}]*\}} $n *]
            }
        }
        expect {[llength $drc_rule_names($part)] > 0} "the $part decks' rule names read"
    }
    foreach cs [dict get $c cases] {
        set part [dict get $cs part]; set rule [dict get $cs rule]
        puts "  $part $rule: [dict get $cs what]; inside [dict get $cs inside], past [dict get $cs past]"
        set in {}
        foreach q $parts { foreach pat $drc_rule_names($q) { if {[string match $pat $rule]} { lappend in $q; break } } }
        expect {$in eq [list $part]} "$rule is written by the $part decks alone (found in: $in)"
        expect {$rule in [dict get $c parts $part rules]} "$rule is planted in drc_$part"
        set step [expr {abs([dict get $cs past] - [dict get $cs inside])}]
        set unit [expr {[string match *_Offgrid $rule] ? 0.001 : 0.005}]
        expect {abs($step - $unit) < 1e-9} "$rule: inside [dict get $cs inside], past [dict get $cs past], one step of $unit um apart"
    }
    foreach part $parts { expect {[llength [dict get $c parts $part rules]] > 0} "drc_$part plants a rule" }
}

test array.drc_cases_just_inside_pass {
    # every case just inside its rule, all in one layout: the full deck finds nothing
    puts "  drc_ok: [dict get [drc_job ok] line]"
    set p [drc_answer_problems ok pass {}]
    expect {![llength $p]} "drc_ok passes ([join $p {; }])"
}
test array.drc_front_end_case_fails {
    expect_drc_part feol
}
test array.drc_back_end_case_fails {
    expect_drc_part beol
}
test array.drc_maximal_deck_case_fails {
    expect_drc_part extra
}
test array.drc_antenna_case_fails {
    expect_drc_part antenna
}
test array.drc_geometry_case_fails {
    expect_drc_part geometry
}

test array.drc_part_faults_listed {
    # the faults that switch a part off are the drc_no_* faults of the list
    set listed [lsearch -all -inline [dict keys $::FAULTS] drc_no_*]
    expect {$listed eq [dict keys $::DRC_PART_FAULTS]} "drc_no_* in ::FAULTS ($listed) are the ones run here"
    dict for {f d} $::DRC_PART_FAULTS {
        expect {[dict get $::FAULTS $f test] eq "array.fault_${f}_caught"} "$f is held by array.fault_${f}_caught"
    }
}
test array.fault_drc_no_feol_caught {
    expect_drc_fault_caught drc_no_feol
}
test array.fault_drc_no_beol_caught {
    expect_drc_fault_caught drc_no_beol
}
test array.fault_drc_no_extra_rules_caught {
    expect_drc_fault_caught drc_no_extra_rules
}
test array.fault_drc_no_antenna_caught {
    expect_drc_fault_caught drc_no_antenna
}
test array.fault_drc_no_offgrid_caught {
    expect_drc_fault_caught drc_no_offgrid
}
test array.fault_drc_no_angle_caught {
    expect_drc_fault_caught drc_no_angle
}
test array.fault_drc_no_recommended_caught {
    expect_drc_fault_caught drc_no_recommended
}
