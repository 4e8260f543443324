# Column level, the full grid (make corners): the plan covers every point the
# spec's grid names, each row at the points its own conditions leave free;
# the grid table's verdict at its worst point, both sides of a limit and for
# a missing point; the grid runner itself on one point (make corners runs
# all 45 on the schematic; noise at the 15 hot points takes most of it).

test column.grid_plan_covers_the_spec_grid {
    set g [dict get [zt::spec] grid]
    set pts [zt::grid_points]
    expect {[llength $pts] == [llength [dict get $g mos]] * [llength [dict get $g vdd]] * [llength [dict get $g temp]]} "[llength $pts] points"
    # every point names its MOS section, supply and temperature, with the paired cap and diode
    foreach p $pts {
        set c [zt::corner $p]
        expect {[dict get $c mos] in [dict get $g mos] && [lsearch -real [dict get $g vdd] [dict get $c vdd]] >= 0 && [dict get $c temp] in [dict get $g temp]} "$p in the grid"
        expect {[dict get $c cap] eq [dict get [zt::spec] grid_pair [dict get $c mos] cap]} "$p cap paired"
    }
    expect {[lsort -unique $pts] eq [lsort $pts]} "no point twice"
    set plan [zt::grid::plan]
    expect {[llength [dict get $plan settling points]] == [llength $pts]} "settling and current at every point"
    expect {[llength [dict get $plan inl points]] == [llength $pts]} "INL and buffer at every point"
    foreach b {droop noise} row {droop cds_noise} {
        set ps [dict get $plan $b points]
        expect {[llength $ps] == [llength $pts] / [llength [dict get $g temp]]} "$b at the hot points"
        foreach p $ps { expect {[dict get [zt::corner $p] temp] == [dict get [zt::spec] grid_rows $row temp]} "$b $p at the row's temperature" }
    }
    foreach p [zt::grid::points_for current] { expect {[dict get [zt::corner $p] vdd] == 1.32} "current held at 1.32 V ($p)" }
    catch {zt::corner xx_1v08_125c} e
    expect {[string match "*no corner*" $e]} "an unknown point is an error: $e"
}

test column.grid_verdict_edges {
    # the grid table on synthetic figures: the worst point is the largest for
    # a max-row, the row fails just past its limit there and passes just
    # inside, and a point with no figure fails the row
    set lim [dict get [zt::row cds_inl] limit]
    set pts [zt::grid::points_for cds_inl]
    foreach {x want} {1.02 fail 0.98 pass} {
        set res {}
        set i 0
        foreach p $pts { lappend res [list bench [zt::measure cds_inl] corner $p view schematic figures [list cds_inl [expr {$i == 7 ? $lim * $x : 0.1 * $lim}]]]; incr i }
        set t [zt::grid::row_table cds_inl $res]
        expect {[dict get $t point] eq [lindex $pts 7]} "worst point found"
        expect {[zt::grid::verdict cds_inl $t] eq $want} "limit x $x: $want"
    }
    # a figure with a standard error is held with it, as the checker holds it:
    # 0.9 of the limit with se 0.04 / 0.06 of it (se_k 2) passes / fails, and
    # the worst point is the one whose held value is worst
    set k [dict get [zt::spec] se_k]
    foreach {se want} {0.04 pass 0.06 fail} {
        set res {}
        set i 0
        foreach p $pts {
            set f [expr {$i == 3 ? [list cds_inl [expr {0.9 * $lim}] cds_inl_se [expr {$se * $lim}]] : [list cds_inl [expr {0.92 * $lim}]]}]
            lappend res [list bench [zt::measure cds_inl] corner $p view schematic figures $f]; incr i
        }
        set t [zt::grid::row_table cds_inl $res]
        expect {[dict get $t point] eq [lindex $pts 3]} "worst point by held value (0.9 + $k x $se against 0.92)"
        expect {[zt::grid::verdict cds_inl $t] eq $want} "0.9 +- $se of the limit: $want"
    }
    set t [zt::grid::row_table cds_inl [lrange $res 1 end]]
    expect {[zt::grid::verdict cds_inl $t] eq "fail" && [lindex $pts 0] in [dict get $t missing]} "a missing point fails"
    # a min-row takes the smallest (no grid row is one today; the checker's rule)
    expect {[zt::check::worse min 1 2] && ![zt::check::worse max 1 2]} "sides"
}

test column.grid_runner_on_one_point {
  foreach style [styles] {
    puts "  style $style"
    # the make corners path on one hot skewed point (every bench but noise):
    # its decks load that point's sections, supply and temperature, each row
    # gets its figure there, and the report names the point
    set p fs_1v32_125c
    set dir [zt::fresh_dir [srun grid $style]]
    zt::grid::run [slice_netlist $style] [top_of $style] $dir/sim $dir/results [list $p] {read inl buffer droop}
    set res [zt::check::load_results $dir/results]
    set c [zt::corner $p]
    foreach row [concat [zt::rows_of bench_settling] [zt::rows_of bench_inl] [zt::rows_of bench_droop]] {
        set t [zt::grid::row_table $row $res]
        expect {[dict exists $t values $p] && [string is double -strict [dict get $t values $p]]} "$row has a figure at $p"
        puts "  $row at $p: [zt::grid::fmt [dict get $t values $p]] [dict get [zt::row $row] unit]"
    }
    foreach b {settling_schematic inl_schematic droop_schematic buffer_schematic} {
        set f [expr {$b eq "settling_schematic" ? "deck.sp" : "array.sp"}]
        set txt [zt::read_file [file join $dir sim ${b}_$p $f]]
        expect {[regexp "cornerMOSlv.lib [dict get $c mos]\n" $txt] && [regexp "cornerCAP.lib [dict get $c cap]\n" $txt]} "$b at $p loads its sections"
        expect {[regexp "\n.temp [dict get $c temp]\n" $txt]} "$b at $p at [dict get $c temp] C"
    }
    set rep [zt::grid::report $res]
    expect {[string match "*| fs |*" $rep] && [string match "*1.32 V 125 C*" $rep]} "report has the point's cell"
  }
}

test column.grid_held_points {
  foreach style [styles] {
    puts "  style $style"
    # the grid points the spec holds rows at beside their own corners (where
    # make corners found them worse), run here as on every landing: bench_settling
    # for settling and current, bench_inl for the INL; each is a grid point of
    # the row's own grid subset, each gives its figure, and the checker holds the
    # row there (a miss goes to UNMET like any other)
    set s [zt::spec]
    set held [dict get $s grid_held]
    dict for {row pts} $held {
        foreach p $pts { expect {$p in [zt::grid::points_for $row]} "$row held at $p, a point of its grid" }
    }
    set res [results_of $style]
    settling_held $style
    # bench_inl at its grid points (a fixture: the INL's second opinion reads it too)
    inl_held $style
    set all [zt::check::load_results $res]
    set v [zt::check::verdicts $s $all]
    dict for {row pts} $held {
        set r [zt::row $row]
        foreach p $pts {
            set f ""
            foreach x $all { if {[dict get $x corner] eq $p && [dict exists $x figures $row]} { set f [dict get $x figures $row] } }
            puts [format "  %-9s at %-13s %s %s (limit %s); the row over its corners and grid_held: %s" $row $p [zt::check::fmt $f] \
                [dict get $r unit] [dict get $r limit] [string toupper [dict get $v $row verdict]]]
            expect {[string is double -strict $f]} "$row has a figure at $p"
            # the hold is real: the row's verdict there is the figure against the limit
            set one [zt::check::row_verdict $row [dict merge $r [list cond [list corners $p]]] $all]
            expect {[dict get $one verdict] eq ([zt::check::worse [dict get $r side] $f [dict get $r limit]] ? "fail" : "pass")} "$row at $p held against its limit"
            if {[dict get $one verdict] eq "fail"} {
                expect {[dict get $v $row verdict] eq "fail" && $row in [zt::check::unmet $s $v]} "$row missed at $p stands in UNMET"
            }
        }
    }
  }
}
