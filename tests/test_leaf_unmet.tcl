# Leaf level, the UNMET list: the spec's deliverables against the
# specification's text (every leaf, style, bench, view, size, proof and
# planted fault has an item), every built item named by tests that exist, and
# the list itself on synthetic cases (a row or an item alone puts it in UNMET,
# and it reads "none" only when nothing is left).

# The specification's lines between a heading line and the next blank line.
proc spec_section {head} {
    set t [spec_text]
    set i [string first "\n$head\n" $t]
    if {$i < 0} { error "the specification has no section '$head'" }
    set out {}
    foreach l [lrange [split [string range $t [expr {$i + 1}] end] \n] 1 end] {
        if {[string trim $l] eq ""} break
        lappend out $l
    }
    return $out
}

test leaf.deliverables_cover_the_specification {
    set d [dict get [zt::spec] deliverables]
    # leaves: "3T pixel", "column bias", the switch in each style, the caps, buffer, row driver
    lassign [spec_grab {sampling switch in three styles: ([a-z_]+), ([a-z_]+), ([a-z_]+);}] s1 s2 s3
    set want {leaf.pix3t leaf.col_bias leaf.cds_caps leaf.col_buf leaf.row_driver}
    foreach st [list $s1 $s2 $s3] { lappend want leaf.switch_$st }
    set leaves [lsearch -all -inline [spec_section "2. Leaf subcircuits, one per file:"] "- *"]
    expect {[llength $leaves] == 6} "six leaf lines in the specification ([llength $leaves])"
    # benches: settling, droop, CDS noise, CDS INL and the sine through fourier
    lassign [spec_grab {Benches with .meas: ([a-z]+), ([a-z]+), CDS ([a-z]+), CDS ([A-Z]+), and a sine}] b1 b2 b3 b4
    expect {[list $b1 $b2 $b3 $b4] eq {settling droop noise INL}} "the four named benches ($b1 $b2 $b3 $b4)"
    lappend want bench.settling bench.droop bench.cds_noise bench.cds_inl bench.distortion
    lappend want runs.ci_corners runs.grid runs.mc_ci runs.mc_full
    lappend want layout.pitch layout.edge_dummies layout.guard_ring layout.shields sim.resim_16x16
    # views at each size
    set sizes [split [string map {" " ""} [lindex [spec_grab {Sizes: ([0-9x, ]+)\.}] 0]] ,]
    expect {$sizes eq {1x8 8x8 16x16 32x64}} "sizes $sizes"
    expect {[llength [spec_grab {builds (GDS), (LEF), (SPICE) and (extracted) netlists, a (Verilog-A) column model and a (datasheet)}]] == 6} "six views"
    foreach z $sizes { foreach v {gds lef spice extracted veriloga datasheet} { lappend want view.$v.$z } }
    # proofs and planted faults: each line of the specification's Proof section
    set proof [spec_section "Proof:"]
    set map {
        "An ideal-threshold B-source switch" proof.ideal_switch_closed_forms
        "Transistor switches: HD2" proof.hd2_transistor
        "The noise bench matches kT/C" proof.noise_ktc
        "All compiled sizes" proof.sizes_clean
        "A layout script fails on a missing guard ring or shield" {fault.no_ring fault.no_shield}
        "column bias at a quarter" fault.bias_quarter
        "hold caps at a quarter" fault.caps_quarter
        "a hold-cap via opened, or row-select shorted" {fault.via_open fault.row_select_short}
        "a metal spacing cut in one tile" fault.spacing_cut
        "a swapped clock edge" fault.clock_edge
    }
    set seen 0
    foreach l $proof {
        set l [string trim [string trimleft [string trim $l] -]]
        if {$l eq "" || $l eq "Planted faults that must fail:"} continue
        set ids ""
        foreach {pfx id} $map { if {[string match "$pfx*" $l]} { set ids $id } }
        expect {$ids ne ""} "proof line mapped to an item: $l"
        foreach id $ids { lappend want $id }
        incr seen
    }
    expect {$seen == 10} "ten proof and fault lines read ($seen)"
    # CI's own planted faults: "a key device mis-sized"
    expect {[string match "*a key device mis-sized*" [spec_text]]} "the specification asks for a mis-sized key device"
    lappend want fault.switch_missized
    foreach id $want { expect {[dict exists $d $id]} "deliverable $id is in the spec" }
}

test leaf.deliverables_name_existing_tests {
    set s [zt::spec]
    set suite [zt::check::suite_tests [file join $zt::root tests]]
    expect {[llength $suite] > 50} "the suite's tests read ([llength $suite])"
    set bad [zt::check::items_without_tests $s $suite]
    expect {![llength $bad]} "every built item names tests of the suite ($bad)"
    dict for {id it} [dict get $s deliverables] {
        set st [dict get $it status]
        expect {$st in {built unbuilt miss gap outside_ci}} "$id status $st"
        if {$st ne "built"} { expect {[dict exists $it why] && [string length [dict get $it why]] > 10} "$id says why it is $st" }
        expect {[dict exists $it what]} "$id says what it is"
    }
    # an item naming a test that does not exist, or none, is caught
    dict set s deliverables leaf.pix3t tests {leaf.no_such_test}
    expect {[zt::check::items_without_tests $s $suite] eq {leaf.pix3t leaf.no_such_test}} "a built item naming no test of the suite is caught"
    dict set s deliverables leaf.pix3t tests {}
    expect {[lindex [zt::check::items_without_tests $s $suite] 0] eq "leaf.pix3t"} "a built item naming none is caught"
}

test leaf.unmet_lists_rows_and_items {
    # a synthetic spec: one row, two items; each alone puts UNMET at one entry
    set s [dict create se_k 2 rows [dict create hi {limit 1.0 side max unit mV kind binding measure synth cond {corners {tt}}}] \
        deliverables [dict create a {what "thing a" status built tests {leaf.t1}} b {what "thing b" status built tests {leaf.t2}}]]
    set ok [zt::check::verdicts $s [list [synth tt s {hi 0.5}]]]
    set rep [zt::check::report $s $ok [dict create leaf.t1 pass leaf.t2 pass]]
    expect {[string match "*UNMET (0): none*" $rep]} "all met and built: none ($rep)"
    set miss [zt::check::verdicts $s [list [synth tt s {hi 1.5}]]]
    expect {[zt::check::unmet $s $miss] eq {hi}} "a row missed alone"
    foreach {st extra} {unbuilt {why "not drawn"} miss {why "off by 2 dB" tests {leaf.t2}} gap {why "no check sees it"} outside_ci {why "checked by make x at abc"}} {
        set s2 $s
        dict set s2 deliverables b [dict merge [dict create what "thing b" status $st] $extra]
        set un [zt::check::unmet $s2 $ok]
        expect {$un eq {b}} "an item $st alone is in UNMET ($un)"
        expect {[regexp "item b \\($st\\) +thing b: [lindex $extra 1]" [zt::check::report $s2 $ok]]} "the report prints it with its reason"
    }
    # a built item whose test failed in this run is listed; passing, it is not
    expect {[zt::check::unmet $s $ok [dict create leaf.t1 pass leaf.t2 fail]] eq {b}} "a built item with a failed test stands in UNMET"
    expect {[zt::check::unmet $s $ok [dict create leaf.t1 pass]] eq {}} "a test not run (another level) does not list it"
    # a bad status and a spec with no list are in UNMET, not passed over
    dict set s deliverables b status done
    expect {[zt::check::unmet $s $ok] eq {b}} "an unknown status stands in UNMET"
    dict unset s deliverables
    expect {[zt::check::unmet $s $ok] eq {deliverables}} "no deliverables list stands in UNMET"
}

test leaf.unmet_holds_every_unbuilt_item_of_the_spec {
    # the project's own UNMET: every item not built is in it, no built one is
    set s [zt::spec]
    set v [zt::check::verdicts $s {}]
    set un [zt::check::unmet $s $v]
    dict for {id it} [dict get $s deliverables] {
        if {[dict get $it status] eq "built"} {
            expect {$id ni $un} "$id (built) is not in UNMET"
        } else {
            expect {$id in $un} "$id ([dict get $it status]) is in UNMET"
        }
    }
    dict for {name row} [dict get $s rows] { expect {$name in $un} "$name unmeasured with no results is in UNMET" }
}

# A Markdown table of text whose header line starts with head: a list of
# rows, each a dict header -> cell. No such table: an error.
proc md_table {text head} {
    set lines [split $text \n]
    set i [lsearch -glob $lines "$head*"]
    if {$i < 0} { error "no table headed '$head'" }
    set hs [lmap x [lrange [split [lindex $lines $i] |] 1 end-1] {string trim $x}]
    set out {}
    foreach l [lrange $lines [expr {$i + 2}] end] {
        if {![string match |* $l]} break
        set cs [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        set r [dict create]
        foreach h $hs c $cs { dict set r $h $c }
        lappend out $r
    }
    return $out
}
# A listed miss's best figure (spec row_misses NAME best) against
# hand/README.md's table of the attempt on the bench (text: the README):
# the attempt's row, its commit and samples, its noise at each corner and
# the missed row's figure at each of its corners, each the same number.
# Returns the differences (none: an empty list).
proc best_vs_hand_readme {best text} {
    set out {}
    if {[catch {md_table $text "| attempt | commit | samples |"} rows]} { return [list "hand/README.md: $rows"] }
    set r ""
    foreach x $rows { if {[dict get $x attempt] eq [dict get $best attempt]} { set r $x } }
    if {$r eq ""} { return [list "hand/README.md's table has no row [dict get $best attempt]"] }
    foreach k {commit samples} {
        if {[dict get $r $k] ne [dict get $best $k]} { lappend out "$k: hand/README.md [dict get $r $k], the spec [dict get $best $k]" }
    }
    set want [list noise [dict get $best unit] [dict get $best figures]]
    if {[dict exists $best missed]} { lappend want [dict get $best missed row] [dict get $best missed unit] [dict get $best missed figures] }
    foreach {what unit figs} $want {
        dict for {c f} $figs {
            set h "$what $c ($unit)"
            if {![dict exists $r $h]} { lappend out "hand/README.md's table has no column '$h'"; continue }
            set v [dict get $r $h]
            if {![string is double -strict $v] || $v != $f} { lappend out "$h: hand/README.md $v, the spec $f" }
        }
    }
    return $out
}

test leaf.row_miss_best_as_hand_readme_records {
    # each listed miss's best figure (spec row_misses: best, which UNMET
    # prints) is what hand/README.md records for that attempt on the bench
    # (its table: commit, samples, the noise at each corner, the missed
    # row's figures); a figure changed in one and not the other, or the
    # table gone, fails
    set s [zt::spec]
    set text [zt::read_file [file join $zt::root hand README.md]]
    expect {[dict size [dict get $s row_misses]] > 0} "the spec lists a miss"
    dict for {name m} [dict get $s row_misses] {
        expect {[dict exists $m best]} "$name has its best figure"
        set b [dict get $m best]
        set d [best_vs_hand_readme $b $text]
        puts "  $name: best [dict get $b figures] [dict get $b unit], attempt [dict get $b attempt] at [dict get $b commit]; against hand/README.md: [expr {[llength $d] ? [join $d {; }] : {the same}}]"
        expect {![llength $d]} "$name's best as hand/README.md records it ([join $d {; }])"
        # the failing cases: a figure moved in the README, in the spec, the table gone
        lassign [dict get $b figures] c f
        set moved [regsub "\\| [string map {. \\.} $f] \\|" $text "| [expr {$f + 1}] |"]
        expect {$moved ne $text && [llength [best_vs_hand_readme $b $moved]]} "$name: the README's $c figure moved by 1 fails"
        set b2 $b; dict set b2 figures $c [expr {$f * 2}]
        expect {[llength [best_vs_hand_readme $b2 $text]]} "$name: the spec's $c figure doubled fails"
        set b3 $b; dict set b3 missed figures [lreplace [dict get $b missed figures] 1 1 7.9]
        expect {[llength [best_vs_hand_readme $b3 $text]]} "$name: the missed row's figure changed in the spec fails"
        expect {[llength [best_vs_hand_readme $b [string map {"| attempt | commit | samples |" "| attempt |"} $text]]]} "$name: the README without its table fails"
    }
}

test leaf.row_miss_without_best_fails {
    # the specification: a row out of reach stays printed as unmet with the
    # best figure reached. Every listed miss carries one (spec row_misses
    # best), and UNMET prints it; an entry without it, or with a figure that
    # is not a number, a unit not the row's, no commit, is a problem, and
    # UNMET says none was recorded
    set s [zt::spec]
    set p [zt::check::row_miss_problems $s]
    expect {![llength $p]} "the spec's row_misses carry their best figures ([join $p {; }])"
    dict for {name m} [dict get $s row_misses] {
        expect {[string match "*best reached: *[lindex [dict get $m best figures] 1] [dict get $m best unit] at [lindex [dict get $m best figures] 0]*" [zt::check::best_lines $s $name]]} "$name: UNMET's lines print its best"
        foreach {what edit} {
            "no best" {dict unset s2 row_misses $name best}
            "a figure not a number" {dict set s2 row_misses $name best figures [list [lindex [dict get $m best figures] 0] n/a]}
            "the unit not the row's" {dict set s2 row_misses $name best unit mV}
            "no commit" {dict set s2 row_misses $name best commit ""}
            "no command" {dict unset s2 row_misses $name best command}
            "a corner the spec lacks" {dict set s2 row_misses $name best figures {zz 1.0}}
            "the missed row unknown" {dict set s2 row_misses $name best missed row nope}
        } {
            set s2 $s
            eval $edit
            set p2 [zt::check::row_miss_problems $s2]
            expect {[llength $p2] > 0} "$name with $what is a problem"
            expect {[string match "*best reached: none recorded*" [zt::check::best_lines $s2 $name]]} "$name with $what: UNMET says no best was recorded"
        }
    }
}
