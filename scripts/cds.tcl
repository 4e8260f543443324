#!/usr/bin/env tclsh
# cds.tcl rows cols style: the CDS read benches (bench_read, bench_inl,
# bench_buffer, bench_droop, bench_noise) on a compiled array's schematic at every corner
# their rows name, printed as a table (the sign-off report runs them on the
# extracted view too). Run folders under build/<top>/cds.
source [file join [file dirname [info script]] .. lib zt.tcl]
foreach f {floorplan netlist bench checker flow runner plot} { source [file join $zt::root lib $f.tcl] }
if {[llength $argv] != 3} { zt::die "usage: cds.tcl rows cols style" }
lassign $argv rows cols style
set why [zt::floorplan::validate $rows $cols $style]
if {$why ne ""} { zt::die $why }
zt::kit
zt::need_tool ngspice
set top [zt::floorplan::top_name $rows $cols $style]
set out [file join $zt::root build cds_$top]
if {[catch {zt::flow::compile $rows $cols $style $out netlist} build]} { zt::die $build 1 }
set spec [zt::spec]
set cs [zt::cds::corners]
set pairs {}; foreach c $cs { lappend pairs $c $build/$top.spice }
puts stderr "cds: [join $cs {, }] on $top (the noise transients take a few minutes)"
set t0 [clock seconds]
set r [zt::cds::run_view $pairs $top schematic {read inl buffer droop noise} [zt::fresh_dir $out/sim] [zt::fresh_dir $out/results]]
# each row the read benches yield (the spec's measure); a figure with a
# standard error is printed with it and its margin taken with se_k of them
puts [format "%-9s %-6s %18s %8s %8s" row corner figure limit margin]
foreach b {inl droop noise} {
    foreach row [zt::rows_of bench_$b] {
        set l [dict get $spec rows $row limit]
        dict for {c d} [dict get $r $b] {
            set f [dict get $d figures $row]
            set se [expr {[dict exists $d figures ${row}_se] ? [dict get $d figures ${row}_se] : 0.0}]
            set fs [zt::check::fmt $f]
            if {$se > 0} { append fs " +- [zt::check::fmt $se]" }
            set part ""
            if {[dict exists $d raw cds_noise_caps]} { set part [format " (at the buffer's output; the part at the hold caps %.1f +- %.1f)" [dict get $d raw cds_noise_caps] [dict get $d raw cds_noise_caps_se]] }
            puts [format "%-9s %-6s %18s %8s %8s %s%s" $row $c $fs $l \
                [expr {[zt::check::number $f] ? [format %.3g [expr {$l - [zt::check::held [dict get $spec rows $row side] $f $se]}]] : "-"}] [dict get $spec rows $row unit] $part]
        }
    }
}
dict for {c d} [dict get $r buffer] {
    set f [dict get $d raw]
    puts [format "buffer    %-6s settles in %s ns of %.0f, error at t_buf %s mV" $c [zt::check::fmt [dict get $f ts_ns]] \
        [expr {1e9 * [dict get $spec buffer t_buf]}] [zt::check::fmt [dict get $f err_mv]]]
}
puts "wall [expr {[clock seconds] - $t0}] s"
