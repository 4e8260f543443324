#!/usr/bin/env tclsh
# offset_sens.tcl rows cols style ?sample|all? ?-extracted? ?-ideal?: the offset row's
# second opinion (lib/sens.tcl) on a slice at the row's CI corner, term by
# term: one column from its leaves on the nominal models, each mismatch
# parameter moved by + and - one kit sigma (sample: the devices that carry
# one sample, as CI; all: every MOS and plate of the column, the common ones'
# share), at each of the spec's mismatch levels; -extracted adds the
# recomputation on the slice's tt extraction at each level (zt::sens::extracted);
# -ideal puts the column on an ideal source at each level instead of its pixel
# and sink (the pair bench's form, at bench_read's reset level less the drop).
# Prints the sigma per level and every term (uV); the gain the levels take
# is the nominal INL bench's, run first. Exit 0 when every run gave its terms.
source [file join [file dirname [info script]] .. lib zt.tcl]
foreach f {floorplan netlist bench checker flow runner mc sens} { source [file join $zt::root lib $f.tcl] }

set ext [expr {"-extracted" in $argv}]
set ideal [expr {"-ideal" in $argv}]
set args [lsearch -all -inline -not -regexp $argv {^-(extracted|ideal)$}]
if {[llength $args] ni {3 4}} { zt::die "usage: offset_sens.tcl rows cols style ?sample|all? ?-extracted? ?-ideal?" }
lassign $args rows cols style which
if {$which eq ""} { set which sample }
if {$which ni {sample all}} { zt::die "which devices: sample or all, got '$which'" }
set why [zt::floorplan::validate $rows $cols $style]
if {$why ne ""} { zt::die $why }
zt::kit
zt::need_tool ngspice
set t0 [clock seconds]
set c [lindex [dict get [zt::spec] mismatch corners_ci offset_sigma] 0]
set top [zt::floorplan::top_name $rows $cols $style]
set out [file join $zt::root build offset_sens]
set build [zt::flow::compile $rows $cols $style $out [expr {$ext ? "" : "netlist"}]]
set run [zt::fresh_dir [file join $build sens]]
puts stderr "offset_sens: nominal read and INL at $c (the levels' gain)"
set nominal [zt::cds::run_view [list $c $build/$top.spice] $top schematic {read inl} $run/nominal $run/nominal/results]
set gain [zt::mc::inputs $nominal $c gain]
set coltop [expr {$ideal ? [zt::mc::inputs $nominal $c coltop] : ""}]
set src [expr {$ideal ? "on an ideal source under [format %.4f $coltop] V" : "on its pixel and sink"}]
puts stderr "offset_sens: second opinion ($which devices, the column $src) at $c, gain [format %.4f $gain]"
set s [zt::sens::run $build/$top.spice $style $c $gain $run/schematic $which $coltop]
set ok 1
puts "# Offset second opinion: $top, $c, $which devices, the column $src, [dict get $s pars] parameters\n"
foreach l [dict keys [zt::mc::levels]] {
    set r [dict get $s $l]
    if {[llength [dict get $r bad]]} { puts "$l: [join [dict get $r bad] {; }]"; set ok 0; continue }
    puts [format "## %s: sigma %.2f uV at the held pair, %.2f uV through the buffer (as they stand: %.2f, %.2f uV)\n" $l \
        [dict get $r sigma_caps] [dict get $r sigma_buf] {*}[dict get $r nominal]]
    puts "| device | parameter | sigma | held +1 / -1 | buffer +1 / -1 | share of the power |\n|---|---|---|---|---|---|"
    set rows_ [lmap t [dict get $r terms] { lassign $t p q sg cp cm bp bm; list $p $q $sg $cp $cm $bp $bm [expr {(($bp - $bm) / 2.0) ** 2}] }]
    foreach t [lsort -real -decreasing -index 7 $rows_] {
        lassign $t p q sg cp cm bp bm w
        puts [format "| %s | %s | %.4g | %+.2f / %+.2f | %+.2f / %+.2f | %.2f %% |" $p $q $sg $cp $cm $bp $bm [expr {100.0 * $w / max(1e-30, [dict get $r sigma_buf] ** 2)}]]
    }
    puts ""
}
if {$ext} {
    set net [zt::flow::pex_netlist $build $top $c]
    foreach l [dict keys [zt::mc::levels]] {
        set x [zt::sens::extracted $net $top $style $c $l $gain $s $run/extracted]
        if {[llength [dict get $x bad]]} { puts "extracted $l: [join [dict get $x bad] {; }]"; set ok 0; continue }
        puts [format "## extracted, %s: sigma %.2f uV at the held pair, %.2f uV through the buffer (%d terms recomputed, %.1f %% of the schematic's power; %d carried)\n" $l \
            [dict get $x sigma_caps] [dict get $x sigma_buf] [dict get $x recomputed] [expr {100 * [dict get $x share_recomputed]}] [dict get $x carried]]
        puts "| device | parameter | held | buffer | |\n|---|---|---|---|---|"
        foreach t [dict get $x terms] { lassign $t p q tc tb how; puts [format "| %s | %s | %+.2f | %+.2f | %s |" $p $q $tc $tb $how] }
        puts ""
    }
}
puts "Wall time: [expr {[clock seconds] - $t0}] s on [exec nproc] cores ([zt::bench::jobs] runs at once)."
exit [expr {!$ok}]
