# leafspice.tcl: read a leaf's SPICE file, the one description of its devices.
# Used by the netlister (to copy subckts), by the layout scripts (device sizes)
# and by tests. Handles only what the leaves use: one .subckt per block,
# X-instances with key=value parameters, '*' comments, '+' continuations.
namespace eval zt::leafspice {}

# Return the logical lines of a SPICE text, continuations joined, comments dropped.
proc zt::leafspice::lines {text} {
    set out {}
    foreach raw [split $text \n] {
        set l [string trim $raw]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else {
            lappend out $l
        }
    }
    return $out
}

# Parse a SPICE file; return a dict subckt-name -> {ports {...} devices {...}}
# where each device is a dict {name model nets params}.
proc zt::leafspice::parse {path} {
    set f [open $path r]; set text [read $f]; close $f
    return [parse_text $text]
}

proc zt::leafspice::parse_text {text} {
    set result [dict create]
    set cur ""
    foreach l [lines $text] {
        set w [regexp -all -inline {\S+} $l]
        set kw [string tolower [lindex $w 0]]
        if {$kw eq ".subckt"} {
            set cur [lindex $w 1]
            dict set result $cur ports [lrange $w 2 end]
            dict set result $cur devices {}
        } elseif {$kw eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string match -nocase x* $kw]} {
            set nets {}; set params [dict create]
            foreach tok [lrange $w 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $tok -> k v]} {
                    dict set params [string tolower $k] $v
                } else {
                    lappend nets $tok
                }
            }
            set model [lindex $nets end]
            set nets [lrange $nets 0 end-1]
            dict with result $cur {
                lappend devices [dict create name [lindex $w 0] model $model nets $nets params $params]
            }
        }
    }
    return $result
}

# Convert a SPICE length like 2u, 0.13u, 130n, 2e-6 to micrometres (a double).
proc zt::leafspice::um {v} {
    set v [string tolower $v]
    if {[regexp {^([-+0-9.eE]+)(u|n|p|m)?$} $v -> num unit]} {
        switch -- $unit {
            u {return [expr {double($num)}]}
            n {return [expr {$num / 1000.0}]}
            p {return [expr {$num / 1.0e6}]}
            m {return [expr {$num * 1000.0}]}
            "" {return [expr {$num * 1.0e6}]}
        }
    }
    error "zt::leafspice::um: not a length: $v"
}

# Path of a leaf's SPICE file, from the repository root.
proc zt::leafspice::leaf_path {root leaf} {
    return [file join $root leaves $leaf $leaf.spice]
}

# The names a leaf declares for the rest of the project to reach its devices
# by (benches' operating-point prints, the hand analysis, the Monte Carlo,
# tests), one comment line each in its netlist, before its .subckt:
#   * zt role ROLE INST ?SUBCKT?
# ROLE a word (follower, pass, sink, ...), INST a device of SUBCKT (default
# the leaf's own subckt; e.g. a bench-only reference kept in the same file).
# Nothing outside the leaf names its devices: a device renamed in the leaf is
# renamed in its role line, and every user follows.
namespace eval zt::leaf {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# dict role -> {inst INST model MODEL subckt SUBCKT} of a leaf. Raises on a
# role line it cannot read, a role given twice, or a device not in the subckt.
proc zt::leaf::roles {leaf} {
    variable root
    set r [expr {[info exists ::zt::root] ? $::zt::root : $root}]
    set path [zt::leafspice::leaf_path $r $leaf]
    set f [open $path r]; set text [read $f]; close $f
    return [roles_text $leaf $text $path]
}
# The same from a leaf netlist's text (path names it in errors).
proc zt::leaf::roles_text {leaf text {path ""}} {
    if {$path eq ""} { set path "$leaf's netlist" }
    set subs [zt::leafspice::parse_text $text]
    set out [dict create]
    foreach raw [split $text \n] {
        set l [string trim $raw]
        if {![regexp {^\*\s*zt\s+role(\s.*)?$} $l]} continue
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] < 5 || [llength $w] > 6} { error "$leaf: role line not '* zt role ROLE INST ?SUBCKT?': $l" }
        lassign [lrange $w 3 end] role inst sub
        if {$sub eq ""} { set sub $leaf }
        if {[dict exists $out $role]} { error "$leaf: role $role declared twice" }
        if {![dict exists $subs $sub]} { error "$leaf: role $role names subckt $sub, not in $path" }
        set model ""
        foreach d [dict get $subs $sub devices] {
            if {[dict get $d name] eq $inst} { set model [dict get $d model] }
        }
        if {$model eq ""} { error "$leaf: role $role names $inst, no device of $sub" }
        dict set out $role [dict create inst $inst model $model subckt $sub]
    }
    return $out
}

# The device a leaf declares for a role: dict {inst model subckt}.
proc zt::leaf::device {leaf role} {
    set r [roles $leaf]
    if {![dict exists $r $role]} {
        error "$leaf declares no role '$role' (roles: [join [dict keys $r] {, }])"
    }
    return [dict get $r $role]
}
proc zt::leaf::inst {leaf role} { return [dict get [device $leaf $role] inst] }
proc zt::leaf::model {leaf role} { return [dict get [device $leaf $role] model] }

# ngspice's name of a role's device under an instance path (x1.xshr_0):
# @n.x1.xshr_0.xms1.nsg13_lv_nmos, with [param] when param is given.
proc zt::leaf::op {path leaf role {param ""}} {
    set d [device $leaf $role]
    set n "@n.$path.[string tolower [dict get $d inst]].n[dict get $d model]"
    if {$param ne ""} { append n "\[$param\]" }
    return $n
}
