# Leaf level, the MIM budget (the case c-mim-budget, tests/fixtures/c-mim-budget):
# every specified size's MIM area, counted on its compiled netlist view (no
# layout; a second for every size), against the kit's MIM.gR as its full DRC
# deck applies it (lib/mim.tcl). A size over the figure fails unless the spec
# lists it as a miss naming its figure (its GDS view and proof.sizes_clean).
# The edges: made-up sizes either side of the figure, the figure moved to
# either side of a size's area, the listing's cases, and copies of the kit's
# deck missing, garbled or contradicting themselves, each an error. The
# array level holds the count to KLayout's merged MIM of the 2x2 slice's GDS
# (array.mim_area_netlist_vs_gds); make sizes does at every size.

proc mim_gr {} { return [fixture mim_gr { zt::mim::gr [zt::kit] }] }
proc mim_area {rows cols style} {
    return [fixture mim_area/${rows}x$cols/$style {
        zt::mim::size_area $rows $cols $style [file join $::T(run) mim $style]
    }]
}
# A spec with no deliverables: nothing listed.
proc mim_bare_spec {} { return [dict create deliverables {}] }

test leaf.mim_area_of_each_size_against_mim_gr {
    set gr [mim_gr]
    set lim [dict get $gr limit]
    puts "  [dict get $gr rule] [zt::mim::fmt $lim] um2 ([dict get $gr deck]:[dict get $gr line], [dict get $gr key]; layer [join [dict get $gr layer] /])"
    set spec [zt::spec]
    set area [dict create]
    foreach style [styles] {
        foreach sz [dict get $spec sizes] {
            lassign $sz r c
            set size ${r}x$c
            set a [mim_area $r $c $style]
            set h [zt::mim::held $spec $size [dict get $a area] $gr]
            puts [format "  %-6s %-6s %10s um2 %6.1f %% of %s: %s (%s)" $size $style [zt::mim::fmt [dict get $a area]] \
                [dict get $h pct] [dict get $gr rule] [dict get $h verdict] [dict get $h why]]
            expect {[dict get $a area] > 0 && [dict get $a plates] > 0} "$size $style: plates counted ([dict get $a plates])"
            expect {[dict get $h verdict] in {pass miss}} "$size $style: within [dict get $gr rule] or a listed miss naming its figure ([dict get $h why])"
            if {![dict exists $area $size] || [dict get $a area] > [dict get $area $size]} { dict set area $size [dict get $a area] }
        }
    }
    # the record of the last make sizes run (spec sizes_run): its MIM figures
    # are what the netlists give and its figure the kit's
    set run [dict get $spec sizes_run]
    expect {[dict get $run mim_gr] == $lim} "sizes_run's mim_gr [dict get $run mim_gr] is the kit's $lim"
    dict for {size a} $area {
        expect {[dict exists $run sizes $size]} "sizes_run records $size"
        set m [dict get $run sizes $size mim]
        expect {abs($m - $a) <= 0.5} "sizes_run's $size mim $m um2 is the netlist's [zt::mim::fmt $a]"
        # a size the record has flagged on MIM.gR is one the count puts over
        set flagged [dict exists $run sizes $size drc [dict get $gr rule]]
        expect {$flagged == ($a > $lim)} "$size: the record's [dict get $gr rule] items ($flagged) where the count is over the figure ([expr {$a > $lim}])"
    }
    expect {[lsort [dict keys [dict get $run sizes]]] eq [lsort [dict keys $area]]} "sizes_run records the spec's sizes, no others"
    # the case's known answers (leaves of ae0c0f6, the plates the leaves hold
    # today): each size's area and share of MIM.gR, the kit's figure, and the
    # deck's items at 32x64
    set case [zt::read_file [file join $zt::root tests fixtures c-mim-budget README.md]]
    set cl ""
    regexp {per chip is ([0-9.]+) um2} $case -> cl
    expect {$cl ne "" && $cl == $lim} "the case's figure is the kit's ($cl)"
    set seen {}
    foreach {- size ans pct} [regexp -all -inline -line {^\|\s*([0-9]+x[0-9]+)\s*\|\s*([0-9,]+)\s*\|\s*([0-9.]+) %} $case] {
        set ans [string map {, ""} $ans]
        lappend seen $size
        set s1 [first_style]
        lassign [split $size x] r c
        set a [dict get [mim_area $r $c $s1] area]
        expect {$a == $ans} "$size: the netlist's [zt::mim::fmt $a] um2 is the case's $ans"
        expect {[format %.1f [expr {100.0 * $a / $lim}]] eq $pct} "$size: [format %.1f [expr {100.0 * $a / $lim}]] % is the case's $pct %"
    }
    expect {[lsort $seen] eq [lsort [dict keys $area]]} "the case answers the spec's sizes ($seen)"
    set ni ""
    regexp {MIM\.gR \(([0-9]+) items\)} $case -> ni
    expect {$ni ne "" && [dict get $run sizes 32x64 drc MIM.gR] == $ni} "the record's MIM.gR items at 32x64 are the case's ($ni)"
    # make mim: the same table, exit 0 (every size within or a listed miss)
    lassign [run_cmd tclsh [file join $zt::root scripts mim_budget.tcl] -out [file join $::T(run) mim_script]] rc out
    puts "  make mim: [lindex [split $out \n] 0]"
    expect {$rc == 0} "mim_budget.tcl exits 0 (rc $rc: [lindex [split $out \n] end])"
    dict for {size a} $area {
        set want [format "%.1f %%" [expr {100.0 * $a / $lim}]]
        expect {[regexp -line "^$size\\s.*\\s[zt::mim::fmt $a] um2.*$want" $out]} "make mim prints $size: [zt::mim::fmt $a] um2, $want"
    }
    # and with the 32x64 listing taken out of a spec copy, exit 1 naming it
    set d [zt::fresh_dir [file join $::T(run) mim_unlisted]]
    set sp [zt::read_file [file join $zt::root spec spec.tcl]]
    zt::write_file $d/spec.tcl "$sp\ndict set zt_spec deliverables view.gds.32x64 {what x status unbuilt why {not listed}}\n"
    lassign [run_cmd env ZT_SPEC=$d/spec.tcl tclsh [file join $zt::root scripts mim_budget.tcl] -out $d/out] rc out
    expect {$rc == 1 && [regexp -line {^32x64\s.*FAIL} $out]} "a spec not listing 32x64: mim_budget.tcl exits 1 on it (rc $rc)"
}

test leaf.mim_budget_edges_sizes_and_figure {
    set gr [mim_gr]
    set lim [dict get $gr limit]
    set style [first_style]
    # made-up sizes at the largest size's rows: the most columns within the
    # figure, and one more; both compiled and counted
    set big [lindex [lsort -integer -index 0 [dict get [zt::spec] sizes]] end]
    lassign $big r c
    set percol [expr {[dict get [mim_area $r $c $style] area] / $c}]
    set n [expr {int(floor($lim / $percol))}]
    set in [dict get [mim_area $r $n $style] area]
    set past [dict get [mim_area $r [expr {$n + 1}] $style] area]
    puts [format "  %dx%d: %s um2 (%.2f %%), %dx%d: %s um2 (%.2f %%) of %s um2" $r $n [zt::mim::fmt $in] [expr {100.0 * $in / $lim}] \
        $r [expr {$n + 1}] [zt::mim::fmt $past] [expr {100.0 * $past / $lim}] [zt::mim::fmt $lim]]
    expect {$in <= $lim && $past > $lim} "${r}x$n within the figure, ${r}x[expr {$n + 1}] past it"
    foreach spec [list [mim_bare_spec] [zt::spec]] {
        expect {[dict get [zt::mim::held $spec ${r}x$n $in $gr] verdict] eq "pass"} "${r}x$n passes"
        expect {[dict get [zt::mim::held $spec ${r}x[expr {$n + 1}] $past $gr] verdict] eq "fail"} "${r}x[expr {$n + 1}], not listed, fails"
    }
    # the figure moved to each size's area: equal passes (the deck flags an
    # area over it), 0.01 um2 under fails, 0.01 um2 over passes
    foreach sz [dict get [zt::spec] sizes] {
        lassign $sz r c
        set a [dict get [mim_area $r $c $style] area]
        foreach {d want} {0.0 pass -0.01 fail 0.01 pass} {
            set g2 [dict replace $gr limit [expr {$a + $d}]]
            set v [dict get [zt::mim::held [mim_bare_spec] ${r}x$c $a $g2] verdict]
            expect {$v eq $want} "${r}x$c at a figure of its area [format %+.2f $d] um2: $want (got $v)"
        }
    }
    # the netlist and the GDS count agree within half a um2
    expect {[zt::mim::agree 100.0 100.4] && [zt::mim::agree 100.0 99.6]} "0.4 um2 apart agrees"
    expect {![zt::mim::agree 100.0 100.6] && ![zt::mim::agree 100.0 99.4]} "0.6 um2 apart does not"
}

test leaf.mim_listing_rules {
    # a made-up size 9x9 over a made-up figure: listed with its figure it is
    # a known miss; any part of the listing missing or wrong fails it
    set gr [dict create rule MIM.gR limit 900.0]
    set ok [dict create deliverables [dict create \
        view.gds.9x9 {what g status miss tests {leaf.x} why "the kit's full deck flags MIM.gR: 1000 um2 of MIM, 111.1 % of the kit's 900 um2 a chip"} \
        proof.sizes_clean {what p status miss tests {leaf.x} why "not DRC-clean, MIM.gR: 9x9 (1000 um2 of MIM against 900 um2)"}]]
    expect {[dict get [zt::mim::held $ok 9x9 1000.0 $gr] verdict] eq "miss"} "listed with its figure: a miss"
    set s $ok; dict set s deliverables view.gds.9x9 why "MIM.gR: 1,000 um2 of 900 um2"
    expect {[dict get [zt::mim::held $s 9x9 1000.0 $gr] verdict] eq "miss"} "the figure with a thousands comma is named"
    foreach {what key field val} {
        "another area named"          view.gds.9x9      why    "MIM.gR: 1001 um2 of MIM, of the kit's 900 um2"
        "another figure named"        view.gds.9x9      why    "MIM.gR: 1000 um2 of MIM, of the kit's 901 um2"
        "the rule not named"          view.gds.9x9      why    "1000 um2 of MIM, of the kit's 900 um2"
        "the view not a miss"         view.gds.9x9      status unbuilt
        "the proof not a miss"        proof.sizes_clean status outside_ci
        "the proof naming no size"    proof.sizes_clean why    "MIM.gR: 1000 um2 of MIM against 900 um2"
        "the proof without the area"  proof.sizes_clean why    "not DRC-clean, MIM.gR: 9x9 (over 900 um2)"
    } {
        set s $ok
        dict set s deliverables $key $field $val
        set v [zt::mim::held $s 9x9 1000.0 $gr]
        expect {[dict get $v verdict] eq "fail"} "$what: fails ([dict get $v why])"
    }
    set s $ok; dict unset s deliverables proof.sizes_clean
    expect {[dict get [zt::mim::held $s 9x9 1000.0 $gr] verdict] eq "fail"} "no proof.sizes_clean: fails"
    expect {[dict get [zt::mim::held [mim_bare_spec] 9x9 1000.0 $gr] verdict] eq "fail"} "not listed at all: fails"
    # a MIM.gR miss listed for a size within the figure is a stale entry
    set v [zt::mim::held $ok 9x9 899.0 $gr]
    expect {[dict get $v verdict] eq "fail" && [string match "*stale*" [dict get $v why]]} "listed but within: a stale entry fails ([dict get $v why])"
    expect {[dict get [zt::mim::held $ok 9x9 900.0 $gr] verdict] eq "fail"} "listed at exactly the figure (not over): stale, fails"
    # another rule's miss on the view does not list it for MIM.gR
    set s [mim_bare_spec]; dict set s deliverables view.gds.9x9 {what g status miss tests {leaf.x} why "M1.b 3 items"}
    expect {[dict get [zt::mim::held $s 9x9 800.0 $gr] verdict] eq "pass"} "a miss on another rule: within MIM.gR passes"
}

# A copy of the files the reader takes from the kit, under dir/ihp-sg13g2,
# each with the string map given (file tail -> map; "delete" removes it).
proc mim_kit_copy {dir edits} {
    set kit [zt::kit]
    set d [file join $kit libs.tech klayout tech drc]
    set files [list rule_decks/beol/6_11_mim.drc rule_decks/layers_def.drc rule_decks/sg13g2_tech_default.json \
        ../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json]
    set to [file join [zt::fresh_dir $dir] ihp-sg13g2]
    set td [file join $to libs.tech klayout tech drc]
    foreach f $files {
        set src [file normalize [file join $d $f]]
        set dst [file normalize [file join $td $f]]
        set t [zt::mim::read_utf8 $src]
        set tail [file tail $f]
        if {[dict exists $edits $tail]} {
            set e [dict get $edits $tail]
            if {$e eq "delete"} continue
            set t2 [string map $e $t]
            if {$t2 eq $t} { error "mim_kit_copy: the edit $e changes nothing in $tail" }
            set t $t2
        }
        file mkdir [file dirname $dst]
        set fh [open $dst w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh $t; close $fh
    }
    return $to
}

test leaf.mim_deck_missing_or_garbled_fails {
    set gr [mim_gr]
    set lim [dict get $gr limit]
    set v [zt::mim::fmt $lim]
    set root [file join $::T(run) mim_kit]
    # the copy as it is reads as the kit
    set g0 [zt::mim::gr [mim_kit_copy $root/same {}]]
    expect {[dict get $g0 limit] == $lim && [dict get $g0 key] eq [dict get $gr key] && [dict get $g0 layer] eq [dict get $gr layer]} \
        "the kit's files copied read the same ($g0)"
    # each damage an error, never a figure
    set mim 6_11_mim.drc; set dj sg13g2_tech_default.json; set tj sg13g2_tech_mod.json
    set jv "\"Mim_gR\": [format %.2f $lim]"
    foreach {what edits} [list \
        "the deck missing"              [list $mim delete] \
        "the layer definitions missing" [list layers_def.drc delete] \
        "the default rule file missing" [list $dj delete] \
        "the figure garbled"            [list $dj [list $jv "\"Mim_gR\": 17a800.00"] $tj [list $jv "\"Mim_gR\": 17a800.00"]] \
        "the figure not positive"       [list $dj [list $jv "\"Mim_gR\": -1"] $tj [list $jv "\"Mim_gR\": -1"]] \
        "the key in no rule file"       [list $dj [list $jv "\"Mim_gX\": 1"] $tj [list $jv "\"Mim_gX\": 1"]] \
        "the key twice in a file"       [list $dj [list $jv "$jv,\n        $jv"]] \
        "the rule files disagree"       [list $tj [list $jv "\"Mim_gR\": [expr {$lim + 1}]"]] \
        "the deck's comment disagrees"  [list $mim [list "is $v.00 " "is [expr {$lim + 1}] "]] \
        "the rule's comment gone"       [list $mim [list "# Rule MIM.gR:" "# MIM.gR:"]] \
        "the rule outputs another name" [list $mim [list "output('MIM.gR'" "output('MIM.gX'"]] \
        "the comparison another"        [list $mim [list "if mim_total_area > mim_gr_value.um" "if mim_total_area >= mim_gr_value.um"]] \
        "the figure from another key"   [list $mim [list "drc_rules\['Mim_gR'\]" "drc_rules\['Mim_g'\]"]] \
        "the layer not defined"         [list layers_def.drc [list "mim_drw = get_polygons(36, 0)" "mim_drw = polygons(36, 0)"]] \
    ] {
        set rc [catch {zt::mim::gr [mim_kit_copy $root/bad $edits]} msg]
        puts "  $what: [string map [list $root/bad/ {}] $msg]"
        expect {$rc == 1 && [string match "MIM.gR: *" $msg]} "$what: an error, not a figure ($msg)"
    }
    # the figure moved in the kit's files (the deck's comment and both rule
    # files): at a size's area the size passes, 1 um2 under it the size
    # fails (not listed); the reader follows the files, nothing else
    # (on the largest specified size within the figure)
    set style [first_style]
    set a 0
    foreach sz [dict get [zt::spec] sizes] {
        set x [dict get [mim_area {*}$sz $style] area]
        if {$x <= $lim && $x > $a} { lassign $sz r c; set a $x }
    }
    expect {$a > 0} "a specified size within the figure to move it to"
    foreach {d want} {0 pass -1 fail} {
        set f [format %.2f [expr {$a + $d}]]
        set edits [list $mim [list "is $v.00 " "is $f "] $dj [list $jv "\"Mim_gR\": $f"] $tj [list $jv "\"Mim_gR\": $f"]]
        set g2 [zt::mim::gr [mim_kit_copy $root/moved $edits]]
        expect {[dict get $g2 limit] == $a + $d} "the moved figure read ([dict get $g2 limit])"
        set h [zt::mim::held [zt::spec] ${r}x$c $a $g2]
        expect {[dict get $h verdict] eq $want} "${r}x$c ([zt::mim::fmt $a] um2) against a kit figure of $f um2: $want ([dict get $h why])"
    }
}

test leaf.mim_deck_total_read {
    # the total the deck states in its MIM.gR message (make sizes holds it
    # to the count where the deck flags the rule): read, absent, or two
    # different totals (an error)
    set d [zt::fresh_dir [file join $::T(run) mim_total]]
    set msg "6.11. MIM.gR : Max. recommended total MIM area per chip (\u00b5m\u00b2) is 174800.0 \u00b5m\u00b2, Total used MIM area is"
    foreach {name text} [list a "<d>$msg 331776.0 \u00b5m\u00b2</d>" b "<d>$msg 331776.0 \u00b5m\u00b2</d><d>$msg 331776.0 \u00b5m\u00b2</d>" \
            c "<d>no such rule flagged</d>" e "<d>$msg 331777.0 \u00b5m\u00b2</d>" g "<d>$msg abc</d>"] {
        set fh [open $d/$name.lyrdb w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh $text; close $fh
    }
    expect {[zt::mim::deck_total [list $d/a.lyrdb]] == 331776.0} "a stated total is read"
    expect {[zt::mim::deck_total [list $d/b.lyrdb $d/c.lyrdb]] == 331776.0} "the same total twice, and a report without one: read"
    expect {[zt::mim::deck_total [list $d/c.lyrdb]] eq ""} "no total stated: none"
    expect {[zt::mim::deck_total [list $d/g.lyrdb]] eq ""} "a total that is not a number: none (make sizes fails a flagged size without one)"
    expect {[catch {zt::mim::deck_total [list $d/a.lyrdb $d/e.lyrdb]}]} "two different totals: an error"
}
