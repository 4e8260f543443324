# Array level: the compiled 2x2 slice of every built style with all its views
# through the sign-off gates (KLayout DRC, KLayout LVS, netgen LVS, the leaf
# LVS), extraction per RC corner and the extracted re-simulation, and the
# planted faults each gate must catch (on the spec's first style).
# Every build and gate run happens once (fixtures), the gates all at once.

# A fault's patched copy of the project compiled by its own compile.tcl
# (tests/faults.tcl), all views.
proc fault_build {fault} {
    set b [fault_compile $fault]
    if {[dict get $b rc]} { error "compile ($fault copy) failed: [dict get $b msg]" }
    return [dict get $b build]
}
proc signoff_cases {} {
    return [fixture signoff_cases {
        set d [zt::fresh_dir [file join $::T(run) cases]]
        lassign [run_cmd tclsh [file join $zt::root tests cases make_signoff_cases.tcl] $d] rc msg
        if {$rc} { error "make_signoff_cases: $msg" }
        set d
    }]
}

# Every gate run of this level, at once: each style's good build through DRC
# and both LVS tools (jobs drc_good/<style> ...), the faults' copies (the first
# style's) through the gate each must fail. Returns dict job -> {rc verdict line}.
proc array_gates {} {
    return [fixture array_gates {
        set sp [fault_build spacing_cut]; set vo [fault_build via_open]
        set sh [fault_build row_select_short]; set cs [signoff_cases]
        set t [top_of [first_style]]
        set r [file join $::T(run) gates]
        set jobs [dict create]
        foreach style [styles] {
            set good [array_build $style]; set g [top_of $style]
            dict set jobs drc_good/$style  [list $r/drc_good/$style  [zt::flow::drc_cmd $good/$g.gds $g $r/drc_good/$style]]
            dict set jobs lvsk_good/$style [list $r/lvsk_good/$style [zt::flow::lvsk_cmd $good/$g.gds $g $good/$g.cdl $r/lvsk_good/$style]]
            dict set jobs lvsn_good/$style [list $r/lvsn_good/$style [zt::flow::lvsn_cmd $good/$g.lvs.spice $good/$g.spice $g $r/lvsn_good/$style]]
        }
        set jobs [dict merge $jobs [dict create \
            drc_spacing [list $r/drc_spacing [fault_gate_cmd spacing_cut drc $sp/$t.gds $t $r/drc_spacing]] \
            lvsk_via   [list $r/lvsk_via   [fault_gate_cmd via_open lvsk $vo/$t.gds $t $vo/$t.cdl $r/lvsk_via]] \
            lvsn_via   [list $r/lvsn_via   [fault_gate_cmd via_open lvsn $vo/$t.lvs.spice $vo/$t.spice $t $r/lvsn_via]] \
            lvsk_short [list $r/lvsk_short [fault_gate_cmd row_select_short lvsk $sh/$t.gds $t $sh/$t.cdl $r/lvsk_short]] \
            lvsn_short [list $r/lvsn_short [fault_gate_cmd row_select_short lvsn $sh/$t.lvs.spice $sh/$t.spice $t $r/lvsn_short]] \
            drc_case_clean [list $r/drc_case_clean [zt::flow::drc_cmd $cs/zt_nfet.gds zt_nfet $r/drc_case_clean]] \
            drc_case_ok    [list $r/drc_case_ok    [zt::flow::drc_cmd $cs/zt_nfet_drc_ok.gds zt_nfet $r/drc_case_ok]] \
            drc_case_bad   [list $r/drc_case_bad   [zt::flow::drc_cmd $cs/zt_nfet_drc.gds zt_nfet $r/drc_case_bad]]]]
        set out [dict create]
        dict for {k v} [zt::flow::parallel $jobs] {
            set line [lindex [split [string trim [dict get $v out]] \n] end]
            dict set out $k [dict create rc [dict get $v rc] verdict [zt::flow::verdict [dict get $v rc]] line $line \
                dir [lindex [dict get $jobs $k] 0]]
        }
        set out
    }]
}
proc gate {job} { return [dict get [array_gates] $job] }
proc expect_gate {job want} {
    set g [gate $job]
    puts "  $job: [dict get $g line]"
    uplevel 1 [list expect "{[dict get $g verdict]} eq {$want}" "$job $want (rc [dict get $g rc]: [dict get $g line])"]
}
proc drc_rules {job} {
    set f [file join [dict get [gate $job] dir] drc_summary.tcl]
    return [dict get [zt::read_file $f] rules]
}

test array.compile_all_views {
  foreach style [styles] {
    set b [array_build $style]; set t [top_of $style]
    foreach f [list $t.gds $t.spice $t.cdl $t.lvs.spice $t.inst.tcl $t.pex.tt.spice $t.pex.ss.spice $t.pex.ff.spice tiles.tcl] {
        expect {[file size $b/$f] > 0} "$style: $f written"
    }
    # the extraction holds the schematic's devices, model by model; Magic
    # extracts each finger of a multi-finger device (ng) as a device of its own
    set want [dict create]
    set sch [zt::leafspice::parse $b/$t.spice]
    foreach i [dict get $sch $t devices] {
        foreach dev [dict get $sch [dict get $i model] devices] {
            set p [dict get $dev params]
            set n [expr {([dict exists $p ng] ? int([dict get $p ng]) : 1) * ([dict exists $p m] ? int([dict get $p m]) : 1)}]
            dict incr want [dict get $dev model] $n
        }
    }
    set got [dict create]
    foreach l [zt::leafspice::lines [zt::read_file $b/$t.lvs.spice]] {
        if {[regexp {^X\S+\s.*\s(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|dantenna)(\s|$)} $l -> m]} { dict incr got $m }
    }
    puts "  $style: schematic $want; extracted $got"
    dict for {m n} $want { expect {[dict exists $got $m] && [dict get $got $m] == $n} "$style: $n $m extracted" }
    # the layout names each pixel's photodiode net (a label, not a port), so a bench
    # reaches x1.pd_0_0 on the extracted view as on the schematic: pd_0_0 is a node
    # of the follower gate, the reset PMOS, the diode and the MIM cap, and not a port
    # of the top
    set pex [zt::leafspice::parse $b/$t.pex.tt.spice]
    set pdm {}
    foreach dev [dict get $pex $t devices] {
        if {"pd_0_0" in [dict get $dev nets]} { lappend pdm [dict get $dev model] }
    }
    expect {"pd_0_0" ni [dict get $pex $t ports] && [lsort -unique $pdm] eq {cap_cmim dantenna sg13_lv_nmos sg13_lv_pmos}} \
        "$style: pex names pd_0_0, not a port, on the diode, follower, reset and cap devices (got [lsort $pdm])"
  }
}

test array.drc_klayout_full_deck_clean {
  foreach style [styles] {
    expect_gate drc_good/$style pass
    set m [file join [array_build $style] magic_drc.txt]
    set txt [string trim [zt::read_file $m]]
    puts "  $style second opinion: [string range $txt 0 120]"
    # Magic's drc(full) flags MIM.e on TopMetal1 straps out of a plate where the
    # kit's KLayout deck (the sign-off) does not: anything else would be news.
    if {![regexp {count (\d+)} $txt -> n]} { error "$style: no count in $m ($txt)" }
    if {$n > 0} {
        regsub -all {\(MIM\.e\) x\d+} $txt "" rest
        expect {![regexp {\([A-Za-z0-9]+\.[a-z0-9]+\)} $rest]} "$style: Magic flags only MIM.e ($txt)"
    }
  }
}

test array.lvs_klayout_match {
    foreach style [styles] { expect_gate lvsk_good/$style pass }
}
test array.lvs_netgen_match {
    foreach style [styles] { expect_gate lvsn_good/$style pass }
}

test array.fault_spacing_cut_fails_drc {
    expect_gate drc_spacing fail
    expect {[dict exists [drc_rules drc_spacing] M2.b]} "the spacing rule M2.b is what fails ([drc_rules drc_spacing])"
}
test array.fault_cap_via_open_fails_lvs {
    expect_gate lvsk_via fail
    expect_gate lvsn_via fail
}
test array.fault_row_select_short_to_column_fails_lvs {
    expect_gate lvsk_short fail
    expect_gate lvsn_short fail
}
test array.drc_gate_edges {
    # the gate's limit on a small cell: no shape, a shape at exactly M1.b, one at 5 nm less
    expect_gate drc_case_clean pass
    expect_gate drc_case_ok pass
    expect_gate drc_case_bad fail
    expect {[dict exists [drc_rules drc_case_bad] M1.b]} "M1.b caught"
}
# LVS at its tolerances, the leaf LVS and the pin order: test_array_lvs.tcl

test array.layout_check_fails_on_missing_shield {
    # planted fault tests/faults/no_shield.patch (the pixel's left shield
    # erased) on a copy of the project: the copy's compile stops in its tile
    # check with one line naming the shield, where the project's compiles
    array_build [first_style]
    set b [fault_compile no_shield]
    set out [file dirname [dict get $b build]]
    set msg [string trim [dict get $b msg]]
    puts "  faulted: $msg"
    expect {[dict get $b rc] != 0 && [string match "*shield*missing*" $msg]} "the layout script stops on a missing shield ($msg)"
    expect {[llength [split $msg \n]] == 1} "with a one-line error"
    set left [lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory $out * .*] {^\.\.?$}]
    expect {[llength $left] == 0} "and leaves no build (found: $left)"
}

test array.extraction_pairs_rc_corner_per_spec {
  foreach style [styles] {
    # the slow corner's extraction (high R, high C) carries more wiring
    # capacitance than the typical, the fast one (low R, low C) less
    set b [array_build $style]; set t [top_of $style]
    foreach c {tt ss ff} {
        set sum 0.0
        foreach l [split [zt::read_file $b/$t.pex.$c.spice] \n] {
            if {[regexp {^C\S+\s+\S+\s+\S+\s+([0-9.eE+-]+)f\s*$} $l -> v]} { set sum [expr {$sum + $v}] }
        }
        set csum($c) $sum
    }
    puts [format "  %s wiring C: ss %.1f fF, tt %.1f fF, ff %.1f fF" $style $csum(ss) $csum(tt) $csum(ff)]
    expect {$csum(ss) > 1.05 * $csum(tt) && $csum(tt) > 1.05 * $csum(ff)} "$style: ss > tt > ff wiring capacitance"
    # compile asked Magic for the styles the spec pairs with each CI corner
    foreach c [dict get [zt::spec] ci_corners] {
        set rc [dict get [zt::corner $c] rc]
        set head [lindex [split [zt::read_file $b/$t.pex.$c.spice] \n] 0]
        expect {$head eq "* zinnia-tiler: Magic extraction style $rc"} "$style: pex for $c made with $rc ($head)"
    }
  }
}

# A text's claim about what the extraction holds against the netlists (nr:
# their R lines, all told): with none, the text must say it is capacitance
# only, with no resistor, and what that leaves out (the wires' resistance,
# its RC delay on the column lines, the control lines and the buffer's
# output; the RC corner pairs differing only in capacitance); with some, it
# must not say so. Returns the problems (none: empty).
proc extraction_claim_problems {what text nr} {
    set t [regsub -all {\s+} $text " "]
    set out {}
    set says [expr {[string first "capacitance only" $t] >= 0 || [string first "no resistor" $t] >= 0}]
    if {$nr > 0} {
        if {$says} { lappend out "$what says the extraction is capacitance only, the netlists hold $nr R lines" }
        return $out
    }
    foreach w {"capacitance only" "no resistor" "the wires' resistance" "RC delay" "the column lines" "the control lines" "the buffer's output" "differ only in capacitance"} {
        if {[string first $w $t] < 0} { lappend out "$what does not say '$w' (the netlists hold no resistor)" }
    }
    return $out
}
# README.md's section "Two commands on a fresh machine" (what make builds).
proc readme_two_commands {text} {
    set i [string first "\n## Two commands on a fresh machine\n" $text]
    if {$i < 0} { error "README.md has no section 'Two commands on a fresh machine'" }
    set j [string first "\n## " $text [expr {$i + 4}]]
    return [string range $text $i [expr {$j < 0 ? "end" : $j}]]
}

test array.extraction_capacitance_only_as_the_readme_and_report_say {
    # the case c-report-text, item 5: the extracted netlists the benches run
    # (one a spec corner, the run's build) hold capacitors and no resistor;
    # README.md (what make builds) and the sign-off report's Extraction
    # paragraph (zt::report::extraction_note, counted in the netlists) say
    # so and what it leaves out. Each claim is held to the netlists: a
    # README without it fails, and a netlist with an R line makes the
    # README's claim fail and the report's paragraph say resistance
  foreach style [styles] {
    set b [array_build $style]
    set pairs [zt::report::pex_netlists $b [top_of $style]]
    set nr 0
    foreach {c p} $pairs {
        set n [zt::report::rc_count $p]
        puts "  $style $c [file tail $p]: [dict get $n c] C lines, [dict get $n r] R lines"
        expect {[dict get $n c] > 0} "$style $c: the extraction holds capacitors"
        incr nr [dict get $n r]
    }
    expect {[llength $pairs] >= 2 * [llength [dict get [zt::spec] ci_corners]]} "$style: a netlist at each CI corner ($pairs)"
    set readme [readme_two_commands [zt::read_file [file join $zt::root README.md]]]
    set note [zt::report::extraction_note $pairs]
    puts "  report: $note"
    foreach {what text} [list README.md $readme "the sign-off report" $note] {
        set p [extraction_claim_problems $what $text $nr]
        expect {![llength $p]} "$style: $what against the netlists ([join $p {; }])"
    }
    # the failing cases: the README without the claim; a netlist with an R line
    set plain [regsub {, these capacitance\s+only:.*?counted in the netlists, and\s+`[^`]*`\s+holds\s+this sentence to the run's netlists} $readme ""]
    expect {$plain ne $readme} "$style: the README's claim found"
    expect {[llength [extraction_claim_problems README.md $plain $nr]]} "$style: a README that does not say capacitance only fails"
    set d [zt::fresh_dir [file join $::T(run) extraction_claim $style]]
    lassign $pairs c0 p0
    zt::write_file $d/[file tail $p0] "[zt::read_file $p0]\nRpar1 col_0 col_0_m 12.5\n"
    set rpairs [lreplace $pairs 1 1 $d/[file tail $p0]]
    set rn 0; foreach {c p} $rpairs { incr rn [dict get [zt::report::rc_count $p] r] }
    expect {$rn == $nr + 1} "$style: the R line counted ($rn)"
    expect {[llength [extraction_claim_problems README.md $readme $rn]]} "$style: the README's claim fails on a netlist holding a resistor"
    set rnote [zt::report::extraction_note $rpairs]
    expect {[string match "*holds resistance*" $rnote] && ![llength [extraction_claim_problems report $rnote $rn]]} "$style: the report's paragraph then says resistance ($rnote)"
    expect {[catch {zt::report::extraction_note [list $c0 $d/none.spice]}]} "$style: a netlist missing is an error"
  }
    set so [zt::read_file [file join $zt::root scripts signoff.tcl]]
    expect {[string first {zt::report::extraction_note [zt::report::pex_netlists $build $top]} $so] >= 0} "scripts/signoff.tcl prints the extraction's paragraph"
}


test array.settling_extracted_meets_row {
  foreach style [styles] {
    set ext [settling_extracted $style]
    set sch [settling_schematic $style]
    dict for {c d} $ext {
        set raw [dict get $d raw]; set s [dict get $sch $c raw]
        set deck [zt::read_file [file join [srun sim $style] settling_extracted_$c deck.sp]]
        expect {[string match "*[top_of $style].pex.$c.spice*" $deck]} "$style: $c bench runs the $c extraction"
        puts [format "  %-6s %-3s extracted settling %s mV, ts fall %.0f ns (schematic %.0f), current %s uA" $style $c \
            [zt::check::fmt [dict get $d figures settling]] [expr {[dict get $raw ts_fall] * 1e9}] \
            [expr {[dict get $s ts_fall] * 1e9}] [zt::check::fmt [dict get $d figures current]]]
        expect {[string is double -strict [dict get $d figures settling]] && [dict get $d figures settling] <= [dict get [zt::row settling] limit]} "$style: $c extracted settling within the limit"
        # parasitics only add capacitance: slower or equal, but not by a factor
        set k [expr {[dict get $raw ts_fall] / [dict get $s ts_fall]}]
        expect {$k > 0.97 && $k < 1.3} "$style: $c extracted/schematic settling time $k"
        # at a DC operating point, and against the schematic's figure
        expect_current_vs_seconds "$style $c extracted" $d 2 [dict get $sch $c figures current]
    }
    set v [zt::check::row_verdict settling [zt::row settling] [zt::check::load_results [results_of $style]]]
    expect {[dict get $v verdict] eq "pass"} "$style: settling passes over schematic and extracted at its corners"
  }
}

test array.current_extracted_at_its_corners {
  foreach style [styles] {
    # the current row on the extraction at every point it is held at (its
    # corners at 1.32 V, on each MOS corner's extraction): a figure at a DC
    # operating point, against the schematic's figure there
    set ext [dict merge [settling_extracted $style] [settling_extracted_held $style]]
    set sch [dict merge [settling_schematic $style] [settling_held $style]]
    foreach p [row_held_points current] {
        expect {[dict exists $ext $p]} "$style: the current row's point $p ran on the extraction"
        set deck [zt::read_file [file join [expr {$p in [dict get [zt::spec] ci_corners] ? [srun sim $style] : [srun held_ext $style]}] settling_extracted_$p deck.sp]]
        set net [zt::flow::pex_netlist [array_build $style] [top_of $style] $p]
        expect {[string first [file normalize $net] $deck] >= 0} "$style: $p runs [file tail $net]"
        set rc [dict get [zt::corner $p] rc]
        expect {[lindex [split [zt::read_file $net] \n] 0] eq "* zinnia-tiler: Magic extraction style $rc"} "$style: $p's extraction made with $rc"
        expect_current_vs_seconds "$style $p extracted" [dict get $ext $p] 2 [dict get $sch $p figures current]
    }
  }
}

test array.settling_extracted_vs_leaf_chain {
  foreach style [styles] {
    # the extracted bench_settling's figures against the column's own step
    # on a deck of its leaves with each corner's extraction's capacitance on
    # the column lines and held nodes, lumped to vss (lib/settle_chain.tcl),
    # as column.settling_vs_leaf_chain holds the schematic's: each edge's
    # settling time and error (let off under the floor only where both are
    # under it), the worst figure whatever its size. Both step pd on an
    # ideal source with the reset off (the column's own step).
    set floor [dict get [zt::spec] benches settling floor_mv]
    set ch [settling_chain $style extracted]
    dict for {c d} [settling_extracted $style] {
        expect {[string match "*Cxvr_0 vr_0 vss *" [zt::read_file [file join [dict get $ch $c rundir] deck.sp]]]} "$style: $c chain carries the extraction's capacitance"
    }
    expect_settling_vs_chain "$style extracted " [settling_extracted $style] $ch $floor
  }
}

test array.cell_height_stretch_measured {
  foreach style [styles] {
    # column S/H height from the tile sizes, checked against the GDS bounding box
    set b [array_build $style]
    set tiles [zt::read_file $b/tiles.tcl]
    set h [zt::flow::cell_height $b [results_of $style]]
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set bb [exec $py -c "import klayout.db as k; l=k.Layout(); l.read('$b/[top_of $style].gds'); b=l.top_cell().dbbox(); print(b.height(), b.width())"]
    set rows 2
    set hgds [expr {[lindex $bb 0] - $rows * [lindex [dict get $tiles [zt::floorplan::tile_leaf $style pixel]] 1]}]
    puts [format "  %s column S/H height %.1f um (tiles), %.1f um (GDS less %d pixel rows); width %.1f um" $style $h $hgds $rows [lindex $bb 1]]
    expect {abs($h - $hgds) < 0.01} "$style: tile sum matches the GDS"
    expect {abs([lindex $bb 1] - 2 * [dict get [zt::spec] column pitch_um]) < 0.01} "$style: two columns at the pitch"
  }
}

test array.mim_area_netlist_vs_gds {
  foreach style [styles] {
    # the MIM count CI holds every size to (the netlist's cap_cmim plates,
    # leaf.mim_area_of_each_size_against_mim_gr) against KLayout's merged
    # area of the layer the kit's MIM.gR sums, on the slice's GDS; make sizes
    # does the same at every specified size
    set b [array_build $style]; set t [top_of $style]
    set gr [zt::mim::gr [zt::kit]]
    set n [zt::mim::netlist_area $b/$t.spice $t]
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set g [zt::mim::gds_area $py $b/$t.gds $t [dict get $gr layer]]
    puts [format "  %s: MIM %s um2 on the netlist (%d plates), %s um2 on the GDS (layer %s), %.1f %% of %s" $style \
        [zt::mim::fmt [dict get $n area]] [dict get $n plates] [zt::mim::fmt $g] [join [dict get $gr layer] /] \
        [expr {100.0 * $g / [dict get $gr limit]}] [dict get $gr rule]]
    expect {[dict get $n area] > 0 && [zt::mim::agree [dict get $n area] $g]} "$style: the netlist's and the GDS's MIM agree"
    # one plate more or less on either side is caught
    set plate [expr {[dict get $n area] / [dict get $n plates]}]
    foreach k {1 -1} { expect {![zt::mim::agree [dict get $n area] [expr {$g + $k * $plate}]]} "$style: a plate's area ($plate um2) apart does not agree" }
  }
}

test array.row_gates_edges_on_measured_figures {
  foreach style [styles] {
    # each measured row, on this run's real figures (schematic and extracted):
    # a limit just under the worst figure fails the row, just over passes
    settling_extracted $style
    set res [zt::check::load_results [results_of $style]]
    foreach name {settling current} {
        set row [zt::row $name]
        set v [zt::check::row_verdict $name $row $res]
        set worst [dict get $v worst]
        expect {[string is double -strict $worst] && $worst > 0} "$name has a figure ($worst)"
        foreach {f want} {0.98 fail 1.02 pass} {
            dict set row limit [expr {$worst * $f}]
            set v2 [zt::check::row_verdict $name $row $res]
            expect {[dict get $v2 verdict] eq $want} "$style: $name with its limit at ${f}x the worst figure: $want"
        }
    }
  }
}
