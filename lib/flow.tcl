# flow.tcl: the sign-off steps as procs, shared by scripts/signoff.tcl (make)
# and the tests, so both run the same gates the same way.
namespace eval zt::flow {}

# Run several shell commands at once (each in the background, output to a
# file) and wait for all. jobs: dict name -> {dir cmd}. Returns dict name ->
# {rc N out TEXT secs S}, S the job's wall time from its start to the poll
# that saw it end (within 0.2 s). Each command is one ngspice/klayout/netgen
# run with one thread.
# At most max run at once (0: ZT_JOBS when set, else all of them), the next
# starting as one ends.
proc zt::flow::parallel {jobs {max 0}} {
    if {$max <= 0} {
        set max [dict size $jobs]
        if {[info exists ::env(ZT_JOBS)] && [string is integer -strict $::env(ZT_JOBS)] && $::env(ZT_JOBS) > 0} {
            set max $::env(ZT_JOBS)
        }
    }
    set left [dict keys $jobs]
    set running {}
    set out [dict create]
    set started [dict create]
    # a progress line every 30 s of waiting: which jobs run, how many are done
    set next [expr {[clock milliseconds] + 30000}]
    while {[llength $left] || [llength $running]} {
        if {[clock milliseconds] >= $next} {
            zt::progress [join [dict keys $jobs] /] [dict size $out] [dict size $jobs] $running
            set next [expr {[clock milliseconds] + 30000}]
        }
        while {[llength $running] < $max && [llength $left]} {
            set left [lassign $left name]
            set dir [lindex [dict get $jobs $name] 0]
            set cmd [lindex [dict get $jobs $name] 1]
            file mkdir $dir
            file delete -force $dir/job.rc
            dict set started $name [clock milliseconds]
            exec sh -c "( $cmd ) > '$dir/job.out' 2>&1; echo \$? > '$dir/job.rc'" < /dev/null &
            lappend running $name
        }
        set still {}
        foreach name $running {
            set dir [lindex [dict get $jobs $name] 0]
            if {![file exists $dir/job.rc] || [file size $dir/job.rc] == 0} { lappend still $name; continue }
            dict set out $name [dict create rc [string trim [zt::read_file $dir/job.rc]] \
                out [zt::read_file $dir/job.out] \
                secs [format %.1f [expr {([clock milliseconds] - [dict get $started $name]) / 1000.0}]]]
        }
        set running $still
        if {[llength $running]} { after 200 }
    }
    # in the order the jobs were given
    set res [dict create]
    foreach name [dict keys $jobs] { dict set res $name [dict get $out $name] }
    return $res
}

proc zt::flow::script {name} { return [file join $::zt::root scripts $name] }
proc zt::flow::q {s} { return '[string map {' '\\''} $s]' }

# Command lines of each gate (tclsh scripts/...), for parallel or alone.
proc zt::flow::drc_cmd {gds top rundir} {
    return "tclsh [q [script drc.tcl]] [q $gds] [q $top] [q $rundir]"
}
# order: Magic's extraction, to hold the schematic's top pin order to
# (lvs_klayout.tcl's ORDER_SPICE); pins: order or names (lvs_netgen.tcl).
proc zt::flow::lvsk_cmd {gds top cdl rundir {order ""}} {
    set c "tclsh [q [script lvs_klayout.tcl]] [q $gds] [q $top] [q $cdl] [q $rundir]"
    if {$order ne ""} { append c " [q $order]" }
    return $c
}
proc zt::flow::lvsn_cmd {lay sch top rundir {pins order}} {
    return "tclsh [q [script lvs_netgen.tcl]] [q $lay] [q $sch] [q $top] [q $rundir] $pins"
}
# Each leaf of a build through both LVS tools against its own netlist.
proc zt::flow::leaves_cmd {build top rundir} {
    return "tclsh [q [script lvs_leaves.tcl]] [q $build] [q $top] [q $rundir]"
}

# The gate's verdict from its exit code: 0 pass, 1 fail, other a tool error.
proc zt::flow::verdict {rc} {
    switch -- $rc { 0 {return pass} 1 {return fail} default {return error} }
}

# Run the layout gates on a build folder at once: DRC, both LVS tools on the
# top (with the pin-order check) and the leaf LVS (each leaf through both
# tools). Returns dict drc/lvs_klayout/lvs_netgen/lvs_leaves -> {rc verdict
# line secs dir}: secs the gate's wall time, dir its run folder.
proc zt::flow::gates {build top rundir} {
    set jobs [dict create \
        drc         [list $rundir/drc [drc_cmd $build/$top.gds $top $rundir/drc]] \
        lvs_klayout [list $rundir/lvsk [lvsk_cmd $build/$top.gds $top $build/$top.cdl $rundir/lvsk $build/$top.lvs.spice]] \
        lvs_netgen  [list $rundir/lvsn [lvsn_cmd $build/$top.lvs.spice $build/$top.spice $top $rundir/lvsn]] \
        lvs_leaves  [list $rundir/lvsl [leaves_cmd $build $top $rundir/lvsl]]]
    set r [parallel $jobs]
    set out [dict create]
    dict for {k v} $r {
        set line [lindex [split [string trim [dict get $v out]] \n] end]
        dict set out $k [dict create rc [dict get $v rc] verdict [verdict [dict get $v rc]] line $line \
            secs [dict get $v secs] dir [lindex [dict get $jobs $k] 0]]
    }
    return $out
}

# Compile rows x cols into out/; returns the build folder or raises.
# Runs as one job of parallel (its progress lines while Magic draws and extracts).
proc zt::flow::compile {rows cols style out {views {}}} {
    set cmd "tclsh [q [file join $::zt::root compile.tcl]] [q $rows] [q $cols] [q $style] -out [q $out]"
    if {$views ne ""} { append cmd " -views [q $views]" }
    set dir [file join $out .compile-[pid]]
    set r [dict get [parallel [dict create compile [list $dir $cmd]]] compile]
    file delete -force $dir
    if {[dict get $r rc] != 0} { error "compile $rows $cols $style: [string trim [dict get $r out]]" }
    return [file join $out [zt::floorplan::top_name $rows $cols $style]]
}

# Extracted netlist for a corner: the one made with the corner's RC style
# (compile extracts each CI corner's style; ff_hot shares ff's low R, low C).
proc zt::flow::pex_netlist {build top corner} {
    set f [file join $build $top.pex.$corner.spice]
    if {[file exists $f]} { return $f }
    set rc [dict get [zt::corner $corner] rc]
    dict for {c cd} [dict get [zt::spec] corners] {
        set g [file join $build $top.pex.$c.spice]
        if {[dict get $cd rc] eq $rc && [file exists $g]} { return $g }
    }
    return $f
}

# The CDS read benches on the extracted netlists, each corner on its RC extraction.
# opts: more run_view options (CI's noise_samples).
proc zt::flow::cds_extracted {build top corners which rundir resultdir {only {}} {opts {}}} {
    set pairs {}
    foreach c $corners { lappend pairs $c [pex_netlist $build $top $c] }
    return [zt::cds::run_view $pairs $top extracted $which $rundir $resultdir \
        [dict merge [dict create schematic [file join $build $top.spice] only $only] $opts]]
}

# bench_settling on the extracted netlists, each corner on its own RC extraction.
proc zt::flow::settling_extracted {build top corners rundir resultdir} {
    set pairs {}
    foreach c $corners { lappend pairs $c [pex_netlist $build $top $c] }
    return [zt::bench::run_settling_each $pairs $top extracted $rundir $resultdir]
}

# The instance list a build was made from (<top>.inst.tcl, read in a safe
# interpreter): the list of instance dicts.
proc zt::flow::instances {build} {
    set f [file join $build [file tail $build].inst.tcl]
    if {![file isfile $f]} { error "no instance list $f" }
    set i [interp create -safe]
    set code [catch {$i eval [zt::read_file $f]; $i eval {set zt_instances}} insts]
    interp delete $i
    if {$code} { error "cannot read the instance list $f: $insts" }
    return $insts
}

# Column S/H height (the stretch row): the tiles below the pixels (pix_<r>_<c>)
# in column 0 of the build's instance list, bottom to top, from the sizes the
# layout wrote (tiles.tcl). Writes the layout result file.
proc zt::flow::cell_height {build resultdir} {
    set tiles [zt::read_file [file join $build tiles.tcl]]
    set col0 {}
    set pix {}
    foreach i [instances $build] {
        if {[dict get $i col] != 0} continue
        if {[string match pix_* [dict get $i name]]} { lappend pix [dict get $i stack]; continue }
        lappend col0 [list [dict get $i stack] [dict get $i leaf]]
    }
    if {![llength $pix] || ![llength $col0]} { error "cell_height: $build's column 0 has no pixel or no tile" }
    set p0 [tcl::mathfunc::min {*}$pix]
    set h 0.0
    set n 0
    foreach sl [lsort -integer -index 0 $col0] {
        lassign $sl stack leaf
        if {$stack >= $p0} continue
        if {![dict exists $tiles $leaf]} { error "cell_height: no tile size for $leaf in tiles.tcl" }
        set h [expr {$h + [lindex [dict get $tiles $leaf] 1]}]
        incr n
    }
    if {!$n} { error "cell_height: no tile below the pixels in $build" }
    if {$resultdir ne ""} {
        zt::bench::write_result [file join $resultdir layout.tcl] layout layout layout [list cell_height $h] $tiles
    }
    return $h
}
