# zt.tcl: what every zinnia-tiler script shares: the repository root, the spec,
# the kit check, one-line fatal errors, fresh run folders and atomic output.
namespace eval zt {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Print one line on stderr and exit non-zero. Every script's bad-input path.
proc zt::die {msg {code 2}} {
    puts stderr "error: $msg"
    exit $code
}

# The spec dict (spec/spec.tcl), read fresh so a test can point ZT_SPEC elsewhere.
proc zt::spec {} {
    variable root
    set path [expr {[info exists ::env(ZT_SPEC)] ? $::env(ZT_SPEC) : [file join $root spec spec.tcl]}]
    set zt_spec ""
    source $path
    return $zt_spec
}
proc zt::row {name} { return [dict get [zt::spec] rows $name] }

# The row-to-bench map: each spec row's `measure` names the bench that yields
# it, as result files name their bench; the checker takes a row's figures
# from that bench only, and the runners, the grid, the Monte Carlo, the
# sign-off report and the tests ask these three procs which rows a bench
# yields and where it runs. Nothing else says which bench yields a row.
proc zt::measure {row} {
    set s [zt::spec]
    if {![dict exists $s rows $row]} { error "no row '$row' in the spec" }
    if {![dict exists $s rows $row measure]} { error "row '$row' has no measure in the spec" }
    return [dict get $s rows $row measure]
}
# The rows a bench yields, in the spec's order (none: an empty list).
proc zt::rows_of {bench} {
    set out {}
    dict for {name r} [dict get [zt::spec] rows] {
        if {[dict exists $r measure] && [dict get $r measure] eq $bench} { lappend out $name }
    }
    return $out
}
# The corners a bench runs at: every corner of every row it yields, each once,
# in the spec's order.
proc zt::bench_corners {bench} {
    set out {}
    foreach row [zt::rows_of $bench] {
        foreach c [dict get [zt::spec] rows $row cond corners] { if {$c ni $out} { lappend out $c } }
    }
    return $out
}
# A corner's dict {mos cap dio vdd temp rc}: a spec corner (tt, ss, ff,
# ff_hot), or a grid point <mos>_<vdd>v_<temp>c (ss_1v08_125c, ff_1v32_m40c)
# with the cap and diode corners and the extraction style the spec pairs
# with its MOS corner (grid_pair); an
# optional suffix _mm loads the kit's mismatch sections instead.
proc zt::corner {name} {
    set s [zt::spec]
    set mm 0
    if {[regexp {^(.*)_mm$} $name -> base]} { set name $base; set mm 1 }
    if {[dict exists $s corners $name]} {
        set c [dict get $s corners $name]
    } elseif {[regexp {^(tt|ss|ff|sf|fs)_([0-9])v([0-9]{2})_(m?)([0-9]+)c$} $name -> m v1 v2 neg t]} {
        set c [dict merge [dict get $s grid_pair mos_$m] \
            [dict create mos mos_$m vdd $v1.$v2 temp [expr {$neg eq "m" ? -$t : $t}]]]
    } else {
        error "no corner '$name' in the spec (nor a grid point <mos>_<vdd>v_<temp>c)"
    }
    if {$mm} {
        dict set c mos [dict get $c mos][dict get $s mismatch mos_suffix]
        dict set c cap [dict get $c cap][dict get $s mismatch cap_suffix]
    }
    return $c
}

# A grid point's name: MOS section, supply, temperature -> ss_1v08_125c.
proc zt::grid_point {mos vdd temp} {
    set v [format %.2f $vdd]
    return [format "%s_%sv%s_%sc" [string range $mos 4 end] [string index $v 0] [string range $v 2 end] \
        [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]]
}

# The grid's point names (spec grid: MOS corners x supplies x temperatures).
proc zt::grid_points {} {
    set g [dict get [zt::spec] grid]
    set out {}
    foreach m [dict get $g mos] {
        foreach v [dict get $g vdd] {
            foreach t [dict get $g temp] { lappend out [zt::grid_point $m $v $t] }
        }
    }
    return $out
}

# The kit: $PDK_ROOT/ihp-sg13g2 with its ngspice models. Returns the kit folder
# or dies with a message that says nokit (tests grep for it).
proc zt::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        zt::die "nokit: PDK_ROOT is not set (want \$PDK_ROOT/ihp-sg13g2)"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory [file join $kit libs.tech ngspice models]]} {
        zt::die "nokit: IHP SG13G2 kit not found at $kit"
    }
    return $kit
}

# A progress line on stderr: what runs (names), how many of how many are done.
# Every runner that can take over a minute prints one at least every 30 s.
proc zt::progress {what done total {names {}}} {
    set t "  [clock format [clock seconds] -format %H:%M:%S] $what: $done of $total done"
    if {[llength $names]} { append t ", running [join $names {, }]" }
    puts stderr $t
    flush stderr
}

# A tool on PATH, or a one-line error naming it.
proc zt::need_tool {name} {
    if {[auto_execok $name] eq ""} { zt::die "missing tool: $name is not on PATH" }
}

# Write text to a file through a temporary name so a reader never sees half.
proc zt::write_file {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]; puts -nonewline $f $text; close $f
    file rename -force $tmp $path
}
proc zt::read_file {path} {
    set f [open $path r]; set t [read $f]; close $f; return $t
}

# A fresh, empty run folder (old contents removed). Runs are never committed.
proc zt::fresh_dir {path} {
    file delete -force $path
    file mkdir $path
    return [file normalize $path]
}

# The ngspice start-up file for a run folder: the kit's four OSDI models as
# absolute paths (so PDK in the environment does not matter) and one thread.
proc zt::spiceinit {dir} {
    set kit [zt::kit]
    set o [file join $kit libs.tech ngspice osdi]
    set t "* written by zinnia-tiler: kit OSDI models, one thread per run\n"
    append t "set num_threads=1\n"
    foreach m {psp103 psp103_nqs r3_cmc mosvar} {
        append t "osdi '[file join $o $m.osdi]'\n"
    }
    zt::write_file [file join $dir .spiceinit] $t
}

# The commit a checkout is at: git's short hash of HEAD in root, with
# " with uncommitted changes" where tracked files differ from it. root must
# be the top of its own checkout (a folder inside another checkout, such as
# a copy of the project under runs/, is not at that checkout's commit).
# Raises an error with the reason (no git, not a checkout, git failing);
# the reason never holds root's path. The sign-off report's first line and
# make sizes' report name their commit through it.
proc zt::commit {root} {
    set root [file normalize $root]
    if {[auto_execok git] eq ""} { error "git is not on PATH" }
    if {[catch {exec git -C $root rev-parse --show-toplevel 2>@1} top]} {
        error "not a git checkout ([zt::commit_reason $top $root])"
    }
    if {[file normalize [string trim $top]] ne $root} { error "the tree is inside another git checkout, not the top of its own" }
    if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} h]} {
        error "git rev-parse HEAD failed ([zt::commit_reason $h $root])"
    }
    set h [string trim $h]
    if {![regexp {^[0-9a-f]{4,40}$} $h]} { error "git rev-parse HEAD gave no hash" }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no 2>@1} st] && [string trim $st] ne ""} {
        append h " with uncommitted changes"
    }
    return $h
}
# git's message, its first line, without the checkout's path.
proc zt::commit_reason {msg root} {
    regsub {\n?child process exited abnormally$} $msg "" msg
    return [string map [list $root <root>] [lindex [split [string trim $msg] \n] 0]]
}
