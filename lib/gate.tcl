# gate.tcl: what the sign-off gate scripts (scripts/drc.tcl, lvs_klayout.tcl,
# lvs_netgen.tcl) share: the one-line tool error (exit 2), the kit's files
# (a missing kit says nokit), the Python that has KLayout's module, and a
# check that a layout holds its top cell. Source it, then set zt::gate::name.
namespace eval zt::gate {
    variable name gate
}
source [file join [file dirname [info script]] leafspice.tcl]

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

# n arguments (up to nopt more optional ones), none empty or option-like;
# else the usage line.
proc zt::gate::args {argv n usage {nopt 0}} {
    if {[llength $argv] < $n || [llength $argv] > $n + $nopt} { fail $usage }
    foreach a $argv {
        if {$a eq "" || [string match -* $a]} { fail "bad argument '$a'; $usage" }
    }
    return $argv
}

# Netlist lines with '+' continuations joined, comments ('*' lines) and blank
# lines dropped (zt::leafspice::lines, after any carriage returns).
proc zt::gate::netlist_lines {text} {
    return [zt::leafspice::lines [string map [list \r ""] $text]]
}

# The ports of ".subckt NAME" in a netlist text, in their order (key=value
# parameters on the line are left out). Raises an error when the netlist has
# no such subcircuit, has it twice, or its line names no port: the pin-order
# check cannot run then.
proc zt::gate::subckt_ports {text name} {
    set found {}
    foreach l [netlist_lines $text] {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] ne ".subckt" || [lindex $w 1] ne $name} continue
        if {[llength $found]} { error "two .subckt $name lines" }
        set ports {}
        foreach t [lrange $w 2 end] { if {[string first = $t] < 0} { lappend ports $t } }
        if {![llength $ports]} { error ".subckt $name names no port" }
        set found [list $ports]
    }
    if {![llength $found]} { error "no .subckt $name" }
    return [lindex $found 0]
}

# The pin-order check: a user instantiates the block by position, so the
# schematic's top .subckt must list its pins in the layout's order (both
# LVS tools pair top-level pins by name and do not see a swap). Returns ""
# when the two lists are the same, else what differs (pin names compared
# case-insensitively, as both tools do).
proc zt::gate::pin_order {sch lay} {
    set a [lmap p $sch {string tolower $p}]
    set b [lmap p $lay {string tolower $p}]
    if {$a eq $b} { return "" }
    if {[lsort $a] ne [lsort $b]} {
        return "pin sets differ: schematic {$sch}, layout {$lay}"
    }
    for {set i 0} {$i < [llength $a]} {incr i} {
        if {[lindex $a $i] ne [lindex $b $i]} break
    }
    return "pin order differs at position [expr {$i + 1}]: schematic [lindex $sch $i], layout [lindex $lay $i]"
}

# The text of one subcircuit of a netlist, ".subckt NAME ..." through its
# ".ends", lines as they are ('+' continuations kept). Raises an error when
# it is missing, given twice, unterminated or holds another .subckt.
proc zt::gate::subckt_text {text name} {
    set out {}
    set in 0
    set seen 0
    foreach raw [split [string map [list \r ""] $text] \n] {
        set w [regexp -all -inline {\S+} $raw]
        set kw [string tolower [lindex $w 0]]
        if {!$in} {
            if {$kw eq ".subckt" && [lindex $w 1] eq $name} {
                if {$seen} { error "two .subckt $name" }
                set in 1; set seen 1
                lappend out $raw
            }
            continue
        }
        if {$kw eq ".subckt"} { error ".subckt $name has no .ends before .subckt [lindex $w 1]" }
        lappend out $raw
        if {$kw eq ".ends"} { set in 0 }
    }
    if {!$seen} { error "no .subckt $name" }
    if {$in} { error ".subckt $name has no .ends" }
    return "[join $out \n]\n"
}

# What a run of the kit's run_drc.py left out of its full deck, read from the
# logs its decks wrote in rundir (<stem>_<top>_<deck>.log; drcdir is the
# kit's klayout/tech/drc folder). The full deck: the maximal deck
# (sg13g2_maximal, off with --disable_extra_rules), the antenna deck (only
# with --antenna), the density deck when density is 1, and the main deck
# with every class of its tables: one log "main" (--mp=1) on tables "main"
# whose switch lines ("FEOL enabled: true", BEOL, OFFGRID, ANGLE, PIN,
# FORBIDDEN, RECOMMENDED, and any other) all say true but "PreCheck DRC
# enabled", false; or (--mp>1) one log for each table run_drc.py lists from
# rule_decks/{feol,beol,forbidden,geometry,pin}, each with recommended rules
# on and precheck off. Returns one phrase per part missing, "" for none: a
# switch line missing from a log counts as missing (the check cannot read it).
proc zt::gate::drc_left_out {rundir stem top drcdir density} {
    set pre "${stem}_${top}_"
    set logs [dict create]
    foreach lf [glob -nocomplain -directory $rundir -- "${pre}*.log"] {
        dict set logs [string range [file rootname [file tail $lf]] [string length $pre] end] $lf
    }
    set out {}
    set want {sg13g2_maximal antenna}
    if {$density} { lappend want density }
    foreach d $want { if {![dict exists $logs $d]} { lappend out "no $d deck" } }
    if {[dict exists $logs main]} {
        set t [slurp [dict get $logs main]]
        if {![regexp -line {tables selected: main\s*$} $t]} { lappend out "main deck not on its table main" }
        set sw [dict create]
        foreach {- name v} [regexp -all -inline -line {: ([A-Za-z_ ]+) enabled: (true|false)\.?\s*$} $t] {
            dict set sw $name $v
        }
        foreach name {FEOL BEOL OFFGRID ANGLE PIN FORBIDDEN RECOMMENDED {PreCheck DRC}} {
            if {![dict exists $sw $name]} { lappend out "main deck log has no line '$name enabled'" }
        }
        dict for {name v} $sw {
            set on [expr {$name eq "PreCheck DRC" ? "false" : "true"}]
            if {$v ne $on} { lappend out "$name [expr {$on ? {off} : {on}}] in the main deck" }
        }
        return $out
    }
    if {![dict size [dict remove $logs sg13g2_maximal antenna density]]} { lappend out "no main deck (no log main, nor one of its tables)"; return $out }
    foreach sub {feol beol forbidden geometry pin} {
        set files [glob -nocomplain -directory [file join $drcdir rule_decks $sub] *.drc]
        if {![llength $files]} { lappend out "kit has no rule_decks/$sub tables" }
        foreach f [lsort $files] {
            set p [split [file rootname [file tail $f]] _]
            set name [expr {[llength $p] >= 3 ? [join [lrange $p 2 end] _] : [file rootname [file tail $f]]}]
            if {![dict exists $logs $name]} { lappend out "no log of the main deck's $sub table $name"; continue }
            set t [slurp [dict get $logs $name]]
            if {![regexp -line {RECOMMENDED enabled: true\s*$} $t]} { lappend out "RECOMMENDED not on in table $name" }
            if {![regexp -line {PreCheck DRC enabled: false\s*$} $t]} { lappend out "PreCheck DRC not off in table $name" }
        }
    }
    return $out
}
