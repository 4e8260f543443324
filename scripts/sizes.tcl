#!/usr/bin/env tclsh
# sizes.tcl ?RxC ...?: each array size of the spec's `sizes` (or the sizes
# given, rows x cols) in every built style, compiled with all its views and
# put through the sign-off gates: the kit's full DRC deck (scripts/drc.tcl),
# both LVS tools on the top (lvs_klayout.tcl, lvs_netgen.tcl) and the leaf
# LVS (lvs_leaves.tcl), the gates at once, ZT_JOBS at a time
# (zt::flow::gates). Each size's MIM is counted on its netlist (the cap_cmim
# plates) and measured on its GDS (KLayout's merged area of the layer the
# rule sums), and held against the kit's MIM.gR as its deck applies it
# (lib/mim.tcl); where the deck flags MIM.gR, the total it states is held
# to the count too. `make sizes` runs it; CI does not (484 s on 2 cores at
# 08bbf35, 279 s of it the 32x64 compile: README, "Sizes and the kit's MIM
# budget"): CI holds every size's MIM area to MIM.gR on the netlist
# (leaf.mim_area_of_each_size_against_mim_gr).
#
# Prints, and writes to build/sizes/sizes.md: the commit and command, one
# table row per size and style (MIM area from the netlist and the GDS and its
# share of MIM.gR, the DRC items by rule, each LVS verdict, the wall time of
# each step), then one verdict line per size and style:
#   clean  DRC 0 items, every LVS gate matches, MIM within MIM.gR
#   miss   every LVS gate matches and the only DRC items are MIM.gR's, with
#          the MIM area over the figure and the spec listing the size as a
#          miss naming it (zt::mim::held): the known miss
#   FAIL   anything else: a gate that fails or errs, a DRC item of another
#          rule, an over-figure size not listed, a listed miss that is not
#          over, the netlist's and the GDS's MIM areas apart by more than
#          0.5 um2 (or the deck's stated total apart from them, or not
#          read where it flags MIM.gR), or the deck's MIM.gR items not where
#          the count puts the area over the figure
# Exit 0 when every size is clean or a listed miss, 1 otherwise, 2 on bad
# arguments, no kit or a kit deck the MIM reader cannot read.
source [file join [file dirname [info script]] .. lib zt.tcl]
foreach f {floorplan netlist cdl flow mim} { source [file join $zt::root lib $f.tcl] }

set kit [zt::kit]
set spec [zt::spec]
set sizes {}
if {[llength $argv]} {
    foreach a $argv {
        if {![regexp {^([0-9]+)x([0-9]+)$} $a -> r c]} { zt::die "usage: sizes.tcl ?RxC ...? (bad size '$a')" }
        lappend sizes [list $r $c]
    }
} else {
    set sizes [dict get $spec sizes]
}
if {[catch {zt::mim::gr $kit} gr]} { zt::die $gr }
set py [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
foreach {rows cols} [concat {*}$sizes] {
    foreach style [zt::floorplan::styles] {
        set why [zt::floorplan::validate $rows $cols $style]
        if {$why ne ""} { zt::die $why }
    }
}
set jobs [expr {[info exists env(ZT_JOBS)] && $env(ZT_JOBS) ne "" ? $env(ZT_JOBS) : "all"}]
if {[catch {zt::commit $zt::root} commit]} { set commit "unknown: $commit" }
set cmdline "tclsh scripts/sizes.tcl[expr {[llength $argv] ? " [join $argv]" : ""}] (ZT_JOBS=$jobs)"
set out [file normalize [file join $zt::root build sizes]]
file mkdir $out
set t_all [clock milliseconds]
proc secs_since {t0} { return [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] }
proc lvs_word {v} { return [string map {pass match fail mismatch} $v] }
proc say {msg} { puts stderr "sizes: [clock format [clock seconds] -format %H:%M:%S] $msg"; flush stderr }

set rowsout {}
set verdicts {}
set bad 0
foreach sz $sizes {
    lassign $sz rows cols
    set size ${rows}x$cols
    foreach style [zt::floorplan::styles] {
        set top [zt::floorplan::top_name $rows $cols $style]
        set t0 [clock milliseconds]
        say "$top: compile (all views)"
        set fails {}
        if {[catch {zt::flow::compile $rows $cols $style $out} build]} {
            lappend rowsout [dict create size $size style $style error [string trim $build]]
            lappend verdicts "$size $style FAIL: [lindex [split [string trim $build] \n] end]"
            incr bad
            continue
        }
        set t_compile [secs_since $t0]
        set t0 [clock milliseconds]
        set na [zt::mim::netlist_area $build/$top.spice $top]
        set ga [zt::mim::gds_area $py $build/$top.gds $top [dict get $gr layer]]
        set t_mim [secs_since $t0]
        say "$top: DRC, LVS (KLayout, netgen) and the leaf LVS"
        set t0 [clock milliseconds]
        set g [zt::flow::gates $build $top [zt::fresh_dir [file join $out gates $top]]]
        set t_gates [secs_since $t0]
        # the DRC items by rule, from the gate's summary (none when it erred)
        set rules {}
        set total ""
        set sf [file join [dict get $g drc dir] drc_summary.tcl]
        if {[file isfile $sf]} {
            set sum [zt::read_file $sf]
            set rules [dict get $sum rules]
            if {[catch {zt::mim::deck_total [dict get $sum reports]} total]} { lappend fails $total; set total "" }
        }
        set na_a [dict get $na area]
        set h [zt::mim::held $spec $size $na_a $gr]
        # the verdict
        foreach k {lvs_klayout lvs_netgen lvs_leaves} {
            if {[dict get $g $k verdict] ne "pass"} { lappend fails "$k [dict get $g $k verdict]: [dict get $g $k line]" }
        }
        if {[dict get $g drc verdict] eq "error"} { lappend fails "drc error: [dict get $g drc line]" }
        set other [dict remove $rules [dict get $gr rule]]
        if {[dict size $other]} { lappend fails "DRC items of other rules: $other" }
        if {![zt::mim::agree $na_a $ga]} { lappend fails "MIM: the netlist's [zt::mim::fmt $na_a] um2 against the GDS's [zt::mim::fmt $ga] um2" }
        set flagged [dict exists $rules [dict get $gr rule]]
        if {$flagged && ($total eq "" || ![zt::mim::agree $na_a $total])} {
            lappend fails "MIM: the deck's stated total '$total' against the count's [zt::mim::fmt $na_a] um2"
        }
        if {[dict get $g drc verdict] ne "error" && $flagged != [dict get $h over]} {
            lappend fails "the deck [expr {$flagged ? "flags" : "does not flag"}] [dict get $gr rule] where the count puts the area [expr {[dict get $h over] ? "over" : "within"}] the figure"
        }
        if {[dict get $h verdict] eq "fail"} { lappend fails "MIM: [dict get $h why]" }
        if {[llength $fails]} {
            set v "FAIL: [join $fails {; }]"
            incr bad
        } elseif {[dict get $h verdict] eq "miss"} {
            set v "miss (listed): [dict get $gr rule] [dict get $rules [dict get $gr rule]] items, [dict get $h why]; every LVS match"
        } else {
            set v "clean: DRC 0 items on the full deck, LVS KLayout, netgen and leaves match, MIM [dict get $h why]"
        }
        lappend verdicts "$size $style $v"
        lappend rowsout [dict create size $size style $style na $na_a ga $ga total $total pct [dict get $h pct] rules $rules \
            drc [dict get $g drc verdict] lvsk [lvs_word [dict get $g lvs_klayout verdict]] \
            lvsn [lvs_word [dict get $g lvs_netgen verdict]] lvsl [lvs_word [dict get $g lvs_leaves verdict]] t_compile $t_compile t_mim $t_mim \
            t_drc [dict get $g drc secs] t_lvsk [dict get $g lvs_klayout secs] t_lvsn [dict get $g lvs_netgen secs] \
            t_lvsl [dict get $g lvs_leaves secs] t_gates $t_gates]
        say "$top: $v"
    }
}

# the report
set t "# Sizes: each specified size compiled and signed off\n\n"
append t "Commit $commit, `$cmdline`, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, [exec nproc] cores visible.\n"
append t "Kit: [dict get $gr rule] [zt::mim::fmt [dict get $gr limit]] um2 ([dict get $gr deck]:[dict get $gr line], key [dict get $gr key]; layer [join [dict get $gr layer] /]).\n"
append t "Gates: the kit's full DRC deck (scripts/drc.tcl: run_drc.py --run_mode=deep --antenna --no_density), run_lvs.py --run_mode=deep (lvs_klayout.tcl), netgen with the kit's setup (lvs_netgen.tcl), each leaf through both (lvs_leaves.tcl); wall times in s, the gates run at once ($jobs at a time).\n\n"
append t "| size | style | MIM netlist (um2) | MIM GDS (um2) | MIM the deck states (um2) | of MIM.gR | DRC items by rule | LVS KLayout | LVS netgen | LVS leaves | compile | MIM count | DRC | LVS KLayout | LVS netgen | LVS leaves | gates (at once) |\n"
append t "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
foreach r $rowsout {
    if {[dict exists $r error]} {
        append t "| [dict get $r size] | [dict get $r style] | compile failed: [string map {| / \n { }} [dict get $r error]] ||||||||||||||\n"
        continue
    }
    set rl [expr {[llength [dict get $r rules]] ? [join [lmap {k v} [dict get $r rules] {string cat $k = $v}] {, }] : "0"}]
    append t [format "| %s | %s | %s | %s | %s | %.1f %% | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |\n" \
        [dict get $r size] [dict get $r style] [zt::mim::fmt [dict get $r na]] [zt::mim::fmt [dict get $r ga]] \
        [expr {[dict get $r total] eq "" ? "-" : [zt::mim::fmt [dict get $r total]]}] [dict get $r pct] \
        $rl [dict get $r lvsk] [dict get $r lvsn] [dict get $r lvsl] [dict get $r t_compile] [dict get $r t_mim] \
        [dict get $r t_drc] [dict get $r t_lvsk] [dict get $r t_lvsn] [dict get $r t_lvsl] [dict get $r t_gates]]
}
append t "\n"
foreach v $verdicts { append t "- $v\n" }
append t "\nAll sizes: [secs_since $t_all] s.\n"
zt::write_file [file join $out sizes.md] $t
puts -nonewline $t
exit [expr {$bad ? 1 : 0}]
