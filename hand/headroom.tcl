# headroom.tcl: the column's DC headroom over the spec's full grid (issue 5).
# The study is of the column as it was at the first milestone, kept as a record
# in hand/milestone_column.spice: its grid, its options (edits of the record)
# and the recommended one; beside them the column as built (leaves/ as they are
# now, its own row and its own grid).
#   col_hi  highest column level: pixel in reset at vrst = vdd, row selected,
#           sink mirrored from the reference; col_hi = pd - Vgs_sf - Vds_sel
#   col_lo  lowest level, the sink's saturation edge, two ways: the model's
#           vdss at the operating point, and a DC sweep of the sink alone (the
#           column voltage where its current falls `frac` below the straight
#           line continued from its own saturated characteristic just above)
#   swing   col_hi - col_lo against the CDS INL row's range; beside it the
#           column span over which the follower keeps `gain_frac` of its peak
#           incremental gain, and the DC INL of a range-wide window under pd = vdd
# Then the architecture options as bench-local edits of the milestone record, at
# the SS corner, at the grid's worst point and at the hot FF corner (idle-row
# leakage). Figures come from spec/spec.tcl, the leaf netlists and ngspice.
# This file holds the analysis (figures of each point, the four rounds of
# runs, the worst and best points) and the devices the deck reads (the
# namespace's probe_devs); hand/headroom_deck.tcl makes the variants'
# netlists and fills the deck (hand/bench_headroom.sp), and
# hand/headroom_report.tcl prints the report. `tclsh hand/headroom.tcl` runs
# everything and prints the report.
namespace eval zt::hand::headroom {
    # Method choices, each stated here only.
    # The sink's edge: its current `frac` below the line through its currents
    # knee_dv and 2 knee_dv higher (its saturated characteristic continued).
    variable frac 0.02
    variable knee_dv 0.05
    # swing95: the column span where the follower keeps this part of its peak gain
    variable gain_frac 0.95
    # DC sweep step (V); sweeps run 0..vdd, a fixed count per supply
    variable step 0.005
    # Architecture options: name, what, edits of the milestone record's text.
    # Edits:
    #   scale INST PARAM FACTOR   multiply a device parameter
    #   nets INST {d g s b}       reconnect a device
    #   model INST MODEL          change a device's model
    #   add LINE                  a bench-only device inside the pixel
    #   base leaves               start from leaves/ as they are now, not the record
    #   active_low PORT           the pixel's select port PORT is active low: the
    #                             bench's sel drives it through an inverter (add)
    # A variant that edits the sink or its reference runs at the milestone
    # design's sink current (iref rescaled once from a first run).
    variable variants {
        a   "milestone column"              {}
        b   "select in the follower drain"  {{nets XMsel {vdd sel mid vss}} {nets XMsf {mid pd col vss}}}
        b2  "b, select W x16 L x2"          {{nets XMsel {vdd sel mid vss}} {nets XMsf {mid pd col vss}} {scale XMsel w 16} {scale XMsel l 2}}
        d1  "sink+ref W/L x4 (m x4)"        {{scale XMsink m 4} {scale XMref m 4}}
        d2  "sink+ref W/L x8 (m x8)"        {{scale XMsink m 8} {scale XMref m 8}}
        d3  "sink+ref W/L x4 (L /4)"        {{scale XMsink l 0.25} {scale XMref l 0.25}}
        d4  "sink+ref W/L x8 (m x2, L /4)"  {{scale XMsink m 2} {scale XMref m 2} {scale XMsink l 0.25} {scale XMref l 0.25}}
        e1  "follower W x2"                 {{scale XMsf w 2}}
        e2  "follower W x4"                 {{scale XMsf w 4}}
        e3  "follower L x2.5"               {{scale XMsf l 2.5}}
        e4  "follower W x4 L x2.5"          {{scale XMsf w 4} {scale XMsf l 2.5}}
        s1  "select W x2"                   {{scale XMsel w 2}}
        s2  "select L x8"                   {{scale XMsel l 8}}
        s3  "select W x4 L x8"              {{scale XMsel w 4} {scale XMsel l 8}}
        s4  "select W x8 L x2"              {{scale XMsel w 8} {scale XMsel l 2}}
        s5  "select W x16 L x2"             {{scale XMsel w 16} {scale XMsel l 2}}
        r1  "e2 + s5"                       {{scale XMsf w 4} {scale XMsel w 16} {scale XMsel l 2}}
        r2  "e2 + s5 + d3"                  {{scale XMsf w 4} {scale XMsel w 16} {scale XMsel l 2}
                                             {scale XMsink l 0.25} {scale XMref l 0.25}}
        r3  "e2 + s4 + d3"                  {{scale XMsf w 4} {scale XMsel w 8} {scale XMsel l 2}
                                             {scale XMsink l 0.25} {scale XMref l 0.25}}
        r4  "e1 + s4 + d3"                  {{scale XMsf w 2} {scale XMsel w 8} {scale XMsel l 2}
                                             {scale XMsink l 0.25} {scale XMref l 0.25}}
    }
    # p*: the milestone pixel with a PMOS select in the follower's drain (in the
    # n-well the reset PMOS already needs; on when its row line is low), then
    # the resizes each adds. The bench keeps the pixels' sel (high = selected)
    # and makes the complement inside the pixel with an inverter that stands
    # for the row driver's other line.
    variable inverter {{add {XMinvp selb sel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1}}
        {add {XMinvn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1}}}
    variable pmos_drain [concat {{nets XMsel {mid selb vdd vdd}} {model XMsel sg13_lv_pmos}
        {nets XMsf {mid pd col vss}}} $inverter]
    foreach {n what e} {
        p1  "PMOS select in the drain"  {}
        p2  "p1 + e1 + d3"              {{scale XMsf w 2} {scale XMsink l 0.25} {scale XMref l 0.25}}
        p3  "p1 + e2 + d3"              {{scale XMsf w 4} {scale XMsink l 0.25} {scale XMref l 0.25}}
        p4  "p3, PMOS select W/2 L x2"  {{scale XMsf w 4} {scale XMsink l 0.25} {scale XMref l 0.25}
                                         {scale XMsel w 0.5} {scale XMsel l 2}}
        p5  "p3, PMOS select W/4 L x4"  {{scale XMsf w 4} {scale XMsink l 0.25} {scale XMref l 0.25}
                                         {scale XMsel w 0.25} {scale XMsel l 4}}
    } { lappend variants $n $what [concat $pmos_drain $e] }
    # the column as built: leaves/ as they are now (its select port sel_n is
    # active low; the same bench inverter drives it), at the spec's iref
    variable built built
    lappend variants built "built (leaves/, spec iref)" [concat {{base leaves} {active_low sel_n}} $inverter]
    # the combination the report recommended at the milestone, run over the
    # whole grid too (its checks are printed, pass or fail)
    # p5 over r2: the same swing and a lower INL with a 0.26 um2 select instead of
    # 8.3 um2 (row line 2.6 fF a pixel, not 34; an idle row 0.2 fF on the column,
    # not 11), at the price of an active-low row line and a PMOS in the n-well
    # the reset PMOS already needs; its longer L keeps the idle rows' leak down
    variable recommend p5
}
if {![namespace exists ::zt] || ![info exists ::zt::root]} {
    source [file join [file dirname [info script]] .. lib zt.tcl]
}
source [file join $::zt::root lib leafspice.tcl]
if {[info commands ::zt::bench::start] eq ""} { source [file join $::zt::root lib bench.tcl] }
foreach f {headroom_deck headroom_report} { source [file join $::zt::root hand $f.tcl] }
if {[info commands ::zt::hand::rows::inl_over_range] eq ""} { source [file join $::zt::root hand rows.tcl] }

# ---------------------------------------------------------------- the netlists' devices

# Device geometry of a circuit (from its text): dict inst -> {w l m nets}.
proc zt::hand::headroom::devices {circ} {
    set out [dict create]
    foreach f {pix.spice bias.spice} {
        dict for {sub d} [zt::leafspice::parse_text [dict get $circ $f]] {
            foreach dev [dict get $d devices] {
                set p [dict get $dev params]
                if {![dict exists $p l]} continue
                dict set out [string tolower [dict get $dev name]] [dict create \
                    w [zt::leafspice::um [dict get $p w]] l [zt::leafspice::um [dict get $p l]] \
                    m [expr {[dict exists $p m] ? [dict get $p m] : 1}] nets [dict get $dev nets] \
                    ng [expr {[dict exists $p ng] ? [dict get $p ng] : 1}] \
                    model [dict get $dev model]]
            }
        }
    }
    return $out
}
proc zt::hand::headroom::area {devs inst} {
    return [expr {[dict get $devs $inst w] * [dict get $devs $inst l] * [dict get $devs $inst m]}]
}

# The lower-case name of the device the built column's leaf of a tile
# (pixel, bias) declares for a role: dn pixel follower -> xmsf. The
# milestone record (and the variants' edits of it) keeps the names the
# leaves had then, which are these.
proc zt::hand::headroom::dn {tile role} {
    return [string tolower [zt::leaf::inst [zt::floorplan::shared $tile] $role]]
}

# True when the follower's source is the column (select in the drain).
proc zt::hand::headroom::sel_at_drain {devs} {
    return [expr {[lindex [dict get $devs [dn pixel follower] nets] 2] eq "col"}]
}

# Does a variant touch the bias devices (then it runs at the milestone column's current)?
proc zt::hand::headroom::touches_bias {edits} {
    foreach e $edits { if {[string tolower [lindex $e 1]] in [list [dn bias sink] [dn bias ref]]} { return 1 } }
    return 0
}
# The devices the deck reads, by the roles their leaves declare: their
# instance paths in the deck (the one place they are written; probes and
# idle_ids add the model): the selected pixel's follower and select, the
# sink, and the idle row's select, whose source junction and gate overlap
# load the column.
proc zt::hand::headroom::probe_devs {} {
    return [dict create sf x1.[dn pixel follower] sel x1.[dn pixel select] sink xb.[dn bias sink] idle x3.[dn pixel select]]
}
# Operating-point probes: ZT key -> ngspice expression.
proc zt::hand::headroom::probes {{selmodel sg13_lv_nmos}} {
    set p [list pd v(pd) mid v(x1.mid) col v(col) vbn v(vbn) vdd v(vdd)]
    set op {vgs vds ids vth vdss gm gmb gds cgg sid}
    foreach {k qs} [list sf $op sel $op sink $op idle {cjs cgs}] {
        set dev [dict get [probe_devs] $k]
        set m [expr {$k in {sel idle} ? $selmodel : "sg13_lv_nmos"}]
        foreach q $qs {
            lappend p ${k}_$q "@n.$dev.n$m\[$q\]"
        }
    }
    return $p
}
# The idle row's select current (the transfer's sweep saves it beside the column).
proc zt::hand::headroom::idle_ids {selmodel} {
    return "@n.[dict get [probe_devs] idle].n$selmodel\[ids\]"
}
# The select's model in a device table (from devices).
proc zt::hand::headroom::selmodel {devs} {
    set sel [dn pixel select]
    return [expr {[dict exists $devs $sel model] ? [dict get $devs $sel model] : "sg13_lv_nmos"}]
}

# ---------------------------------------------------------------- reading

# A wrdata file: list of rows, each the numbers of one line.
proc zt::hand::headroom::read_rows {path} {
    set rows {}
    foreach l [split [zt::read_file $path] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] >= 2} { lappend rows $w }
    }
    return $rows
}
# Linear interpolation of column c at x (column 0 ascending).
proc zt::hand::headroom::interp {rows x {c 1}} {
    for {set k 1} {$k < [llength $rows]} {incr k} {
        set x0 [lindex $rows $k-1 0]; set x1 [lindex $rows $k 0]
        if {$x1 >= $x} {
            set y0 [lindex $rows $k-1 $c]; set y1 [lindex $rows $k $c]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return ""
}

# ---------------------------------------------------------------- analysis

# How far the sink's current at vds = v sits below its saturated line: the
# straight line through its currents at v + knee_dv and v + 2 knee_dv.
proc zt::hand::headroom::sink_drop {xy v} {
    variable knee_dv
    set ia [interp $xy [expr {$v + $knee_dv}]]; set ib [interp $xy [expr {$v + 2 * $knee_dv}]]
    set i [interp $xy $v]
    if {$ia eq "" || $ib eq "" || $i eq ""} { return "" }
    return [expr {1.0 - $i / (2 * $ia - $ib)}]
}

# The sink's edge from its sweep: the highest column voltage where its current
# falls frac below that line (between sweep points, interpolated). A smooth,
# poor output resistance is not counted; only the knee into triode is.
proc zt::hand::headroom::sink_edge {xy} {
    variable frac; variable knee_dv
    set prev ""
    for {set k [expr {[llength $xy] - 1}]} {$k >= 0} {incr k -1} {
        set x [lindex $xy $k 0]
        set d [sink_drop $xy $x]
        if {$d eq ""} continue
        if {$d > $frac} {
            if {$prev eq ""} { error "sink sweep: the top of the sweep is already past the edge" }
            lassign $prev x1 d1
            return [expr {$x + ($x1 - $x) * ($d - $frac) / ($d - $d1)}]
        }
        set prev [list $x $d]
    }
    error "sink sweep: the current never falls [expr {$frac * 100}] % below its line"
}

# Incremental gain of the transfer (pd -> col): the run around the peak where
# it stays at or above gain_frac of the peak, and the column span of that run.
proc zt::hand::headroom::swing95 {xy} {
    variable gain_frac
    set g {}
    for {set k 0} {$k < [llength $xy] - 1} {incr k} {
        lassign [lindex $xy $k] x0 y0; lassign [lindex $xy [expr {$k + 1}]] x1 y1
        lappend g [expr {($y1 - $y0) / ($x1 - $x0)}]
    }
    set gmax [tcl::mathfunc::max {*}$g]
    set kmax [lsearch -exact $g $gmax]
    set lo $kmax; set hi $kmax
    while {$lo > 0 && [lindex $g [expr {$lo - 1}]] >= $gain_frac * $gmax} { incr lo -1 }
    while {$hi < [llength $g] - 1 && [lindex $g [expr {$hi + 1}]] >= $gain_frac * $gmax} { incr hi }
    set clo [lindex $xy $lo 1]; set chi [lindex $xy [expr {$hi + 1}] 1]
    return [dict create gmax $gmax swing95 [expr {$chi - $clo}] col95_lo $clo col95_hi $chi]
}

# INL (fraction of range) of the window whose top is sample t of the transfer
# (pd ascending): the project's own measure, zt::hand::rows::inl_over_range
# (least-squares line over the column's fall of `range` from the top); "" when
# the column cannot fall that far.
proc zt::hand::headroom::inl_window {xy t range} {
    set pts {}
    for {set k $t} {$k >= 0} {incr k -1} { lappend pts [lindex $xy $k] }
    set r [zt::hand::rows::inl_over_range $pts $range]
    if {[lindex $r 0] eq "failed"} { return "" }
    return [expr {[lindex $r 0] / 100.0}]
}

# The transfer against the INL row: INL of the window under pd = vdd (reset at
# the top), and the run of reset levels whose window meets the limit, from the
# highest down (vrst_inl .. vrst_inl_lo; "" when none).
proc zt::hand::headroom::inl_figures {xy range limit} {
    set top [expr {[llength $xy] - 1}]
    set inl_top [inl_window $xy $top $range]
    set hi ""; set lo ""; set colhi ""
    for {set t $top} {$t >= 0} {incr t -1} {
        set e [inl_window $xy $t $range]
        if {$e eq ""} break
        if {$e <= $limit} {
            if {$hi eq ""} { set hi [lindex $xy $t 0]; set colhi [lindex $xy $t 1] }
            set lo [lindex $xy $t 0]
        } elseif {$hi ne ""} break
    }
    return [dict create inl_top $inl_top vrst_inl $hi vrst_inl_lo $lo colhi_inl $colhi]
}

# Figures of one simulated point: raw ZT dict (keys p<i>.*), the run folder, i.
proc zt::hand::headroom::point_figures {raw rd i devs} {
    set spec [zt::spec]
    set range [dict get $spec rows cds_inl cond range_v]
    set limit [expr {[dict get $spec rows cds_inl limit] / 100.0}]
    set f [dict create]
    foreach {k -} [probes [selmodel $devs]] {
        if {![dict exists $raw p$i.$k] || ![string is double -strict [dict get $raw p$i.$k]]} {
            return [dict create failed "no operating point ($k)"]
        }
        dict set f $k [dict get $raw p$i.$k]
    }
    foreach w {sink xfer} {
        if {![file exists [file join $rd ${w}_p$i.txt]]} { return [dict create failed "no $w sweep"] }
    }
    set drain [sel_at_drain $devs]
    dict set f sel_at_drain $drain
    # the parts, as node differences; the identity with the model's own vgs/vds
    set fsrc [expr {$drain ? [dict get $f col] : [dict get $f mid]}]
    dict set f vgs_sf [expr {[dict get $f pd] - $fsrc}]
    dict set f vds_sel [expr {$drain ? [dict get $f vdd] - [dict get $f mid] : [dict get $f mid] - [dict get $f col]}]
    dict set f col_hi [dict get $f col]
    set drop [expr {$drain ? 0.0 : [dict get $f sel_vds]}]
    dict set f identity_err [expr {[dict get $f pd] - [dict get $f sf_vgs] - $drop - [dict get $f col_hi]}]
    # the lowest level, two ways
    set sk {}
    foreach r [read_rows [file join $rd sink_p$i.txt]] { lappend sk [lrange $r 0 1] }
    dict set f col_lo_op [dict get $f sink_vdss]
    dict set f col_lo_sweep [sink_edge $sk]
    dict set f sink_drop_at_vdss [sink_drop $sk [dict get $f col_lo_op]]
    dict set f swing [expr {[dict get $f col_hi] - [dict get $f col_lo_sweep]}]
    dict set f swing_op [expr {[dict get $f col_hi] - [dict get $f col_lo_op]}]
    dict set f margin [expr {[dict get $f swing] - $range}]
    # the transfer: gain, INL, and the idle row's leak at the column's lowest level
    set rows [read_rows [file join $rd xfer_p$i.txt]]
    set xf {}; set lk {}
    # the leak's size (a PMOS select's ids comes out negative)
    foreach r $rows { lappend xf [lrange $r 0 1]; lappend lk [list [lindex $r 1] [expr {abs([lindex $r 3])}]] }
    set f [dict merge $f [swing95 $xf] [inl_figures $xf $range $limit]]
    # the same at the read's reset level, pd = vdd - vrst_below (spec read):
    # the top of the column and the INL window a read starts from
    set below [dict get $spec read vrst_below]
    set tr 0; set bd 1e9
    for {set k 0} {$k < [llength $xf]} {incr k} {
        set d [expr {abs([lindex $xf $k 0] - ([dict get $f vdd] - $below))}]
        if {$d < $bd} { set bd $d; set tr $k }
    }
    dict set f pd_read [lindex $xf $tr 0]
    dict set f col_hi_read [lindex $xf $tr 1]
    dict set f inl_read [inl_window $xf $tr $range]
    dict set f margin_read [expr {[dict get $f col_hi_read] - [dict get $f col_lo_sweep] - $range}]
    set lk [lsort -real -index 0 $lk]
    # the column's lowest level in the read: the window's bottom, or the sink's edge
    dict set f col_read_lo [expr {max([dict get $f col_lo_sweep], [dict get $f col_hi] - $range)}]
    dict set f leak_lo [interp $lk [dict get $f col_read_lo]]
    # idle rows whose leak, taken from the selected follower's current, moves
    # the column by the whole INL budget (limit x range) at its lowest level
    dict set f leak_rows [expr {[dict get $f leak_lo] > 0 ? \
        $limit * $range * [dict get $f sf_gm] / [dict get $f leak_lo] : "inf"}]
    # the sink's and the follower's channel noise on the column (V/sqrt(Hz)):
    # the model's drain noise current density over the follower's gm
    dict set f vn_sink [expr {sqrt([dict get $f sink_sid]) / [dict get $f sf_gm]}]
    dict set f vn_sf [expr {sqrt([dict get $f sf_sid]) / [dict get $f sf_gm]}]
    dict set f cidle [expr {[dict get $f idle_cjs] + [dict get $f idle_cgs]}]
    # small-signal follower gain at the top, from the operating point
    dict set f a_op [expr {[dict get $f sf_gm] / ([dict get $f sf_gm] + [dict get $f sf_gmb] + [dict get $f sf_gds])}]
    return $f
}
# Run sets of decks in one pool. sets: list of {jobs rundir}; jobs: list of
# {variant mos points}, a point {vdd temp ?iref?}. Returns one result per set,
# each a dict {variant mos vdd temp} -> figures.
proc zt::hand::headroom::run_sets {sets} {
    set tasks {}; set meta [dict create]
    set s 0
    foreach set_ $sets {
        lassign $set_ jobs rundir
        foreach j $jobs {
            lassign $j v mos points
            set circ [circuit [dict get [variant_edits] $v]]
            set rd [file join $rundir ${v}_$mos]
            lappend tasks [list [list $s $v $mos] $rd [deck $mos $points $v] $circ]
            dict set meta [list $s $v $mos] [list $points [devices $circ]]
        }
        incr s
    }
    set res [zt::bench::pool $tasks]
    set outs [lrepeat [llength $sets] [dict create]]
    dict for {key r} $res {
        lassign [dict get $meta $key] points devs
        lassign $key s v mos
        set out [lindex $outs $s]
        set i 0
        foreach pt $points {
            if {[catch {point_figures [dict get $r raw] [dict get $r rundir] $i $devs} f]} {
                set f [dict create failed $f]
            }
            dict set f devs $devs
            dict set f iref [expr {[lindex $pt 2] eq "" ? [dict get [zt::spec] column iref] : [lindex $pt 2]}]
            dict set out [list $v $mos {*}[lrange $pt 0 1]] $f
            incr i
        }
        lset outs $s $out
    }
    return $outs
}
proc zt::hand::headroom::run_set {jobs rundir} {
    return [lindex [run_sets [list [list $jobs $rundir]]] 0]
}
proc zt::hand::headroom::variant_edits {} {
    variable variants
    set d [dict create]
    foreach {n - e} $variants { dict set d $n $e }
    return $d
}

# The spec's grid as a list of {mos vdd temp}.
proc zt::hand::headroom::grid_points {} {
    set g [dict get [zt::spec] grid]
    set pts {}
    foreach m [dict get $g mos] { foreach v [dict get $g vdd] { foreach t [dict get $g temp] { lappend pts [list $m $v $t] } } }
    return $pts
}

# Key with the smallest value of `field` in a table (dict key -> figures);
# failed rows are skipped. `best` gives the largest.
proc zt::hand::headroom::worst {table field} { return [extreme $table $field <] }
proc zt::hand::headroom::best {table field} { return [extreme $table $field >] }
proc zt::hand::headroom::extreme {table field cmp} {
    set wk ""; set wv ""
    dict for {k f} $table {
        if {[dict exists $f failed]} continue
        set v [dict get $f $field]
        if {$wk eq "" || [expr "\$v $cmp \$wv"]} { set wk $k; set wv $v }
    }
    return $wk
}

# The whole study, in four rounds of parallel decks:
#   1  the grid for the milestone column, the recommended one and the built one
#   2  the options at the SS corner, the worst grid point and the grid point
#      where an idle row leaks most; the recommended grid at the milestone current
#   3, 4  the bias-editing options at the milestone current (see same_current_jobs)
# Returns dict grid, rec_grid, built_grid {mos vdd temp -> figures}, worst best leakiest,
# evals, arch {point -> {variant -> figures}}, rundir, wall_s.
proc zt::hand::headroom::run {rundir} {
    variable variants; variable recommend; variable built
    set rundir [zt::fresh_dir $rundir]
    set t0 [clock milliseconds]
    set g [dict get [zt::spec] grid]
    set gpts [dict create]
    foreach m [dict get $g mos] {
        foreach v [dict get $g vdd] { foreach t [dict get $g temp] { dict lappend gpts $m [list $v $t] } }
    }
    set recb [touches_bias [dict get [variant_edits] $recommend]]
    # round 1: the milestone column, the recommended one and the built one
    set jobs {}
    foreach n [list a $recommend $built] { dict for {m pts} $gpts { lappend jobs [list $n $m $pts] } }
    set r1 [run_set $jobs [file join $rundir grid]]
    set grid [strip $r1 a]
    set bgrid [strip $r1 $built]
    set w [worst $grid swing]
    set evals {}
    foreach p [list [corner_point ss] $w [worst $grid leak_rows]] {
        if {$p ne "" && $p ni $evals} { lappend evals $p }
    }
    set byc [dict create]
    foreach p $evals { dict lappend byc [lindex $p 0] [lrange $p 1 2] }
    set biasv {}
    foreach {v - e} $variants { if {[touches_bias $e]} { lappend biasv $v } }
    # round 2: the options; the recommended grid at the milestone current
    set jobs {}
    foreach {v - -} $variants { dict for {m pts} $byc { lappend jobs [list $v $m $pts] } }
    set sets [list [list $jobs [file join $rundir arch1]]]
    if {$recb} { lappend sets [list [same_current_jobs $recommend $gpts $r1 $r1 $r1] [file join $rundir rec2]] }
    lassign [run_sets $sets] a2 g2
    # round 3: the bias options at the milestone current; the recommended grid's second step
    set sets [list [list [same_current_jobs $biasv $byc $a2 $a2 $a2] [file join $rundir arch2]]]
    if {$recb} { lappend sets [list [same_current_jobs $recommend $gpts $r1 $r1 $g2] [file join $rundir rec3]] }
    lassign [run_sets $sets] a3 g3
    # round 4: the bias options' second step
    set a4 [run_set [same_current_jobs $biasv $byc $a2 $a2 $a3] [file join $rundir arch3]]
    set arch [dict create]
    dict for {k f} [dict merge $a2 $a4] { dict set arch [lrange $k 1 end] [lindex $k 0] $f }
    set rec [strip [expr {$recb ? $g3 : $r1}] $recommend]
    return [dict create grid $grid rec_grid $rec built_grid $bgrid worst $w best [best $grid swing] leakiest [worst $grid leak_rows] \
        evals $evals arch $arch rundir $rundir wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
# The entries of one variant in a run_set result, keyed {mos vdd temp}.
proc zt::hand::headroom::strip {res v} {
    set out [dict create]
    dict for {k f} $res { if {[lindex $k 0] eq $v} { dict set out [lrange $k 1 end] $f } }
    return $out
}

# Jobs that rerun variants at the milestone design's sink current, point by
# point: iref scaled by the ratio of currents, then (with a second run) on the
# secant of the two runs in log-log; the mirror is not linear in iref, since
# the reference's own vds moves with it. names: variants; byc: mos -> points;
# target holds the milestone design's runs {a mos vdd temp}; first the run at the
# spec's iref; prev the last run. A point that failed keeps its last iref.
proc zt::hand::headroom::same_current_jobs {names byc target first prev} {
    set jobs {}
    foreach v $names {
        dict for {m pts} $byc {
            set np {}
            foreach pt $pts {
                set fa [dict get $target [concat a $m $pt]]
                set f1 [dict get $first [concat $v $m $pt]]; set f2 [dict get $prev [concat $v $m $pt]]
                if {[dict exists $fa failed] || [dict exists $f1 failed] || [dict exists $f2 failed]} {
                    lappend np [concat $pt [dict get $f2 iref]]; continue
                }
                set it [dict get $fa sink_ids]
                set i1 [dict get $f1 sink_ids]; set q1 [dict get $f1 iref]
                set i2 [dict get $f2 sink_ids]; set q2 [dict get $f2 iref]
                if {$q1 == $q2} {
                    set q [expr {$q2 * $it / $i2}]
                } else {
                    set k [expr {log($i2 / $i1) / log($q2 / $q1)}]
                    set q [expr {$q2 * pow($it / $i2, 1.0 / $k)}]
                }
                lappend np [concat $pt $q]
            }
            lappend jobs [list $v $m $np]
        }
    }
    return $jobs
}
proc zt::hand::headroom::corner_point {name} {
    set c [zt::corner $name]
    return [list [dict get $c mos] [dict get $c vdd] [dict get $c temp]]
}

# Grid points whose window under pd = vdd meets the INL limit.
proc zt::hand::headroom::inl_passing {table {key inl_top}} {
    set limit [expr {[dict get [zt::spec] rows cds_inl limit] / 100.0}]
    set out {}
    dict for {k f} $table {
        if {[dict exists $f failed]} continue
        set e [dict get $f $key]
        if {$e ne "" && $e <= $limit} { lappend out $k }
    }
    return $out
}

# Largest and smallest value of a field over a grid table: {value key}.
proc zt::hand::headroom::span {table field {cmp max}} {
    set wk ""; set wv ""
    dict for {k f} $table {
        if {[dict exists $f failed]} continue
        set v [dict get $f $field]
        if {$v eq ""} { set v [expr {$cmp eq "max" ? 1e9 : -1e9}] }
        if {$wk eq "" || ($cmp eq "max" ? $v > $wv : $v < $wv)} { set wk $k; set wv $v }
    }
    return [list $wv $wk]
}
# Grid points whose window from the read's reset level meets the INL limit.
proc zt::hand::headroom::inl_read_passing {table} { return [inl_passing $table inl_read] }

if {[info exists argv0] && [file tail $argv0] eq "headroom.tcl"} {
    set res [zt::hand::headroom::run [file join $::zt::root runs headroom]]
    puts -nonewline [zt::hand::headroom::report $res]
}
