# Leaf level, the planted faults' harness (tests/faults.tcl): the patches in
# tests/faults/ are the listed ones, each says what it is, and each applies to
# a copy of the project and changes it; a patch that is missing, garbled, empty
# or changes nothing makes the harness raise. The gates themselves run on the
# copies at the column and array levels.

test leaf.fault_patches_as_listed {
    # the project's own faults are tests/faults/*.patch; a case's patch, kept
    # as it came, is named by its entry (patch) and lies in tests/fixtures/
    set own {}; dict for {n d} $::FAULTS { if {![dict exists $d patch]} { lappend own $n } }
    set have [lmap f [lsort [glob -nocomplain -directory [file join $zt::root tests faults] *.patch]] {file rootname [file tail $f]}]
    expect {$have eq [lsort $own] && [dict keys $::FAULTS] eq [lsort [dict keys $::FAULTS]]} \
        "tests/faults/*.patch are the listed faults of the project's own, the list in sorted order (have: $have)"
    dict for {name d} $::FAULTS {
        set text [zt::read_file [fault_patch $name]]
        set i [string first "\ndiff --git a/" $text]
        expect {$i > 0} "$name.patch: a header, then a git diff"
        set head [string range $text 0 $i]
        expect {[string match "Deliberate test bug:*" $head]} "$name.patch starts by saying it is a deliberate test bug"
        expect {[string match "*Fault $name:*" $head] && [string match "*Gate* that must catch it:*" $head]} "$name.patch's header names the fault and its gate"
        if {[dict exists $d patch]} {
            expect {[string match "fixtures/*" [dict get $d patch]]} "$name: a case's patch lies in tests/fixtures/"
        } else {
            expect {[string match "*Why th*gate*:*" $head]} "$name.patch's header says why that gate"
            expect {[string first [dict get $d test] $head] >= 0} "$name.patch's header names its test [dict get $d test]"
        }
        # every file the patch touches is a project file (paths a/... b/... from the root)
        foreach {- a b} [regexp -all -inline -line {^diff --git a/(\S+) b/(\S+)$} $text] {
            expect {$a eq $b && $a in [project_files]} "$name.patch edits the project file $a"
        }
    }
}

test leaf.fault_patches_apply_to_a_copy {
    # each listed patch applies to a copy of the project and changes it (the
    # copies are the ones the column and array levels run their gates on)
    dict for {name d} $::FAULTS {
        set proj [fault_project $name]
        expect {[file isfile [file join $proj compile.tcl]]} "$name copy holds the project"
        expect {[file normalize $proj] eq [file normalize [file join $::T(run) faults $name proj]]} "$name copy in its run folder"
    }
    # and the project itself stays unpatched
    foreach {f s} {leaves/col_bias/col_bias.spice "w=1.25u" leaves/cds_caps/cds_caps.spice "w=3.5u"} {
        expect {[string first $s [zt::read_file [file join $zt::root $f]]] < 0} "the project's $f holds no planted fault"
    }
    expect {[string first col_sh_nmos_missized [zt::read_file [file join $zt::root lib netlist.tcl]]] < 0} "the project's netlister plants nothing"
}

test leaf.fault_harness_rejects_bad_patches {
    # the harness's input removed or garbled: it must raise, never pass
    set cases [file join $zt::root tests cases]
    foreach {what patch want} [list \
        missing   [file join $cases no_such_fault.patch]  "*is missing*" \
        garbled   [file join $cases fault_garbled.patch]  "*does not apply*" \
        no_diff   [file join $cases fault_no_diff.patch]  "*does not apply*" \
        no_change [file join $cases fault_noop.patch]     "*identical to the project*"] {
        set code [catch {fault_apply $patch [file join $::T(run) faults_cases $what]} msg]
        puts "  $what: [expr {$code ? $msg : "applied"}]"
        expect {$code == 1 && [string match $want $msg]} "a $what patch makes the harness raise ($want; got: $msg)"
    }
    # a fault not in the list has no patch to run
    expect {[catch {fault_project no_such_fault} msg] == 1 && [string match "no fault*" $msg]} "an unlisted fault raises ($msg)"
}
