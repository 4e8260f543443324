# Leaf level: the spec against the specification, the checker on synthetic results,
# hand formulas, leaf netlists and the CDL view. No simulator needed.

test leaf.nokit_kit_present {
    # every test past this one needs IHP SG13G2; without it this fails saying nokit
    if {[catch {zt::kit} err]} { error $err }
    foreach f {libs.tech/ngspice/models/cornerMOSlv.lib libs.tech/magic/ihp-sg13g2.magicrc
               libs.tech/klayout/tech/drc/run_drc.py libs.tech/klayout/tech/lvs/run_lvs.py
               libs.tech/netgen/ihp-sg13g2_setup.tcl} {
        if {![file exists [file join [zt::kit] $f]]} { error "nokit: the kit has no $f" }
    }
}

# The specification, word for word: the committed copy in tests/fixtures (a
# byte copy of ../shared/specification.md; leaf.specification_fixture_is_current
# holds the two equal).
proc spec_text {} {
    return [zt::read_file [file join $zt::root tests fixtures specification.md]]
}
# The first regexp match's groups in the specification, or an error naming the pattern.
proc spec_grab {re {text ""}} {
    if {$text eq ""} { set text [spec_text] }
    set m [regexp -inline -- $re $text]
    if {![llength $m]} { error "the specification has no line matching: $re" }
    return [lrange $m 1 end]
}

# The specification's per-column table read from its text: row -> {limit side
# unit kind cond {key value ...}}, values in SI (cond) or in the row's unit.
# Each table line is "- <label>: <limit and conditions> (<kind>)" or
# "- <label> ...: <kind>"; the labels name the spec's rows below. The nmos_diff
# SDR line gives no figure: its figure is the second of the three the
# sampling-time forms give at the row's x (the differential NMOS form).
proc spec_table {text} {
    set labels {settling settling "CDS noise" cds_noise "column offset sigma after CDS" offset_sigma
                "hold droop" droop "CDS INL" cds_inl current current "nmos_diff SDR" sdr_nmos_diff "cell height" cell_height}
    set units {µV uV µA uA µm um µs us mV mV V V % % dB dB}
    set i [string first "Per-column table:" $text]
    if {$i < 0} { error "the specification has no Per-column table" }
    set out [dict create]
    foreach l [lrange [split [string range $text $i end] \n] 1 end] {
        if {![string match "- *" $l]} break
        set l [string trimright [string range $l 2 end] ";."]
        set name ""
        foreach {lab row} $labels { if {[string match "$lab*" $l]} { set name $row; break } }
        if {$name eq ""} { error "table line not understood: $l" }
        if {![regexp {(binding|stretch)\)?$} $l -> kind]} { error "table line with no kind: $l" }
        set r [dict create kind $kind cond {}]
        if {[regexp {(?:≤|within )([0-9.]+) ?(µV|µA|µm|mV|%)} $l -> v u]} {
            dict set r limit $v; dict set r side max; dict set r unit [dict get $units $u]
        }
        set sc {µs 1e-6 µA 1e-6 V 1.0 °C 1.0}
        switch -- $name {
            settling {
                lassign [spec_grab {of a ([0-9.]+) V step in ([0-9.]+) µs at ([0-9.]+) µA bias} $l] a b c
                dict set r cond [dict create step_v $a t_settle [expr {$b * 1e-6}] ibias [expr {$c * 1e-6}]]
            }
            cds_noise { dict set r cond temp [lindex [spec_grab {at (-?[0-9]+) °C} $l] 0] }
            droop {
                lassign [spec_grab {over ([0-9.]+) µs at (-?[0-9]+) °C, (FF|SS|TT)} $l] a b c
                dict set r cond [dict create t_hold [expr {$a * 1e-6}] temp $b mos mos_[string tolower $c]]
            }
            cds_inl { dict set r cond range_v [lindex [spec_grab {over ([0-9.]+) V} $l] 0] }
            current { dict set r cond vdd [lindex [spec_grab {at ([0-9.]+) V} $l] 0] }
            sdr_nmos_diff {
                set x [lindex [spec_grab {SDR at ([0-9.]+)} $l] 0]
                lassign [spec_grab "At A·ω·tTR/Vdd = ($x) the first three give (\[0-9.\]+), (\[0-9.\]+) and (\[0-9.\]+) dB" $text] x1 a b c
                dict set r limit $b; dict set r side min; dict set r unit dB
                dict set r cond [dict create x $x style nmos_diff]
            }
        }
        if {![dict exists $r limit]} { error "table line with no limit: $l" }
        dict set out $name $r
    }
    return $out
}
# Differences between the spec's rows and the table read from the text, one
# line each: limit, side, unit, kind of every row, and each condition the text
# gives (a temperature, supply or MOS corner is held at every corner the row
# names, and in the row's cond where it has that key).
proc spec_vs_table {spec table} {
    set out {}
    dict for {name t} $table {
        if {![dict exists $spec rows $name]} { lappend out "row $name: not in the spec"; continue }
        set row [dict get $spec rows $name]
        foreach f {limit side unit kind} {
            set a [dict get $row $f]; set b [dict get $t $f]
            if {[string is double -strict $a] && [string is double -strict $b] ? $a != $b : $a ne $b} {
                lappend out "row $name: $f is '$a', the specification's '$b'"
            }
        }
        set corners [expr {[dict exists $row cond corners] ? [dict get $row cond corners] : {}}]
        dict for {k v} [dict get $t cond] {
            set inc [dict exists $row cond $k]
            if {$inc} {
                set w [dict get $row cond $k]
                if {[string is double -strict $v] ? ![string is double -strict $w] || abs($w - $v) > 1e-9 * abs($v) : $w ne $v} {
                    lappend out "row $name: cond $k is '$w', the specification's '$v'"
                }
            }
            if {$k in {temp vdd mos}} {
                foreach c $corners {
                    set w [dict get [zt::corner $c] $k]
                    if {[string is double -strict $v] ? abs($w - $v) > 1e-9 : $w ne $v} {
                        lappend out "row $name: corner $c has $k '$w', the specification's '$v'"
                    }
                }
            } elseif {!$inc} {
                lappend out "row $name: no cond $k (the specification gives $v)"
            }
        }
    }
    dict for {name row} [dict get $spec rows] {
        if {![dict exists $table $name]} { lappend out "row $name: not in the specification's table" }
    }
    return $out
}

test leaf.specification_fixture_is_current {
    # the committed copy equals ../shared/specification.md byte for byte; the
    # shared copy missing is a failure, not a skip
    set shared [file normalize [file join $zt::root .. shared specification.md]]
    expect {[file exists $shared]} "the shared specification is at $shared"
    set f [open $shared rb]; set a [read $f]; close $f
    set f [open [file join $zt::root tests fixtures specification.md] rb]; set b [read $f]; close $f
    expect {$a eq $b} "tests/fixtures/specification.md equals $shared byte for byte (re-copy it)"
    expect {[string match "*Per-column table:*" [spec_text]]} "the fixture holds the specification's table"
}

test leaf.spec_rows_match_specification {
    # every row's limit, side, unit, kind and conditions as the specification's table gives them
    set s [zt::spec]
    set tab [spec_table [spec_text]]
    puts "  read from the specification: [join [lmap {n r} $tab {string cat $n { } [dict get $r limit] [dict get $r unit] { } [dict get $r side] { } [dict get $r kind]}] {, }]"
    expect {[dict size $tab] == 8 && [dict size [dict get $s rows]] == 8} "eight rows in both ([dict keys $tab])"
    set d [spec_vs_table $s $tab]
    expect {![llength $d]} "spec/spec.tcl matches the specification: [join $d {; }]"
    # the settling bias is the column's reference through its mirror
    set col [dict get $s column]
    expect {abs([dict get $col iref] * [dict get $col mirror_ratio] - [dict get $s rows settling cond ibias]) < 1e-12} "iref x ratio = settling bias"
}

test leaf.spec_table_check_catches_each_difference {
    # one change of each kind, in each row, is caught alone; and a changed
    # figure in the specification's text is caught
    set tab [spec_table [spec_text]]
    set muts {}
    dict for {name row} [dict get [zt::spec] rows] {
        set lim [dict get $row limit]
        lappend muts $name limit [expr {$lim * 1.01}] $name limit [expr {$lim * 2}] \
            $name side [expr {[dict get $row side] eq "max" ? "min" : "max"}] \
            $name unit [expr {[dict get $row unit] eq "mV" ? "uV" : "mV"}] \
            $name kind [expr {[dict get $row kind] eq "binding" ? "stretch" : "binding"}]
    }
    lappend muts settling cond {step_v 0.5 t_settle 2e-6 ibias 5e-6 corners {tt ss ff}} \
        settling cond {step_v 0.25 t_settle 1e-6 ibias 5e-6 corners {tt ss ff}} \
        settling cond {step_v 0.5 t_settle 1e-6 ibias 2.5e-6 corners {tt ss ff}} \
        cds_noise cond {temp 27 corners {ss ff_hot}} cds_noise cond {temp 125 corners {tt ff_hot}} \
        droop cond {t_hold 10e-6 corners {ff_hot}} droop cond {t_hold 5e-6 corners {ff}} droop cond {t_hold 5e-6 corners {ss}} \
        cds_inl cond {range_v 1.0 corners {tt ss ff}} current cond {vdd 1.32 corners {tt}} current cond {vdd 1.20 corners {ff}} \
        sdr_nmos_diff cond {x 0.1 style nmos_diff corners {tt}} sdr_nmos_diff cond {x 0.05 style nmos corners {tt}}
    foreach {name f v} $muts {
        set s [zt::spec]
        dict set s rows $name $f $v
        set d [spec_vs_table $s $tab]
        expect {[llength $d] >= 1 && [string match "row $name:*" [lindex $d 0]]} "$name $f '$v' is caught ([join $d {; }])"
    }
    set s [zt::spec]
    dict unset s rows current
    expect {[llength [spec_vs_table $s $tab]] == 1} "a row gone from the spec is caught"
    foreach {from to} {"≤150 µV" "≤160 µV" "≤8 µA at 1.32 V" "≤8 µA at 1.20 V" "82.1 and" "76.1 and" "(binding);\n- CDS INL" "(stretch);\n- CDS INL"
                       "≤1% over" "≤1 mV over" "at 125 °C, FF" "at 125 °C, SS"} {
        set t2 [string map [list $from $to] [spec_text]]
        expect {$t2 ne [spec_text]} "the text holds '$from'"
        set d [spec_vs_table [zt::spec] [spec_table $t2]]
        expect {[llength $d] >= 1} "the specification's '$from' read as '$to' is caught"
    }
}

test leaf.spec_corners_match_specification {
    set s [zt::spec]
    lassign [spec_grab {CI runs TT, SS at ([0-9.]+) V and ([0-9]+) °C, and FF at ([0-9.]+) V and (-?[0-9]+) °C}] ssv sst ffv fft
    lassign [spec_grab {\(([0-9.]+) to ([0-9.]+) V, (-?[0-9]+) to ([0-9]+) °C\)}] vlo vhi tlo thi
    expect {[dict get $s ci_corners] eq {tt ss ff}} "CI corners tt ss ff"
    foreach {c mos v t} [list tt mos_tt [expr {($vlo + $vhi) / 2}] 27 ss mos_ss $ssv $sst ff mos_ff $ffv $fft] {
        set cd [dict get $s corners $c]
        expect {[dict get $cd mos] eq $mos} "$c loads $mos"
        expect {abs([dict get $cd vdd] - $v) < 1e-9} "$c at $v V (got [dict get $cd vdd])"
        expect {[dict get $cd temp] == $t} "$c at $t C"
    }
    # the grid spans the specification's supply and temperature range
    expect {[lindex [lsort -real [dict get $s grid vdd]] 0] == $vlo && [lindex [lsort -real [dict get $s grid vdd]] end] == $vhi} "grid supplies"
    expect {[lindex [lsort -integer [dict get $s grid temp]] 0] == $tlo && [lindex [lsort -integer [dict get $s grid temp]] end] == $thi} "grid temps"
    # cap corners: slow pairs with the larger cap and high RC, fast with the smaller and low RC
    foreach {c cap rc} {tt cap_typ ngspice() ss cap_wcs ngspice(hrhc) ff cap_bcs ngspice(lrlc)} {
        expect {[dict get $s corners $c cap] eq $cap} "$c loads $cap"
        expect {[dict get $s corners $c rc] eq $rc} "$c pairs with extraction $rc"
    }
    # every section named exists in the kit's corner libraries
    set m [file join [zt::kit] libs.tech ngspice models]
    dict for {c cd} [dict get $s corners] {
        foreach {k lib} {mos cornerMOSlv.lib cap cornerCAP.lib dio cornerDIO.lib} {
            expect {[regexp -nocase "\n\\.LIB\\s+[dict get $cd $k]\\s" [zt::read_file [file join $m $lib]]]} "$lib has [dict get $cd $k]"
        }
    }
}

# Checker on synthetic result files: worst corner, both sides, just past and
# just inside each limit, failed figures, missing corners, stretch rows.
proc synth {corner view figs {bench synth}} { return [dict create bench $bench corner $corner view $view figures $figs] }
proc fake_spec {} {
    return [dict create rows [dict create \
        hi  {limit 1.0 side max unit mV kind binding measure synth cond {corners {tt ss ff}}} \
        lo  {limit 80 side min unit dB kind binding measure synth cond {corners {tt}}} \
        st  {limit 5 side max unit um kind stretch measure synth cond {corners {layout}}}] deliverables {} se_k 2]
}
test leaf.checker_takes_worst_corner_each_side {
    set r [list [synth tt schematic {hi 0.2 lo 90}] [synth ss schematic {hi 0.9}] \
                [synth ff schematic {hi 0.5}] [synth ss extracted {hi 0.95}] [synth tt extracted {lo 85}]]
    set v [zt::check::verdicts [fake_spec] $r]
    expect {[dict get $v hi worst] == 0.95 && [dict get $v hi corner] eq "ss" && [dict get $v hi view] eq "extracted"} "max row takes the largest ([dict get $v hi])"
    expect {[dict get $v lo worst] == 85} "min row takes the smallest ([dict get $v lo worst])"
    expect {[dict get $v hi verdict] eq "pass" && [dict get $v lo verdict] eq "pass"} "both pass"
}
test leaf.checker_limit_edges {
    set s [fake_spec]
    foreach {val want} {1.001 fail 0.999 pass 1.0 pass} {
        set v [zt::check::verdicts $s [list [synth tt s [list hi $val]] [synth ss s {hi 0.1}] [synth ff s {hi 0.1}]]]
        expect {[dict get $v hi verdict] eq $want} "max row at $val: $want (got [dict get $v hi verdict])"
    }
    foreach {val want} {79.9 fail 80.1 pass} {
        set v [zt::check::verdicts $s [list [synth tt s [list lo $val]]]]
        expect {[dict get $v lo verdict] eq $want} "min row at $val: $want"
    }
}
test leaf.checker_unmeasured_failed_and_unmet {
    set s [fake_spec]
    # a missing corner leaves the row unmeasured; a bench that gave no number fails it
    set v [zt::check::verdicts $s [list [synth tt s {hi 0.1}] [synth ss s {hi 0.1}]]]
    expect {[dict get $v hi verdict] eq "unmeasured" && [dict get $v hi missing] eq "ff"} "missing ff -> unmeasured"
    set v [zt::check::verdicts $s [list [synth tt s {hi 0.1}] [synth ss s {hi failed}] [synth ff s {hi 0.1}]]]
    expect {[dict get $v hi verdict] eq "fail"} "non-numeric figure -> fail"
    # a figure from a corner the row does not name is not held against it
    set v [zt::check::verdicts $s [list [synth tt s {lo 90}] [synth ss s {lo 10}]]]
    expect {[dict get $v lo verdict] eq "pass"} "lo held at tt only"
    # UNMET: every row not passing, binding or stretch, with its figure and where
    set v [zt::check::verdicts $s [list [synth tt s {hi 2.0}] [synth layout l {st 99}]]]
    set un [zt::check::unmet $s $v]
    expect {$un eq {hi lo st}} "UNMET holds every row missed or unmeasured (got $un)"
    set rep [zt::check::report $s $v]
    expect {[string match "*UNMET (3):*" $rep] && [regexp {row  hi +FAIL +2 +limit 1.0 mV \(binding\) at tt/s} $rep]} "report prints each row in UNMET with its figure and where ($rep)"
    expect {[regexp {row  st +FAIL \(stretch\) +99 +limit 5 um} $rep]} "a stretch row missed stands in UNMET"
}
test leaf.checker_holds_se_and_own_bench {
    # a figure with a standard error is held with it: figure + se_k se under a
    # max-row's limit, figure - se_k se over a min-row's; just inside passes,
    # just past fails, on each side
    set s [fake_spec]
    set k [dict get $s se_k]
    foreach {se want} {0.04 pass 0.06 fail} {
        set v [zt::check::verdicts $s [list [synth tt s [list hi 0.9 hi_se $se]] [synth ss s {hi 0.1}] [synth ff s {hi 0.1}]]]
        expect {[dict get $v hi verdict] eq $want} "max row 0.9 +- $se with $k se against 1.0: $want (got [dict get $v hi])"
        expect {abs([dict get $v hi held] - (0.9 + $k * $se)) < 1e-12 && [dict get $v hi se] == $se} "held value and se reported"
    }
    foreach {se want} {0.9 pass 1.1 fail} {
        set v [zt::check::verdicts $s [list [synth tt s [list lo 82 lo_se $se]]]]
        expect {[dict get $v lo verdict] eq $want} "min row 82 +- $se against 80: $want"
    }
    # the worst is taken by the held value, in either order of the results: a
    # lower figure with a wider error is worse than a higher one without
    set a [synth tt s {hi 0.8}]; set b [synth ss s {hi 0.7 hi_se 0.08}]; set c [synth ff s {hi 0.1}]
    foreach order [list [list $a $b $c] [list $c $b $a]] {
        set v [zt::check::verdicts $s $order]
        expect {[dict get $v hi corner] eq "ss" && [dict get $v hi worst] == 0.7 && abs([dict get $v hi held] - 0.86) < 1e-12} "max row worst by held value: ss (got [dict get $v hi])"
    }
    set a [synth tt s {lo 81}]; set b [synth tt x {lo 82 lo_se 1.0}]
    foreach order [list [list $a $b] [list $b $a]] {
        set v [zt::check::verdicts $s $order]
        expect {[dict get $v lo worst] == 82 && [dict get $v lo view] eq "x" && [dict get $v lo verdict] eq "pass"} "min row worst by held value: 82 - 2 (got [dict get $v lo])"
    }
    # a negative or non-numeric standard error is no figure
    foreach bad {-0.01 nan failed} {
        set v [zt::check::verdicts $s [list [synth tt s [list hi 0.1 hi_se $bad]] [synth ss s {hi 0.1}] [synth ff s {hi 0.1}]]]
        expect {[dict get $v hi verdict] eq "fail"} "se $bad fails the row"
    }
    # only the row's own bench (its measure) counts: another bench's figure,
    # past the limit, is not held against it, and alone leaves it unmeasured
    set own [list [synth tt s {hi 0.1}] [synth ss s {hi 0.1}] [synth ff s {hi 0.1}]]
    set v [zt::check::verdicts $s [concat $own [list [synth tt s {hi 9.0} other]]]]
    expect {[dict get $v hi verdict] eq "pass" && [dict get $v hi worst] == 0.1} "another bench's figure is not the row's"
    set v [zt::check::verdicts $s [list [synth tt s {lo 90} other]]]
    expect {[dict get $v lo verdict] eq "unmeasured"} "a row only another bench measured is unmeasured"
    # the report prints the standard error beside the figure
    set v [zt::check::verdicts $s [list [synth tt s {hi 0.9 hi_se 0.06}] [synth ss s {hi 0.1}] [synth ff s {hi 0.1}]]]
    set rep [zt::check::report $s $v]
    expect {[regexp {row  hi +FAIL +0.9 \+- 0.06 \(held 1.02\) +limit 1.0 mV} $rep]} "UNMET line shows figure +- se and the held value ($rep)"
    # a row without a measure is an error, not a pass
    dict unset s rows hi measure
    set rc [catch {zt::check::verdicts $s $own} e]
    expect {$rc && [string match "*no measure*" $e]} "a row with no measure is an error ($e)"
}
test leaf.measure_map_is_the_one_row_to_bench_map {
    # every spec row names its bench; rows_of and bench_corners invert it;
    # the runners' benches yield exactly the rows whose measure names them
    set s [zt::spec]
    dict for {name r} [dict get $s rows] {
        expect {[dict exists $r measure] && [string match bench_* [dict get $r measure]] || [dict get $r measure] eq "layout"} "$name names its bench ([dict get $r measure])"
        expect {$name in [zt::rows_of [zt::measure $name]]} "$name in rows_of its measure"
        foreach c [dict get $r cond corners] { expect {$c in [zt::bench_corners [zt::measure $name]]} "$name's corner $c where its bench runs" }
    }
    expect {[zt::rows_of no_such_bench] eq {}} "a bench no row names yields none"
    set rc [catch {zt::measure no_such_row} e]
    expect {$rc && [string match "*no row*" $e]} "an unknown row is an error ($e)"
    # a spec copy whose noise row is measured by another bench: the checker
    # no longer takes bench_noise's figure for it, and the grid plan moves it
    set d [zt::fresh_dir [file join $::T(run) measure_map]]
    set sp [zt::read_file [file join $zt::root spec spec.tcl]]
    set sp2 [string map {"measure bench_noise" "measure bench_droop"} $sp]
    expect {$sp2 ne $sp} "the copy differs"
    zt::write_file $d/spec.tcl $sp2
    set ::env(ZT_SPEC) $d/spec.tcl
    set e [catch {
        set rows_d [zt::rows_of bench_droop]; set rows_n [zt::rows_of bench_noise]
        set plan [zt::grid::plan]
        set v [zt::check::row_verdict cds_noise [zt::row cds_noise] [list [list bench bench_noise corner ss view schematic figures {cds_noise 1.0}]]]
    } err]
    unset ::env(ZT_SPEC)
    expect {!$e} "ran on the copy ($err)"
    expect {"cds_noise" in $rows_d && $rows_n eq {}} "the copy's droop bench yields the noise row ($rows_d / $rows_n)"
    expect {"cds_noise" in [dict get $plan droop rows] && [dict get $plan noise rows] eq {}} "the grid plan follows the map"
    expect {[dict get $v verdict] eq "unmeasured"} "bench_noise's figure is not held against a row bench_droop yields"
}
test leaf.checker_release_mode_fails_on_unmet {
    # scripts/check.tcl: exit 0 before release, 1 once released with a row in UNMET
    set d [zt::fresh_dir [file join $::T(run) check_release]]
    zt::write_file $d/res/a.tcl [synth tt schematic {settling 9.0}]\n
    set sp [zt::read_file [file join $zt::root spec spec.tcl]]
    zt::write_file $d/spec0.tcl $sp
    zt::write_file $d/spec1.tcl [string map {"dict set zt_spec released 0" "dict set zt_spec released 1"} $sp]
    set env(ZT_SPEC) $d/spec0.tcl
    lassign [run_cmd tclsh [file join $zt::root scripts check.tcl] $d/res] rc0 out0
    set env(ZT_SPEC) $d/spec1.tcl
    lassign [run_cmd tclsh [file join $zt::root scripts check.tcl] $d/res] rc1 out1
    unset env(ZT_SPEC)
    expect {$rc0 == 0 && [string match "*UNMET*settling*" $out0]} "before release: exit 0, settling in UNMET"
    expect {$rc1 == 1} "released: exit 1 (got $rc1)"
}

test leaf.hand_closed_forms {
    # the specification's three sampling-time figures at x = 0.05, from the closed forms
    lassign [spec_grab {the first three give ([0-9.]+), ([0-9.]+) and ([0-9.]+) dB}] a b c
    expect {abs([zt::hand::sdr_nmos 0.05] - $a) < 0.05} "nmos [zt::hand::sdr_nmos 0.05] ~ $a"
    expect {abs([zt::hand::sdr_nmos_diff 0.05] - $b) < 0.05} "nmos_diff [zt::hand::sdr_nmos_diff 0.05] ~ $b"
    expect {abs([zt::hand::sdr_cmos 0.05] - $c) < 0.05} "cmos [zt::hand::sdr_cmos 0.05] ~ $c"
    # kT/C: 1 pF at 27 C is 64.4 uV single, sqrt(2) more for CDS (k T from SI constants)
    set v [zt::hand::cds_ktc_noise 1e-12 27]
    expect {abs($v - sqrt(2) * 64.36e-6) < 0.2e-6} "CDS kT/C of 1 pF at 27 C ([expr {$v * 1e6}] uV)"
    # the hold cap meets the noise row with kT/C alone, at the hottest noise corner
    set ch [dict get [zt::hand::hold_cap cap_bcs] vr]
    expect {[zt::hand::cds_ktc_noise $ch 125] < [dict get [zt::row cds_noise] limit] * 1e-6} "hold cap meets kT/C at 125 C, smallest cap corner"
    # and a hold cap at a quarter comes near it with kT/C alone (the column's
    # noise on top takes it past: column.fault_caps_quarter_fails_noise)
    expect {[zt::hand::cds_ktc_noise [expr {$ch / 4}] 125] > 0.8 * [dict get [zt::row cds_noise] limit] * 1e-6} "quarter cap's kT/C alone within 20 % of the noise limit"
}

test leaf.netlists_parse_and_cover_devices {
    # every leaf a built style uses: its ports are its tile's (the floorplan's
    # connections, in the leaf's own order), its devices the specification's,
    # and it has a README; the shared leaves' device counts as drawn
    set ndev {pix3t 5 col_bias 1 cds_caps 16 col_buf 6}
    set seen {}
    foreach style [styles] {
        foreach i [zt::floorplan::instances 1 1 $style] {
            set leaf [dict get $i leaf]
            if {$leaf in $seen} continue
            lappend seen $leaf
            set d [zt::leafspice::parse [zt::leafspice::leaf_path $zt::root $leaf]]
            set ports [dict get $d $leaf ports]
            expect {[lsort $ports] eq [lsort [dict keys [dict get $i conn]]]} "$style: $leaf ports $ports are tile [dict get $i name]'s ([dict keys [dict get $i conn]])"
            expect {[llength [dict get $d $leaf devices]] > 0} "$leaf has devices"
            if {[dict exists $ndev $leaf]} {
                expect {[llength [dict get $d $leaf devices]] == [dict get $ndev $leaf]} "$leaf has [dict get $ndev $leaf] devices"
            }
            foreach dev [dict get $d $leaf devices] {
                expect {[dict get $dev model] in {sg13_lv_nmos sg13_lv_pmos cap_cmim dantenna}} "$leaf uses only the specification's devices"
            }
            expect {[file exists [file join $zt::root leaves $leaf README.md]]} "$leaf has a README"
        }
    }
    expect {[llength $seen] >= 5} "five tiles' leaves at least ($seen)"
}

test leaf.roles_declared_by_each_leaf {
    # the names the rest of the project reaches a leaf's devices by come from
    # the leaf's role lines: each tile's leaf in every built style declares
    # the roles the benches, the hand analysis and the tests ask of it, each
    # a device of its subckt; a role line that cannot be read, a role twice,
    # a device or subckt not there: an error, never a guess
    set want {switch {pass pass_col} pixel {follower select reset} bias {sink ref} buffer {follower source} caps {plate}}
    foreach style [styles] {
        dict for {tile roles} $want {
            set leaf [zt::floorplan::tile_leaf $style $tile]
            set r [zt::leaf::roles $leaf]
            foreach role $roles {
                expect {[dict exists $r $role]} "$style: $leaf ($tile) declares role $role ([dict keys $r])"
                set dv [dict get $r $role]
                set d [zt::leafspice::parse [zt::leafspice::leaf_path $zt::root $leaf]]
                set names [lmap x [dict get $d [dict get $dv subckt] devices] {dict get $x name}]
                expect {[dict get $dv inst] in $names} "$leaf $role: [dict get $dv inst] is a device of [dict get $dv subckt]"
            }
        }
    }
    # the ngspice name a bench reads: the instance path, the device, the model
    set sw [zt::floorplan::tile_leaf [first_style] switch]
    set dv [zt::leaf::device $sw pass]
    expect {[zt::leaf::op x1.xshr_0 $sw pass gds] eq "@n.x1.xshr_0.[string tolower [dict get $dv inst]].n[dict get $dv model]\[gds\]"} "op path of $sw pass"
    expect {[catch {zt::leaf::device $sw no_such_role} m] && [string match "*declares no role 'no_such_role'*" $m]} "an undeclared role is an error ($m)"
    set sub ".subckt a x\nXM1 x x x x m\n.ends a\n"
    foreach {text want} [list "* zt role pass\n$sub" "not '\\* zt role" "* zt role pass XM9\n$sub" "no device of a" \
            "* zt role p XM1\n* zt role p XM1\n$sub" "declared twice" "* zt role p XM1 b\n$sub" "names subckt b"] {
        expect {[catch {zt::leaf::roles_text a $text} m] && [string match "*$want*" $m]} "bad role lines: $want ($m)"
    }
    expect {[dict get [zt::leaf::roles_text a "* zt role p XM1\n$sub"] p] eq {inst XM1 model m subckt a}} "a good role line"
}

test leaf.style_added_by_the_spec_alone {
    # a copy of the spec with a made-up second style that reuses the first
    # style's switch leaf under another key: the floorplan, the validation,
    # the instance list and the compiled netlist (compile.tcl, netlist view)
    # follow it with no code edit; a style naming a tile it cannot choose, or
    # no switch, is refused in one line
    set first [first_style]
    set sw [zt::floorplan::tile_leaf $first switch]
    set dir [zt::fresh_dir [file join $::T(run) style_spec]]
    set text [zt::read_file [file join $zt::root spec spec.tcl]]
    append text "\ndict set zt_spec styles zz_made_up {switch $sw}\n"
    append text "dict set zt_spec styles zz_bad_tile {switch $sw clock nope}\n"
    append text "dict set zt_spec styles zz_no_switch {}\n"
    zt::write_file $dir/spec.tcl $text
    set saved [expr {[info exists ::env(ZT_SPEC)] ? $::env(ZT_SPEC) : ""}]
    set ::env(ZT_SPEC) $dir/spec.tcl
    try {
        expect {[styles] eq [list $first zz_made_up zz_bad_tile zz_no_switch]} "the styles are the spec copy's ([styles])"
        expect {[zt::floorplan::validate 2 2 zz_made_up] eq ""} "the made-up style is valid"
        expect {[string match "*names tile 'clock'*" [zt::floorplan::validate 2 2 zz_bad_tile]]} "a tile no style chooses is refused"
        expect {[string match "*names no switch leaf*" [zt::floorplan::validate 2 2 zz_no_switch]]} "a style with no switch is refused"
        set a [zt::floorplan::instances 2 2 $first]
        set b [zt::floorplan::instances 2 2 zz_made_up]
        expect {$a eq $b} "the same instance list as $first (its switch leaf, every tile)"
        foreach i $b { if {[string match sh?_* [dict get $i name]]} { expect {[dict get $i leaf] eq $sw} "[dict get $i name] is $sw" } }
        set top [zt::floorplan::top_name 2 2 zz_made_up]
        lassign [run_cmd env ZT_SPEC=$dir/spec.tcl tclsh [file join $zt::root compile.tcl] 2 2 zz_made_up -views netlist -out $dir/build] rc msg
        expect {$rc == 0} "compile.tcl 2 2 zz_made_up (netlist) with the spec copy ($msg)"
        foreach ext {spice cdl inst.tcl} { expect {[file size $dir/build/$top/$top.$ext] > 0} "$top.$ext written" }
        set t [zt::read_file $dir/build/$top/$top.spice]
        set t0 [zt::netlist::spice 2 2 $first]
        set t1 [string map [list [zt::floorplan::top_name 2 2 $first] $top] $t0]
        expect {$t eq $t1} "its netlist is the $first netlist under the name $top"
        expect {[regexp "\nXshr_0 \[^\n\]* $sw\n" $t] && [regexp "\n.subckt $sw " $t]} "shr_0 is an instance of $sw, copied from its leaf"
        expect {[zt::bench::switch_leaf $dir/build/$top/$top.spice] eq $sw} "the benches find its switch leaf in the netlist"
        # the decks that name devices (the settling bench's operating-point
        # prints, the static noise bench, the offset's second opinion) are the first
        # style's, the netlist path and top name aside
        set top0 [zt::floorplan::top_name 2 2 $first]
        zt::write_file $dir/first/$top0.spice $t0
        set n0 $dir/first/$top0.spice; set n1 $dir/build/$top/$top.spice
        set m [list [file normalize $n1] [file normalize $n0] $top $top0]
        expect {[string map $m [zt::bench::settling_deck tt schematic $n1 $top {}]] eq [zt::bench::settling_deck tt schematic $n0 $top0 {}]} "settling deck follows the style"
        expect {[string first [zt::leaf::op x1.xshr_0 $sw pass gds] [zt::bench::settling_deck tt schematic $n1 $top {}]] >= 0} "its op prints reach $sw's pass device"
        expect {[string map $m [zt::cds::noise_static_deck ff_hot schematic $n1]] eq [zt::cds::noise_static_deck ff_hot schematic $n0]} "static noise deck follows the style"
        expect {[string map $m [zt::sens::deck $n1 zz_made_up tt bottom 0.8 {}]] eq [zt::sens::deck $n0 $first tt bottom 0.8 {}]} "the offset's second-opinion deck follows the style"
        set moved [lmap d [zt::sens::sample_devices [zt::sens::column $n1 zz_made_up]] {string cat [dict get $d inst] . [dict get $d dev]}]
        foreach inst {xshs_0 xshr_0} {
            expect {"$inst.[string tolower [zt::leaf::inst $sw pass]]" in $moved} "the offset's second opinion moves $sw's pass device in $inst"
        }
        lassign [run_cmd env ZT_SPEC=$dir/spec.tcl tclsh [file join $zt::root compile.tcl] 2 2 zz_bad_tile -views netlist -out $dir/build] rc msg
        expect {$rc != 0 && [llength [split [string trim $msg] \n]] == 1 && [string match "*clock*" $msg]} "compile refuses the bad style in one line ($msg)"
    } finally {
        if {$saved eq ""} { unset -nocomplain ::env(ZT_SPEC) } else { set ::env(ZT_SPEC) $saved }
    }
    expect {"zz_made_up" ni [styles]} "the project's spec is back"
}

test leaf.spec_styles_known_and_built {
    # the built styles are the spec's `styles`; each of the specification's
    # three styles not built is an unbuilt deliverable (leaf.switch_<style>),
    # and compile says so in one line; each built one's switch leaf has its
    # folder with the netlist and the layout script
    set d [dict get [zt::spec] deliverables]
    set three [spec_grab {sampling switch in three styles: ([a-z_]+), ([a-z_]+), ([a-z_]+);}]
    expect {[lsort $three] eq [lsort $zt::floorplan::known_styles]} "the known styles are the specification's ($three)"
    foreach s $zt::floorplan::known_styles {
        if {$s in [styles]} continue
        expect {[dict get $d leaf.switch_$s status] eq "unbuilt"} "$s: leaf.switch_$s unbuilt"
        expect {[string match "*not built yet*" [zt::floorplan::validate 2 2 $s]]} "$s: not built yet"
    }
    foreach s [styles] {
        set sw [zt::floorplan::tile_leaf $s switch]
        foreach f [list $sw.spice $sw.tcl README.md] {
            expect {[file isfile [file join $zt::root leaves $sw $f]]} "$s: leaves/$sw/$f"
        }
    }
}

test leaf.cdl_view_matches_spice_view {
    # every device of the SPICE view is in the CDL view with the same nets and
    # sizes: one M, C or D card per MOS, MIM cap or diode of each leaf used
    set style [first_style]
    set sp [zt::netlist::spice 2 2 $style]
    set cdl [zt::cdl::from_spice $sp]
    set a [zt::leafspice::parse_text $sp]
    set want [dict create M 0 C 0 D 0]
    dict for {sub d} $a {
        if {$sub eq [zt::floorplan::top_name 2 2 $style]} continue
        foreach dev [dict get $d devices] {
            switch -- [dict get $dev model] {
                sg13_lv_nmos - sg13_lv_pmos { dict incr want M }
                cap_cmim { dict incr want C }
                dantenna { dict incr want D }
            }
        }
    }
    set kinds [dict create M 0 C 0 D 0]
    foreach l [zt::leafspice::lines $cdl] {
        if {[regexp {^([MCD])(\S+)\s} $l -> k n]} { dict incr kinds $k }
    }
    expect {$kinds eq $want && [dict get $kinds M] > 0 && [dict get $kinds C] > 0 && [dict get $kinds D] > 0} "CDL device cards per leaf ($kinds, want $want)"
    expect {[regexp {MMf vss g out out sg13_lv_pmos w=10u l=0.3u m=1\n} $cdl]} "the buffer's follower with its well on its source"
    # the switch's column-side NMOS (a multi-finger device): an M card with its total w, l, no ng
    set sw [zt::floorplan::tile_leaf $style switch]
    set n [zt::leaf::inst $sw pass_col]
    foreach dev [dict get $a $sw devices] {
        if {[dict get $dev name] ne $n} continue
        set p [dict get $dev params]
        set card "M[string range $n 1 end] [join [dict get $dev nets] { }] [dict get $dev model] w=[dict get $p w] l=[dict get $p l] m=[dict get $p m]\n"
        expect {[dict exists $p ng] && [dict get $p ng] > 1} "$sw $n has fingers ([dict get $dev params])"
        expect {[string first $card $cdl] >= 0} "switch as an M card with total w, l, no ng ($card)"
    }
    expect {[regexp {CCr0 vr vss cap_cmim w=7u l=36u} $cdl]} "cap as a C card"
    expect {[regexp {DDpd vss pd dantenna w=2u l=2u} $cdl]} "photodiode as a D card"
    expect {[regexp {CCpd pd vss cap_cmim w=8u l=4.5u} $cdl]} "pixel's pd cap as a C card (top plate pd)"
    expect {[regexp {Xpix_0_0 vdd vrst rst_n_0 sel_n_0 col_0 pd_0_0 vss pix3t} $cdl]} "subckt calls stay X"
}

test leaf.floorplan_one_list {
  foreach style [styles] {
    # netlist instances are exactly the floorplan's, and every column has the same stack
    set insts [zt::floorplan::instances 3 2 $style]
    expect {[llength $insts] == 2 * (5 + 3)} "$style: 2 columns x (5 + 3 rows) tiles"
    set sp [zt::netlist::spice 3 2 $style]
    foreach i $insts {
        expect {[regexp "\nX[dict get $i name] " $sp]} "$style: netlist has X[dict get $i name]"
    }
    set top [string range $sp [string first ".subckt zt_" $sp] end]
    expect {[llength [regexp -all -inline {\nX} $top]] == [llength $insts]} "$style: no extra instances"
    # the style's switch in both switch tiles, and the leaves the netlist copies are the list's
    foreach i $insts {
        if {[string match sh?_* [dict get $i name]]} { expect {[dict get $i leaf] eq [zt::floorplan::tile_leaf $style switch]} "$style: [dict get $i name] is the style's switch" }
    }
    set subs [lmap l [regexp -all -inline -line {^\.subckt \S+} $sp] {lindex $l 1}]
    expect {[lrange $subs 0 end-1] eq [zt::floorplan::used_leaves $insts]} "$style: the netlist holds exactly the leaves the list names ($subs)"
    set cases [list 1 1 $style "" 0 1 $style rows 2 0 $style cols 2 2 bogus unknown 300 1 $style rows x 1 $style rows]
    foreach s $zt::floorplan::known_styles { if {$s ni [styles]} { lappend cases 1 2 $s "not built" } }
    foreach {r c s w} $cases {
        set why [zt::floorplan::validate $r $c $s]
        if {$w eq ""} { expect {$why eq ""} "$r $c $s valid" } else { expect {[string match "*$w*" $why]} "$r $c $s: $why" }
    }
  }
}

test leaf.pix3t_bench_photodiode_and_follower {
    # the pixel with the bench photocurrent: the pd slope grows with the light
    # in proportion (2 nA gives twice the slope change of 1 nA), and the column
    # follows pd with the follower's gain gm/(gm+gmb+gds) from the operating point
    set ib [dict get [zt::spec] column ibias]
    foreach c [dict get [zt::spec] ci_corners] {
        set r [zt::bench::run_leaf pix3t $c [file join $::T(run) leaf pix3t_$c] \
            [list @IBIAS@ $ib @IPH1@ 1n @IPH2@ 2n @TA@ 1.2u @TB@ 1.6u @VRST_BELOW@ 0.3]]
        expect {[dict exists $r done]} "$c bench ran ([file join $::T(run) leaf pix3t_$c ngspice.out])"
        set s1 [expr {[dict get $r dpd_1n] - [dict get $r dpd_0]}]
        set s2 [expr {[dict get $r dpd_2n] - [dict get $r dpd_0]}]
        set cpd [expr {1e-9 * 0.4e-6 / -$s1}]
        set a [expr {[dict get $r dcol_1n] / [dict get $r dpd_1n]}]
        puts [format "  %-3s pd C %.2f fF (1 nA: %.1f mV in 0.4 us), light ratio %.3f, follower gain %.3f (op %.3f), dark %.1f mV" \
            $c [expr {$cpd * 1e15}] [expr {$s1 * 1e3}] [expr {$s2 / $s1}] $a [dict get $r a_op] [expr {[dict get $r dpd_0] * 1e3}]]
        expect {$s1 < 0 && abs($s2 / $s1 - 2.0) < 0.1} "$c twice the light, twice the slope"
        expect {abs($a / [dict get $r a_op] - 1) < 0.05} "$c follower gain within 5% of gm/(gm+gmb+gds)"
        # pd holds its 8x4.5 um MIM cap (1.5 fF/um2: 54 fF plus edge), the diode's
        # junction and the follower's gate: between the MIM alone and twice it
        expect {$cpd > 54e-15 && $cpd < 108e-15} "$c pd capacitance ([expr {$cpd * 1e15}] fF): the MIM cap, diode and gate"
    }
}

test leaf.checker_holds_grid_held_points {
    # a row is held at the spec's grid_held points beside its own corners: a
    # figure there past the limit fails the row, just inside passes, and a
    # missing one leaves the row unmeasured; figures at other points are not held
    set s [fake_spec]
    dict set s grid_held hi {gp_x}
    set own [list [synth tt s {hi 0.1}] [synth ss s {hi 0.1}] [synth ff s {hi 0.1}]]
    set lim [dict get $s rows hi limit]
    foreach {x want} {1.02 fail 0.98 pass} {
        set v [zt::check::verdicts $s [concat $own [list [synth gp_x s [list hi [expr {$lim * $x}]]]]]]
        expect {[dict get $v hi verdict] eq $want} "grid_held figure at ${x}x the limit: $want"
    }
    set v [zt::check::verdicts $s $own]
    expect {[dict get $v hi verdict] eq "unmeasured" && "gp_x" in [dict get $v hi missing]} "a grid_held point with no figure: unmeasured"
    set v [zt::check::verdicts $s [concat $own [list [synth gp_x s {hi 0.1}] [synth gp_y s [list hi [expr {$lim * 9}]]]]]]
    expect {[dict get $v hi verdict] eq "pass"} "a point neither named nor grid_held is not held"
}

test leaf.checker_second_opinion_edges {
    # a figure against its second opinion: inside the spec's second_tol each
    # way passes, just past it fails, on either side and in either order;
    # a factor of 1.5 either way fails; no number is never a pass
    set t [dict get [zt::spec] second_tol]
    expect {$t > 1.0 && 1.5 > $t * 1.1} "second_tol $t lets a 1.5x error through nowhere within 10 % agreement"
    foreach {f o want} [list [expr {0.99 * $t}] 1.0 1 [expr {1.01 * $t}] 1.0 0 1.0 [expr {0.99 * $t}] 1 1.0 [expr {1.01 * $t}] 0 \
            1.5 1.0 0 1.0 1.5 0 1.0 1.0 1 failed 1.0 0 1.0 failed 0 0.0 1.0 0 1.0 -1.0 0] {
        set v [zt::check::second $f $o]
        expect {[dict get $v ok] == $want} "figure $f, second $o: [expr {$want ? "agree" : "disagree"}] (ratio [dict get $v ratio])"
    }
}

test leaf.checker_under_floor_edges {
    # a figure and its second opinion are let off a ratio only when both are
    # numbers, neither negative, both under the floor; one over, a figure
    # that is no number or negative, is held (zt::check::under_floor)
    foreach {f o want} {0.5 0.9 1  0.99 0.0 1  0.0 0.0 1  1.0 0.5 0  0.5 1.0 0  1.5 2.0 0
            failed 0.5 0  0.5 failed 0  -0.1 0.5 0  0.5 -0.1 0  nan 0.5 0} {
        set v [zt::check::under_floor $f $o 1.0]
        expect {$v == $want} "figure $f, second $o, floor 1.0: [expr {$want ? "under" : "held"}] (got $v)"
    }
    foreach s [list [dict get [zt::spec] benches settling floor_mv] [dict get [zt::spec] benches buffer floor_mv]] {
        expect {[string is double -strict $s] && $s > 0 && $s < 0.01 * [dict get [zt::row settling] limit]} "a floor ($s mV) is a number far under the row's [dict get [zt::row settling] limit] mV"
    }
}

test leaf.current_figure_only_at_a_dc_operating_point {
    # bench_settling's current figure (zt::bench::settling_figures) is taken
    # only where no gate-drive source carries more than the spec's igate_max
    # at the operating point: just under gives the supplies over the columns,
    # just over, no ig_* line or one that is no number gives no figure; the
    # source carrying the most is found whichever order the lines come in
    set lim [dict get [zt::spec] benches settling igate_max]
    expect {$lim > 0 && $lim <= 1e-8} "igate_max $lim A: at most 10 nA, 0.1 % of two columns' supply"
    set base [dict create done 1 step 0.5 err_fall 1e-6 err_rise 1e-6 ivdd 15.2e-6 ivrst -1e-11 \
        ivdd_tight 15.1e-6 ivrst_tight 2e-6]
    foreach {k want} {0.98 7.6 1.02 failed} {
        set raw [dict merge $base [dict create ig_vshr [expr {-$k * $lim}] ig_vseln0 1e-12]]
        set f [zt::bench::settling_figures $raw 2]
        set got [dict get $f current]
        expect {$want eq "failed" ? $got eq "failed" && [string match "*vshr*" [dict get $f current_note]] : abs($got - $want) < 1e-9} \
            "a gate source at ${k}x igate_max: current $want (got $got)"
    }
    foreach bad [list {} [dict create ig_vshr nan ig_vshs 1e-12]] {
        set f [zt::bench::settling_figures [dict merge $base $bad] 2]
        expect {[dict get $f current] eq "failed"} "gate currents [expr {$bad eq {} ? "missing" : "not numbers"}]: no figure"
    }
    # the worst gate source in either order, the tight ones apart
    foreach order {{ig_vshr 1e-9 ig_vpd0 -5e-9} {ig_vpd0 -5e-9 ig_vshr 1e-9}} {
        set raw [dict merge $base $order [dict create ig_vshr_tight 9e-6]]
        lassign [zt::bench::gate_worst $raw ""] g i
        expect {$g eq "vpd0" && $i == 5e-9} "the most (not the least) a gate source carries, either order: $g $i"
        lassign [zt::bench::gate_worst $raw _tight] g i
        expect {$g eq "vshr" && $i == 9e-6} "the tight solution's apart: $g $i"
    }
    # the second opinion: the tight supplies (vrst where it sources), none
    # where a tight gate source is over igate_max
    set raw [dict merge $base [dict create ig_vshr_tight 1e-12]]
    expect {abs([zt::bench::current_second $raw 2] - 8.55) < 1e-9} "second opinion (15.1 + 2.0) / 2 uA ([zt::bench::current_second $raw 2])"
    dict set raw ig_vshr_tight [expr {1.02 * $lim}]
    expect {[zt::bench::current_second $raw 2] eq ""} "no second opinion where a tight gate source is over igate_max"
}

test leaf.row_corners_typical_and_extremes_edges {
    # zt::check::corner_cover on synthetic results: each binding row passes
    # at its spec corners with a result in each view; a row at {tt} alone, at
    # its typical and one extreme, without a typical, at a corner outside its
    # condition, or at two names of one point fails; a view missing one
    # corner's result fails that row alone; stretch rows are not gated
    set s [zt::spec]
    proc cover_results {spec {drop {}}} {
        set out {}
        dict for {name row} [dict get $spec rows] {
            set cs [dict get $row cond corners]
            if {[dict exists $spec grid_held $name]} { lappend cs {*}[dict get $spec grid_held $name] }
            foreach c $cs {
                foreach v {schematic extracted} {
                    if {[list $name $c $v] in $drop} continue
                    lappend out [dict create bench [dict get $row measure] corner $c view $v figures [dict create $name 1.0]]
                }
            }
        }
        return $out
    }
    set all [zt::check::corner_cover $s [cover_results $s]]
    dict for {name d} $all { expect {[dict get $d verdict] eq "pass"} "$name passes at its corners ([dict get $d why])" }
    expect {[lsort [dict keys $all]] eq [lsort [lmap {n r} [dict get $s rows] {expr {[dict get $r kind] eq "binding" ? $n : [continue]}}]]} "every binding row gated, no stretch row"
    foreach {row cs want} {
        settling {tt} fail
        settling {tt ss} fail
        settling {ss ff} fail
        settling {tt ss ff} pass
        settling {tt ss_1v08_m40c ff_1v32_125c} pass
        droop {ff_hot} fail
        droop {ff_1v20_125c ff_hot} fail
        droop {tt_1v20_125c ff_1v08_125c ff_hot} fail
        droop {ff_1v20_125c ff_1v08_125c ff_hot} pass
        cds_noise {tt ss ff_hot} fail
        current {tt_1v32_27c ff ff_1v32_m40c} fail
        current {tt_1v32_27c ff ss_1v32_m40c} pass
        offset_sigma {tt} fail
    } {
        set s2 $s
        dict set s2 rows $row cond corners $cs
        dict unset s2 grid_held $row
        set v [zt::check::corner_cover $s2 [cover_results $s2]]
        expect {[dict get $v $row verdict] eq $want} "$row held at {$cs}: $want ([dict get $v $row why])"
        dict for {name d} $v { if {$name ne $row} { expect {[dict get $d verdict] eq "pass"} "$row's change leaves $name passing" } }
    }
    # the run's results: one extreme corner's result missing in one view
    # fails that row alone, in that view alone; either extreme, either view
    foreach {row c v} {settling ss extracted settling ff schematic droop ff_hot extracted current tt_1v32_27c schematic} {
        set x [zt::check::corner_cover $s [cover_results $s [list [list $row $c $v]]]]
        expect {[dict get $x $row verdict] eq "fail" && [string match "$v:*" [lindex [dict get $x $row why] 0]] && [llength [dict get $x $row why]] == 1} "$row without its $v result at $c fails in $v ([dict get $x $row why])"
        dict for {name d} $x { if {$name ne $row} { expect {[dict get $d verdict] eq "pass"} "the missing $row result leaves $name passing" } }
    }
    # a result of another bench or another row at the corner does not count
    set r [cover_results $s [list {settling ss schematic}]]
    lappend r [dict create bench bench_inl corner ss view schematic figures {settling 1.0}]
    expect {[dict get [zt::check::corner_cover $s $r] settling verdict] eq "fail"} "a settling figure from another bench does not count"
    # corner kinds on each side of each part
    foreach {row c want} {settling tt typical settling tt_1v20_m40c extreme settling ss_1v20_27c extreme settling tt_1v08_27c extreme
            droop ff_1v20_125c typical droop ff_1v20_27c outside droop ss_1v20_125c outside cds_noise tt_1v20_125c typical cds_noise tt outside
            current tt_1v32_27c typical current tt outside current ff extreme offset_sigma tt_mm typical offset_sigma ss_mm extreme} {
        expect {[zt::check::corner_kind $s $row $c] eq $want} "$row at $c: $want (got [zt::check::corner_kind $s $row $c])"
    }
}

test leaf.row_fixes_match_specification {
    # what each row's line of the specification fixes of a corner (its
    # temperature, supply, MOS corner) is the spec's row_fixes, no more and
    # no less, and the spec's nominal is the typical corner tt's
    set s [zt::spec]
    set t [spec_table [spec_text]]
    dict for {name row} $t {
        set want [dict create]
        dict for {k v} [dict get $row cond] { if {$k in {temp vdd mos}} { dict set want $k $v } }
        expect {[dict exists $s row_fixes $name]} "$name has its row_fixes"
        set have [dict get $s row_fixes $name]
        expect {[dict size $have] == [dict size $want]} "$name fixes [dict keys $want] (the spec's row_fixes: [dict keys $have])"
        dict for {k v} $want { expect {[dict exists $have $k] && [zt::check::same_part [dict get $have $k] $v]} "$name fixes $k at $v" }
    }
    foreach k {mos vdd temp} { expect {[zt::check::same_part [dict get $s nominal $k] [dict get $s corners tt $k]]} "nominal $k is tt's" }
    # the extracted view of a grid point: the style its MOS corner pairs with, as the named corners'
    foreach {p c} {tt_1v32_27c tt ss_1v32_m40c ss ff_1v08_125c ff sf_1v20_27c tt fs_1v20_27c tt} {
        expect {[dict get [zt::corner $p] rc] eq [dict get $s corners $c rc]} "$p extracted with [dict get $s corners $c rc]"
    }
}

test leaf.noise_transient_stop_read_from_ngspice {
    # zt::cds::tran_stopped: the time ngspice's "Timestep too small" names in a
    # run's error output (the noise transient then runs again under the
    # trapezoidal rule, lib/runner.tcl); nothing where it ran through or
    # wrote no error output
    source [file join $zt::root lib runner.tcl]
    set d [zt::fresh_dir [file join $::T(run) tran_stopped]]
    expect {[zt::cds::tran_stopped $d] eq ""} "no error output: not stopped"
    zt::write_file [file join $d ngspice.err] "Note: Starting dynamic gmin stepping\nNote: Transient op finished successfully\n"
    expect {[zt::cds::tran_stopped $d] eq ""} "notes only: not stopped"
    zt::write_file [file join $d ngspice.err] "doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 2.5e-21: trouble with node \"vseln1#branch\"\n\ntran simulation(s) aborted\n"
    expect {[zt::cds::tran_stopped $d] eq "1e-07"} "stopped at 1e-07 ([zt::cds::tran_stopped $d])"
}
