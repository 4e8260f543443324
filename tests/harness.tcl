# harness.tcl: what tests/run.tcl and its background jobs share: the lib and
# the hand analysis loaded, the test and fixture procs, the shared fixtures
# (a style's compiled slice and the bench runs on it, made once per run in
# the run folder runs/test), the background jobs (bg_start, bg_result) and
# the planted faults (tests/faults.tcl). A background job sources it with
# ::T(run) already set to its parent's run folder.
source [file join [file dirname [info script]] .. lib zt.tcl]
foreach f {floorplan netlist cdl bench checker flow runner mc sens grid plot settle_chain mim report} { source [file join $zt::root lib $f.tcl] }
source [file join $zt::root hand hand.tcl]
# Inside the tests a fatal error (no kit, a missing tool) fails the test that
# met it, with its one-line message, instead of ending the run.
proc zt::die {msg {code 2}} { error "error: $msg" }

set ::T(pass) 0; set ::T(fail) 0; set ::T(failed) {}; set ::T(ran) [dict create]; set ::T(times) {}
set ::T(start) [clock milliseconds]
if {![info exists ::T(run)]} { set ::T(run) [zt::fresh_dir [file join $zt::root runs test]] }

# An assertion: raise a test failure with msg when cond is false.
proc expect {cond msg} {
    if {![uplevel 1 [list expr $cond]]} { error "expected: $msg" {} ZT_EXPECT }
}
proc test {name body} {
    set t0 [clock milliseconds]
    set code [catch {uplevel 1 $body} err]
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    dict set ::T(ran) $name [expr {$code == 1 ? "fail" : "pass"}]
    lappend ::T(times) [list $name $dt]
    if {$code == 1} {
        incr ::T(fail); lappend ::T(failed) $name
        puts "FAIL $name (${dt}s): [lindex [split $err \n] 0]"
        if {$::errorCode ne "ZT_EXPECT"} { puts "  [join [lrange [split $::errorInfo \n] 0 4] "\n  "]" }
    } else {
        incr ::T(pass)
        puts "PASS $name (${dt}s)"
    }
    flush stdout
}
# A row's verdict as a test holds it: pass, unless the spec lists the row in
# row_misses (a known miss, standing in UNMET with its figure): then it must
# fail and stand in UNMET (a listed miss that passes is a stale entry).
proc expect_row {row v what} {
    if {[dict exists [zt::spec] row_misses $row]} {
        expect {[dict get $v verdict] eq "fail"} "$what: $row, a listed miss (spec row_misses), fails ([dict get $v verdict])"
        # a miss is a figure past the limit at every corner asked, not a bench
        # that gave none
        expect {[zt::check::number [dict get $v worst]] && ![llength [dict get $v bad]] && ![llength [dict get $v missing]]} "$what: $row's miss is a measured figure everywhere ($v)"
        set vs [dict create $row $v]
        expect {$row in [zt::check::unmet_rows [dict create rows [dict create $row [zt::row $row]]] $vs]} "$what: $row stands in UNMET"
    } else {
        expect {[dict get $v verdict] eq "pass"} "$what: $row passes ($v)"
    }
}
# A reported figure against its second opinion (zt::check::second, the
# spec's second_tol), and the same check failing on the figure scaled by 1.5
# and by 1/1.5: at the two's real ratio the tolerance catches a factor of 1.5
# either way.
proc expect_second {what figure other} {
    set s [zt::check::second $figure $other]
    set t [dict get $s tol]
    puts [format "  second opinion: %s: figure %s, second %s, ratio %s (within %s each way)" $what \
        [zt::check::fmt $figure] [zt::check::fmt $other] [zt::check::fmt [dict get $s ratio]] $t]
    expect {[dict get $s ok]} "$what: the figure $figure within ${t}x of its second opinion $other"
    foreach k {1.5 0.6666666666666666} {
        set x [zt::check::second [expr {$figure * $k}] $other]
        expect {![dict get $x ok]} "$what: the figure scaled by [format %.3g $k] fails its second opinion (ratio [zt::check::fmt [dict get $x ratio]])"
    }
}
# The same where both may lie under a resolution floor (an error read ten
# and more time constants down): each must be a number, not negative; where
# both are under the floor (zt::check::under_floor) the pair is not held to
# a ratio, and the line says so; otherwise expect_second.
proc expect_second_or_floor {what figure other floor} {
    expect {[zt::check::number $figure] && $figure >= 0} "$what: the figure is a number ($figure)"
    expect {[zt::check::number $other] && $other >= 0} "$what: its second opinion is a number ($other)"
    if {[zt::check::under_floor $figure $other $floor]} {
        puts [format "  second opinion: %s: figure %s, second %s, both under the floor %s: not held to a ratio" $what \
            [zt::check::fmt $figure] [zt::check::fmt $other] $floor]
        return
    }
    expect_second $what $figure $other
}
# bench_settling's figures (dict corner -> {figures raw}) against the leaf
# chain's (dict corner -> its figures): each edge's settling time held to a
# ratio, each edge's error let off under floor only where both are under it,
# and the row's worst figure held whatever its size. what: the label.
proc expect_settling_vs_chain {what bench chain floor} {
    set worst ""
    dict for {c d} $bench {
        set raw [dict get $d raw]; set k [dict get $chain $c]
        foreach e {fall rise} {
            expect_second "$what$c $e: settling time to the limit" [dict get $raw ts_$e] [dict get $k ts_$e]
            expect_second_or_floor "$what$c $e: error at t_settle (mV)" [expr {1e3 * [dict get $raw err_$e]}] [dict get $k err_$e] $floor
        }
        set fig [dict get $d figures settling]
        if {$worst eq "" || $fig > [lindex $worst 1]} { set worst [list $c $fig [dict get $k settling]] }
    }
    lassign $worst c fig other
    expect_second "${what}the row's worst figure ($c)" $fig $other
}
# A droop result (its figures and raw, raw second from zt::cds::droop_second)
# against its second opinion: each case's change on each cap within a tenth
# of the figure of its own, and the figure held with expect_second.
proc expect_droop_vs_second {what d} {
    set f [dict get $d raw]; set s [dict get $f second]
    set fig [dict get $d figures droop]
    dict for {name k} [dict get $f cases] {
        foreach n {vr vs} {
            set e [dict get $s cases $name $n]
            puts [format "  %s %-8s %s: transient %+.4f mV, second %+.4f mV (leak %+.4f, kick %+.4f)" $what $name $n \
                [dict get $k d$n] [dict get $e total] [dict get $e leak] [dict get $e kick]]
            expect {abs([dict get $k d$n] - [dict get $e total]) < 0.1 * $fig} "$what $name $n: the transient's [dict get $k d$n] mV within a tenth of the figure of its second opinion [dict get $e total] mV"
        }
    }
    expect_second "$what droop" $fig [dict get $s droop]
}
# A current figure (uA a column) at a DC operating point (no gate-drive
# source over igate_max) against its second opinions at one point: on the
# schematic the device sum the bench prints (sink and buffer currents at the
# operating point plus both references) and the supplies at the operating
# point solved again at reltol 1e-7 (zt::bench::current_second: no gate
# source over igate_max there); on the extraction (sch: the schematic's
# figure at the point) the schematic's figure: the extraction's flat device
# names give no device sum, and its operating point at reltol 1e-5 and
# tighter fell back to ngspice's transient op (gate sources to 40 nA at SS,
# measured), no DC solution to hold against. Each within 3 %; the figure 5 %
# under fails each.
proc expect_current_vs_seconds {what d ncols {sch ""}} {
    set raw [dict get $d raw]
    set fig [dict get $d figures current]
    expect {[zt::check::number $fig]} "$what: a current figure ($fig[expr {[dict exists $d figures current_note] ? ": [dict get $d figures current_note]" : ""}])"
    lassign [zt::bench::gate_worst $raw ""] g gi
    expect {$g ne "" && $gi <= [dict get [zt::spec] benches settling igate_max]} "$what: the operating point is a DC solution (the most a gate source carries: $g $gi A)"
    if {$sch ne ""} {
        expect {[zt::check::number $sch]} "$what: the schematic's figure ($sch)"
        set others [list "the schematic's figure" $sch]
    } else {
        set tight [zt::bench::current_second $raw $ncols]
        expect {[zt::check::number $tight]} "$what: the supplies at reltol 1e-7 with no gate source over igate_max ($tight)"
        set others [list "the supplies at reltol 1e-7" $tight]
        expect {[dict exists $raw isink] && [dict exists $raw ibuf]} "$what: the bench printed the device currents"
    }
    if {[dict exists $raw isink]} {
        set s [zt::spec]
        set iref [expr {[dict get $s column iref] + [dict get $s buffer iref]}]
        lappend others "the device sum" [expr {([dict get $raw isink] + [dict get $raw ibuf] + $iref) / $ncols * 1e6}]
    }
    foreach {name o} $others {
        puts [format "  %s: current %.4f uA, %s %.4f uA (ratio %.4f)" $what $fig $name $o [expr {$fig / $o}]]
        expect {abs($fig / $o - 1) < 0.03} "$what: current $fig uA within 3 % of $name $o uA"
        expect {abs(0.95 * $fig / $o - 1) >= 0.03} "$what: the figure 5 % under ([expr {0.95 * $fig}] uA) fails against $name"
    }
}
# Memoised shared work: the first caller computes, later ones reuse.
proc fixture {key script} {
    if {![info exists ::FIX($key)]} { set ::FIX($key) [uplevel 1 $script] }
    return $::FIX($key)
}
# Run a command; return {exit-code output}.
proc run_cmd {args} {
    set code [catch {exec {*}$args 2>@1} out opts]
    if {$code} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
        regsub {\n?child process exited abnormally$} $out "" out
        return [list $rc $out]
    }
    return [list 0 $out]
}

# The hand analysis's operating points (hand/rows.tcl), run once: leaf and
# column tests hold its figures against benches.
# Per style (default the spec's first): the hand analysis of that style's column.
proc hand_style {style script} {
    if {$style eq ""} { set style [first_style] }
    set zt::hand::rows::style $style
    try { return [uplevel 1 $script] } finally { set zt::hand::rows::style "" }
}
proc hand_ops {{style ""}} {
    if {$style eq ""} { set style [first_style] }
    return [fixture hand_ops/$style {
        hand_style $style { zt::hand::rows::run [zt::hand::rows::held_corners] [srun hand $style] }
    }]
}
proc hand_an {{style ""}} {
    if {$style eq ""} { set style [first_style] }
    return [fixture hand_an/$style { hand_style $style { zt::hand::rows::analyse [hand_ops $style] } }]
}

# The hand's buffer-noise attempts (hand/bufnoise.tcl) run on a style's hand
# analysis: {attempt corner} -> raw, run once (the leaf level holds the
# attempts, the column level the report's hand figure at the output).
proc hand_bufnoise {{style ""}} {
    if {$style eq ""} { set style [first_style] }
    return [fixture hand_bufnoise/$style {
        hand_style $style { zt::hand::bufnoise::run [hand_an $style] [srun hand_bufnoise $style] }
    }]
}

# The built styles (spec `styles`): the tests that compile, lay out, run DRC,
# both LVS and the CDS benches walk every one, so a style added to the spec
# is covered with no test edit. A style's 2x2 top name, and its own run
# folders: <run>/<what>/<style>. Its results go to <run>/results/<style>; the
# run's report holds each row over every style's results (and the results
# no style owns, in <run>/results).
proc styles {} { return [zt::floorplan::styles] }
proc top_of {style} { return [zt::floorplan::top_name 2 2 $style] }
proc srun {what style} { return [file join $::T(run) $what $style] }
proc results_of {style} {
    set d [file join $::T(run) results $style]
    file mkdir $d
    return $d
}
proc all_results {} {
    set res [zt::check::load_results [file join $::T(run) results]]
    foreach style [styles] { lappend res {*}[zt::check::load_results [file join $::T(run) results $style]] }
    return $res
}
# The style the planted faults, the LVS tolerance cases and the single-style
# checks (a row script's bad input) run on: the spec's first.
proc first_style {} { return [lindex [styles] 0] }

# A style's compiled 2x2 schematic, bench_settling and the CDS read benches on
# it, and the CI Monte Carlo: made once per style, by whichever level asks
# first (so a level also runs alone).
proc slice_netlist {style} {
    return [fixture slice_netlist/$style {
        set out [srun build $style]
        lassign [run_cmd tclsh [file join $zt::root compile.tcl] 2 2 $style -views netlist -out $out] rc msg
        if {$rc} { error "compile failed: $msg" }
        file join $out [top_of $style] [top_of $style].spice
    }]
}
# bench_settling on it at the CI corners (the column level's figures; the
# array level holds the extracted ones against them)
proc settling_schematic {style} {
    return [fixture settling_schematic/$style {
        zt::bench::run_settling [slice_netlist $style] [top_of $style] schematic [dict get [zt::spec] ci_corners] \
            [srun sim $style] [results_of $style]
    }]
}
# The points bench_settling's rows are held at beyond the CI corners: the
# rows' own corners (the current row's at 1.32 V) and the spec's grid_held.
proc settling_more_points {} {
    set out {}
    foreach p [concat [zt::bench_corners bench_settling] [zt::grid::held_points bench_settling]] {
        if {$p ni [dict get [zt::spec] ci_corners] && $p ni $out} { lappend out $p }
    }
    return $out
}
# bench_settling on it there (column.grid_held_points holds the rows there,
# column.current_case_c_current_grid the current).
proc settling_held {style} {
    return [fixture settling_held/$style {
        set sp [settling_more_points]
        if {[llength $sp]} {
            zt::bench::run_settling [slice_netlist $style] [top_of $style] schematic $sp [srun held $style] [results_of $style]
        } else { dict create }
    }]
}
# Every point a row is held at: its own corners and the spec's grid_held.
proc row_held_points {row} {
    set s [zt::spec]
    set out [dict get $s rows $row cond corners]
    if {[dict exists $s grid_held $row]} { foreach p [dict get $s grid_held $row] { if {$p ni $out} { lappend out $p } } }
    return $out
}
# bench_settling on the extraction at the CI corners, each on its RC extraction
proc settling_extracted {style} {
    return [fixture settling_extracted/$style {
        zt::flow::settling_extracted [array_build $style] [top_of $style] [dict get [zt::spec] ci_corners] \
            [srun sim $style] [results_of $style]
    }]
}
# the same at the points its rows are held at beyond the CI corners (each
# on the extraction its MOS corner pairs with)
proc settling_extracted_held {style} {
    return [fixture settling_extracted_held/$style {
        zt::flow::settling_extracted [array_build $style] [top_of $style] [settling_more_points] \
            [srun held_ext $style] [results_of $style]
    }]
}

# The offset Monte Carlo on the extraction at each corner CI runs it at
# (mismatch corners_ci offset_sigma), each corner on the extraction its MOS
# corner pairs with, the chain's gain from the schematic's read there.
proc mc_extracted {style} {
    return [fixture mc_extracted/$style {
        set n [dict get [zt::row offset_sigma] cond seeds_ci]
        set t [top_of $style]
        set out [dict create]
        foreach c [dict get [zt::spec] mismatch corners_ci offset_sigma] {
            set net [zt::flow::pex_netlist [array_build $style] $t $c]
            dict set out $c [zt::mc::run_offset $net $t extracted $c $n [zt::mc::inputs [cds_schematic $style] $c gain] \
                [srun mc_ext $style] [results_of $style]]
        }
        set out
    }]
}

# The settling row's second opinion (lib/settle_chain.tcl: a deck of the
# column's leaves, pd stepped on a source) at the CI corners, for a view:
# the slice's rows and columns; the extracted view's chain with each
# corner's extraction's capacitance on the column lines and held nodes.
proc settling_chain {style view} {
    return [fixture settling_chain/$style/$view {
        set net [slice_netlist $style]; set top [top_of $style]
        set ports [zt::bench::top_ports $net $top]
        set cols [zt::bench::cols_of $ports]
        set xc [dict create]
        if {$view eq "extracted"} {
            foreach c [dict get [zt::spec] ci_corners] {
                dict set xc $c [zt::chain::extracted_caps [zt::flow::pex_netlist [array_build $style] $top $c] $cols]
            }
        }
        zt::chain::run_settling [dict get [zt::spec] ci_corners] $view [zt::bench::rows_of $ports] $cols \
            [srun chain $style] $xc $style
    }]
}
proc cds_corners {} { return [zt::cds::corners] }
# The rows the read benches yield (the spec's measure): {row bench key ...},
# key the runner's name for the bench.
proc cds_rows {} {
    set out {}
    foreach b {inl droop noise} { foreach row [zt::rows_of bench_$b] { lappend out $row bench_$b $b } }
    return $out
}
proc cds_schematic {style} {
    return [fixture cds_schematic/$style {
        set pairs {}
        foreach c [cds_corners] { lappend pairs $c [slice_netlist $style] }
        # the noise over CI's short form, samples_ci (make cds: samples)
        zt::cds::run_view $pairs [top_of $style] schematic {read inl buffer droop noise} \
            [srun cds $style] [results_of $style] [dict create noise_samples [dict get [zt::spec] benches noise samples_ci] proofs 1]
    }]
}
# bench_inl (with its bench_read) on it at the grid points the spec holds the
# INL row at beside its corners (grid_held): column.grid_held_points holds the
# row there, column.cds_inl_vs_forced_pd its second opinion
proc inl_held {style} {
    return [fixture inl_held/$style {
        set ip [zt::grid::held_points bench_inl]
        set pairs {}; foreach p $ip { lappend pairs $p [slice_netlist $style] }
        if {[llength $ip]} {
            zt::cds::run_view $pairs [top_of $style] schematic {read inl} [srun held $style] \
                [results_of $style] [dict create at [list inl $ip]]
        } else { dict create }
    }]
}
proc mc_n {} { return [dict get [zt::row offset_sigma] cond seeds_ci] }
proc mc_where {} { return [dict get [zt::spec] mismatch corners_ci] }
proc mc_ci {style} {
    return [fixture mc_ci/$style {
        zt::mc::run_all [slice_netlist $style] [top_of $style] schematic [mc_n] [mc_where] [cds_schematic $style] \
            [srun mc $style] [results_of $style]
    }]
}

# The offset Monte Carlo's first seed run again at reltol rt against the run
# r made at its own reltol (zt::mc::reltol_default): the largest change (mV)
# of any of the seed's offsets, each column and level, held and through the
# buffer. An error e common to a run's offsets adds e^2 to the figure's
# sigma^2: 0.2 sigma adds 2 %.
proc mc_offset_rerun_change {r netlist top view c gain rundir rt} {
    set seed [lindex [zt::mc::seeds 1] 0]
    set b [zt::mc::run_offset $netlist $top $view $c 1 $gain $rundir "" rerun $rt]
    set worst 0.0
    foreach l [dict keys [zt::mc::levels]] {
        set first [lmap x [dict get $r raw $l samples] {expr {[lindex $x 0] == $seed ? $x : [continue]}}]
        set again [dict get $b raw $l samples]
        if {[llength $first] != [llength $again] || ![llength $first]} { error "$l: seed $seed gave [llength $again] offsets, the run [llength $first]" }
        foreach x $first y $again {
            if {[lrange $x 0 1] ne [lrange $y 0 1]} { error "$l: seed and column differ ($x, $y)" }
            foreach i {2 3} { set worst [expr {max($worst, abs([lindex $x $i] - [lindex $y $i]))}] }
        }
    }
    return $worst
}

# The offset row's second opinion on a style's schematic at the row's CI
# corner (zt::sens::run: the kit's sigmas propagated through one column's
# sensitivities, no draw), at the Monte Carlo's levels and gain; the column
# level holds the schematic's Monte Carlo to it, the array level the
# extraction's to its recomputation on the extracted netlist.
proc offset_second {style} {
    return [fixture offset_second/$style {
        set c [lindex [dict get [mc_where] offset_sigma] 0]
        zt::sens::run [slice_netlist $style] $style $c [zt::mc::inputs [cds_schematic $style] $c gain] [srun sens $style]
    }]
}

# the planted faults: patches applied to copies of the project (tests/faults/)
source [file join $zt::root tests faults.tcl]

# A style's 2x2 compiled with all its views (the array level's build; the
# extracted CDS benches start on it in the background).
proc array_build {style} {
    return [fixture build_/$style {
        set out [srun array $style]
        set cmd [list tclsh [file join $zt::root compile.tcl] 2 2 $style -out $out]
        lassign [run_cmd {*}$cmd] rc msg
        if {$rc} { error "compile $style failed: $msg" }
        file join $out [top_of $style]
    }]
}

# Background jobs: a fixture's script run in a child tclsh that sources this
# harness (so it has every proc a test has) with this run's folder, one
# ngspice run at a time (ZT_JOBS=1), started before the tests that need it so
# that its runs fill the cores beside theirs. bg_result waits for it (a
# progress line every 30 s) and returns the script's value, or raises its
# error; a job that ended without a result is an error with its output's
# last lines. A key is started once a run; asking for one not started starts
# it (a level run alone still works).
proc bg_start {key script} {
    if {[info exists ::BG($key)]} return
    set d [file join $::T(run) bg [string map {/ _ " " _} $key]]
    file delete -force $d
    file mkdir $d
    set t "set ::T(run) [list $::T(run)]\n"
    append t "source [list [file join $::zt::root tests harness.tcl]]\n"
    append t "set rc \[catch [list $script] v\]\n"
    append t "zt::write_file [list $d/result.tcl] \[list \$rc \$v\]\n"
    zt::write_file $d/job.tcl $t
    set pid [exec env ZT_JOBS=1 tclsh $d/job.tcl < /dev/null > $d/job.out 2> $d/job.err &]
    set ::BG($key) [dict create dir $d pid $pid]
}
proc bg_result {key script} {
    bg_start $key $script
    set d [dict get $::BG($key) dir]; set pid [dict get $::BG($key) pid]
    set next [expr {[clock milliseconds] + 30000}]
    while {![file exists $d/result.tcl]} {
        # ended: gone, or a zombie not reaped yet
        if {[catch {zt::read_file /proc/$pid/stat} st] || [lindex [regexp -inline {\) (\S)} $st] 1] eq "Z"} {
            # it may have written its result just now
            if {[file exists $d/result.tcl]} break
            set out [split [string trim "[zt::read_file $d/job.out]\n[zt::read_file $d/job.err]"] \n]
            error "background job $key ended without a result: [join [lrange $out end-3 end] { | }]"
        }
        if {[clock milliseconds] >= $next} {
            puts stderr "  [clock format [clock seconds] -format %H:%M:%S] waiting for the background job $key"
            set next [expr {[clock milliseconds] + 30000}]
        }
        after 500
    }
    lassign [zt::read_file $d/result.tcl] rc v
    if {$rc} { error "background job $key: $v" }
    return $v
}

# A style's CDS read benches on its extracted netlists (every corner on its
# RC pair; the noise at its row's corners over samples_ci, CI's short form),
# as a background job on the build array_build made.
proc cds_extracted {style} {
    return [fixture cds_extracted/$style {
        bg_result cds_extracted/$style [list cds_extracted_run $style [array_build $style]]
    }]
}
proc cds_extracted_run {style build} {
    zt::flow::cds_extracted $build [top_of $style] [zt::cds::corners] {inl buffer droop noise} \
        [srun cds_ext $style] [results_of $style] [list noise [zt::bench_corners bench_noise]] \
        [dict create noise_samples [dict get [zt::spec] benches noise samples_ci]]
}

# The longest shared work of the levels a run takes, started in the
# background ahead of the tests that use it, so that on 2 cores its runs fill
# what the tests before them leave idle: at the run's first level, each
# style's extracted CDS benches (when the array level runs; its build first,
# in the foreground); at the column level, the faults' row gates (not before:
# the leaf level makes and checks the faults' copies in the same folders).
proc bg_ahead {level levels} {
    if {$level eq [lindex $levels 0] && "array" in $levels} {
        foreach style [styles] { bg_start cds_extracted/$style [list cds_extracted_run $style [array_build $style]] }
    }
    if {$level eq "column"} { foreach f [fault_rows] { bg_start fault_row/$f [list fault_row $f {*}[fault_row_args $f]] } }
}
