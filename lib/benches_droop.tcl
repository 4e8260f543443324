# benches_droop.tcl: the hold droop bench, deck and figures: the column
# conditions during the hold, the hold window, the transient deck
# (bench_droop) and its parse, the operating-point deck (bench_droop_op), the
# droop figures against the hold cap, and the figure's second opinion (the
# operating point's leak plus the kick the held node's coupling capacitances
# bring in from the nodes that move over the hold).
namespace eval zt::cds {}
foreach {f p} {read ::zt::cds::timing caps ::zt::caps::hold_cap} {
    if {[info commands $p] eq ""} { source [file join [file dirname [info script]] $f.tcl] }
}

#   none: no row selected (the sink takes the column to 0 V)
#   sat:  row 1 selected with a saturated pixel (pd at 0 V: the column at 0 V)
#   hi:   row 1 selected in reset (the column at its highest)
# values: desel0_h rst1_h seln1_h sat_h (transient), r0 s0 r1 s1 pd1 (operating point).
proc zt::cds::droop_columns {vdd vrst} {
    return [list \
        none [list tran [list desel0_h $vdd rst1_0 0 rst1_h 0 seln1_h $vdd sat_h 0] op [list r0 0 s0 $vdd r1 $vdd s1 $vdd pd1 $vrst]] \
        sat  [list tran [list desel0_h $vdd rst1_0 0 rst1_h 0 seln1_h 0 sat_h 1] op [list r0 0 s0 $vdd r1 $vdd s1 0 pd1 0]] \
        hi   [list tran [list desel0_h $vdd rst1_0 0 rst1_h 0 seln1_h 0 sat_h 0] op [list r0 0 s0 $vdd r1 $vdd s1 0 pd1 $vrst]]]
}

# The hold window: from the end of the reset sample's window, t_hold long;
# the column condition starts at the release that follows.
proc zt::cds::droop_window {tm} {
    set i [instants $tm 0]
    set th [dict get $i t_m]
    set t0 [expr {$th - [dict get $tm t_gap] + [dict get $tm t_edge]}]
    return [list $th $t0 [expr {$t0 + [dict get [zt::row droop] cond t_hold]}]]
}

# Cases: held level (top: a dark read, bot: a read lit by iph_b) x column;
# only: one case (the Monte Carlo's), else all six. couple: the bench's names
# of the nodes the held nodes couple to (droop_coupling); each one's change
# over the hold is printed per case (ZT dk), for droop_second.
proc zt::cds::droop_deck {corner view vdd vrst iph_b cols {only ""} {couple {}}} {
    set sat ""
    set sat "Ssat0 x1.pd_1_0 satlv satc 0 swsat\n"
    set tm [timing]
    lassign [droop_window $tm] th t0 t1
    set cases ""
    foreach {held iph} [list top 0 bot $iph_b] {
        foreach {col v} [droop_columns $vdd $vrst] {
            set name ${held}_$col
            if {$only ne "" && $name ne $only} continue
            append cases "* $name\nalterparam iph = $iph\n"
            foreach {p x} [dict get $v tran] { append cases "alterparam $p = $x\n" }
            append cases "reset\ntran [tstep $tm] [expr {$t1 + [dict get $tm t_gap]}]\n"
            # also the change after the first 0.5 us (the column's own step
            # couples a kick through the switch at the start; what follows is leak)
            set tq [expr {$t0 + 0.5e-6}]
            foreach n {vr vs} {
                append cases "meas tran ${n}0 find v(${n}_0) at=$t0\nmeas tran ${n}1 find v(${n}_0) at=$t1\n"
                append cases "meas tran ${n}q find v(${n}_0) at=$tq\n"
                append cases "let d$n = ${n}1 - ${n}0\nlet l$n = ${n}1 - ${n}q\n"
            }
            append cases "meas tran colh find v(col_0) at=[expr {($t0 + $t1) / 2}]\n"
            append cases "echo \"ZT dr $name \$&vr0 \$&vs0 \$&dvr \$&dvs \$&colh \$&lvr \$&lvs\"\n"
            if {[llength $couple]} {
                set ks {}
                foreach n $couple {
                    set k [llength $ks]
                    append cases "meas tran k${k}a find v($n) at=$t0\nmeas tran k${k}b find v($n) at=$t1\nlet dk$k = k${k}b - k${k}a\n"
                    lappend ks "\$&dk$k"
                }
                append cases "echo \"ZT dk $name [join $ks { }]\"\n"
            }
        }
    }
    return [deck bench_droop [list @CORNER@ $corner @VIEW@ $view @TH@ $th @CASES@ $cases @SATSW@ $sat]]
}

# tag dr: the transient's held levels and changes; do: the operating point's
# currents; dk: each coupled node's change over the hold (a list, in the
# order droop_deck was given them).
proc zt::cds::parse_droop {text {tag dr}} {
    set out [dict create]
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] ne "ZT" || [lindex $w 1] ne $tag} continue
        if {$tag eq "dk"} { dict set out [lindex $w 2] [lrange $w 3 end]; continue }
        set d [dict create]
        foreach n [expr {$tag eq "dr" ? {vr0 vs0 dvr dvs col lvr lvs} : {ir is col}}] x [lrange $w 3 end] { dict set d $n $x }
        dict set out [lindex $w 2] $d
    }
    return $out
}

# The operating-point deck: each case's column condition and held levels.
proc zt::cds::droop_op_deck {corner view vdd vrst held} {
    set cases ""
    dict for {name h} $held {
        set col [lindex [split $name _] 1]
        set v [dict get [droop_columns $vdd $vrst] $col op]
        foreach {p src} {r0 vrstn0 s0 vseln0 r1 vrstn1 s1 vseln1 pd1 vpd1} {
            append cases "alter $src dc = [dict get $v $p]\n"
        }
        append cases "alter vfr dc = [dict get $h vr0]\nalter vfs dc = [dict get $h vs0]\nop\n"
        append cases "let ir = -i(vfr)\nlet is = -i(vfs)\necho \"ZT do $name \$&ir \$&is \$&v(col_0)\"\n"
    }
    return [deck bench_droop_op [list @CORNER@ $corner @VIEW@ $view @CASES@ $cases \
        @PDSRC@ "Vpd1 x1.pd_1_0 0 dc $vrst\n"]]
}

# change of vr - vs, and the operating point's expectation I * t_hold / C.
proc zt::cds::droop_figures {corner held op} {
    set th [dict get [zt::row droop] cond t_hold]
    set C [dict get [zt::caps::hold_cap [dict get [zt::corner $corner] cap]] vr]
    set worst 0.0; set wcase ""; set cases [dict create]
    dict for {name h} $held {
        set dvr [expr {1e3 * [dict get $h dvr]}]; set dvs [expr {1e3 * [dict get $h dvs]}]
        # the operating point's expectation, where it ran and converged
        set er ""; set es ""
        if {[dict exists $op $name ir] && [string is double -strict [dict get $op $name ir]] && [string is double -strict [dict get $op $name is]]} {
            set er [expr {1e3 * [dict get $op $name ir] * $th / $C}]; set es [expr {1e3 * [dict get $op $name is] * $th / $C}]
        }
        # the leak part: the change after the first 0.5 us, scaled to t_hold
        set sc [expr {1e3 * $th / ($th - 0.5e-6)}]
        dict set cases $name [dict create dvr $dvr dvs $dvs dcds [expr {$dvr - $dvs}] \
            leak_vr [expr {$sc * [dict get $h lvr]}] leak_vs [expr {$sc * [dict get $h lvs]}] \
            exp_vr $er exp_vs $es vr [dict get $h vr0] vs [dict get $h vs0] col [dict get $h col]]
        foreach v [list $dvr $dvs] { if {abs($v) >= $worst} { set worst [expr {abs($v)}]; set wcase $name } }
    }
    # the leak part's worst (what the hand and the operating point model; the
    # figure also holds the kicks the hold's first edges couple in)
    set leak 0.0
    dict for {n k} $cases { foreach v {leak_vr leak_vs} { set leak [expr {max($leak, abs([dict get $k $v]))}] } }
    return [dict create droop $worst case $wcase cases $cases cap $C leak $leak]
}

# --- the second opinion ------------------------------------------------------
# A SPICE value with its scale suffix (0.4887f, 11.1f, 2p, 1e-15, 0) as a double.
proc zt::cds::spice_value {v} {
    set v [string tolower $v]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt])?[a-z]*$} $v -> num sfx]} {
        error "not a SPICE value: $v"
    }
    set m [dict get {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} $sfx]
    return [expr {$num * $m}]
}

# The capacitances a netlist's top subckt puts on each held node of column 0
# (vr_0, vs_0): its two-terminal C elements (an extraction's coupling and
# ground capacitances; a schematic has none; the hold caps are cap_cmim
# instances, zt::caps). Returns dict node -> {total F to everything, couple
# {other-node F ...}}, other nodes in the bench's names (a port by its name,
# an inner node as x1.<name>, lower case) and ground (vss, 0) left out of
# couple (it does not move).
proc zt::cds::droop_coupling {netlist top} {
    set ports [string tolower [zt::bench::top_ports $netlist $top]]
    set held {vr_0 vs_0}
    set out [dict create]
    foreach h $held { dict set out $h [dict create total 0.0 couple [dict create]] }
    set in 0
    foreach l [zt::leafspice::lines [zt::read_file $netlist]] {
        set w [regexp -all -inline {\S+} $l]
        set kw [string tolower [lindex $w 0]]
        if {$kw eq ".subckt"} { set in [expr {[lindex $w 1] eq $top}]; continue }
        if {$kw eq ".ends"} { set in 0; continue }
        if {!$in || ![string match c* $kw] || [llength $w] < 4} continue
        lassign [string tolower [lrange $w 1 3]] a b v
        set f [spice_value $v]
        foreach {x y} [list $a $b $b $a] {
            if {$x ni $held} continue
            dict set out $x total [expr {[dict get $out $x total] + $f}]
            if {$y in {vss 0} || $f == 0.0} continue
            set n [expr {$y in $ports ? $y : "x1.$y"}]
            set c [dict get $out $x couple]
            dict set c $n [expr {([dict exists $c $n] ? [dict get $c $n] : 0.0) + $f}]
            dict set out $x couple $c
        }
    }
    return $out
}

# The nodes droop_deck measures for a coupling dict: every node either held
# node couples to, once, sorted.
proc zt::cds::droop_couple_nodes {coupling} {
    set ns {}
    dict for {h d} $coupling { lappend ns {*}[dict keys [dict get $d couple]] }
    return [lsort -unique $ns]
}

# The droop figure's second opinion, per case and held node (mV): the
# operating point's leak over t_hold, -I t_hold / C, plus the kick, the sum
# over the coupled nodes of C_k dV_k / C, where dV_k is node k's change over
# the hold (the transient's, ZT dk) and C the node's whole capacitance (the
# hold cap and the netlist's capacitances on it; the devices' own are left
# out). The figure it stands beside is the worst single-cap change.
# held: parse_droop dr; op: parse_droop do; coupling: droop_coupling; swings:
# parse_droop dk; nodes: the order droop_deck measured them in. Returns ""
# where a case lacks its operating point or its swings, else dict droop
# (worst |change|) case cases {name {vr {leak kick total cap} vs {...}}}.
proc zt::cds::droop_second {corner held op coupling swings nodes} {
    set th [dict get [zt::row droop] cond t_hold]
    set hc [zt::caps::hold_cap [dict get [zt::corner $corner] cap]]
    set worst 0.0; set wcase ""; set cases [dict create]
    dict for {name h} $held {
        if {![dict exists $op $name]} { return "" }
        if {[llength $nodes] && (![dict exists $swings $name] || [llength [dict get $swings $name]] != [llength $nodes])} { return "" }
        foreach n {vr vs} i {ir is} {
            set cur [dict get $op $name $i]
            if {![string is double -strict $cur]} { return "" }
            set node ${n}_0
            set C [expr {[dict get $hc $n] + [dict get $coupling $node total]}]
            set q 0.0
            set sw [expr {[llength $nodes] ? [dict get $swings $name] : {}}]
            foreach k $nodes dv $sw {
                if {![dict exists $coupling $node couple $k]} continue
                if {![string is double -strict $dv]} { return "" }
                set q [expr {$q + [dict get $coupling $node couple $k] * $dv}]
            }
            set leak [expr {-1e3 * $cur * $th / $C}]
            set kick [expr {1e3 * $q / $C}]
            set tot [expr {$leak + $kick}]
            dict set cases $name $n [dict create leak $leak kick $kick total $tot cap $C]
            if {abs($tot) >= $worst} { set worst [expr {abs($tot)}]; set wcase $name }
        }
    }
    return [dict create droop $worst case $wcase cases $cases]
}
