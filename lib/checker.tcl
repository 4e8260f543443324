# checker.tcl: hold measured figures against the spec and keep the UNMET list.
# A result file is a Tcl dict {bench corner view figures {row value ...} ...}.
# A row's verdict takes the worst figure over every corner and view it was
# measured at (largest for a max-row, smallest for a min-row); a figure that is
# not a number (a bench that failed) is a fail. A row is unmeasured until every
# corner its cond names has a figure. Every row that fails or is unmeasured,
# binding or stretch, stands in UNMET, and so does every deliverable of the
# spec not yet built; stretch rows gate nothing. Figures from corners a row
# does not name are not held against it.
namespace eval zt::check {}

proc zt::check::load_results {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *.tcl]] {
        lappend out [zt::read_file $f]
    }
    return $out
}

# Is v a finite number (not "failed", not nan or inf)?
proc zt::check::number {v} {
    return [expr {[string is double -strict $v] && ![catch {expr {abs($v) < 1e300}} ok] && $ok}]
}

# The value a figure is held at: figure + k standard errors for a max-row,
# figure - k for a min-row (k: the spec's se_k unless given).
proc zt::check::held {side v se {k ""}} {
    if {$k eq ""} { set k [dict get [zt::spec] se_k] }
    return [expr {$side eq "max" ? $v + $k * $se : $v - $k * $se}]
}

# Is value a worse than b for this side?
proc zt::check::worse {side a b} {
    if {$side eq "max"} { return [expr {$a > $b}] }
    return [expr {$a < $b}]
}

# Verdict of one row over a list of results:
# {verdict pass|fail|unmeasured worst V se S held H corner C view W missing
#  {corners} bad {...}}
# Only results of the row's own bench (its `measure`) count. A figure that
# comes with a standard error (figures <row>_se, a statistical figure such as
# the noise) is held with it: figure + se_k standard errors for a max-row,
# figure - se_k for a min-row, is what must be inside the limit (se_k from the
# row, else the spec's). The worst is the result whose held value is worst;
# worst is its figure, se its standard error (0 when it has none), held the
# two together.
proc zt::check::row_verdict {rowname row results} {
    set side [dict get $row side]
    set limit [dict get $row limit]
    if {![dict exists $row measure]} { error "row '$rowname' has no measure (the bench that yields it)" }
    set bench [dict get $row measure]
    set k [expr {[dict exists $row se_k] ? [dict get $row se_k] : [dict get [zt::spec] se_k]}]
    set want [expr {[dict exists $row cond corners] ? [dict get $row cond corners] : {}}]
    # held_also: grid points the row is held at beside its own corners (the
    # spec's grid_held, put in by verdicts)
    if {[dict exists $row held_also]} { foreach c [dict get $row held_also] { if {$c ni $want} { lappend want $c } } }
    set seen {}; set worst ""; set wse ""; set wh ""; set wc ""; set wv ""; set bad {}
    foreach r $results {
        if {![dict exists $r figures $rowname]} continue
        if {[dict get $r bench] ne $bench} continue
        set v [dict get $r figures $rowname]
        set c [dict get $r corner]
        # a row is held only at its own corners (current: at 1.32 V only)
        if {[llength $want] && $c ni $want} continue
        if {$c ni $seen} { lappend seen $c }
        set se 0.0
        if {[dict exists $r figures ${rowname}_se]} { set se [dict get $r figures ${rowname}_se] }
        if {![number $v] || ![number $se] || $se < 0} {
            lappend bad "$c/[dict get $r view]"
            continue
        }
        set h [held $side $v $se $k]
        if {$wh eq "" || [worse $side $h $wh]} {
            set worst $v; set wse $se; set wh $h; set wc $c; set wv [dict get $r view]
        }
    }
    set missing {}
    foreach c $want { if {$c ni $seen} { lappend missing $c } }
    if {![llength $seen]} {
        set verdict unmeasured
    } elseif {[llength $bad] || ($wh ne "" && [worse $side $wh $limit])} {
        # a miss anywhere fails the row, measured everywhere or not
        set verdict fail
    } elseif {[llength $missing]} {
        set verdict unmeasured
    } else {
        set verdict pass
    }
    return [dict create verdict $verdict worst $worst se $wse held $wh corner $wc view $wv missing $missing bad $bad]
}

# A figure against its second opinion (an independent simulation or
# computation of the same quantity): {ratio R ok 1|0 tol T}, ok when figure /
# second lies within [1/T, T] (T: tol, else the spec's second_tol). A figure
# or a second that is not a positive number is not ok (ratio "-").
proc zt::check::second {figure other {tol ""}} {
    if {$tol eq ""} { set tol [dict get [zt::spec] second_tol] }
    if {![number $figure] || ![number $other] || $figure <= 0 || $other <= 0} {
        return [dict create ratio - ok 0 tol $tol]
    }
    set r [expr {double($figure) / $other}]
    return [dict create ratio $r ok [expr {$r >= 1.0 / $tol && $r <= $tol}] tol $tol]
}

# Are a figure and its second opinion both under a resolution floor (the
# spec's benches <bench> floor_mv: there an error is not held to a ratio)?
# Only two numbers, neither negative, both under it, are; one over is not
# (then the pair is held, and a figure read as nothing where its second
# reads something fails).
proc zt::check::under_floor {figure other floor} {
    foreach v [list $figure $other] { if {![number $v] || $v < 0} { return 0 } }
    return [expr {$figure < $floor && $other < $floor}]
}

# The second opinion a result file records beside a row's figure (raw
# `second`: the figure's own number, as the noise bench writes it, or a dict
# holding it under the row's name, as the droop bench's), or "" when none.
proc zt::check::second_of {result row} {
    if {![dict exists $result raw second]} { return "" }
    set v [dict get $result raw second]
    if {[string is double -strict $v]} { return $v }
    if {[llength $v] % 2 == 0 && [dict exists $v $row]} { return [dict get $v $row] }
    return ""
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

# The rows in UNMET: every binding or stretch row not passing.
proc zt::check::unmet_rows {spec verdicts} {
    set out {}
    dict for {name row} [dict get $spec rows] {
        if {[dict get $verdicts $name verdict] ne "pass"} { lappend out $name }
    }
    return $out
}

# The deliverables in UNMET: every item not built (unbuilt, miss, gap, and
# outside_ci: built and checked only by a make target CI does not run), in
# the spec's order. ran:
# optional dict test -> pass|fail of the tests this run ran; a built item one
# of whose tests failed here is listed too (status "test failed").
# Returns a list of {id status why}.
proc zt::check::unmet_items {spec {ran {}}} {
    set out {}
    if {![dict exists $spec deliverables]} { return [list [list deliverables missing "the spec has no deliverables list"]] }
    dict for {id it} [dict get $spec deliverables] {
        set st [dict get $it status]
        switch -- $st {
            built {
                set bad {}
                foreach t [dict get $it tests] {
                    if {[dict exists $ran $t] && [dict get $ran $t] ne "pass"} { lappend bad $t }
                }
                if {[llength $bad]} { lappend out [list $id "test failed" "[dict get $it what]: [join $bad {, }] failed in this run"] }
            }
            unbuilt - miss - gap - outside_ci { lappend out [list $id $st "[dict get $it what]: [dict get $it why]"] }
            default { lappend out [list $id "bad status" "status '$st' is not built, unbuilt, miss, gap or outside_ci"] }
        }
    }
    return $out
}

# The UNMET list, names only: rows not met, then items not built.
proc zt::check::unmet {spec verdicts {ran {}}} {
    set out [unmet_rows $spec $verdicts]
    foreach i [unmet_items $spec $ran] { lappend out [lindex $i 0] }
    return $out
}

# Built items whose named tests are not tests of the suite: {id test ...}.
# tests: the names defined in tests/test_*.tcl.
proc zt::check::items_without_tests {spec tests} {
    set out {}
    dict for {id it} [dict get $spec deliverables] {
        if {[dict get $it status] ni {built miss}} continue
        if {![dict exists $it tests] || ![llength [dict get $it tests]]} { lappend out $id "(none named)"; continue }
        foreach t [dict get $it tests] { if {$t ni $tests} { lappend out $id $t } }
    }
    return $out
}
# The test names defined in a test folder (lines "test NAME {").
proc zt::check::suite_tests {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir test_*.tcl]] {
        foreach l [split [zt::read_file $f] \n] {
            if {[regexp {^test\s+(\S+)\s+\{} $l -> n]} { lappend out $n }
        }
    }
    return $out
}

proc zt::check::fmt {v} {
    if {$v eq ""} { return "-" }
    if {![string is double -strict $v]} { return $v }
    return [format %.4g $v]
}

# The report CI prints: one line per row (limit = the specification's), then
# UNMET: every row not met with its figure and where, then every deliverable
# not built. ran: as for unmet_items.
proc zt::check::report {spec verdicts {ran {}}} {
    set t "spec check (worst over corners and views; the limit is the specification's)\n"
    append t [format "%-14s %-8s %-4s %10s %10s  %-10s %s\n" row kind side limit measured verdict at]
    dict for {name row} [dict get $spec rows] {
        set v [dict get $verdicts $name]
        append t [format "%-14s %-8s %-4s %10s %10s  %-10s %s\n" $name [dict get $row kind] \
            [dict get $row side] "[dict get $row limit] [dict get $row unit]" \
            [figure $v] [verdict_word $row $v] [where $v]]
    }
    set rows [unmet_rows $spec $verdicts]
    set items [unmet_items $spec $ran]
    set n [expr {[llength $rows] + [llength $items]}]
    append t "UNMET ($n):"
    if {!$n} { append t " none" }
    append t "\n"
    foreach name $rows {
        set row [dict get $spec rows $name]
        set v [dict get $verdicts $name]
        append t [format "  row  %-14s %-20s %-10s limit %s %s (%s) %s\n" $name [verdict_word $row $v] \
            [figure $v] [dict get $row limit] [dict get $row unit] [dict get $row kind] [where $v]]
        if {[dict exists $spec row_misses $name]} {
            append t "       listed miss: [dict get $spec row_misses $name why]\n"
            append t [best_lines $spec $name]
        }
    }
    foreach i $items {
        lassign $i id st why
        append t [format "  item %-32s %s\n" "$id ($st)" $why]
    }
    return $t
}
# A listed miss's best figure (spec row_misses: NAME best), as UNMET prints
# it under the miss: the figure per corner and the row it missed instead,
# then where it was measured. An entry without a good one says so.
proc zt::check::best_lines {spec name} {
    set p [row_miss_problems [dict create rows [dict get $spec rows] row_misses [dict create $name [dict get $spec row_misses $name]]]]
    if {[llength $p]} { return "       best reached: none recorded ([join $p {; }])\n" }
    set b [dict get $spec row_misses $name best]
    set at [join [lmap {c f} [dict get $b figures] {format "%s %s at %s" $f [dict get $b unit] $c}] ", "]
    set t "       best reached: $at"
    if {[dict exists $b missed]} {
        set m [dict get $b missed]
        append t ", missing the [dict get $m row] row ([join [lmap {c f} [dict get $m figures] {format "%s %s at %s" $f [dict get $m unit] $c}] {, }])"
    }
    append t "\n       measured: attempt [dict get $b attempt] ([dict get $b patch]) on [dict get $b commit], [dict get $b bench] over [dict get $b samples] samples: [dict get $b command]"
    if {[dict exists $b missed command]} { append t "; [dict get $b missed command]" }
    return "$t\n"
}
# What the spec's row_misses lacks: each entry names a row of the spec and
# says why, and carries its best figure (best: figures, a number at each of
# one or more corners; unit, the row's; attempt, bench, patch, commit,
# command; samples, a count; missed, where given: a row of the spec, its
# figures and unit). Returns one line a problem (none: an empty list).
proc zt::check::row_miss_problems {spec} {
    set out {}
    if {![dict exists $spec row_misses]} { return {} }
    dict for {name m} [dict get $spec row_misses] { lappend out {*}[row_miss_entry_problems $spec $name $m] }
    return $out
}
proc zt::check::row_miss_entry_problems {spec name m} {
    if {![dict exists $spec rows $name]} { return [list "$name: no such row"] }
    set out {}
    if {![dict exists $m why] || [string trim [dict get $m why]] eq ""} { lappend out "$name: no why" }
    if {![dict exists $m best]} { return [lappend out "$name: no best figure (best)"] }
    set b [dict get $m best]
    foreach k {figures unit attempt bench patch commit command samples} {
        if {![dict exists $b $k] || [string trim [dict get $b $k]] eq ""} { lappend out "$name: best has no $k" }
    }
    if {[llength $out]} { return $out }
    set figs [dict get $b figures]
    if {[llength $figs] % 2 || ![llength $figs]} { return [list "$name: best figures not {corner figure ...}"] }
    dict for {c f} $figs {
        if {[catch {zt::corner $c}]} { lappend out "$name: best at $c, no such corner" }
        if {![number $f]} { lappend out "$name: best at $c is not a number ($f)" }
    }
    if {[dict get $b unit] ne [dict get $spec rows $name unit]} { lappend out "$name: best in [dict get $b unit], the row in [dict get $spec rows $name unit]" }
    if {![string is integer -strict [dict get $b samples]] || [dict get $b samples] < 2} { lappend out "$name: best's samples not a count" }
    if {![regexp {^[0-9a-f]{7,40}$} [dict get $b commit]]} { lappend out "$name: best's commit is not a hash ([dict get $b commit])" }
    if {[dict exists $b missed]} {
        set x [dict get $b missed]
        if {![dict exists $x row] || ![dict exists $spec rows [dict get $x row]]} { return [lappend out "$name: best missed no row of the spec"] }
        if {![dict exists $x figures] || ![dict exists $x unit] || ![llength [dict get $x figures]] || [llength [dict get $x figures]] % 2} { return [lappend out "$name: best missed has no figures and unit"] }
        dict for {c f} [dict get $x figures] { if {![number $f]} { lappend out "$name: best missed at $c is not a number ($f)" } }
    }
    return $out
}
# A verdict's figure as printed: the worst figure, and where it came with a
# standard error, "figure +- se (held H)": held is what met the limit.
proc zt::check::figure {v} {
    set f [fmt [dict get $v worst]]
    if {[dict exists $v se] && [string is double -strict [dict get $v se]] && [dict get $v se] > 0} {
        append f " +- [fmt [dict get $v se]] (held [fmt [dict get $v held]])"
    }
    return $f
}
proc zt::check::verdict_word {row v} {
    set w [string toupper [dict get $v verdict]]
    if {[dict get $row kind] eq "stretch"} { append w " (stretch)" }
    return $w
}
proc zt::check::where {v} {
    set at ""
    if {[dict get $v corner] ne ""} { set at "at [dict get $v corner]/[dict get $v view]" }
    if {[llength [dict get $v missing]]} { append at " missing [join [dict get $v missing] ,]" }
    if {[llength [dict get $v bad]]} { append at " no figure at [join [dict get $v bad] ,]" }
    return [string trim $at]
}

# Where a corner stands for a row (the spec's row_fixes and nominal; the
# grid's edges): "outside" where it breaks what the row's condition fixes,
# "typical" where every part the condition leaves free (MOS corner, supply,
# temperature) is nominal, "extreme" where one free part is at the grid's
# edge (a skewed MOS corner, the least or greatest supply or temperature),
# "between" otherwise. A _mm corner (mismatch sections) stands as its base.
proc zt::check::corner_kind {spec row corner} {
    set c [zt::corner $corner]
    set mos [regsub {_mismatch$} [dict get $c mos] ""]
    set at [dict create mos $mos vdd [dict get $c vdd] temp [dict get $c temp]]
    set fix [expr {[dict exists $spec row_fixes $row] ? [dict get $spec row_fixes $row] : {}}]
    set nom [dict get $spec nominal]
    set g [dict get $spec grid]
    set kind typical
    foreach k {mos vdd temp} {
        set v [dict get $at $k]
        if {[dict exists $fix $k]} {
            if {![same_part $v [dict get $fix $k]]} { return outside }
            continue
        }
        if {[same_part $v [dict get $nom $k]]} continue
        if {$k eq "mos"} {
            set edge [expr {$v in [dict get $g mos]}]
        } else {
            set l [lsort -real [dict get $g $k]]
            set edge [expr {[same_part $v [lindex $l 0]] || [same_part $v [lindex $l end]]}]
        }
        if {$edge} { set kind extreme } elseif {$kind ne "extreme"} { set kind between }
    }
    return $kind
}
proc zt::check::same_part {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {abs($a - $b) < 1e-9}] }
    return [expr {$a eq $b}]
}
# A corner as a point: its MOS corner, supply and temperature (two names of
# one point, ff and ff_1v32_m40c, are one point).
proc zt::check::corner_point {corner} {
    set c [zt::corner $corner]
    return [list [regsub {_mismatch$} [dict get $c mos] ""] [format %.3f [dict get $c vdd]] [format %.1f [dict get $c temp]]]
}

# Is every binding row held at a typical corner and at least two extreme
# ones, inside its condition? For each binding row: the corners the spec
# holds it at (its cond corners and grid_held), and, for each view in views,
# those of them where the results hold a result of the row's bench (a figure
# or a failed one). A set passes with one typical corner or more and two
# extreme points or more; a corner outside the row's condition counts as
# neither. Returns dict row -> {verdict pass|fail why {...} spec {typical
# {..} extreme {..} outside {..} between {..}} <view> {...}}; stretch rows
# are not gated (left out).
proc zt::check::corner_cover {spec results {views {schematic extracted}}} {
    set out [dict create]
    dict for {name row} [dict get $spec rows] {
        if {[dict get $row kind] ne "binding"} continue
        set held [expr {[dict exists $row cond corners] ? [dict get $row cond corners] : {}}]
        if {[dict exists $spec grid_held $name]} { foreach p [dict get $spec grid_held $name] { if {$p ni $held} { lappend held $p } } }
        set sets [dict create spec $held]
        foreach v $views {
            set got {}
            foreach r $results {
                if {[dict get $r bench] ne [dict get $row measure] || [dict get $r view] ne $v} continue
                if {![dict exists $r figures $name]} continue
                set c [dict get $r corner]
                if {$c in $held && $c ni $got} { lappend got $c }
            }
            dict set sets $v $got
        }
        set d [dict create verdict pass why {}]
        dict for {k cs} $sets {
            set by [dict create typical {} extreme {} outside {} between {}]
            set pts [dict create typical {} extreme {}]
            foreach c $cs {
                set kind [corner_kind $spec $name $c]
                dict lappend by $kind $c
                if {$kind in {typical extreme}} {
                    set p [corner_point $c]
                    if {$p ni [dict get $pts $kind]} { dict lappend pts $kind $p }
                }
            }
            dict set d $k $by
            set nt [llength [dict get $pts typical]]; set ne [llength [dict get $pts extreme]]
            if {$nt < 1 || $ne < 2} {
                dict set d verdict fail
                dict lappend d why "$k: [expr {$nt < 1 ? "no typical corner" : "typical [join [dict get $by typical] ,]"}], [expr {$ne}] extreme point[expr {$ne == 1 ? "" : "s"}] ([join [dict get $by extreme] ,])[expr {[llength [dict get $by outside]] ? "; outside the row's condition: [join [dict get $by outside] ,]" : ""}]"
            }
        }
        dict set out $name $d
    }
    return $out
}
