# checker.tcl: hold measured figures against the spec and keep the UNMET list.
# A result file is a Tcl dict {bench corner view figures {row value ...} ...}.
# A row's verdict takes the worst figure over every corner and view it was
# measured at (largest for a max-row, smallest for a min-row); a figure that is
# not a number (a bench that failed) is a fail. A row is unmeasured until every
# corner its cond names has a figure. Binding rows that fail or are unmeasured
# stand in UNMET; stretch rows are printed and gate nothing. Figures from
# corners a row does not name are not held against it.
namespace eval zt::check {}

proc zt::check::load_results {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *.tcl]] {
        lappend out [zt::read_file $f]
    }
    return $out
}

# Is value a worse than b for this side?
proc zt::check::worse {side a b} {
    if {$side eq "max"} { return [expr {$a > $b}] }
    return [expr {$a < $b}]
}

# Verdict of one row over a list of results:
# {verdict pass|fail|unmeasured worst V corner C view W missing {corners} bad {...}}
proc zt::check::row_verdict {rowname row results} {
    set side [dict get $row side]
    set limit [dict get $row limit]
    set want [expr {[dict exists $row cond corners] ? [dict get $row cond corners] : {}}]
    # held_also: grid points the row is held at beside its own corners (the
    # spec's grid_held, put in by verdicts)
    if {[dict exists $row held_also]} { foreach c [dict get $row held_also] { if {$c ni $want} { lappend want $c } } }
    set seen {}; set worst ""; set wc ""; set wv ""; set bad {}
    foreach r $results {
        if {![dict exists $r figures $rowname]} continue
        set v [dict get $r figures $rowname]
        set c [dict get $r corner]
        # a row is held only at its own corners (current: at 1.32 V only)
        if {[llength $want] && $c ni $want} continue
        if {$c ni $seen} { lappend seen $c }
        if {![string is double -strict $v]} {
            lappend bad "$c/[dict get $r view]"
            continue
        }
        if {$worst eq "" || [worse $side $v $worst]} {
            set worst $v; set wc $c; set wv [dict get $r view]
        }
    }
    set missing {}
    foreach c $want { if {$c ni $seen} { lappend missing $c } }
    if {![llength $seen]} {
        set verdict unmeasured
    } elseif {[llength $bad] || ($worst ne "" && [worse $side $worst $limit])} {
        # a miss anywhere fails the row, measured everywhere or not
        set verdict fail
    } elseif {[llength $missing]} {
        set verdict unmeasured
    } else {
        set verdict pass
    }
    return [dict create verdict $verdict worst $worst corner $wc view $wv missing $missing bad $bad]
}

# Verdicts of every spec row: dict row -> verdict dict. A row is held at its
# own corners and at the grid points the spec's grid_held names for it (where
# make corners found it worse than at the CI corners; CI runs them).
proc zt::check::verdicts {spec results} {
    set out [dict create]
    dict for {name row} [dict get $spec rows] {
        if {[dict exists $spec grid_held $name]} { dict set row held_also [dict get $spec grid_held $name] }
        dict set out $name [row_verdict $name $row $results]
    }
    return $out
}

# The UNMET list: binding rows not passing.
proc zt::check::unmet {spec verdicts} {
    set out {}
    dict for {name row} [dict get $spec rows] {
        if {[dict get $row kind] ne "binding"} continue
        if {[dict get $verdicts $name verdict] ne "pass"} { lappend out $name }
    }
    return $out
}

proc zt::check::fmt {v} {
    if {$v eq ""} { return "-" }
    if {![string is double -strict $v]} { return $v }
    return [format %.4g $v]
}

# The report CI prints: one line per row, then UNMET with the brief's figure.
proc zt::check::report {spec verdicts} {
    set t "spec check (worst over corners and views; limit, with the brief's figure beside it)\n"
    append t [format "%-14s %-8s %-4s %10s %10s %10s  %-10s %s\n" row kind side limit brief measured verdict at]
    dict for {name row} [dict get $spec rows] {
        set v [dict get $verdicts $name]
        set at ""
        if {[dict get $v corner] ne ""} { set at "[dict get $v corner]/[dict get $v view]" }
        if {[llength [dict get $v missing]]} { append at " missing [join [dict get $v missing] ,]" }
        if {[llength [dict get $v bad]]} { append at " no figure at [join [dict get $v bad] ,]" }
        set verdict [string toupper [dict get $v verdict]]
        if {[dict get $row kind] eq "stretch"} { append verdict " (stretch)" }
        append t [format "%-14s %-8s %-4s %10s %10s %10s  %-10s %s\n" $name [dict get $row kind] \
            [dict get $row side] "[dict get $row limit] [dict get $row unit]" \
            "[dict get $row brief] [dict get $row unit]" [fmt [dict get $v worst]] $verdict [string trim $at]]
    }
    set un [unmet $spec $verdicts]
    append t "UNMET ([llength $un]):"
    if {![llength $un]} { append t " none" }
    append t "\n"
    foreach name $un {
        set row [dict get $spec rows $name]
        set v [dict get $verdicts $name]
        append t [format "  %-14s %-10s measured %-10s limit %s %s (brief %s %s)\n" $name \
            [dict get $v verdict] [fmt [dict get $v worst]] [dict get $row limit] \
            [dict get $row unit] [dict get $row brief] [dict get $row unit]]
    }
    return $t
}
