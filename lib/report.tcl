# report.tcl: parts of the sign-off report (scripts/signoff.tcl) as procs,
# so the tests build them on the run's own results without a sign-off: its
# first line (the commit it was built from), what the extraction holds
# (counted in the extracted netlists), and the tables of the rows the CDS
# read benches yield with the hand's figure of each beside it (given: lib/
# is below hand/).
namespace eval zt::report {}

# The report's first line: when, and the commit of the checkout at root
# (zt::commit); where that is unknown, why. Never the checkout's folder name.
proc zt::report::first_line {root {secs ""}} {
    if {$secs eq ""} { set secs [clock seconds] }
    set t "Built [clock format $secs -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    if {[catch {zt::commit $root} h]} { return "$t; commit unknown: $h." }
    return "$t from commit $h."
}

# --- the extraction ---------------------------------------------------------

# An extracted netlist's parasitic element lines: {r N c M} (its R and C
# lines; a device of the kit is an X line).
proc zt::report::rc_count {path} {
    set r 0; set c 0
    foreach l [split [zt::read_file $path] \n] {
        if {[regexp {^[Rr]\S*\s+\S+\s+\S+\s+\S} $l]} { incr r }
        if {[regexp {^[Cc]\S*\s+\S+\s+\S+\s+\S} $l]} { incr c }
    }
    return [dict create r $r c $c]
}
# The extracted netlists the benches run on a build, one a spec corner
# (zt::flow::pex_netlist: a corner without its own shares its RC pair's):
# {corner path ...}, each path once.
proc zt::report::pex_netlists {build top} {
    set out {}; set seen {}
    foreach c [dict keys [dict get [zt::spec] corners]] {
        set p [zt::flow::pex_netlist $build $top $c]
        if {$p in $seen} continue
        lappend seen $p
        lappend out $c $p
    }
    return $out
}
# What the extraction holds, in words, counted in the netlists ({corner
# path ...}): the report's "Extraction" paragraph. A netlist missing is an
# error. Capacitance only (no R line in any) says so and what it leaves out;
# otherwise it names the R lines.
proc zt::report::extraction_note {pairs} {
    set parts {}; set nr 0
    foreach {c p} $pairs {
        if {![file isfile $p]} { error "extraction: no extracted netlist for $c ($p)" }
        set n [rc_count $p]
        incr nr [dict get $n r]
        lappend parts "$c ([dict get [zt::corner $c] rc]): [dict get $n c] C, [dict get $n r] R lines"
    }
    if {![llength $parts]} { error "extraction: no extracted netlist named" }
    if {$nr == 0} {
        return "The extraction is capacitance only: the extracted netlists the benches run hold capacitors and no resistor\
([join $parts {; }]; lib/layout.tcl says why Magic's extresist is not run).\
It leaves out the wires' resistance: its RC delay on the column lines, the control lines and the buffer's output is in no\
extracted figure, and the RC corner pairs differ only in capacitance."
    }
    return "The extraction holds resistance: $nr R lines in the extracted netlists the benches run ([join $parts {; }])."
}

# --- the rows of the CDS read benches -----------------------------------------

# The report's sections of the rows the read benches yield (the spec's
# measure), each under its bench's heading, every corner of each view in
# cds (view -> bench -> corner -> {figures raw rundir}, as zt::cds::run_view
# returns), with the hand's figure and the detail. hand: row -> corner ->
# the hand column's text (report_cells in hand/hand.tcl; lib/ calls nothing in
# hand/), "-" where it has none. Markdown.
proc zt::report::cds_sections {spec cds hand} {
    set heads {inl "CDS INL (bench_inl: vr - vs against the photodiode's change, best-fit line, over the row's range)"
        droop "Hold droop (bench_droop: worst single cap over t_hold, held level at both ends of the range, column low and high)"
        noise "CDS noise (bench_noise: rms of the column buffer's vr read less its vs read on the spec's load, as the load holds each at the end of its window, over the samples, every column read, seeded sources sized from .noise; held with its standard error; the part at the hold caps in the detail; hand: the hand's estimate at the buffer's output, the built buffer's CDS and the hand's part at the hold caps in power, hand/bufnoise.tcl, that part beside it)"}
    set t ""
    foreach {b what} $heads { foreach row [zt::rows_of bench_$b] {
        set rw [dict get $spec rows $row]
        append t "\n## $what\n\nLimit [dict get $rw limit] [dict get $rw unit] (the specification's).\n\n"
        append t "| corner | view | figure ([dict get $rw unit]) | limit | margin | hand | detail |\n|---|---|---|---|---|---|---|\n"
        foreach view {schematic extracted} {
            if {![dict exists $cds $view $b]} continue
            dict for {c d} [dict get $cds $view $b] {
                set f [dict get $d figures $row]; set raw [dict get $d raw]
                # a figure with a standard error is held with it (the checker's rule)
                set se [expr {[dict exists $d figures ${row}_se] ? [dict get $d figures ${row}_se] : 0.0}]
                set hf [expr {[zt::check::number $f] && [zt::check::number $se] ? [zt::check::held [dict get $rw side] $f $se] : ""}]
                set margin [expr {$hf ne "" ? [format "%.3g (%.0f %%)" [expr {[dict get $rw limit] - $hf}] [expr {100.0 * (1 - $hf / [dict get $rw limit])}]] : "-"}]
                set fs [zt::check::fmt $f]
                if {$se > 0} { append fs " +- [zt::check::fmt $se]" }
                set h [expr {[dict exists $hand $row $c] ? [dict get $hand $row $c] : "-"}]
                # a bench that gave no figure: its note, and the row fails (no detail to print)
                set kind [expr {[zt::check::number $f] ? $b : "none"}]
                switch -- $kind {
                    none { set det "no figure: [expr {[dict exists $raw note] ? [dict get $raw note] : "see [dict get $d rundir]"}]" }
                    inl { set det [format "gain %.4f, %d points over %.3f V; against the photocurrent %.2f %%" [dict get $raw gain] [dict get $raw used] [dict get $raw span] [dict get $raw inl_iph]] }
                    droop { set k [dict get $raw cases [dict get $raw case]]
                            set e 0.0; dict for {case kk} [dict get $raw cases] { foreach x [list [dict get $kk exp_vr] [dict get $kk exp_vs]] { if {[string is double -strict $x]} { set e [expr {max($e, abs($x))}] } } }
                            set det [format "worst case %s; vr - vs there %.4f mV; the leak part (after the hold's first 0.5 us) %.4f mV, the operating point's leak %.4f mV" \
                                [dict get $raw case] [dict get $k dcds] [dict get $raw leak] $e]
                            if {[dict exists $raw second droop]} { append det [format "; second opinion (the operating point's leak plus the coupled kick) %.4f mV" [dict get $raw second droop]] } }
                    noise { set det [format "part at the hold caps %.1f +- %.1f uV (their sqrt(2kT/C) %.1f uV); the load's sqrt(2kT/C) %.1f uV; %d samples (%d reads x %d columns, the first read left out), lag-1 correlation %.2f; margin with %s standard errors" \
                                [dict get $raw cds_noise_caps] [dict get $raw cds_noise_caps_se] [dict get $raw floor_uv] [dict get $raw floor_out_uv] \
                                [dict get $raw samples] [dict get $raw reads] [dict get $raw cols] [dict get $raw rho1] [dict get $spec se_k]]
                            if {[dict exists $raw static_tran_uv]} { append det [format "; static case: transient %.1f uV, .noise %.1f uV; kT/C at -40/27/125 C %.1f/%.1f/%.1f uV (hand %.1f/%.1f/%.1f)" \
                                [dict get $raw static_tran_uv] [dict get $raw static_noise_uv] [dict get $raw ktc_-40] [dict get $raw ktc_27] [dict get $raw ktc_125] \
                                [dict get $raw ktc_hand_-40] [dict get $raw ktc_hand_27] [dict get $raw ktc_hand_125]] } }
                }
                append t "| $c | $view | $fs | [dict get $rw limit] | $margin | $h | $det |\n"
            }
        }
    } }
    return $t
}
