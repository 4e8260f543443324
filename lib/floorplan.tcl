# floorplan.tcl: the one list of instances and connections of an array.
# The netlister writes the schematic from it and Magic places the layout from
# it (the way OpenRAM does), so LVS compares two views of one description.
#
# A column is a stack of tiles, bottom to top (each tile's leaf: the style's
# choice, else the shared leaf in `tiles`):
#   0 caps     reset/signal hold caps (vr, vs)
#   1 buffer   column buffer: reads vs, then vr, onto out_<c> (rds, rdr and
#              their complements; vbp biases its current source)
#   2 switch   signal switch shs, mirrored so its output lands on the vs track
#   3 switch   reset switch shr
#   4 bias     column current sink
#   5.. pixel  one per row, row 0 nearest the column circuits
# Columns abut at the 10 um pitch; every net is joined by abutment. A leaf
# that fills a tile has that tile's ports (the conn lists below).
# The built styles and the leaves each chooses are the spec's `styles`.
namespace eval zt::floorplan {
    variable known_styles {nmos cmos nmos_diff}
    variable max_side 256
    # tile -> leaf where a style names none ("" : the style must name it)
    variable tiles {caps cds_caps buffer col_buf switch "" bias col_bias pixel pix3t}
    # the tiles a style chooses the leaf of. The benches and the hand analysis
    # take the switch's subckt from the style (@SWITCH@); a style-specific
    # bias or clock leaf joins this list with its own placeholder (and a
    # clock leaf its slot in the stack)
    variable chosen {switch}
}

# The built styles (spec `styles`), in the spec's order.
proc zt::floorplan::styles {} { return [dict keys [dict get [zt::spec] styles]] }

# A built style's leaves: dict tile -> leaf (the style's choices over the
# shared ones). Raises on a style not in the spec, a tile a style may not
# choose, or a tile left without a leaf.
proc zt::floorplan::leaves {style} {
    variable tiles; variable chosen
    set s [dict get [zt::spec] styles]
    if {![dict exists $s $style]} { error "style '$style' is not in the spec's styles" }
    set out $tiles
    dict for {tile leaf} [dict get $s $style] {
        if {$tile ni $chosen} {
            error "style '$style' names tile '$tile' (a style chooses: [join $chosen {, }])"
        }
        dict set out $tile $leaf
    }
    dict for {tile leaf} $out {
        if {$leaf eq ""} { error "style '$style' names no $tile leaf" }
    }
    return $out
}

# Check rows/cols/style; return "" when good, else a one-line reason.
proc zt::floorplan::validate {rows cols style} {
    variable known_styles; variable max_side
    foreach {what v} [list rows $rows cols $cols] {
        if {![string is integer -strict $v]} { return "$what must be a whole number, got '$v'" }
        if {$v < 1 || $v > $max_side} { return "$what must be 1..$max_side, got $v" }
    }
    set built [styles]
    set known $known_styles
    foreach s $built { if {$s ni $known} { lappend known $s } }
    if {$style ni $known} {
        return "unknown style '$style' (styles: [join $known {, }])"
    }
    if {$style ni $built} {
        return "style '$style' is not built yet (built: [join $built {, }])"
    }
    if {[catch {leaves $style} why]} { return $why }
    return ""
}

proc zt::floorplan::top_name {rows cols style} { return "zt_${rows}x${cols}_${style}" }

# Top-level ports, in the order the netlist and the benches use.
proc zt::floorplan::ports {rows cols} {
    set p {vdd vss vrst vbn vbp shr shs rds rds_n rdr rdr_n}
    for {set r 0} {$r < $rows} {incr r} { lappend p rst_n_$r }
    for {set r 0} {$r < $rows} {incr r} { lappend p sel_n_$r }
    foreach n {col vr vs out} {
        for {set c 0} {$c < $cols} {incr c} { lappend p ${n}_$c }
    }
    return $p
}

# The instance list: dicts {name leaf col stack flip conn {leafport net ...}}.
proc zt::floorplan::instances {rows cols style} {
    set lv [leaves $style]
    set insts {}
    for {set c 0} {$c < $cols} {incr c} {
        lappend insts [dict create name caps_$c leaf [dict get $lv caps] col $c stack 0 flip 0 \
            conn [list vr vr_$c vs vs_$c vss vss]]
        lappend insts [dict create name buf_$c leaf [dict get $lv buffer] col $c stack 1 flip 0 \
            conn [list vr vr_$c vs vs_$c rds rds rds_n rds_n rdr rdr rdr_n rdr_n vbp vbp out out_$c vdd vdd vss vss]]
        lappend insts [dict create name shs_$c leaf [dict get $lv switch] col $c stack 2 flip 1 \
            conn [list in col_$c out vs_$c g shs vdd vdd vss vss]]
        lappend insts [dict create name shr_$c leaf [dict get $lv switch] col $c stack 3 flip 0 \
            conn [list in col_$c out vr_$c g shr vdd vdd vss vss]]
        lappend insts [dict create name bias_$c leaf [dict get $lv bias] col $c stack 4 flip 0 \
            conn [list col col_$c vbn vbn vss vss]]
        for {set r 0} {$r < $rows} {incr r} {
            lappend insts [dict create name pix_${r}_$c leaf [dict get $lv pixel] col $c stack [expr {5 + $r}] flip 0 \
                conn [list vdd vdd vrst vrst rst_n rst_n_$r sel_n sel_n_$r col col_$c pd pd_${r}_$c vss vss]]
        }
    }
    return $insts
}

# The leaf a style puts in a tile (switch, bias, ...).
proc zt::floorplan::tile_leaf {style tile} {
    set lv [leaves $style]
    if {![dict exists $lv $tile]} { error "no tile '$tile' (tiles: [join [dict keys $lv] {, }])" }
    return [dict get $lv $tile]
}
# The leaf of a tile no style chooses (the same in every style: col_buf, ...).
proc zt::floorplan::shared {tile} {
    variable tiles; variable chosen
    if {![dict exists $tiles $tile] || $tile in $chosen} { error "tile '$tile' is not shared by every style" }
    return [dict get $tiles $tile]
}

# The leaves an instance list names, in the order of first use.
proc zt::floorplan::used_leaves {insts} {
    set out {}
    foreach i $insts { if {[dict get $i leaf] ni $out} { lappend out [dict get $i leaf] } }
    return $out
}

# The instance file Magic reads (lib/layout.tcl): three Tcl variables.
proc zt::floorplan::instfile_text {rows cols style} {
    set t "# written by compile.tcl: one list of instances for netlist and layout\n"
    append t [list set zt_top [top_name $rows $cols $style]] \n
    append t [list set zt_ports [ports $rows $cols]] \n
    append t "set zt_instances \{\n"
    foreach i [instances $rows $cols $style] { append t "  [list $i]\n" }
    append t "\}\n"
    return $t
}
