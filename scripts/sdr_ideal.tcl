#!/usr/bin/env tclsh
# sdr_ideal.tcl ?full|short?: the ideal-threshold switch bench against the
# sampling-time-error closed forms (hand/sampling.tcl). Runs the sweep's
# ngspice runs in parallel (runs/sdr_ideal/, fresh), prints a datasheet-like
# table with progress lines while it runs, and writes it to
# build/sdr_ideal/sdr_ideal.md. Exit 1 if any case misses its corrected form
# by 1 dB or more, or a run failed. `make sdr_ideal` runs the full sweep.
source [file join [file dirname [info script]] .. lib zt.tcl]
source [file join $zt::root hand sampling.tcl]

namespace eval zt::sdr_ideal {}

proc zt::sdr_ideal::fmt_db {v} {
    if {![string is double -strict $v]} { return "-" }
    return [format %.2f $v]
}
proc zt::sdr_ideal::sign_of {v floor} {
    if {![string is double -strict $v]} { return "-" }
    if {abs($v) < $floor} { return "0" }
    return [expr {$v < 0 ? "-" : "+"}]
}

# The report (markdown) of a sweep's rows.
proc zt::sdr_ideal::report {rows which wall} {
    set t "# Sampling-time error: ideal-threshold switch bench vs closed forms\n\n"
    append t "Written by `scripts/sdr_ideal.tcl $which` ([clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, wall $wall s, [zt::bench::jobs] runs at once).\n"
    append t "x = A w tTR / Vdd; SDR = fundamental over the rss of all harmonics (DC excluded), N = 64 coherent samples.\n"
    append t "seed: Hayasaka & Kobayashi as printed; corrected: hand/sampling.tcl (Kepler series for nmos/pmos/nmos_diff, first-order closed forms for cmos); "
    append t "exact: Newton on the instant equation at the bench's 64 instants; bench: ngspice held values; instant: the input at the crossing instants ngspice measured.\n"
    append t "HD2/HD3: bench, on sin(k th') in the fundamental's frame (signed); HD2 sign 0 = under 1e-6.\n\n"
    append t "| style | eps | x | set | seed dB | corrected dB | exact dB | bench dB | instant dB | bench-corr dB | HD2 | HD3 (mag) | HD2 sign | even/odd |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
        if {[dict get $r kgain] != 1e6} { continue }
        if {[dict exists $r error]} {
            append t "| [dict get $r style] | [dict get $r eps] | [dict get $r x] | [dict get $r set] | [fmt_db [dict get $r seed]] | [fmt_db [dict get $r corrected]] | [fmt_db [dict get $r exact]] | FAILED | | | | | | |\n"
            continue
        }
        set eo [expr {[dict get $r odd] > 0 ? [format %.1f [expr {20 * log10(max(1e-300, [dict get $r even]) / [dict get $r odd])}]] : "-"}]
        append t [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %+.2f | %+.3e | %.3e | %s | %s dB |\n" \
            [dict get $r style] [dict get $r eps] [dict get $r x] [dict get $r set] \
            [fmt_db [dict get $r seed]] [fmt_db [dict get $r corrected]] [fmt_db [dict get $r exact]] \
            [fmt_db [dict get $r bench]] [fmt_db [dict get $r instant]] [dict get $r diff] \
            [dict get $r hd2] [dict get $r hd3m] [sign_of [dict get $r hd2] 1e-6] $eo]
    }
    # the switch-resolution study: the same cases at lower control gain K
    set kr {}
    foreach r $rows {
        if {[lsearch -exact {nmos_diff nmos} [dict get $r style]] < 0} { continue }
        if {!(([dict get $r style] eq "nmos_diff" && [dict get $r x] == 0.01) || ([dict get $r style] eq "nmos" && [dict get $r x] == 0.05))} { continue }
        if {[dict get $r set] ne "s0" || [dict exists $r error]} { continue }
        lappend kr $r
    }
    if {[llength $kr] > 2} {
        append t "\n## Bench accuracy floor: switch control gain K\n\n"
        append t "The S switch's control is K times the overdrive. ngspice cuts the step as the control nears its threshold only to 0.75 of the remaining change plus 0.05 V, so at K = 1 a crossing is placed to within a time step; a large K makes the step converge onto it.\n"
        append t "err: max |held - exact held| over A across the 64 samples; even: rss of even harmonics over the fundamental.\n\n"
        append t "| style | x | K | exact dB | bench dB | bench-exact dB | err/A | even |\n|---|---|---|---|---|---|---|---|\n"
        foreach r [lsort -command {apply {{a b} {
                set c [string compare [dict get $a style] [dict get $b style]]
                if {$c} { return $c }
                return [expr {[dict get $a kgain] < [dict get $b kgain] ? -1 : 1}] }}} $kr] {
            append t [format "| %s | %s | %g | %.2f | %.2f | %+.3f | %.1e | %.1e |\n" [dict get $r style] [dict get $r x] \
                [dict get $r kgain] [dict get $r exact] [dict get $r bench] \
                [expr {[dict get $r bench] - [dict get $r exact]}] [dict get $r err] [dict get $r even]]
        }
    }
    # worst cases
    set worst 0.0; set werr 0.0; set wx 0.0
    foreach r $rows {
        if {[dict exists $r error] || [dict get $r kgain] != 1e6} { continue }
        set worst [expr {max($worst, abs([dict get $r diff]))}]
        set werr [expr {max($werr, [dict get $r err])}]
        set wx [expr {max($wx, abs([dict get $r bench] - [dict get $r exact]))}]
    }
    append t "\nWorst |bench - corrected| [format %.3f $worst] dB; worst |bench - exact| [format %.4f $wx] dB; worst held-value error [format %.1e $werr] of A (K = 1e6).\n"
    # x alone sets the result: nmos over the (A, f, tTR, Vdd) sets at each x
    set spread 0.0; set nsets 0
    foreach x $zt::sampling::x_full {
        set v {}
        foreach r $rows {
            if {[dict get $r style] eq "nmos" && [dict get $r x] == $x && [dict get $r kgain] == 1e6 && ![dict exists $r error]} {
                lappend v [dict get $r bench]
            }
        }
        if {[llength $v] > 1} {
            set nsets [expr {max($nsets, [llength $v])}]
            set v [lsort -real $v]
            set spread [expr {max($spread, [lindex $v end] - [lindex $v 0])}]
        }
    }
    if {$nsets > 1} {
        append t "x alone sets the result: nmos in $nsets (A, f, tTR, Vdd) sets at one x agree within [format %.3f $spread] dB.\n"
    }
    append t "\nShort-window sampling (second seed): 1 + 2r = e^r gives r = tau2/tau1 = [format %.4f [zt::sampling::short_window_ratio]].\n"
    return $t
}

proc zt::sdr_ideal::progress {name r} {
    if {[dict exists $r error]} {
        puts "  $name: FAILED [dict get $r error]"
    } else {
        puts [format "  %-34s bench %7.2f dB" $name [dict get $r hold sdr]]
    }
    flush stdout
}

proc zt::sdr_ideal::main {which} {
    if {$which ni {full short}} { zt::die "usage: sdr_ideal.tcl ?full|short?" }
    zt::need_tool ngspice
    zt::kit
    set cases [zt::sampling::cases $which]
    set rundir [zt::fresh_dir [file join $zt::root runs sdr_ideal]]
    puts "sdr_ideal $which: [expr {[llength $cases] / 2}] ngspice runs, [zt::bench::jobs] at once, in $rundir"
    flush stdout
    set t0 [clock milliseconds]
    set rows [zt::sampling::sweep $cases $rundir zt::sdr_ideal::progress]
    set wall [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set rep [report $rows $which $wall]
    set out [file join $zt::root build sdr_ideal sdr_ideal.md]
    zt::write_file $out $rep
    puts $rep
    puts "written $out"
    set bad 0
    foreach r $rows {
        if {[dict exists $r error] || ([dict get $r kgain] == 1e6 && abs([dict get $r diff]) >= 1.0)} { incr bad }
    }
    return $bad
}

if {[info exists argv0] && [file tail $argv0] eq "sdr_ideal.tcl"} {
    set which [expr {[llength $argv] ? [lindex $argv 0] : "full"}]
    exit [expr {[zt::sdr_ideal::main $which] ? 1 : 0}]
}
