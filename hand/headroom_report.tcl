# headroom_report.tcl: the headroom study's printed report (from
# hand/headroom.tcl's results): the milestone column over the grid, the
# options at the points that decide, the recommendation and the built column.
namespace eval zt::hand::headroom {}

proc zt::hand::headroom::mv {v} { return [expr {$v eq "" ? "-" : [format %.0f [expr {$v * 1e3}]]}] }
proc zt::hand::headroom::pct {v} { return [expr {$v eq "" ? "short" : [format %.1f [expr {$v * 100}]]}] }
proc zt::hand::headroom::ptname {p} { lassign $p m v t; return "[string map {mos_ {}} $m] $v V $t C" }

proc zt::hand::headroom::report {res} {
    variable frac; variable knee_dv; variable gain_frac; variable variants; variable recommend
    set spec [zt::spec]
    set range [dict get $spec rows cds_inl cond range_v]
    set limit [dict get $spec rows cds_inl limit]
    set grid [dict get $res grid]
    set t "column headroom (hand/headroom.tcl), mV unless marked\n"
    append t "  col_hi   pixel in reset at vrst = vdd, row selected: pd - Vgs_sf - Vds_sel (select in the source)\n"
    append t "  lo_op    the sink's vdss at that operating point (PSP op variable vdss)\n"
    append t "  lo_sw    sink alone, DC sweep: current [format %g [expr {$frac * 100}]] % under the line through its currents [mv $knee_dv] and [mv [expr {2 * $knee_dv}]] mV higher\n"
    append t "  swing    col_hi - lo_sw; margin = swing - [mv $range] (the INL row's range)\n"
    append t "  sw95     column span where the follower keeps >= [format %g [expr {$gain_frac * 100}]] % of its peak incremental gain (pd swept)\n"
    append t "  INL%     DC INL of the column's [mv $range] mV fall from pd = vdd, least-squares line (zt::hand::rows::inl_over_range);\n"
    append t "           short: the column cannot fall that far\n"
    append t "  rows     idle rows whose select leakage (at the read's lowest column level) moves the column by $limit % of [mv $range] mV\n"
    append t "\nmilestone column (hand/milestone_column.spice) over the grid ([dict size $grid] points)\n"
    append t [grid_table $grid]
    set w [dict get $res worst]; set b [dict get $res best]
    append t [format "worst point (min swing): %s: swing %s mV, margin %s mV, sw95 %s mV\n" [ptname $w] \
        [mv [dict get $grid $w swing]] [mv [dict get $grid $w margin]] [mv [dict get $grid $w swing95]]]
    append t [format "best point (max swing):  %s: swing %s mV, margin %s mV, sw95 %s mV\n" [ptname $b] \
        [mv [dict get $grid $b swing]] [mv [dict get $grid $b margin]] [mv [dict get $grid $b swing95]]]
    set w95 [worst $grid swing95]
    set np [llength [inl_passing $grid]]
    append t [format "min sw95 %s mV at %s; grid points whose %s mV fall from pd = vdd meets %s %% INL: %d of %d\n" \
        [mv [dict get $grid $w95 swing95]] [ptname $w95] [mv $range] $limit $np [dict size $grid]]
    set dl {}
    dict for {k f} $grid { if {![dict exists $f failed]} { lappend dl [expr {[dict get $f col_lo_sweep] - [dict get $f col_lo_op]}] } }
    append t [format "lo_sw - lo_op: %s .. %s mV; at its vdss the sink's current is %s .. %s %% under that line\n" \
        [mv [tcl::mathfunc::min {*}$dl]] [mv [tcl::mathfunc::max {*}$dl]] \
        [pct [dict get $grid [worst $grid sink_drop_at_vdss] sink_drop_at_vdss]] [pct [dict get $grid [best $grid sink_drop_at_vdss] sink_drop_at_vdss]]]
    # architecture options
    set arch [dict get $res arch]
    set why [dict create]
    dict lappend why [corner_point ss] "spec corner ss"
    dict lappend why [dict get $res worst] "worst grid point"
    dict lappend why [dict get $res leakiest] "grid point where an idle row leaks most"
    set a0 [dict get $grid [corner_point ss]]
    foreach p [dict get $res evals] {
        append t "\noptions at [ptname $p] ([join [dict get $why $p] {, }])\n"
        append t "  vrst_ok: highest reset level whose $limit % INL window fits; I: sink current, uA; vn: the sink's channel\n"
        append t "  noise on the column, nV/rtHz; A: device areas W*L*m, um2; Cgg: follower (on pd) and select (on the row\n"
        append t "  line), fF; Cid: an idle row's select on the column (source junction + gate), fF\n"
        append t [format "%-3s %-29s %6s %5s %5s %6s %5s %5s %6s %5s %5s %6s %5s %5s %5s %5s %5s %5s\n" "" option \
            col_hi lo_sw swing margin sw95 INL% vrstok I vn rows A_snk A_sf A_sel Cg_sf Cg_sl Cid]
        foreach {v what -} $variants {
            if {![dict exists $arch $p $v] || [dict exists $arch $p $v failed]} {
                append t [format "%-3s %-29s FAILED\n" $v $what]; continue
            }
            set f [dict get $arch $p $v]
            set dv [dict get $f devs]
            append t [format "%-3s %-29s %6s %5s %5s %6s %5s %5s %6s %5.2f %5.1f %6s %5.1f %5.2f %5.2f %5.1f %5.1f %5.1f\n" $v $what \
                [mv [dict get $f col_hi]] [mv [dict get $f col_lo_sweep]] [mv [dict get $f swing]] \
                [mv [dict get $f margin]] [mv [dict get $f swing95]] [pct [dict get $f inl_top]] \
                [mv [dict get $f vrst_inl]] [expr {[dict get $f sink_ids] * 1e6}] \
                [expr {[dict get $f vn_sink] * 1e9}] [rows [dict get $f leak_rows]] \
                [area $dv [dn bias sink]] [area $dv [dn pixel follower]] [area $dv [dn pixel select]] \
                [expr {[dict get $f sf_cgg] * 1e15}] [expr {[dict get $f sel_cgg] * 1e15}] [expr {[dict get $f cidle] * 1e15}]]
        }
        if {[dict exists $arch $p a] && ![dict exists $arch $p a failed]} {
            set f [dict get $arch $p a]
            append t "c   select gate above vdd: not available (one supply, 1.08-1.32 V; no pumped or bootstrapped row line in the\n"
            append t "    design, and the lv devices' oxide is rated for the 1.2 V supply); at most it wins back the select's drop,\n"
            append t "    Vds_sel = [mv [dict get $f vds_sel]] mV at the top, and the top's compression\n"
            append t "f   vrst = vdd is the top the PMOS reset reaches; a lower vrst (its own rail: vrst is an array port) moves col_hi\n"
            append t [format "    down by the gain (%.2f) times the step" [dict get $f gmax]]
            if {[dict get $f vrst_inl] eq ""} {
                append t "; no reset level gives the milestone column a [mv $range] mV fall within $limit % INL\n"
            } else {
                append t [format "; the milestone column meets %s %% INL for vrst %s .. %s mV (vdd - %s .. %s mV)\n" $limit \
                    [mv [dict get $f vrst_inl_lo]] [mv [dict get $f vrst_inl]] \
                    [mv [expr {[dict get $f vdd] - [dict get $f vrst_inl]}]] [mv [expr {[dict get $f vdd] - [dict get $f vrst_inl_lo]}]]]
            }
        }
    }
    append t "\n[recommendation $res]"
    append t "\n[built_report $res]"
    append t [format "wall time %.1f s\n" [dict get $res wall_s]]
    return $t
}

proc zt::hand::headroom::rows {v} {
    return [expr {$v eq "inf" ? "inf" : ($v >= 1e6 ? ">1e6" : [format %.0f $v])}]
}

# One table row per grid point of a {mos vdd temp} -> figures table.
proc zt::hand::headroom::grid_table {grid {read 0}} {
    set hdr [format "%-4s %5s %5s %6s %6s %6s %5s %5s %6s %6s %5s %5s %6s" mos vdd temp Vgs_sf Vds_sel col_hi lo_op lo_sw swing margin sw95 INL% rows]
    if {$read} { append hdr [format " | %6s %6s %6s" col_rd mrg_rd INLrd%] }
    set t "$hdr\n"
    foreach p [grid_points] {
        if {![dict exists $grid $p] || [dict exists $grid $p failed]} {
            append t [format "%-4s %5s %5s  FAILED %s\n" {*}$p [expr {[dict exists $grid $p failed] ? [dict get $grid $p failed] : ""}]]
            continue
        }
        set f [dict get $grid $p]
        append t [format "%-4s %5s %5s %6s %6s %6s %5s %5s %6s %6s %5s %5s %6s" [string map {mos_ {}} [lindex $p 0]] \
            [lindex $p 1] [lindex $p 2] [mv [dict get $f vgs_sf]] [mv [dict get $f vds_sel]] \
            [mv [dict get $f col_hi]] [mv [dict get $f col_lo_op]] [mv [dict get $f col_lo_sweep]] \
            [mv [dict get $f swing]] [mv [dict get $f margin]] [mv [dict get $f swing95]] [pct [dict get $f inl_top]] \
            [rows [dict get $f leak_rows]]]
        if {$read} {
            append t [format " | %6s %6s %6s" [mv [dict get $f col_hi_read]] [mv [dict get $f margin_read]] [pct [dict get $f inl_read]]]
        }
        append t \n
    }
    return $t
}
# The recommended combination over the whole grid, with its costs.
proc zt::hand::headroom::recommendation {res} {
    variable recommend; variable variants
    set spec [zt::spec]
    set range [dict get $spec rows cds_inl cond range_v]
    set limit [dict get $spec rows cds_inl limit]
    set what ""
    foreach {v w -} $variants { if {$v eq $recommend} { set what $w } }
    set rg [dict get $res rec_grid]
    set t "recommendation: $recommend ($what), every grid point, at the milestone design's sink current\n"
    append t [grid_table $rg]
    set nf 0
    dict for {k f} $rg { if {[dict exists $f failed]} { incr nf } }
    set ws [worst $rg swing]; set wr [worst $rg leak_rows]
    set maxinl 0.0; set wi ""; set short 0
    dict for {k f} $rg {
        if {[dict exists $f failed]} continue
        set e [dict get $f inl_top]
        if {$e eq ""} { incr short; continue }
        if {$e > $maxinl} { set maxinl $e; set wi $k }
    }
    set np [llength [inl_passing $rg]]
    append t [format "  min swing %s mV (margin %s) at %s; max INL %s %% at %s; %d of %d points within %s %% INL%s\n" \
        [mv [dict get $rg $ws swing]] [mv [dict get $rg $ws margin]] [ptname $ws] [pct $maxinl] [ptname $wi] \
        $np [dict size $rg] $limit [expr {$short ? ", $short short" : ""}]]
    append t [format "  fewest rows: %s at %s; failed points: %d\n" [rows [dict get $rg $wr leak_rows]] [ptname $wr] $nf]
    # costs against the milestone design at the ss corner
    set p [corner_point ss]
    set f [dict get $res arch $p $recommend]; set f0 [dict get $res arch $p a]
    set d [dict get $f devs]; set d0 [dict get $f0 devs]
    append t "  costs at [ptname $p] against the milestone column:\n"
    foreach {inst name} [list [dn pixel follower] follower [dn pixel select] select [dn bias sink] sink [dn bias ref] reference] {
        append t [format "    %-9s W %g L %g m %d (was W %g L %g m %d), area %.2f um2 (was %.2f)\n" $name \
            [dict get $d $inst w] [dict get $d $inst l] [dict get $d $inst m] \
            [dict get $d0 $inst w] [dict get $d0 $inst l] [dict get $d0 $inst m] [area $d $inst] [area $d0 $inst]]
    }
    if {[selmodel $d] ne [selmodel $d0] || [sel_at_drain $d] != [sel_at_drain $d0]} {
        append t [format "    select: %s in the follower's %s (was %s in its %s)%s\n" [selmodel $d] \
            [expr {[sel_at_drain $d] ? "drain" : "source"}] [selmodel $d0] [expr {[sel_at_drain $d0] ? "drain" : "source"}] \
            [expr {[selmodel $d] eq "sg13_lv_pmos" ? ", on when its row line is low" : ""}]]
    }
    append t [format "    follower Cgg on pd %.2f fF (was %.2f); select Cgg on the row line %.2f fF a pixel (was %.2f)\n" \
        [expr {[dict get $f sf_cgg] * 1e15}] [expr {[dict get $f0 sf_cgg] * 1e15}] \
        [expr {[dict get $f sel_cgg] * 1e15}] [expr {[dict get $f0 sel_cgg] * 1e15}]]
    append t [format "    an idle row's select on the column %.2f fF (was %.2f)\n" \
        [expr {[dict get $f cidle] * 1e15}] [expr {[dict get $f0 cidle] * 1e15}]]
    append t [format "    sink gm %.1f uS (was %.1f), follower gm %.1f uS (was %.1f); channel noise on the column: sink %.1f nV/rtHz\n" \
        [expr {[dict get $f sink_gm] * 1e6}] [expr {[dict get $f0 sink_gm] * 1e6}] \
        [expr {[dict get $f sf_gm] * 1e6}] [expr {[dict get $f0 sf_gm] * 1e6}] [expr {[dict get $f vn_sink] * 1e9}]]
    append t [format "    (was %.1f), follower %.1f (was %.1f); sink current %.2f uA (was %.2f) with iref %.3g A (the reference\n" \
        [expr {[dict get $f0 vn_sink] * 1e9}] [expr {[dict get $f vn_sf] * 1e9}] [expr {[dict get $f0 vn_sf] * 1e9}] \
        [expr {[dict get $f sink_ids] * 1e6}] [expr {[dict get $f0 sink_ids] * 1e6}] [dict get $f iref]]
    append t "    is to be resized for the spec's iref at the new L)\n"
    return $t
}
# The built column over the whole grid, beside the recommendation it follows.
proc zt::hand::headroom::built_report {res} {
    variable recommend
    set spec [zt::spec]
    set range [dict get $spec rows cds_inl cond range_v]
    set limit [dict get $spec rows cds_inl limit]
    set below [dict get $spec read vrst_below]
    set bg [dict get $res built_grid]; set rg [dict get $res rec_grid]
    set t "built column (leaves/ as they are now), every grid point, at the spec's iref\n"
    append t "  the columns after | are at the read's reset level pd = vdd - [mv $below] mV (spec read vrst_below): the column's\n"
    append t "  top there, its margin over the sink's edge and the [mv $range] mV window's INL\n"
    append t [grid_table $bg 1]
    set nf 0
    dict for {k f} $bg { if {[dict exists $f failed]} { incr nf } }
    lassign [span $bg swing min] sv sk
    lassign [span $bg margin_read min] mv_ mk
    lassign [span $bg inl_read max] iv ik
    lassign [span $bg inl_top max] tv tk
    lassign [span $bg leak_rows min] lv lk
    append t [format "  min swing %s mV (margin %s) at %s; at the read level min margin %s mV at %s, max INL %s %% at %s;\n" \
        [mv $sv] [mv [dict get $bg $sk margin]] [ptname $sk] [mv $mv_] [ptname $mk] [pct $iv] [ptname $ik]]
    append t [format "  %d of %d points within %s %% INL from the read level (%d from pd = vdd, max %s %% at %s); fewest rows %s at %s;\n" \
        [llength [inl_read_passing $bg]] [dict size $bg] $limit [llength [inl_passing $bg]] [pct $tv] [ptname $tk] \
        [rows $lv] [ptname $lk]]
    append t "  failed points: $nf\n"
    # against the recommendation, point by point
    set ds {}; set di {}
    foreach p [grid_points] {
        if {![dict exists $bg $p] || ![dict exists $rg $p] || [dict exists $bg $p failed] || [dict exists $rg $p failed]} continue
        lappend ds [expr {[dict get $bg $p swing] - [dict get $rg $p swing]}]
    }
    if {[llength $ds]} {
        append t [format "  against %s (the milestone's recommendation, at the milestone sink current): swing %s .. %s mV\n" $recommend \
            [mv [tcl::mathfunc::min {*}$ds]] [mv [tcl::mathfunc::max {*}$ds]]]
    }
    set p [corner_point ss]
    if {[dict exists $bg $p devs] && [dict exists $rg $p devs]} {
        set d [dict get $bg $p devs]; set d0 [dict get $rg $p devs]
        foreach {inst name} [list [dn pixel follower] follower [dn pixel select] select [dn bias sink] sink [dn bias ref] reference] {
            append t [format "    %-9s W %g L %g ng %d m %d (%s: W %g L %g ng %d m %d)\n" $name \
                [dict get $d $inst w] [dict get $d $inst l] [dict get $d $inst ng] [dict get $d $inst m] $recommend \
                [dict get $d0 $inst w] [dict get $d0 $inst l] [dict get $d0 $inst ng] [dict get $d0 $inst m]]
        }
        append t [format "    sink current at %s: %.2f uA (%s: %.2f uA at iref %.3g A)\n" [ptname $p] \
            [expr {[dict get $bg $p sink_ids] * 1e6}] $recommend [expr {[dict get $rg $p sink_ids] * 1e6}] [dict get $rg $p iref]]
    }
    return $t
}
