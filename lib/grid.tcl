# grid.tcl: every bench over the spec's full grid (MOS corners x supplies x
# temperatures, `make corners`), on the schematic, all grid points at once
# on all cores (one ngspice thread a run), and the table per row with the
# grid's worst point held against the row's limit.
#
# A row is held at the grid points its own conditions leave free: the noise
# and droop rows at 125 C, the current row at 1.32 V (spec grid_rows), the
# others at every point. The cap and diode corners follow the MOS corner
# (spec grid_pair). The extracted view is held at the CI corners (make, CI).
namespace eval zt::grid {}

# The grid points the spec's grid_held adds for the rows a bench yields (where
# CI and the sign-off run that bench beside the rows' own corners).
proc zt::grid::held_points {bench} {
    set held [dict get [zt::spec] grid_held]
    set out {}
    foreach row [zt::rows_of $bench] {
        if {[dict exists $held $row]} { foreach p [dict get $held $row] { if {$p ni $out} { lappend out $p } } }
    }
    return $out
}

# Grid points a row is held at (spec grid_rows: the conditions it fixes).
proc zt::grid::points_for {row} {
    set s [zt::spec]
    set fix [expr {[dict exists $s grid_rows $row] ? [dict get $s grid_rows $row] : {}}]
    set out {}
    foreach p [zt::grid_points] {
        set c [zt::corner $p]
        set ok 1
        dict for {k v} $fix { if {abs([dict get $c $k] - $v) > 1e-9} { set ok 0 } }
        if {$ok} { lappend out $p }
    }
    return $out
}

# The benches and the rows they yield (the spec's measure): bench -> {rows,
# the grid points it runs at: every point any of its rows is held at}. The
# buffer's settling has no row of its own: it runs where the INL does.
proc zt::grid::plan {} {
    set out [dict create]
    foreach b {settling inl droop noise} {
        set rows [zt::rows_of bench_$b]
        set pts {}
        foreach r $rows { foreach p [points_for $r] { if {$p ni $pts} { lappend pts $p } } }
        dict set out $b [dict create rows $rows points $pts]
    }
    dict set out buffer [dict create rows {} points [dict get $out inl points]]
    return $out
}
# The rows the grid holds: every row a grid bench yields, in the spec's order.
proc zt::grid::rows {} {
    set out {}
    dict for {b d} [plan] { foreach r [dict get $d rows] { if {$r ni $out} { lappend out $r } } }
    return [lmap r [dict keys [dict get [zt::spec] rows]] {expr {$r in $out ? $r : [continue]}}]
}

# Run every bench over the grid on one schematic netlist. Results go to
# resultdir as the CI benches' do (corner = the grid point's name). only:
# some of the points (the tests' short form); which: the read benches run.
proc zt::grid::run {netlist top rundir resultdir {only {}} {which {read inl buffer droop noise}}} {
    set p [plan]
    if {[llength $only]} {
        dict for {b d} $p {
            dict set p $b points [lmap x [dict get $d points] {expr {$x in $only ? $x : [continue]}}]
        }
    }
    file mkdir $resultdir
    puts stderr "grid: settling at [llength [dict get $p settling points]] points"
    zt::bench::run_settling $netlist $top schematic [dict get $p settling points] $rundir $resultdir
    set pairs {}
    foreach c [dict get $p settling points] { lappend pairs $c $netlist }
    set at [dict create inl [dict get $p inl points] droop [dict get $p droop points] noise [dict get $p noise points]]
    puts stderr "grid: read, INL and buffer at [llength [dict get $p inl points]] points, droop at [llength [dict get $p droop points]], noise at [llength [dict get $p noise points]]"
    return [zt::cds::run_view $pairs $top schematic $which $rundir $resultdir [dict create at $at no_droop_op 1]]
}

# Per row: {point value} over the grid points it is held at, from the result
# files of the row's own bench (its measure); the worst point, by the value
# held against the limit (a figure with a standard error: figure + se_k se
# for a max-row, as the checker holds it).
proc zt::grid::row_table {row results} {
    set rw [zt::row $row]
    set side [dict get $rw side]
    set bench [zt::measure $row]
    set k [dict get [zt::spec] se_k]
    set pts [points_for $row]
    set vals [dict create]; set ses [dict create]
    foreach r $results {
        if {![dict exists $r figures $row] || [dict get $r bench] ne $bench} continue
        set c [dict get $r corner]
        if {$c in $pts} {
            dict set vals $c [dict get $r figures $row]
            dict set ses $c [expr {[dict exists $r figures ${row}_se] ? [dict get $r figures ${row}_se] : 0.0}]
        }
    }
    set worst ""; set wp ""; set held ""
    set missing {}; set bad {}
    foreach p $pts {
        if {![dict exists $vals $p]} { lappend missing $p; continue }
        set v [dict get $vals $p]; set se [dict get $ses $p]
        if {![string is double -strict $v] || ![string is double -strict $se]} { lappend bad $p; continue }
        set h [zt::check::held $side $v $se $k]
        if {$held eq "" || [zt::check::worse $side $h $held]} { set worst $v; set held $h; set wp $p }
    }
    return [dict create values $vals se $ses worst $worst held $held point $wp missing $missing bad $bad points $pts]
}

# The verdict of a row at the grid's worst point (a missing or failed point fails).
proc zt::grid::verdict {row t} {
    set r [zt::row $row]
    if {[llength [dict get $t missing]] || [llength [dict get $t bad]] || [dict get $t worst] eq ""} { return fail }
    return [expr {[zt::check::worse [dict get $r side] [dict get $t held] [dict get $r limit]] ? "fail" : "pass"}]
}

proc zt::grid::fmt {v} {
    if {$v eq ""} { return "-" }
    if {![string is double -strict $v]} { return $v }
    return [format %.3g $v]
}

# The grid report (Markdown): per row a table, MOS corner by (supply, temperature),
# the worst point marked, its verdict and margin; the CI corners' worst beside it.
# ci: the results of the CI corners (may be empty). buffer: bench_buffer's
# settling time over the grid (ns, against t_buf).
proc zt::grid::report {results {ci {}}} {
    set s [zt::spec]
    set g [dict get $s grid]
    set t "## The full grid (make corners, schematic)\n\n"
    append t "[llength [zt::grid_points]] points: [join [dict get $g mos] {, }] x [join [dict get $g vdd] {, }] V x [join [dict get $g temp] {, }] C; "
    append t "cap and diode corners follow the MOS corner ([join [lmap {m p} [dict get $s grid_pair] {string cat $m: [dict get $p cap]/[dict get $p dio]}] {, }]).\n\n"
    set summary "| row | limit | grid worst | at | verdict | margin | CI corners' worst | at |\n|---|---|---|---|---|---|---|---|\n"
    set tables ""
    foreach row [rows] {
        set r [dict get $s rows $row]
        set tb [row_table $row $results]
        set v [verdict $row $tb]
        set w [dict get $tb worst]
        set m [expr {[string is double -strict $w] ? [format "%.0f %%" [expr {100.0 * abs([dict get $r limit] - $w) / [dict get $r limit]}]] : "-"}]
        set cv [expr {[llength $ci] ? [zt::check::row_verdict $row $r $ci] : {}}]
        set cw [expr {[llength $cv] ? [fmt [dict get $cv worst]] : "-"}]
        set cc [expr {[llength $cv] ? [dict get $cv corner] : "-"}]
        append summary "| $row | [dict get $r limit] [dict get $r unit] | [fmt $w] | [dict get $tb point] | [string toupper $v] | $m | $cw | $cc |\n"
        append tables "\n### $row ([dict get $r unit], limit [dict get $r limit], [llength [dict get $tb points]] points)\n\n"
        append tables [matrix [dict get $tb values] [dict get $tb point]]
        if {[llength [dict get $tb missing]]} { append tables "\nmissing: [join [dict get $tb missing] {, }]\n" }
        if {[llength [dict get $tb bad]]} { append tables "\nno figure: [join [dict get $tb bad] {, }]\n" }
    }
    # the buffer's settling time over the grid
    set bv [dict create]
    foreach r $results {
        if {[dict get $r bench] eq "bench_buffer" && [dict exists $r raw ts_ns]} { dict set bv [dict get $r corner] [dict get $r raw ts_ns] }
    }
    if {[dict size $bv]} {
        set wp ""; set wv ""
        dict for {p v} $bv { if {[string is double -strict $v] && ($wv eq "" || $v > $wv)} { set wv $v; set wp $p } }
        append tables "\n### column buffer settling time (ns, to the settling row's limit, against t_buf [expr {1e9 * [dict get $s buffer t_buf]}] ns)\n\n"
        append tables [matrix $bv $wp]
    }
    return "$t$summary$tables"
}

# A table: MOS corner (rows) by supply/temperature (columns); the worst bold.
proc zt::grid::matrix {vals worst} {
    set g [dict get [zt::spec] grid]
    set cols {}
    foreach v [dict get $g vdd] { foreach tp [dict get $g temp] { lappend cols [list $v $tp] } }
    set t "| MOS |"
    foreach c $cols { append t " [lindex $c 0] V [lindex $c 1] C |" }
    append t "\n|---|[string repeat ---| [llength $cols]]\n"
    foreach m [dict get $g mos] {
        append t "| [string range $m 4 end] |"
        foreach c $cols {
            lassign $c v tp
            set p [zt::grid_point $m $v $tp]
            set x [expr {[dict exists $vals $p] ? [fmt [dict get $vals $p]] : ""}]
            if {$p eq $worst} { set x "**$x**" }
            append t " $x |"
        }
        append t "\n"
    }
    return $t
}
