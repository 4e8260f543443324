# faults.tcl (sourced by run.tcl): the planted faults. Each fault is a patch
# of the project, tests/faults/<name>.patch (git diff at the project root;
# the text before its first "diff --git" line says it is a deliberate test
# bug, which gate must catch it and why). A fault's test copies the project's
# files into $::T(run)/faults/<name>/proj, applies the patch there,
# and runs the gate on the copy with the copy's own code (its compile.tcl,
# scripts/ and lib/, each a process of its own); the gate must fail there,
# where the unpatched project passes it. Nothing is planted in the project.

# The faults, sorted by name: name -> the gate that must catch it and the test
# that holds it (and, for a case's patch kept as it came, its file). Fixed,
# the same on every design; leaf.fault_patches_as_listed holds
# tests/faults/*.patch to it.
set ::FAULTS {
    bias_quarter     {gate "settling row at ss (scripts/row.tcl)"              test column.fault_bias_quarter_fails_settling}
    caps_quarter     {gate "CDS noise row at ff_hot (scripts/row.tcl)"         test column.fault_caps_quarter_fails_noise}
    drc_no_angle     {gate "KLayout full-deck DRC on the planted geometry case" test array.fault_drc_no_angle_caught}
    drc_no_antenna   {gate "KLayout full-deck DRC on the planted antenna case"  test array.fault_drc_no_antenna_caught}
    drc_no_beol      {gate "KLayout full-deck DRC on the planted back-end case" test array.fault_drc_no_beol_caught}
    drc_no_extra_rules {gate "KLayout full-deck DRC on the planted maximal-deck case" test array.fault_drc_no_extra_rules_caught}
    drc_no_feol      {gate "KLayout full-deck DRC on the planted front-end case" test array.fault_drc_no_feol_caught}
    drc_no_offgrid   {gate "KLayout full-deck DRC on the planted geometry case" test array.fault_drc_no_offgrid_caught}
    drc_no_recommended {gate "KLayout full-deck DRC on the planted back-end case (its recommended rule TM2.bR)" test array.fault_drc_no_recommended_caught}
    no_shield        {gate "the layout script's tile check (compile.tcl)"       test array.layout_check_fails_on_missing_shield}
    noise_over_sqrt2 {gate "CDS noise figure's second opinion at ff_hot (scripts/row.tcl -second)" test column.fault_noise_over_sqrt2_fails_second_opinion
                      patch fixtures/c-second-opinion/noise_over_sqrt2.patch}
    row_select_short {gate "KLayout and netgen LVS"                            test array.fault_row_select_short_to_column_fails_lvs}
    settling_no_rshunt {gate "current row at ss_1v32_m40c (scripts/row.tcl)" test column.fault_settling_no_rshunt_fails_current}
    spacing_cut      {gate "KLayout full-deck DRC, rule M2.b"                  test array.fault_spacing_cut_fails_drc}
    switch_missized  {gate "offset sigma row, Monte Carlo at tt (scripts/row.tcl)" test column.fault_switch_missized_fails_offset}
    via_open         {gate "KLayout and netgen LVS"                            test array.fault_cap_via_open_fails_lvs}
}
# A fault's patch: tests/faults/<name>.patch, or the file its entry names
# (patch, under tests/: a case's patch kept as it came, in tests/fixtures/).
proc fault_patch {name} {
    if {[dict exists $::FAULTS $name patch]} { return [file join $zt::root tests [dict get $::FAULTS $name patch]] }
    return [file join $zt::root tests faults $name.patch]
}

# The project's files as paths from the root: git's tracked files and new ones
# it does not ignore (so no build/, runs/ or generated views); without a git
# checkout, every file outside .git, build/ and runs/.
proc project_files {} {
    return [fixture project_files {
        if {![catch {exec git -C $zt::root ls-files -z --cached --others --exclude-standard} out]} {
            set fs {}
            foreach f [split [string trimright $out \0] \0] {
                if {[file isfile [file join $zt::root $f]]} { lappend fs $f }
            }
        } else {
            set fs {}
            foreach f [tree_files $zt::root] {
                if {[lindex [file split $f] 0] ni {.git build runs}} { lappend fs $f }
            }
        }
        if {![llength $fs]} { error "no project files found under $zt::root" }
        set fs
    }]
}
# Every file under dir (hidden ones too), as paths from dir.
proc tree_files {dir {pre ""}} {
    set out {}
    set d [file join $dir {*}$pre]
    foreach f [lsort -unique [concat [glob -nocomplain -tails -directory $d -types f *] \
                                     [glob -nocomplain -tails -directory $d -types {f hidden} *]]] {
        lappend out [file join {*}$pre $f]
    }
    foreach s [lsort -unique [concat [glob -nocomplain -tails -directory $d -types d *] \
                                     [glob -nocomplain -tails -directory $d -types {d hidden} *]]] {
        if {$s in {. ..}} continue
        lappend out {*}[tree_files $dir [concat $pre [list $s]]]
    }
    return $out
}

proc file_bytes {path} {
    set f [open $path rb]; set b [read $f]; close $f; return $b
}

# Copy the project into dir/proj (made fresh) and apply patch there. Raises
# when the patch is missing, does not apply, or leaves the copy byte for byte
# the project. Returns the copy's root.
proc fault_apply {patch dir} {
    set patch [file normalize $patch]
    if {![file isfile $patch]} { error "fault patch $patch is missing" }
    set dir [zt::fresh_dir $dir]
    set proj [file join $dir proj]
    set files [project_files]
    foreach f $files {
        file mkdir [file dirname [file join $proj $f]]
        file copy [file join $zt::root $f] [file join $proj $f]
    }
    # git apply outside any repository: the run folder lies inside the
    # project's own work tree, where git apply would skip every path outside
    # the current folder and still exit 0
    lassign [run_cmd env GIT_CEILING_DIRECTORIES=$dir git -C $proj apply $patch] rc msg
    if {$rc} { error "fault patch [file tail $patch] does not apply: [lindex [split [string trim $msg] \n] 0]" }
    set changed {}
    foreach f $files {
        if {[file_bytes [file join $proj $f]] ne [file_bytes [file join $zt::root $f]]} { lappend changed $f }
    }
    foreach f [tree_files $proj] { if {$f ni $files} { lappend changed $f } }
    if {![llength $changed]} { error "fault patch [file tail $patch] left the copy identical to the project" }
    return $proj
}

# The patched copy of one listed fault, made once a run.
proc fault_project {name} {
    if {![dict exists $::FAULTS $name]} { error "no fault '$name' (faults: [join [dict keys $::FAULTS] {, }])" }
    return [fixture fault_project_$name { fault_apply [fault_patch $name] [file join $::T(run) faults $name] }]
}

# The fault's copy compiled by its own compile.tcl (views: "" for all), as a
# 2x2 of the spec's first style (the faults patch that style's leaves), once a
# run: {rc exit-code msg output build folder}. The caller judges rc.
proc fault_compile {name {views ""}} {
    return [fixture fault_compile_${name}_$views {
        set proj [fault_project $name]
        set out [file join $::T(run) faults $name build]
        set cmd [list tclsh [file join $proj compile.tcl] 2 2 [first_style] -out $out]
        if {$views ne ""} { lappend cmd -views $views }
        lassign [run_cmd {*}$cmd] rc msg
        dict create rc $rc msg $msg build [file join $out [top_of [first_style]]]
    }]
}

# The row gate of each fault a row catches: row, corners and row.tcl's options
# (the counts from the spec). One place: the tests and the run's background
# start read it.
proc fault_row_args {name} {
    set s [zt::spec]
    switch -- $name {
        bias_quarter    { return [list settling ss] }
        settling_no_rshunt { return [list current ss_1v32_m40c] }
        caps_quarter    { return [list cds_noise ff_hot -samples [dict get $s benches noise fault_samples]] }
        noise_over_sqrt2 { return [list cds_noise ff_hot -samples [dict get $s benches noise fault_samples] -second] }
        switch_missized { return [list offset_sigma [lindex [dict get $s mismatch corners_ci offset_sigma] 0] \
                              -seeds [dict get $s rows offset_sigma cond seeds_ci]] }
        default { error "fault $name has no row gate" }
    }
}
proc fault_rows {} { return {bias_quarter caps_quarter noise_over_sqrt2 settling_no_rshunt switch_missized} }
# A fault's row gate, run as a background job (bg_result: started by the run
# ahead of the column level, or here).
proc fault_row_gate {name} {
    return [bg_result fault_row/$name [list fault_row $name {*}[fault_row_args $name]]]
}

# One spec row's bench on the fault's compiled schematic, by the copy's own
# scripts/row.tcl: {rc exit-code (0 pass, 1 fail, 2 error) line its last
# line out all output results its result folder}.
proc fault_row {name row corners args} {
    set b [fault_compile $name netlist]
    if {[dict get $b rc]} { error "compile of the $name copy failed: [dict get $b msg]" }
    set out [file join $::T(run) faults $name row]
    lassign [run_cmd tclsh [file join [fault_project $name] scripts row.tcl] [dict get $b build] $row $corners \
        -out $out {*}$args] rc msg
    return [dict create rc $rc line [lindex [split [string trim $msg] \n] end] out $msg results [file join $out results]]
}

# A sign-off gate's command line (zt::flow::<gate>_cmd: drc, lvsk, lvsn) as
# the fault's copy builds it, running the copy's own scripts.
proc fault_gate_cmd {name gate args} {
    set proj [fault_project $name]
    set i [interp create]
    try {
        $i eval [list set argv {}]
        $i eval [list source [file join $proj lib zt.tcl]]
        $i eval [list source [file join $proj lib flow.tcl]]
        set cmd [$i eval [list zt::flow::${gate}_cmd {*}$args]]
    } finally {
        interp delete $i
    }
    if {[string first [file join $proj scripts] $cmd] < 0} { error "$gate command does not run the $name copy's scripts: $cmd" }
    return $cmd
}
