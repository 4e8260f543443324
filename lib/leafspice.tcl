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
