# mim.tcl: the MIM area of a compiled array against the kit's MIM.gR, the
# full DRC deck's recommended maximum of MIM a chip (the case c-mim-budget).
#
#   zt::mim::gr kit            the rule as the kit's deck applies it: dict
#                              {rule key limit layer deck line files}; any file
#                              missing or a line not read is an error
#   zt::mim::netlist_area spice top
#                              the cap_cmim plates of a compiled netlist, walked
#                              through its subcircuits: dict {area plates by}
#   zt::mim::gds_area py gds top layer
#                              KLayout's merged area of the MIM layer in a GDS
#   zt::mim::deck_total reports
#                              the total MIM area the deck states where it
#                              flags MIM.gR ("" where it does not)
#   zt::mim::size_area rows cols style out
#                              compile the size's netlist view (no layout) into
#                              out and count its plates
#   zt::mim::agree a b         two counts of one area within half a um2
#   zt::mim::held spec size area gr
#                              one size's area against the rule, with the spec's
#                              listing: dict {verdict pass|miss|fail pct why}
# Areas are in um2.
namespace eval zt::mim {
    # where the deck and its rule files sit under the kit
    variable drc_dir {libs.tech klayout tech drc}
    variable deck {rule_decks beol 6_11_mim.drc}
    variable layers {rule_decks layers_def.drc}
    # the two rule files the deck reads its figures from (ihp-sg13g2.drc,
    # get_drc_values): the default one beside the decks, and the kit's tech
    # file (run_drc.py passes it when it exists)
    variable json_default {rule_decks sg13g2_tech_default.json}
    variable json_tech {.. .. python sg13g2_pycell_lib sg13g2_tech_mod.json}
    variable rule MIM.gR
}

proc zt::mim::read_utf8 {path} {
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set t [read $f]
    close $f
    return $t
}

# The kit's MIM.gR as its deck applies it. The deck (beol/6_11_mim.drc) names
# the rule, the key of its figure in the rule files (drc_rules['Mim_gR']), the
# layer it sums (mim_drw.area, defined in layers_def.drc) and the comparison
# (the area over the figure is a violation; equal is not); the figure is the
# rule files' value of that key, and the deck's own comment line states it
# too. The deck merges its two rule files (ihp-sg13g2.drc: the default file's
# value over the tech file's), so every file that holds the key, and the
# comment, must give the same figure: where they differ the deck is not what
# this reader understands, and that is an error, as is a missing file, a
# missing or doubled line, or a figure that is not a number.
# Returns dict {rule MIM.gR key KEY limit FIGURE layer {LAYER DATATYPE}
# deck PATH line N files {PATH ...} comment FIGURE}, the figure in um2.
proc zt::mim::gr {kit} {
    variable drc_dir; variable deck; variable layers; variable json_default; variable json_tech; variable rule
    set dir [file join $kit {*}$drc_dir]
    set dpath [file join $dir {*}$deck]
    if {![file isfile $dpath]} { error "MIM.gR: no deck $dpath" }
    set lines [split [read_utf8 $dpath] \n]
    set re_rule [string map {. \\.} $rule]
    # the block: from the rule's comment line to the line that outputs it
    set i0 [lsearch -all -regexp $lines "^\\s*#\\s*Rule $re_rule:"]
    if {[llength $i0] != 1} { error "MIM.gR: $dpath has [llength $i0] comment lines 'Rule $rule:' (want one)" }
    set i0 [lindex $i0 0]
    set i1 [lsearch -all -regexp $lines "\\.output\\('$re_rule'"]
    if {[llength $i1] != 1 || [lindex $i1 0] <= $i0} { error "MIM.gR: $dpath has no single output('$rule') after its comment line" }
    set i1 [lindex $i1 0]
    set block [join [lrange $lines $i0 $i1] \n]
    if {![regexp "Rule $re_rule:\[^\\n\]*\\s+is\\s+(\[0-9\]+(?:\\.\[0-9\]+)?)\\s" [lindex $lines $i0] -> comment]} {
        error "MIM.gR: cannot read the figure on $dpath:[expr {$i0 + 1}]: [string trim [lindex $lines $i0]]"
    }
    # each: the line's pattern and its groups
    foreach {what ng re} {
        figure  2 {(\w+)\s*=\s*drc_rules\['(\w+)'\]\.to_f}
        total   2 {(\w+)\s*=\s*(\w+)\.area\s*$}
        compare 2 {if\s+(\w+)\s*>\s*(\w+)\.um\s*$}
        output  1 {^\s*(\w+)\.output\('}
    } {
        set m [regexp -all -inline -line -- $re $block]
        if {[llength $m] != $ng + 1} {
            error "MIM.gR: $dpath lines [expr {$i0 + 1}]-[expr {$i1 + 1}]: not one '$what' line of the form the reader knows"
        }
        set got($what) [lrange $m 1 end]
    }
    lassign $got(figure) fvar key
    lassign $got(total) tvar lvar
    if {$got(compare) ne [list $tvar $fvar]} { error "MIM.gR: $dpath: the rule does not compare $tvar > $fvar ($got(compare))" }
    if {$got(output) ne $lvar} { error "MIM.gR: $dpath: the rule outputs $got(output), not the layer it sums ($lvar)" }
    # the layer the rule sums
    set lpath [file join $dir {*}$layers]
    if {![file isfile $lpath]} { error "MIM.gR: no layer definitions $lpath" }
    set m [regexp -all -inline -line "^\\s*$lvar\\s*=\\s*get_polygons\\((\\d+),\\s*(\\d+)\\)" [read_utf8 $lpath]]
    if {[llength $m] != 3} { error "MIM.gR: $lpath does not define $lvar once as get_polygons(layer, datatype)" }
    set layer [lrange $m 1 2]
    # the figure in the rule files
    set jd [file join $dir {*}$json_default]
    if {![file isfile $jd]} { error "MIM.gR: no rule file $jd (the deck cannot run without it)" }
    set files {}
    set vals {}
    foreach p [list $jd [file normalize [file join $dir {*}$json_tech]]] {
        if {![file isfile $p]} continue
        set m [regexp -all -inline -- "\"$key\"\\s*:\\s*(\[^,\\s\}\]+)" [read_utf8 $p]]
        if {[llength $m] == 0} continue
        if {[llength $m] != 2} { error "MIM.gR: $p gives $key [expr {[llength $m] / 2}] times" }
        set v [lindex $m 1]
        if {![string is double -strict $v] || $v <= 0} { error "MIM.gR: $p: $key is '$v', not a positive number" }
        lappend files $p
        lappend vals [expr {double($v)}]
    }
    if {![llength $vals]} { error "MIM.gR: no rule file holds $key ($jd and the kit's tech file)" }
    foreach p $files v $vals {
        if {$v != [lindex $vals 0]} { error "MIM.gR: the rule files give $key [lindex $vals 0] and $v ($p): the deck's figure is not one number" }
    }
    set limit [lindex $vals 0]
    if {double($comment) != $limit} { error "MIM.gR: $dpath:[expr {$i0 + 1}] states $comment, the rule files $limit" }
    return [dict create rule $rule key $key limit $limit layer $layer deck $dpath line [expr {$i0 + 1}] \
        files $files comment [expr {double($comment)}]]
}

# The MIM plates of a compiled netlist (SPICE, X-prefixed devices): cap_cmim
# w x l x m, summed through the subcircuit hierarchy from top (an instance's
# m multiplies its subcircuit). A plate without w or l, or an instance of a
# subcircuit neither in the file nor a kit device, is an error.
# Returns dict {area A plates N by {SUBCKT A ...}}, by: the area under the
# top's instances of each subcircuit (its plates of its own under "top").
proc zt::mim::netlist_area {spice top} {
    set subs [zt::leafspice::parse $spice]
    if {![dict exists $subs $top]} { error "no .subckt $top in $spice" }
    set memo [dict create]
    set r [sub_area $subs $top memo {}]
    set by [dict create]
    foreach d [dict get $subs $top devices] {
        set model [dict get $d model]
        set p [dict get $d params]
        set m [expr {[dict exists $p m] ? [dict get $p m] : 1}]
        if {[dict exists $memo $model]} {
            dict set by $model [expr {([dict exists $by $model] ? [dict get $by $model] : 0.0) + $m * [dict get $memo $model area]}]
        } elseif {$model eq "cap_cmim"} {
            dict set by top [expr {([dict exists $by top] ? [dict get $by top] : 0.0) \
                + $m * [zt::leafspice::um [dict get $p w]] * [zt::leafspice::um [dict get $p l]]}]
        }
    }
    return [dict merge $r [dict create by $by]]
}
proc zt::mim::sub_area {subs name memov path} {
    upvar 1 $memov memo
    if {[dict exists $memo $name]} { return [dict get $memo $name] }
    if {$name in $path} { error "subcircuit $name instantiates itself ([join $path { > }])" }
    set area 0.0
    set plates 0
    foreach d [dict get $subs $name devices] {
        set p [dict get $d params]
        set m [expr {[dict exists $p m] ? [dict get $p m] : 1}]
        if {![string is double -strict $m] || $m < 0} { error "$name: [dict get $d name] has m=$m" }
        set model [dict get $d model]
        if {$model eq "cap_cmim"} {
            foreach k {w l} {
                if {![dict exists $p $k]} { error "$name: plate [dict get $d name] has no $k" }
            }
            set area [expr {$area + $m * [zt::leafspice::um [dict get $p w]] * [zt::leafspice::um [dict get $p l]]}]
            incr plates [expr {int($m)}]
        } elseif {[dict exists $subs $model]} {
            set s [sub_area $subs $model memo [concat $path $name]]
            set area [expr {$area + $m * [dict get $s area]}]
            incr plates [expr {int($m) * [dict get $s plates]}]
        } elseif {![regexp {^(sg13_(lv|hv)_(n|p)mos|dantenna|dpantenna)$} $model]} {
            error "$name: [dict get $d name] is an instance of $model, neither a subcircuit of the netlist nor a kit device"
        }
    }
    set r [dict create area $area plates $plates]
    dict set memo $name $r
    return $r
}

# KLayout's area of a layer {layer datatype} in a GDS's top cell, merged (as
# the deck's Region#area takes it), in um2.
proc zt::mim::gds_area {py gds top layer} {
    set code {
import sys, klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
if not ly.has_cell(sys.argv[2]):
    sys.exit("no cell " + sys.argv[2])
c = ly.cell(sys.argv[2])
li = ly.find_layer(int(sys.argv[3]), int(sys.argv[4]))
a = 0
if li is not None:
    a = db.Region(c.begin_shapes_rec(li)).merged().area()
print("AREA %.6f" % (a * ly.dbu * ly.dbu))
}
    set out [exec $py -c $code $gds $top {*}$layer 2>@1]
    if {![regexp {AREA ([0-9.]+)} $out -> a]} { error "gds_area: no area from $gds: $out" }
    return $a
}

# The total MIM area the deck states where it flags MIM.gR ("Total used MIM
# area is N" in its message, in the DRC gate's reports): the area, or "" when
# no report states it. Two totals that differ are an error.
proc zt::mim::deck_total {reports} {
    set got {}
    foreach f $reports {
        foreach {- n} [regexp -all -inline {Total used MIM area is ([0-9.eE+]+)} [read_utf8 $f]] {
            if {![string is double -strict $n]} { error "deck_total: '$n' in $f is not a number" }
            if {$n ni $got} { lappend got $n }
        }
    }
    if {[llength $got] > 1} { error "deck_total: the reports state [join $got { and }]" }
    return [lindex $got 0]
}

# One size's netlist view compiled into out (compile.tcl -views netlist: no
# layout, under a second) and its plates counted: dict {area plates build}.
proc zt::mim::size_area {rows cols style out} {
    set cmd [list tclsh [file join $::zt::root compile.tcl] $rows $cols $style -views netlist -out $out]
    if {[catch {exec {*}$cmd 2>@1} msg]} { error "compile $rows $cols $style: [string trim $msg]" }
    set top [zt::floorplan::top_name $rows $cols $style]
    set b [file join $out $top]
    return [dict merge [netlist_area [file join $b $top.spice] $top] [dict create build $b]]
}

# Do two counts of one area agree (the netlist's and the GDS's, um2)? Within
# half a um2: the plates sit on the 5 nm grid, so a plate off by one grid
# step along 36 um moves the area by 0.18 um2 and a whole plate by tens.
proc zt::mim::agree {a b} { return [expr {abs($a - $b) <= 0.5}] }

# An area as the listing names it: whole um2 when it is one, else 2 decimals.
proc zt::mim::fmt {a} {
    if {abs($a - round($a)) < 1e-6} { return [format %.0f $a] }
    return [format %.2f $a]
}
# The areas (um2) a text names: every number followed by "um2" (thousands
# separated by commas or not).
proc zt::mim::named {text} {
    set out {}
    foreach {- n} [regexp -all -inline {([0-9][0-9,]*(?:\.[0-9]+)?)\s*um2} $text] {
        lappend out [expr {double([string map {, ""} $n])}]
    }
    return $out
}
# Does a text name the rule, an area within half a um2 of area, and the kit's
# figure (limit)?
proc zt::mim::names_figure {text area limit rule} {
    if {[string first $rule $text] < 0} { return 0 }
    set a 0; set l 0
    foreach n [named $text] {
        if {abs($n - $area) <= 0.5} { set a 1 }
        if {abs($n - $limit) <= 0.5} { set l 1 }
    }
    return [expr {$a && $l}]
}

# One size's MIM area against the rule, with the spec's listing of it. A
# size is listed as a MIM miss when its GDS view (view.gds.<size>) has
# status miss and its why names the rule, and proof.sizes_clean has status
# miss and names the size; the listing holds when both name the figure (the
# size's area and the kit's figure, um2). Verdicts:
#   pass  the area is not over the figure and nothing lists it as a MIM miss
#   miss  the area is over the figure and the listing names it: a known miss
#   fail  over and not listed, or listed without the figure; or listed as a
#         MIM miss while not over (a stale entry)
# Returns dict {verdict V pct P over 0|1 why W}.
proc zt::mim::held {spec size area gr} {
    set limit [dict get $gr limit]
    set rule [dict get $gr rule]
    set pct [expr {100.0 * $area / $limit}]
    # the deck's comparison: over the figure is a violation, equal is not
    set over [expr {$area > $limit}]
    set d [expr {[dict exists $spec deliverables] ? [dict get $spec deliverables] : {}}]
    set gv [expr {[dict exists $d view.gds.$size] ? [dict get $d view.gds.$size] : {}}]
    set pv [expr {[dict exists $d proof.sizes_clean] ? [dict get $d proof.sizes_clean] : {}}]
    set gwhy [expr {[dict exists $gv why] ? [dict get $gv why] : ""}]
    set pwhy [expr {[dict exists $pv why] ? [dict get $pv why] : ""}]
    set gmiss [expr {[dict exists $gv status] && [dict get $gv status] eq "miss"}]
    set pmiss [expr {[dict exists $pv status] && [dict get $pv status] eq "miss"}]
    # listed: the GDS view a miss on this rule
    set listed [expr {$gmiss && [string first $rule $gwhy] >= 0}]
    set named [expr {$listed && [names_figure $gwhy $area $limit $rule] && $pmiss
                     && [string first $size $pwhy] >= 0 && [names_figure $pwhy $area $limit $rule]}]
    set a [fmt $area]; set l [fmt $limit]; set p [format %.1f $pct]
    if {!$over && !$listed} {
        return [dict create verdict pass pct $pct over 0 why "$a um2, $p % of $rule's $l um2"]
    }
    if {!$over} {
        return [dict create verdict fail pct $pct over 0 why "$a um2 is within $rule's $l um2, but view.gds.$size lists a $rule miss (a stale entry)"]
    }
    if {$named} {
        return [dict create verdict miss pct $pct over 1 why "$a um2, $p % of $rule's $l um2: over it, listed as a miss with its figure"]
    }
    set how [expr {$listed ? "listed without its figure ($a um2 of $l um2) in view.gds.$size and proof.sizes_clean (status miss)" \
                           : "not listed as a miss (view.gds.$size and proof.sizes_clean, status miss, naming $a um2 and $l um2)"}]
    return [dict create verdict fail pct $pct over 1 why "$a um2, $p % of $rule's $l um2: over it, $how"]
}
