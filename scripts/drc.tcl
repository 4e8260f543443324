# drc.tcl GDS TOPCELL RUNDIR ?--density?
#
# Runs the IHP SG13G2 KLayout DRC, the kit's full deck through its run_drc.py
# ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc), and counts what it found
# by reading every .lyrdb it wrote, never by its exit code. The full deck, as
# run_drc.py runs it with the options below:
#   - the main deck (ihp-sg13g2.drc on its tables "main"): the front-end
#     tables (rule_decks/feol: NWell, PWell:block, nBuLay, Activ and its
#     filler, ThickGateOx, GatPoly and its filler, pSD, Cont, ContBar, npn
#     substrate tie, Schottky diode, latch-up), the back-end tables
#     (rule_decks/beol: Metal1 to TopMetal2 and their fillers, the vias, MIM,
#     passivation, pads, seal ring, metal slits, LBE), the recommended rules
#     among them (named ...R: TM2.bR, MIM.gR, Pad.fR, the npn emitter
#     counts), and the geometry (offgrid, angle), forbidden-layer and pin
#     tables;
#   - the maximal deck (rule_decks/sg13g2_maximal.drc, the kit's "extra"
#     rules, front-end and back-end, none of them in the main deck's tables);
#   - the antenna deck (rule_decks/antenna.drc: Ant.a to Ant.i);
#   - density (rule_decks/density.drc) only with --density.
#
#   options passed: --run_mode=deep --density_thr=1 --mp=$ZT_DRC_MP (default 1:
#   the fastest measured for small cells), --antenna (off in run_drc.py by
#   default; part of the full deck) and --no_density unless --density. None
#   of run_drc.py's switches that drop a part is passed (--no_feol,
#   --no_beol, --no_offgrid, --no_angle, --no_recommended,
#   --disable_extra_rules, --precheck_drc, --table), and after the run the
#   decks' own logs are read to hold that every part ran
#   (zt::gate::drc_left_out in lib/gate.tcl): a part left out is a tool error.
#   tests/test_array_drc.tcl holds a layout just past and just inside a rule
#   of each part (front-end, back-end, maximal, antenna, geometry).
#
# Prints one line:  DRC <top> errors=N [rule=count ...] (T s)
# Writes RUNDIR/drc_summary.tcl, a Tcl dict:
#   errors N rules {name count ...} top T gds G reports {files} seconds S
# Exit: 0 no violation, 1 violations, 2 tool error / bad arguments / no kit
# (one line on stderr; it says "nokit" when $PDK_ROOT/ihp-sg13g2 is absent).
#
# Note: in deep mode one physical violation can be reported more than once
# (e.g. once in the top cell and once in a subcell's context) and a violation
# inside a subcell is reported once however often the subcell is placed:
# N counts report items, not places.

source [file join [file dirname [info script]] .. lib gate.tcl]
set zt::gate::name drc.tcl
interp alias {} fail {} zt::gate::fail
interp alias {} slurp {} zt::gate::slurp

set usage "usage: tclsh drc.tcl GDS TOPCELL RUNDIR ?--density?"
set density 0
if {[llength $argv] == 4} {
    if {[lindex $argv 3] ne "--density"} { fail "unknown option [lindex $argv 3]; $usage" }
    set density 1
} elseif {[llength $argv] != 3} {
    fail $usage
}
lassign $argv gds top rundir
if {$top eq "" || [string match -* $top]} { fail "bad TOPCELL '$top'; $usage" }

set rundrc [zt::gate::kit_file libs.tech klayout tech drc run_drc.py]

set gds [file normalize $gds]
if {![file isfile $gds]} { fail "no such layout file: $gds" }
if {![regexp -nocase {(\.gds|\.gds\.gz|gds2|gds2\.gz|\.oas)$} $gds]} {
    fail "layout $gds: run_drc.py takes only .gds .gds.gz .gds2 .oas files"
}
if {[auto_execok klayout] eq ""} { fail "missing tool: klayout not on PATH" }
set py [zt::gate::python_exe {klayout.db klayout.rdb}]

set mp 1
if {[info exists env(ZT_DRC_MP)] && $env(ZT_DRC_MP) ne ""} {
    set mp $env(ZT_DRC_MP)
    if {![string is integer -strict $mp] || $mp < 1} { fail "bad ZT_DRC_MP '$mp'" }
}

# The top cell must be in the layout (run_drc.py would crash later on it).
zt::gate::need_top $py $gds $top

set rundir [file normalize $rundir]
if {[catch {file mkdir $rundir} err]} { fail "cannot make $rundir: $err" }
# Old results would be counted again: clear what a run writes.
foreach f [concat [glob -nocomplain -directory $rundir *.lyrdb] \
              [glob -nocomplain -directory $rundir *.log] \
              [list [file join $rundir drc_summary.tcl] [file join $rundir run_drc.out]]] {
    file delete -force $f
}

set cmd [list $py $rundrc --path=$gds --topcell=$top --run_dir=$rundir \
             --run_mode=deep --density_thr=1 --mp=$mp --antenna]
if {!$density} { lappend cmd --no_density }
set outf [file join $rundir run_drc.out]
set t0 [clock milliseconds]
set rc 0
if {[catch {exec {*}$cmd > $outf 2>@1} err opts]} {
    set ec [lindex [dict get $opts -errorcode] 0]
    if {$ec eq "CHILDSTATUS"} {
        set rc [lindex [dict get $opts -errorcode] 2]
    } else {
        fail "run_drc.py did not run: $err"
    }
}
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
set f [open $outf]; set out [read $f]; close $f

# A crash is not a clean result: run_drc.py's exit code is 1 both for
# violations and for a failed deck, and with --mp>1 a failed deck is only
# logged while the merged report just lacks it.
foreach {pat why} {
    "Traceback (most recent call last)" "python traceback"
    "generated an exception" "a deck raised an exception"
    "did not generate any result database" "no result database"
    ". Skipping." "an unreadable partial report was skipped in the merge"
} {
    if {[string first $pat $out] >= 0} { fail "tool error: $why (see $outf)" }
}
if {$rc != 0 && $rc != 1} { fail "tool error: run_drc.py exit $rc (see $outf)" }
set stem [file rootname [file tail $gds]]
set decklogs [glob -nocomplain -directory $rundir -- "${stem}_${top}_*.log"]
if {[llength $decklogs] == 0} { fail "tool error: no deck ran (see $outf)" }
foreach lf $decklogs {
    set f [open $lf]; set t [read $f]; close $f
    # the antenna deck's own log has no "completed in"; run_drc.py says it
    if {[string match *_antenna.log $lf]} {
        if {[string first "Completed running Antenna checks" $out] < 0} {
            fail "tool error: antenna deck did not complete (see $outf)"
        }
    } elseif {[string first "completed in" $t] < 0} {
        fail "tool error: deck did not complete: $lf"
    }
}
# The run must have been the full deck: every class of the main deck's tables,
# the maximal deck and the antenna deck (and density when asked), as the
# decks' own logs say; a part left out is a tool error, never a pass.
set left [zt::gate::drc_left_out $rundir $stem $top [file dirname $rundrc] $density]
if {[llength $left]} { fail "tool error: the run left out part of the full deck: [join $left {; }] (see $rundir)" }
set reports [lsort [glob -nocomplain -directory $rundir *.lyrdb]]
if {[llength $reports] == 0} { fail "tool error: no .lyrdb written (see $outf)" }

# Count the items of every report, by rule (category name).
set code {
import sys, klayout.rdb as rdb
for path in sys.argv[1:]:
    db = rdb.ReportDatabase()
    db.load(path)
    n = 0
    counts = {}
    for it in db.each_item():
        name = db.category_by_id(it.category_id()).name()
        counts[name] = counts.get(name, 0) + 1
        n += 1
    print("FILE\t%d\t%s" % (n, path))
    for name, c in counts.items():
        print("RULE\t%s\t%d" % (name, c))
}
if {[catch {exec $py -c $code {*}$reports 2>@1} res]} {
    fail "tool error: cannot read the reports: [lindex [split $res \n] end]"
}
set errors 0
set rules [dict create]
foreach line [split $res \n] {
    set parts [split $line \t]
    switch -- [lindex $parts 0] {
        FILE { incr errors [lindex $parts 1] }
        RULE { dict incr rules [lindex $parts 1] [lindex $parts 2] }
    }
}
# Cross-check with run_drc.py's own verdict: violations with exit 0, or a
# clean count with exit 1, mean the reports are not what it checked.
if {($errors > 0) != ($rc == 1)} {
    fail "tool error: counted $errors items but run_drc.py exit $rc (see $outf)"
}

set sorted [lsort -stride 2 -index 1 -integer -decreasing $rules]
set shown {}
foreach {r c} [lrange $sorted 0 9] { lappend shown "$r=$c" }
if {[dict size $rules] > 5} { lappend shown ... }
set line "DRC $top errors=$errors"
if {$errors > 0} { append line " [join $shown { }]" }
append line " ($secs s)"
puts $line

set f [open [file join $rundir drc_summary.tcl] w]
puts $f [list errors $errors rules $sorted top $top gds $gds reports $reports seconds $secs]
close $f
exit [expr {$errors > 0 ? 1 : 0}]
