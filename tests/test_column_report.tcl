# Column level, what the READMEs, the sign-off report and UNMET say about
# the CDS noise against the run's own figures (the case c-report-text,
# items 1-3): the stated ratio of the buffer's noise to the load's, the
# report's hand column beside the figure at the buffer's output, and the
# best figure UNMET prints for the listed miss. Each on the fixtures the
# run already made (cds_schematic, hand_an, hand_bufnoise): seconds.

# --- the buffer's noise against the load's, as the READMEs state it --------

# The statements of a text of the ratio of the buffer's CDS noise on the
# spec's load to the load's own sqrt(2kT/C): "A to B times the load's
# sqrt(2kT/C) in amplitude, P to Q times its power" (or "A times ...", "P
# times ..."): a list of {a1 a2 p1 p2}.
proc ratio_claims {text} {
    set t [regsub -all {\s+} $text " "]
    set out {}
    foreach {- a1 a2 p1 p2} [regexp -all -inline {([0-9.]+)(?: to ([0-9.]+))? times the load's sqrt\(2kT/C\) in amplitude,? ([0-9.]+)(?: to ([0-9.]+))? times its power} $t] {
        if {$a2 eq ""} { set a2 $a1 }
        if {$p2 eq ""} { set p2 $p1 }
        lappend out [list $a1 $a2 $p1 $p2]
    }
    return $out
}
# A text's statements of that ratio against the run's figures (figs: corner
# -> {buf floor}, the buffer alone through the two reads' difference and the
# load's sqrt(2kT/C), uV): the text must state it at least once, say
# nothing of doubling the power, and each statement's range must hold every
# corner's ratio (in amplitude within 3 %, in power within 6 %) and square
# to its own power range within 5 %. Returns the problems (none: empty).
proc ratio_problems {what text figs} {
    set out {}
    if {[regexp -nocase {doubles? (its|the load's|the) (noise )?power} $text m]} { lappend out "$what says '$m'" }
    set cl [ratio_claims $text]
    if {![llength $cl]} { lappend out "$what states no ratio of the buffer's noise to the load's sqrt(2kT/C)" }
    foreach x $cl {
        lassign $x a1 a2 p1 p2
        if {$a1 > $a2 || $p1 > $p2} { lappend out "$what: range $a1-$a2 / $p1-$p2 not rising" }
        if {abs($a1 * $a1 / $p1 - 1) > 0.05 || abs($a2 * $a2 / $p2 - 1) > 0.05} { lappend out "$what: amplitude $a1-$a2 squared is not the power $p1-$p2" }
        dict for {c bf} $figs {
            lassign $bf b f
            set r [expr {$b / $f}]
            if {$r < 0.97 * $a1 || $r > 1.03 * $a2} { lappend out [format "%s: %s's ratio %.3f in amplitude outside the stated %s to %s" $what $c $r $a1 $a2] }
            if {$r * $r < 0.94 * $p1 || $r * $r > 1.06 * $p2} { lappend out [format "%s: %s's ratio %.2f in power outside the stated %s to %s" $what $c [expr {$r * $r}] $p1 $p2] }
        }
    }
    return $out
}

test column.readme_buffer_noise_ratio_against_the_run {
    # README.md ("Corners and mismatch") and leaves/col_buf/README.md say how
    # much the buffer's current source and reference add to the load's own
    # sqrt(2kT/C) at its output; held against the run's noise results: the
    # noise bench's figure of the buffer alone (its .noise spectrum through
    # the two reads' difference, buf_cds_uv) over the load's sqrt(2kT/C)
    # (floor_out_uv) at each of the row's corners. The sentence before
    # (the buffer "doubles its power": 3.6-3.9 in the run), a ratio off by
    # about 2, and a README that states none each fail
    set figs [dict create]
    dict for {c d} [dict get [cds_schematic [first_style]] noise] {
        set f [dict get $d raw]
        expect {[dict exists $f buf_cds_uv] && [dict exists $f floor_out_uv]} "$c: the run's noise result holds the buffer's figure and the load's floor"
        dict set figs $c [list [dict get $f buf_cds_uv] [dict get $f floor_out_uv]]
        puts [format "  %-6s the buffer alone %.1f uV, the load's sqrt(2kT/C) %.1f uV: %.3f in amplitude, %.2f in power" $c \
            [dict get $f buf_cds_uv] [dict get $f floor_out_uv] [expr {[dict get $f buf_cds_uv] / [dict get $f floor_out_uv]}] \
            [expr {([dict get $f buf_cds_uv] / [dict get $f floor_out_uv]) ** 2}]]
    }
    expect {[dict size $figs] > 0} "the run measured the noise row"
    foreach f {README.md leaves/col_buf/README.md} {
        set text [zt::read_file [file join $zt::root $f]]
        set p [ratio_problems $f $text $figs]
        puts "  $f states [ratio_claims $text]"
        expect {![llength $p]} "$f's ratio holds in the run ([join $p {; }])"
    }
    # the failing cases, on README.md's sentence
    set text [zt::read_file [file join $zt::root README.md]]
    lassign [lindex [ratio_claims $text] 0] a1 a2 p1 p2
    set said "$a1 to $a2 times the load's"
    expect {[string first $said [regsub -all {\s+} $text " "]] >= 0} "README.md's sentence found as '$said'"
    set flat [regsub -all {\s+} $text " "]
    # the sentence as it stood: from "the buffer alone on the load" to "times its power"
    set i0 [string first "the buffer alone on the load" $flat]
    set i1 [string first "times its power" $flat $i0]
    expect {$i0 >= 0 && $i1 > $i0} "README.md's sentence on the buffer alone found"
    set before [string replace $flat $i0 [expr {$i1 + [string length "times its power"] - 1}] "the buffer's current source and reference double its power"]
    foreach {what bad} [list \
        "the sentence before (the buffer doubles its power)" $before \
        "2x in power" [string map [list "$p1 to $p2 times its power" "2 times its power"] [string map [list $said "1.41 times the load's"] $flat]] \
        "the ratio in amplitude doubled" [string map [list $said "[expr {2 * $a1}] to [expr {2 * $a2}] times the load's" "$p1 to $p2 times its power" "[expr {4 * $p1}] to [expr {4 * $p2}] times its power"] $flat] \
        "the power stated as the amplitude" [string map [list "$p1 to $p2 times its power" "$a1 to $a2 times its power"] $flat] \
        "no ratio stated" [regsub -all {times the load's sqrt} $flat "over the load's sqrt"]] {
        expect {$bad ne $flat} "$what: the case differs from the README"
        set p [ratio_problems README.md $bad $figs]
        expect {[llength $p]} "$what fails"
        puts "  $what: [lindex $p 0]"
    }
}

# --- the report's hand column beside the noise at the output ------------------

# The sign-off report's CDS noise table (zt::report::cds_sections' text)
# against the hand (res: zt::hand::bufnoise::analyse): every row of the
# noise table holds in its hand column the hand's estimate at the buffer's
# output (the built attempt's row estimate, as printed: %.3g), labelled
# "at the output", with the hand's part at the caps labelled beside it, and
# that estimate within 2x of the row's figure at the output (the same
# node). Returns the problems (none: empty).
proc noise_hand_problems {text res} {
    set out {}
    set i [string first "\n## CDS noise" $text]
    if {$i < 0} { return [list "no CDS noise section"] }
    set sec [string range $text $i end]
    set j [string first "\n## " [string range $sec 4 end]]
    if {$j >= 0} { set sec [string range $sec 0 [expr {$j + 3}]] }
    set n 0
    foreach l [split $sec \n] {
        if {![regexp {^\| (\S+) \| (schematic|extracted) \| ([^|]*) \| [^|]* \| [^|]* \| ([^|]*) \|} $l -> c view fig hand]} continue
        incr n
        set hand [string trim $hand]
        if {![regexp {^(\S+) at the output \((\S+) at the caps\)$} $hand -> x y]} { lappend out "$c $view: hand '$hand' is not labelled as the estimate at the output with the caps' part beside it"; continue }
        if {![dict exists $res built $c row_uv]} { lappend out "$c: no hand estimate at the output"; continue }
        set want [format %.3g [dict get $res built $c row_uv]]
        set wcaps [format %.3g [dict get $res built $c caps_uv]]
        if {$x ne $want} { lappend out "$c $view: hand $x, the hand's estimate at the output $want" }
        if {$y ne $wcaps} { lappend out "$c $view: the caps' part $y, the hand's $wcaps" }
        set f [lindex $fig 0]
        if {![string is double -strict $f] || ![string is double -strict $x] || $x / $f < 0.5 || $x / $f > 2.0} { lappend out "$c $view: hand $x not within 2x of the figure at the output $f" }
    }
    if {!$n} { lappend out "the CDS noise table has no row" }
    return $out
}

test column.report_noise_hand_is_the_estimate_at_the_output {
    # the sign-off report's CDS noise table (zt::report::cds_sections with
    # zt::hand::report_cells, as scripts/signoff.tcl prints it) built from
    # the run's results: its hand
    # column holds the hand's estimate at the buffer's output, where the row
    # is measured (hand/bufnoise.tcl: the built buffer's CDS and the hand's
    # part at the hold caps in power), the part at the caps labelled beside
    # it. The table with the caps' part in the hand column (as the report had
    # it), or an unlabelled figure, fails
  foreach style [styles] {
    set an [hand_an $style]
    set runs [hand_bufnoise $style]
    set res [hand_style $style { zt::hand::bufnoise::analyse $runs $an }]
    set hbuf [hand_style $style { zt::hand::bufnoise::output $runs $an }]
    set cds [dict create schematic [cds_schematic $style]]
    set tab [zt::report::cds_sections [zt::spec] $cds [hand_style $style { zt::hand::report_cells $an $hbuf }]]
    foreach l [split $tab \n] {
        if {[string match "*at the output (*" $l]} { lassign [lmap x [split $l |] {string trim $x}] - c view fig - - hand; puts "  $style $c $view: figure $fig uV, hand $hand" }
    }
    set p [noise_hand_problems $tab $res]
    expect {![llength $p]} "$style: the noise table's hand column is the hand's estimate at the output ([join $p {; }])"
    # the failing cases: the caps' part in the hand column, unlabelled
    set caps [dict map {c e} $hbuf { dict set e row_uv [dict get $e caps_uv] }]
    set bad [zt::report::cds_sections [zt::spec] $cds [hand_style $style { zt::hand::report_cells $an $caps }]]
    set pb [noise_hand_problems $bad $res]
    expect {[llength $pb]} "$style: the caps' part in the hand column fails"
    puts "  the caps' part in the hand column: [lindex $pb 0]"
    set plain [regsub -all {(\S+) at the output \((\S+) at the caps\)} $tab {\2}]
    expect {[llength [noise_hand_problems $plain $res]]} "$style: the caps' part unlabelled fails"
    expect {[llength [noise_hand_problems [string map {"## CDS noise" "## Noise"} $tab] $res]]} "$style: no noise table fails"
  }
    # the sign-off writes its tables with the same procs
    set so [zt::read_file [file join $zt::root scripts signoff.tcl]]
    expect {[string first {zt::report::cds_sections $spec $cds $hand} $so] >= 0 && [string first {set hand [zt::hand::report_cells $an [zt::hand::bufnoise::output} $so] >= 0} "scripts/signoff.tcl writes the tables with zt::report::cds_sections and the hand's estimate at the output"
}

# --- UNMET's line for the listed miss -------------------------------------------

# The UNMET entries of a report (zt::check::report's text) for the rows
# named: each row's lines (its line and the indented lines under it) must
# hold the best figure of its spec row_misses entry: "best reached:", each
# "<figure> <unit> at <corner>", the missed row's, and where it was measured
# (attempt, commit, command). Returns the problems (none: empty).
proc unmet_best_problems {report spec names} {
    set out {}
    set lines [split $report \n]
    set u [lsearch -glob $lines "UNMET (*"]
    if {$u < 0} { return [list "the report has no UNMET list"] }
    foreach name $names {
        set i [lsearch -regexp [lrange $lines $u end] "^  row  $name "]
        if {$i < 0} { lappend out "$name is not in UNMET"; continue }
        set block {}
        foreach l [lrange $lines [expr {$u + $i}] end] {
            if {[llength $block] && ![string match "       *" $l]} break
            lappend block $l
        }
        set block [join $block \n]
        set b [dict get $spec row_misses $name best]
        set want [list "best reached: " "measured: attempt [dict get $b attempt]" [dict get $b commit] [dict get $b command] "over [dict get $b samples] samples"]
        dict for {c f} [dict get $b figures] { lappend want "$f [dict get $b unit] at $c" }
        if {[dict exists $b missed]} { dict for {c f} [dict get $b missed figures] { lappend want "$f [dict get $b missed unit] at $c" } }
        foreach w $want { if {[string first $w $block] < 0} { lappend out "$name's UNMET lines lack '$w'" } }
    }
    return $out
}

test column.unmet_noise_line_names_its_best {
    # UNMET on the run's results (every style's CDS read benches, the rest
    # this run measured): the noise row stands in it as a listed miss, and
    # its lines name the best figure the recorded attempts reached (spec
    # row_misses best: a3 on the noise bench, its figures at each corner, the
    # current row it missed, where it was measured). A spec without the best
    # figure gives lines without it, and that fails
    foreach style [styles] { cds_schematic $style }
    set spec [zt::spec]
    set v [zt::check::verdicts $spec [all_results]]
    set misses [lmap n [dict keys [dict get $spec row_misses]] {expr {[dict get $v $n verdict] eq "fail" ? $n : [continue]}}]
    expect {"cds_noise" in $misses} "the noise row misses on the run's results ([dict get $v cds_noise verdict], [zt::check::figure [dict get $v cds_noise]] uV)"
    set rep [zt::check::report $spec $v $::T(ran)]
    set u [string range $rep [string first "UNMET (" $rep] end]
    foreach l [split $u \n] { if {[regexp {^  row  cds_noise |^       } $l]} { puts "  $l" } }
    set p [unmet_best_problems $rep $spec $misses]
    expect {![llength $p]} "UNMET names each listed miss's best figure ([join $p {; }])"
    set s2 $spec
    dict unset s2 row_misses cds_noise best
    set p2 [unmet_best_problems [zt::check::report $s2 $v $::T(ran)] $spec {cds_noise}]
    expect {[llength $p2]} "a spec without the best figure: UNMET's lines lack it, and that fails"
    puts "  without it: [lindex $p2 0]"
    expect {[llength [unmet_best_problems [string map {"UNMET (" "unmet ("} $rep] $spec {cds_noise}]]} "a report without UNMET fails"
}
