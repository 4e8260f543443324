# Array level, LVS held at its tolerances: damaged schematic copies just past
# and just inside each tool's tolerance (spec `lvs`, read in the kit's files),
# ports swapped on a leaf's .subckt line and on the top's, each leaf through
# both tools against its own subcircuit (scripts/lvs_leaves.tcl), and the leaf
# LVS and pin-order check given inputs they cannot run on.
# The layout is always the compiled 2x2's (array_build, DRC-clean: drc_good);
# only schematic copies are damaged. The damage cases run on the spec's first
# style (its switch leaf's pass_col device); the leaf LVS of the good build
# runs on every style. Every run of this file goes at once
# (lvs_runs), ZT_JOBS at a time, one thread each; a leaf LVS script runs its
# own leaves one at a time inside its slot.

source [file join $zt::root lib gate.tcl]

# The first style's switch leaf and its column-side NMOS (the device the
# leaf declares as pass_col), the damaged device of the MOS cases.
proc lvs_switch {} { return [zt::floorplan::tile_leaf [first_style] switch] }
proc lvs_switch_dev {} { return [zt::leaf::inst [lvs_switch] pass_col] }

# Tolerance of a tool and quantity, and the damage factors past / inside.
proc lvs_tol {tool what} { return [dict get [zt::spec] lvs $tool $what] }
proc lvs_edge {side} { return [dict get [zt::spec] lvs edges $side] }

# The device line `dev` (its SPICE name, e.g. XMs1) with `key` (w or l)
# scaled by f; an error when the line or the value is not there.
proc lvs_scale {text dev key f} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $dev]} {
            if {![regexp "(?i)\\m$key=(\[0-9.eE+-\]+)u\\M" $line -> v]} { error "lvs_scale: $dev has no $key=...u" }
            set nv [format %.12g [expr {$v * $f}]]
            regsub "(?i)\\m$key=\[0-9.eE+-\]+u\\M" $line "$key=${nv}u" line
            incr n
        }
        lappend out $line
    }
    if {$n != 1} { error "lvs_scale: $n lines named $dev" }
    return [join $out \n]
}
# Ports a and b swapped on the ".subckt sub" line only.
proc lvs_swap {text sub a b} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $sub} {
            set ia [lsearch -exact $w $a]; set ib [lsearch -exact $w $b]
            if {$ia < 2 || $ib < 2} { error "lvs_swap: .subckt $sub has no $a or $b" }
            lset w $ia $b; lset w $ib $a
            set line [join $w " "]
            incr n
        }
        lappend out $line
    }
    if {$n != 1} { error "lvs_swap: $n .subckt $sub lines" }
    return [join $out \n]
}
# Port `old` of subckt `sub` renamed `new`, on its .subckt line and in its body.
proc lvs_rename {text sub old new} {
    set out {}
    set in 0
    set n 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $sub} { set in 1 }
        if {$in} {
            set l2 [regsub -all "(^|\\s)${old}(?=\\s|\$)" $line "\\1$new"]
            if {$l2 ne $line} { incr n }
            set line $l2
        }
        if {$in && [string tolower [lindex $w 0]] eq ".ends"} { set in 0 }
        lappend out $line
    }
    if {$n < 2} { error "lvs_rename: $old not renamed in $sub" }
    return [join $out \n]
}
# A copy of the good build folder with its schematic changed: script maps the
# SPICE text (variable t) to the new one; the CDL is made from it as compile
# does. Returns the folder.
proc lvs_variant {name script} {
    set b [array_build [first_style]]
    set top [top_of [first_style]]
    set d [zt::fresh_dir [file join $::T(run) lvs variants $name]]
    foreach f [glob -directory $b *] { file copy $f $d }
    set t [zt::read_file $b/$top.spice]
    set t [apply [list t $script] $t]
    zt::write_file $d/$top.spice $t
    zt::write_file $d/$top.cdl [zt::cdl::from_spice $t]
    return $d
}
# A leaf's subcircuit from the good build, damaged by script (on t), written
# as <leaf>.spice and <leaf>.cdl into a fresh folder. Returns the folder.
proc lvs_leaf_case {name leaf script} {
    set b [array_build [first_style]]
    set d [zt::fresh_dir [file join $::T(run) lvs leafcases $name]]
    set t [zt::gate::subckt_text [zt::read_file $b/[top_of [first_style]].spice] $leaf]
    set t [apply [list t $script] $t]
    zt::write_file $d/$leaf.spice $t
    zt::write_file $d/$leaf.cdl [zt::cdl::from_spice $t]
    return $d
}

# The instance list of a build (its zt_instances).
proc lvs_instances {path} {
    set i [interp create -safe]
    try { $i eval [zt::read_file $path]; return [$i eval {set zt_instances}] } finally { interp delete $i }
}

# Every LVS run of this file, at once. Returns dict job -> {rc verdict line dir}.
proc lvs_runs {} {
    return [fixture lvs_runs {
        set b [array_build [first_style]]
        set t [top_of [first_style]]
        set r [file join $::T(run) lvs runs]
        file delete -force $r
        set jobs [dict create]
        set cases [dict create]
        set serial "ZT_JOBS=1 "
        # the leaf LVS: each style's good build (leaves_good/<style>), each
        # leaf's port renamed, inputs gone or garbled
        set caps [lvs_variant rename_caps { lvs_rename $t cds_caps vr vr_x }]
        set bias [lvs_variant rename_bias { lvs_rename $t col_bias vbn vbn_x }]
        set noext [lvs_variant no_ext { set t }]
        file delete $noext/cds_caps.lvs.spice
        set garbled [lvs_variant garbled {
            regsub -line {^\.subckt cds_caps .*$} $t {.subckt cds_caps} }]
        set noends [lvs_variant no_ends {
            regsub -line {^\.ends cds_caps\s*$} $t {} }]
        foreach style [styles] {
            dict set jobs leaves_good/$style [list $r/leaves_good/$style \
                "$serial[zt::flow::leaves_cmd [array_build $style] [top_of $style] $r/leaves_good/$style]"]
        }
        foreach {k d} [list rename_caps $caps rename_bias $bias no_ext $noext garbled $garbled no_ends $noends] {
            dict set jobs leaves_$k [list $r/leaves_$k "$serial[zt::flow::leaves_cmd $d $t $r/leaves_$k]"]
        }
        # the renamed leaves leave the flat array as it was: the top's LVS passes
        foreach {k d} [list rename_caps $caps rename_bias $bias] {
            dict set jobs topk_$k [list $r/topk_$k [zt::flow::lvsk_cmd $d/$t.gds $t $d/$t.cdl $r/topk_$k $d/$t.lvs.spice]]
            dict set jobs topn_$k [list $r/topn_$k [zt::flow::lvsn_cmd $d/$t.lvs.spice $d/$t.spice $t $r/topn_$k]]
        }
        # ports swapped on a leaf's .subckt line (the array instantiates it by
        # position): the switch's gate and input, the pixel's column and pd
        set swsh [lvs_variant swap_sh { lvs_swap $t [lvs_switch] g in }]
        set swpx [lvs_variant swap_pix { lvs_swap $t pix3t col pd }]
        # two top ports swapped on the top's .subckt line (pin order); the unswapped
        set swtop [lvs_variant swap_top "lvs_swap \$t $t vrst vbn"]
        # one switch NMOS at netgen's edge past (the old +10 % width case)
        set wtop [lvs_variant width_top "lvs_scale \$t [lvs_switch_dev] w [expr {1 + [lvs_edge past] * [lvs_tol netgen mos_w]}]"]
        foreach {k d} [list swap_sh $swsh swap_pix $swpx swap_top $swtop order_good $b width_top $wtop] {
            dict set jobs topk_$k [list $r/topk_$k [zt::flow::lvsk_cmd $d/$t.gds $t $d/$t.cdl $r/topk_$k $b/$t.lvs.spice]]
            dict set jobs topn_$k [list $r/topn_$k [zt::flow::lvsn_cmd $b/$t.lvs.spice $d/$t.spice $t $r/topn_$k]]
        }
        # the swapped top by names only (netgen without the order check)
        dict set jobs topn_swap_top_names [list $r/topn_swap_top_names [zt::flow::lvsn_cmd $b/$t.lvs.spice $swtop/$t.spice $t $r/topn_swap_top_names names]]
        # the pin-order check on an order netlist it cannot read: missing, its top line garbled
        set badord [zt::fresh_dir [file join $::T(run) lvs badorder]]
        zt::write_file $badord/$t.lvs.spice [regsub -line "^\\.subckt $t .*\$" \
            [regsub -all {\n\+[^\n]*} [zt::read_file $b/$t.lvs.spice] ""] ".subckt $t"]
        dict set jobs topk_order_missing [list $r/topk_order_missing [zt::flow::lvsk_cmd $b/$t.gds $t $b/$t.cdl $r/topk_order_missing $badord/none.lvs.spice]]
        dict set jobs topk_order_garbled [list $r/topk_order_garbled [zt::flow::lvsk_cmd $b/$t.gds $t $b/$t.cdl $r/topk_order_garbled $badord/$t.lvs.spice]]
        dict set jobs topn_order_garbled [list $r/topn_order_garbled [zt::flow::lvsn_cmd $badord/$t.lvs.spice $b/$t.spice $t $r/topn_order_garbled]]

        # damage at each tool's edge, on a leaf's own LVS: a switch NMOS (the
        # switch leaf's pass_col) in W and L, a hold-cap plate (XCr0 of cds_caps) in area
        set plates [llength [regexp -all -inline -line {^XCr\d+ } [zt::gate::subckt_text [zt::read_file $b/$t.spice] cds_caps]]]
        foreach tool {netgen klayout} {
            foreach side {past inside} {
                set f [lvs_edge $side]
                foreach key {w l} {
                    set k [expr {1 + $f * [lvs_tol $tool mos_$key]}]
                    dict set cases ${tool}_${key}_$side [list [lvs_switch] "lvs_scale \$t [lvs_switch_dev] $key $k"]
                }
            }
        }
        # netgen sums the plates: one plate's area moves the sum by 1/plates of its change
        foreach side {past inside} {
            set k [expr {1 + $plates * [lvs_edge $side] * [lvs_tol netgen cap_area]}]
            dict set cases netgen_cap_$side [list cds_caps "lvs_scale \$t XCr0 w $k"]
        }
        # KLayout: the whole reset cap (every vr plate) at its edge, and one plate inside it
        foreach side {past inside} {
            set k [expr {1 + [lvs_edge $side] * [lvs_tol klayout cap_area]}]
            set s {}
            for {set i 0} {$i < $plates} {incr i} { append s "set t \[lvs_scale \$t XCr$i w $k\]\n" }
            append s "set t"
            dict set cases klayout_cap_$side [list cds_caps $s]
        }
        dict set cases klayout_plate_inside [list cds_caps "lvs_scale \$t XCr0 w [expr {1 + [lvs_edge inside] * [lvs_tol klayout cap_area]}]"]
        # a change netgen lets through: W at netgen's inside edge; one plate of eight at +5 % area
        dict set cases through_w [list [lvs_switch] "lvs_scale \$t [lvs_switch_dev] w [expr {1 + [lvs_edge inside] * [lvs_tol netgen mos_w]}]"]
        dict set cases through_plate [list cds_caps {lvs_scale $t XCr0 w 1.05}]
        dict for {name c} $cases {
            lassign $c leaf script
            set d [lvs_leaf_case $name $leaf $script]
            set tools [switch -glob -- $name {netgen_* {list n} klayout_* {list k} default {list n k}}]
            if {"n" in $tools} {
                dict set jobs n_$name [list $r/n_$name [zt::flow::lvsn_cmd $b/$leaf.lvs.spice $d/$leaf.spice $leaf $r/n_$name names]]
            }
            if {"k" in $tools} {
                dict set jobs k_$name [list $r/k_$name [zt::flow::lvsk_cmd $b/$t.gds $leaf $d/$leaf.cdl $r/k_$name]]
            }
        }
        set out [dict create]
        dict for {k v} [zt::flow::parallel $jobs [zt::bench::jobs]] {
            set line [lindex [split [string trim [dict get $v out]] \n] end]
            dict set out $k [dict create rc [dict get $v rc] verdict [zt::flow::verdict [dict get $v rc]] line $line \
                dir [lindex [dict get $jobs $k] 0]]
        }
        set out
    }]
}
proc lvs_run {job} { return [dict get [lvs_runs] $job] }
proc expect_lvs {job want {why ""}} {
    set g [lvs_run $job]
    puts "  $job: [dict get $g line]"
    uplevel 1 [list expect "{[dict get $g verdict]} eq {$want}" "$job $want$why (rc [dict get $g rc]: [dict get $g line])"]
}
# A leaf LVS run's per-leaf verdicts: leaf -> {klayout pass|fail|error netgen ...}
proc lvs_leaf_verdicts {job} {
    set s [zt::read_file [file join [dict get [lvs_run $job] dir] lvs_summary.tcl]]
    set out [dict create]
    dict for {leaf tools} [dict get $s per] {
        dict for {tool d} $tools { dict set out $leaf $tool [dict get $d result] }
    }
    return $out
}

test array.lvs_tolerances_read_from_kit {
    # each tolerance in the spec's lvs block stands at the kit line it cites
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set lv [dict get [zt::spec] lvs]
    foreach tool {netgen klayout} {
        dict for {what at} [dict get $lv $tool where] {
            lassign $at path n
            set lines [split [zt::read_file [file join $kit $path]] \n]
            set line [string trim [lindex $lines [expr {$n - 1}]]]
            set v [dict get $lv $tool $what]
            switch -- $tool/$what {
                netgen/mos_w - netgen/mos_l {
                    set ok [regexp {tolerance \{w ([0-9.]+)\} \{l ([0-9.]+)\}} $line -> w l]
                    set ok [expr {$ok && $v == [expr {$what eq "mos_w" ? $w : $l}]}]
                }
                netgen/cap_area - netgen/cap_perimeter {
                    set ok [regexp {tolerance \{area ([0-9.]+)\} \{perimeter ([0-9.]+)\}} $line -> a p]
                    set ok [expr {$ok && $v == [expr {$what eq "cap_area" ? $a : $p}]}]
                }
                netgen/cap_parallel { set ok [expr {$v eq "sum" && [string match {*parallel {area add}*} $line]}] }
                klayout/mos_w - klayout/mos_l { set ok [expr {$v == 1e-6 && [string match {*mos4('sg13_lv_nmos')*} $line]}] }
                klayout/cap_area { set ok [expr {$v == 1e-6 && [string match {*'A', 'area', 0, true*} $line]}] }
                klayout/cap_perimeter { set ok [expr {$v == 1e-6 && [string match {*'P', 'perimeter', 0, true*} $line]}] }
                klayout/cap_parallel { set ok [expr {$v eq "combine_exact" && [string match {*same_parameter(a, b, 'w') && same_parameter(a, b, 'l')*} $line]}] }
                klayout/cap_combine_um {
                    set ok [expr {[regexp {\.abs < ([0-9.e-]+)} $line -> c] && $c == $v}]
                }
                default { set ok 0 }
            }
            expect {$ok} "$tool $what $v at $path:$n ($line)"
        }
    }
    # KLayout's deck sets a tolerance only for the inductor and the diode: the
    # MOS and MIM classes are held by KLayout's default compare (1e-6)
    set set {}
    foreach f [glob -directory [file join $kit libs.tech klayout tech lvs] -type f *.lvs rule_decks/*.lvs] {
        set n 0
        foreach l [split [zt::read_file $f] \n] {
            incr n
            if {[regexp {EqualDeviceParameters::new|tolerance\s*\(} $l]} { lappend set "[file tail $f]:$n" }
        }
    }
    puts "  KLayout deck tolerances at: $set"
    expect {[lsort $set] eq [lsort {custom_devices.lvs:85 custom_devices.lvs:86 custom_devices.lvs:87 custom_devices.lvs:141 custom_devices.lvs:142}]} \
        "no tolerance for MOS or MIM in the KLayout deck ($set)"
}

test array.lvs_leaves_match {
  foreach style [styles] {
    # the compiled GDS holds each leaf the instance list uses as a cell of its name
    set b [array_build $style]; set t [top_of $style]
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set cells [exec $py -c "import klayout.db as k; l=k.Layout(); l.read('$b/$t.gds'); print(' '.join(c.name for c in l.each_cell()))"]
    set used {}
    foreach i [lvs_instances $b/$t.inst.tcl] { if {[dict get $i leaf] ni $used} { lappend used [dict get $i leaf] } }
    expect {[llength $used] == 5} "$style: five leaves used ($used)"
    foreach leaf $used { expect {$leaf in $cells} "$style: GDS has cell $leaf" }
    expect_lvs leaves_good/$style pass
    set v [lvs_leaf_verdicts leaves_good/$style]
    expect {[lsort [dict keys $v]] eq [lsort $used]} "$style: every leaf used was checked ([dict keys $v])"
    dict for {leaf tv} $v {
        expect {[dict get $tv klayout] eq "pass" && [dict get $tv netgen] eq "pass"} "$style: $leaf matches in both tools ($tv)"
    }
  }
}

test array.lvs_leaf_port_rename_caught {
    # a port renamed on the .subckt line of cds_caps (vr) and of col_bias (vbn),
    # and inside: the flat array does not change, so the top passes; the leaf LVS fails
    foreach {k leaf} {rename_caps cds_caps rename_bias col_bias} {
        expect_lvs topk_$k pass " (the flat array is unchanged)"
        expect_lvs topn_$k pass " (the flat array is unchanged)"
        expect_lvs leaves_$k fail
        dict for {l tv} [lvs_leaf_verdicts leaves_$k] {
            set want [expr {$l eq $leaf ? "fail" : "pass"}]
            expect {[dict get $tv klayout] eq $want && [dict get $tv netgen] eq $want} "$k: leaf $l $want in both tools ($tv)"
        }
    }
}

test array.lvs_leaf_check_cannot_run_fails {
    # the leaf LVS with a leaf extraction missing, a leaf .subckt line garbled
    # (its ports gone), a leaf's .ends gone: a tool error, never a pass
    foreach k {no_ext garbled no_ends} {
        expect_lvs leaves_$k error
    }
    expect {[string match "*no leaf extraction*cds_caps.lvs.spice*" [dict get [lvs_run leaves_no_ext] line]]} "says which extraction is missing"
    expect {[string match "*cds_caps*names no port*" [dict get [lvs_run leaves_garbled] line]]} "says the subckt line names no port"
    # bad arguments and no kit: one line, exit 2
    set d [file join $::T(run) lvs badargs]
    set b [array_build [first_style]]; set t [top_of [first_style]]
    foreach a [list {} [list $b] [list /nonexistent $t $d] [list $b [zt::floorplan::top_name 9 9 [first_style]] $d]] {
        lassign [run_cmd tclsh [zt::flow::script lvs_leaves.tcl] {*}$a] rc msg
        expect {$rc == 2 && [llength [split [string trim $msg] \n]] == 1} "lvs_leaves.tcl $a: exit 2, one line ($rc: $msg)"
    }
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent/pdk
    lassign [run_cmd tclsh [zt::flow::script lvs_leaves.tcl] $b $t $d] rc msg
    set ::env(PDK_ROOT) $saved
    expect {$rc == 2 && [string match "*nokit*" $msg]} "no kit: nokit ($msg)"
}

test array.lvs_pin_order_swap_fails {
    # two top ports swapped on the schematic's top .subckt line: both tools pair
    # pins by name (netgen alone passes it), the pin-order check fails it
    expect_lvs topn_swap_top_names pass " (pins paired by name)"
    expect_lvs topk_swap_top fail
    expect_lvs topn_swap_top fail
    foreach j {topk_swap_top topn_swap_top} {
        expect {[string match "*pin order differs at position 3: schematic vbn, layout vrst*" [dict get [lvs_run $j] line]]} "$j names the swap"
    }
    expect_lvs topk_order_good pass " (unswapped)"
    expect_lvs topn_order_good pass " (unswapped)"
    # an order netlist it cannot read: a tool error
    expect_lvs topk_order_missing error
    expect_lvs topk_order_garbled error
    expect_lvs topn_order_garbled error
}

test array.lvs_leaf_port_swap_fails {
    # two non-equivalent ports swapped on a leaf's .subckt line of the compiled
    # array netlist: the array instantiates the leaf by position
    foreach k {swap_sh swap_pix} {
        expect_lvs topk_$k fail
        expect_lvs topn_$k fail
    }
}

test array.lvs_edges_netgen {
    # netgen at its 1 %: a switch NMOS's W and L 1.2 % off fail, 0.8 % pass; one
    # hold-cap plate moving the cap's summed area 1.2 % fails, 0.8 % passes.
    # The layout is the DRC-clean compiled GDS, unchanged.
    expect_gate drc_good/[first_style] pass
    foreach q {w l cap} {
        expect_lvs n_netgen_${q}_past fail
        expect_lvs n_netgen_${q}_inside pass
    }
    expect {[string match "*delta=1.19%, cutoff=1%*" [dict get [lvs_run n_netgen_w_past] line]]} "netgen reports the W delta"
}

test array.lvs_edges_klayout {
    # KLayout at its default 1e-6: W and L 1.2e-6 off fail, 0.8e-6 pass; the whole
    # reset cap's area 1.2e-6 off fails, 0.8e-6 passes; one plate 0.8e-6 off fails
    # all the same (it no longer combines with the other seven: m 7 + 1 against 8)
    expect_gate drc_good/[first_style] pass
    foreach q {w l cap} {
        expect_lvs k_klayout_${q}_past fail
        expect_lvs k_klayout_${q}_inside pass
    }
    expect_lvs k_klayout_plate_inside fail " (the plate no longer combines)"
}

test array.lvs_klayout_catches_what_netgen_passes {
    # W 0.8 % off: inside netgen's 1 %, far past KLayout's 1e-6
    expect_lvs n_through_w pass
    expect_lvs k_through_w fail
    # one plate of the eight at +5 % area: netgen compares the summed area (+0.6 %)
    # and passes a real mis-size; KLayout catches it
    expect_lvs n_through_plate pass " (netgen sums the plates)"
    expect_lvs k_through_plate fail
}

test array.lvs_device_width_change_fails {
    # the whole array, one switch NMOS's W just past netgen's edge (1.2 %): both fail
    expect_lvs topk_width_top fail
    expect_lvs topn_width_top fail
}
