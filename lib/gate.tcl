# gate.tcl: what the sign-off gate scripts (scripts/drc.tcl, lvs_klayout.tcl,
# lvs_netgen.tcl) share: the one-line tool error (exit 2), the kit's files
# (a missing kit says nokit), the Python that has KLayout's module, and a
# check that a layout holds its top cell. Source it, then set zt::gate::name.
namespace eval zt::gate {
    variable name gate
}

# One line on stderr, exit 2: a tool error, bad arguments or no kit.
proc zt::gate::fail {msg} {
    variable name
    puts stderr "$name: $msg"
    exit 2
}

proc zt::gate::slurp {path} {
    set f [open $path]; set t [read $f]; close $f
    return $t
}

# A file of the kit, by its path under $PDK_ROOT/ihp-sg13g2.
proc zt::gate::kit_file {args} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "nokit: PDK_ROOT is not set (want \$PDK_ROOT/ihp-sg13g2)"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} { fail "nokit: no kit at $kit" }
    set p [file join $kit {*}$args]
    if {![file isfile $p]} { fail "nokit: kit has no $p" }
    return $p
}

# $PYTHON_EXE (else python3), checked for the klayout modules given.
proc zt::gate::python_exe {{mods {klayout.db}}} {
    global env
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        set py $env(PYTHON_EXE)
    } else {
        set py python3
    }
    if {[auto_execok $py] eq ""} { fail "missing tool: python ($py) not found" }
    if {[catch {exec $py -c "import [join $mods {, }]" 2>@1} err]} {
        fail "missing tool: $py has no klayout module ([lindex [split $err \n] end])"
    }
    return $py
}

# The layout must hold the top cell (the decks crash later without it).
proc zt::gate::need_top {py gds top} {
    set code {
import sys, klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
print("FOUND" if ly.has_cell(sys.argv[2]) else "MISSING")
}
    if {[catch {exec $py -c $code $gds $top 2>@1} res]} {
        fail "cannot read $gds: [lindex [split $res \n] end]"
    }
    if {[lindex [split [string trim $res] \n] end] ne "FOUND"} {
        fail "cell $top not in $gds"
    }
}

# Exactly n arguments, none empty or option-like; else the usage line.
proc zt::gate::args {argv n usage} {
    if {[llength $argv] != $n} { fail $usage }
    foreach a $argv {
        if {$a eq "" || [string match -* $a]} { fail "bad argument '$a'; $usage" }
    }
    return $argv
}
