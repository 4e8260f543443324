# Top level: the compiler's command line on bad input and with no kit, the
# scripts' one-line errors, and what CI relies on (README's commands).

proc compile_try {args} {
    set out [zt::fresh_dir [file join $::T(run) badinput]]
    lassign [run_cmd tclsh [file join $zt::root compile.tcl] {*}$args -out $out] rc msg
    return [list $rc $msg [glob -nocomplain -directory $out *] [glob -nocomplain -directory $out .tmp*]]
}

test top.compile_bad_input_one_line_error {
    set s [first_style]
    set cases [list [list 0 2 $s] rows [list 2 x $s] cols {2 2 foo} "unknown style" \
        {2 2} usage [list 2 2 $s extra] usage [list -1 2 $s] rows [list 2 2 $s -views bogus] view]
    # the specification's styles not built (cmos, nmos_diff today)
    foreach u $zt::floorplan::known_styles { if {$u ni [styles]} { lappend cases [list 2 2 $u] "not built" } }
    foreach {args want} $cases {
        lassign [compile_try {*}$args] rc msg files tmps
        expect {$rc != 0} "compile $args exits non-zero"
        expect {[llength [split [string trim $msg] \n]] == 1} "compile $args: one line ($msg)"
        expect {[string match "*$want*" $msg]} "compile $args says $want ($msg)"
        expect {[llength $files] == 0 && [llength $tmps] == 0} "compile $args leaves no build folder ($files $tmps)"
    }
}

test top.compile_out_not_a_folder_one_line_error {
    # the case c-bad-out: an output folder that is a file (and one under a
    # file): one line naming it and why, exit 2, the file unchanged and
    # nothing else written beside it; a good -out still builds (netlist view)
    set d [zt::fresh_dir [file join $::T(run) badout]]
    set f [file join $d F]
    zt::write_file $f "a file, not a folder\n"
    foreach {out why} [list $f "is a file, not a folder" [file join $f sub] "cannot be made: $f is a file"] {
        lassign [run_cmd tclsh [file join $zt::root compile.tcl] 2 2 [first_style] -out $out] rc msg
        expect {$rc == 2} "compile -out $out exits 2 (got $rc)"
        expect {[llength [split [string trim $msg] \n]] == 1} "compile -out $out: one line ($msg)"
        expect {[string match "*$out*" $msg] && [string match "*$why*" $msg]} "compile -out $out names it and says $why ($msg)"
        expect {[zt::read_file $f] eq "a file, not a folder\n"} "the file is unchanged"
        set all [lsearch -all -inline -not -regexp [concat [glob -nocomplain -tails -directory $d *] [glob -nocomplain -tails -directory $d -types hidden *]] {^\.\.?$}]
        expect {$all eq {F}} "nothing else written beside it ($all)"
    }
    set good [file join $d new deep]
    lassign [run_cmd tclsh [file join $zt::root compile.tcl] 2 2 [first_style] -out $good -views netlist] rc msg
    expect {$rc == 0 && [file isfile [file join $good [top_of [first_style]] [top_of [first_style]].spice]]} "a new -out folder is made and built into ($msg)"
}

test top.nokit_compile_and_gates {
    # no kit: compile and each gate say nokit on one line, exit non-zero, write nothing
    set saved $::env(PDK_ROOT)
    foreach root [list /nonexistent/pdk ""] {
        set ::env(PDK_ROOT) $root
        lassign [compile_try 2 2 [first_style]] rc msg files tmps
        expect {$rc != 0 && [string match "*nokit*" $msg]} "compile with PDK_ROOT='$root' says nokit ($msg)"
        expect {[llength [split [string trim $msg] \n]] == 1} "one line"
        expect {[llength $files] == 0 && [llength $tmps] == 0} "no partial build folder"
        set d [file join $::T(run) nokit]
        foreach {s a} [list drc.tcl [list x.gds t $d] lvs_klayout.tcl [list x.gds t x.cdl $d] lvs_netgen.tcl [list x.spice y.spice t $d] \
                sizes.tcl {} mim_budget.tcl [list -out $d/mim]] {
            lassign [run_cmd tclsh [zt::flow::script $s] {*}$a] rc msg
            expect {$rc == 2 && [string match "*nokit*" $msg]} "$s with no kit says nokit ($msg)"
        }
    }
    set ::env(PDK_ROOT) $saved
}

test top.sizes_scripts_bad_input_one_line_error {
    # make sizes and make mim on bad arguments: one line, exit 2, before any
    # compile (a size outside 1..256 is refused as compile.tcl refuses it)
    set d [zt::fresh_dir [file join $::T(run) sizes_bad]]
    foreach {s args want} [list sizes.tcl {foo} usage sizes.tcl {8x8 0x8} "rows must be" sizes.tcl {8x300} "cols must be" \
            mim_budget.tcl {-bogus} usage mim_budget.tcl [list -out $d/m extra] usage] {
        lassign [run_cmd tclsh [zt::flow::script $s] {*}$args] rc msg
        expect {$rc == 2 && [llength [split [string trim $msg] \n]] == 1 && [string match "*$want*" $msg]} \
            "$s $args: one line saying $want, exit 2 (exit $rc: $msg)"
    }
    expect {![file exists [file join $zt::root build sizes zt_0x8_[first_style]]]} "nothing compiled"
}

test top.readme_names_the_two_commands {
    set r [zt::read_file [file join $zt::root README.md]]
    expect {[regexp {\n    make\n} $r]} "README gives `make` for the main job"
    expect {[regexp {\nTests: `make test`} $r]} "README gives the test command CI runs"
    set ci [zt::read_file [file join $zt::root .ci run]]
    expect {[string match "*README.md*" $ci]} "CI takes its test command from README"
}

test top.row_script_bad_input_one_line_error {
    # scripts/row.tcl (one spec row's bench; the planted faults' column gates):
    # bad input and no kit give one line and exit 2, before any bench runs
    set n [slice_netlist [first_style]]
    set out [file join $::T(run) row_bad]
    foreach {args want} [list {} usage [list $n settling] usage [list /nonexistent.spice settling ss] "no netlist" \
            [list $n sdr_nmos_diff tt] "does not run" [list $n settling zz] "no corner" [list $n settling ss -seeds 40] "-seeds is for" \
            [list $n cds_noise ff_hot -samples 1] "at least 2" [list $n settling ss -top nope] "no .subckt nope" \
            [list $n settling ss -bogus] "unknown option" [list $n settling ss -out] "wants a value"] {
        lassign [run_cmd tclsh [zt::flow::script row.tcl] {*}$args] rc msg
        expect {$rc == 2 && [llength [split [string trim $msg] \n]] == 1 && [string match "*$want*" $msg]} \
            "row.tcl $args: one line saying $want, exit 2 (exit $rc: $msg)"
    }
    expect {![file exists $out]} "nothing written"
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent/pdk
    lassign [run_cmd tclsh [zt::flow::script row.tcl] $n settling ss -out $out] rc msg
    set ::env(PDK_ROOT) $saved
    expect {$rc == 2 && [string match "*nokit*" $msg] && [llength [split [string trim $msg] \n]] == 1} "row.tcl with no kit says nokit ($msg)"
    expect {![file exists $out]} "and writes nothing"
}

test top.row_corners_typical_and_extremes {
  foreach style [styles] {
    # the case c-row-corners: each binding row held at a typical corner and
    # two extreme ones inside its condition, on the schematic and on the
    # extraction, read from the spec and this run's result files by
    # scripts/row_corners.tcl; the same check on a copy of the spec with the
    # settling row cut to {tt}, and one with the droop row cut to {ff_hot},
    # fails naming that row; a copy of the run's results without one
    # extracted extreme of a row fails naming it; no results, a garbled spec
    # or a result that does not parse is an error (exit 2), never a pass
    foreach f {settling_schematic settling_held settling_extracted settling_extracted_held cds_schematic cds_extracted mc_ci mc_extracted} { $f $style }
    set res [results_of $style]
    set sc [zt::flow::script row_corners.tcl]
    lassign [run_cmd tclsh $sc $res] rc msg
    puts [join [lmap l [split $msg \n] {string cat "  " $l}] \n]
    expect {$rc == 0 && [string match "*: PASS" [lindex [split [string trim $msg] \n] end]]} "$style: every binding row at a typical and two extreme corners in both views (exit $rc)"
    set dir [zt::fresh_dir [file join $::T(run) row_corners $style]]
    set s [zt::spec]
    foreach {row cs} {settling {tt} droop {ff_hot}} {
        set s2 $s
        dict set s2 rows $row cond corners $cs
        set f [file join $dir spec_$row.tcl]
        zt::write_file $f "set zt_spec [list $s2]\n"
        set ::env(ZT_SPEC) $f
        lassign [run_cmd tclsh $sc $res] rc msg
        unset ::env(ZT_SPEC)
        set last [lindex [split [string trim $msg] \n] end]
        expect {$rc == 1 && [string match "*FAIL ($row)" $last]} "$style: the spec with $row held at {$cs} alone fails naming $row alone (exit $rc: $last)"
    }
    # the run's results less one row's extracted extreme
    set cut [file join $dir results_cut]
    file mkdir $cut
    foreach f [glob -directory $res *.tcl] { file copy -force $f $cut }
    set gone [file join $cut bench_droop_ff_1v08_125c_extracted.tcl]
    expect {[file exists $gone]} "$style: the run wrote the droop's extracted result at ff_1v08_125c"
    file delete $gone
    lassign [run_cmd tclsh $sc $cut] rc msg
    set last [lindex [split [string trim $msg] \n] end]
    expect {$rc == 1 && [string match "*FAIL (droop)" $last] && [string match "*droop: extracted:*" $msg]} "$style: without the droop's extracted ff 1.08 V 125 C result the check fails on droop's extraction (exit $rc: $last)"
    # bad input: no folder, an empty one, a result that does not parse, a garbled spec
    set empty [file join $dir empty]; file mkdir $empty
    set badr [file join $dir badres]; file mkdir $badr; zt::write_file [file join $badr x.tcl] "bench bench_settling corner\n"
    set gs [file join $dir garbled.tcl]; zt::write_file $gs "set zt_spec \{rows \{\n"
    foreach {args zspec want} [list [list [file join $dir none]] "" "no result folder" [list $empty] "" "no result files" \
            [list $badr] "" "does not parse" [list $res] $gs "spec" [list $res bogus] "" "unknown view" {} "" usage] {
        if {$zspec ne ""} { set ::env(ZT_SPEC) $zspec }
        lassign [run_cmd tclsh $sc {*}$args] rc msg
        if {$zspec ne ""} { unset ::env(ZT_SPEC) }
        expect {$rc == 2 && [llength [split [string trim $msg] \n]] == 1 && [string match "*$want*" $msg]} "$style: row_corners.tcl $args[expr {$zspec ne "" ? " (garbled spec)" : ""}]: one line saying $want, exit 2 (exit $rc: $msg)"
    }
  }
}

# The sign-off report's first line (zt::report::first_line) against a
# checkout at root: it must name git's short hash of root's HEAD, and never
# root's folder name (tail); where root is no checkout of its own,
# "commit unknown: <reason>" and no hash. want: a hash, or "" for none.
# Returns the problems (none: empty).
proc first_line_problems {line tail want} {
    set out {}
    if {![regexp {^Built \d{4}-\d\d-\d\d \d\d:\d\d UTC} $line]} { lappend out "'$line' does not open with when it was built" }
    if {[regexp "(^|\[^A-Za-z0-9_\])[string map {. \\.} $tail](\[^A-Za-z0-9_\]|$)" $line]} { lappend out "'$line' names the folder $tail" }
    if {$want ne ""} {
        if {![regexp "from commit ${want}(\\.| with uncommitted changes\\.)$" $line]} { lappend out "'$line' does not name commit $want" }
    } elseif {![regexp {; commit unknown: \S.*\.$} $line]} { lappend out "'$line' does not say the commit is unknown, and why" }
    return $out
}

test top.report_first_line_names_the_commit {
    # the case c-report-text, item 4: the sign-off report's first line names
    # the commit it was built from (git's short hash of HEAD in the
    # checkout), not the checkout's folder name: on a checkout made here in
    # a folder named r1, on the project's own checkout; a folder r1 that is
    # no checkout, and one inside a checkout, say the commit is unknown and
    # why. The line as it was ("from r1.") fails
    set d [zt::fresh_dir [file join $::T(run) first_line]]
    set r1 [file join $d r1]
    file mkdir $r1
    zt::write_file $r1/f.txt "one file\n"
    set git [list git -C $r1 -c user.name=zt -c user.email=zt@localhost -c init.defaultBranch=main -c commit.gpgsign=false]
    foreach c [list [list {*}$git init -q] [list {*}$git add f.txt] [list {*}$git commit -q -m one]] {
        lassign [run_cmd {*}$c] rc msg
        expect {$rc == 0} "[lrange $c 6 end] in r1 ($msg)"
    }
    lassign [run_cmd git -C $r1 rev-parse --short HEAD] rc h
    expect {$rc == 0 && [regexp {^[0-9a-f]+$} $h]} "r1's HEAD ($h)"
    set line [zt::report::first_line $r1]
    puts "  r1: $line"
    set p [first_line_problems $line r1 $h]
    expect {![llength $p]} "r1 ([join $p {; }])"
    # the project's own checkout
    lassign [run_cmd git -C $zt::root rev-parse --short HEAD] rc hp
    set line [zt::report::first_line $zt::root]
    puts "  the project: $line"
    expect {$rc == 0} "the project is a git checkout ($hp)"
    set p [first_line_problems $line [file tail $zt::root] $hp]
    expect {![llength $p]} "the project's checkout ([join $p {; }])"
    # no checkout of its own: a plain folder r1, a folder r1 inside r1's checkout
    set plain [file join $d plain r1]
    file mkdir $plain
    set inner [file join $r1 sub r1]
    file mkdir $inner
    foreach {what root} [list "a folder that is no checkout" $plain "a folder inside a checkout" $inner] {
        # git looks no higher than the plain folder's parent (the run folder
        # may sit inside the project's checkout)
        set ::env(GIT_CEILING_DIRECTORIES) [file dirname $plain]
        set line [zt::report::first_line $root]
        unset ::env(GIT_CEILING_DIRECTORIES)
        puts "  $what: $line"
        set p [first_line_problems $line r1 ""]
        expect {![llength $p]} "$what ([join $p {; }])"
        expect {[string match "*commit unknown: [expr {$root eq $plain ? {not a git checkout} : {the tree is inside another}}]*" $line]} "$what: the reason"
    }
    # the line as the report wrote it before, from the folder's name
    set old "Built [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC from [file tail $r1]."
    expect {[llength [first_line_problems $old r1 $h]]} "the folder's name in place of the commit fails"
    expect {[llength [first_line_problems [zt::report::first_line $r1] r1 [string map {0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 a a b b c c d d e e f f 0} $h]]]} "another commit than the checkout's fails"
    # the sign-off writes its first line with it
    set so [zt::read_file [file join $zt::root scripts signoff.tcl]]
    expect {[string first {append t "[zt::report::first_line $zt::root]\n\n"} $so] >= 0 && [string first {file tail $zt::root} $so] < 0} "scripts/signoff.tcl's first line is zt::report::first_line's"
}
