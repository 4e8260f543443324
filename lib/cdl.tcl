# cdl.tcl: SPICE (ngspice/netgen style) -> CDL for the IHP SG13G2 KLayout LVS deck.
#
# The kit's devices are subcircuits in SPICE (X-lines); the KLayout deck
# (libs.tech/klayout/tech/lvs, rule_decks/custom_reader.lvs) reads a device only
# from an element line whose first letter names its kind, and reads an
# X-line as a call of an (empty) subcircuit. So each kit device line becomes:
#
#   X.. d g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1  ->  M.. d g s b sg13_lv_nmos w=1u l=0.13u m=1
#   X.. plus minus cap_cmim w=7u l=24u              ->  C.. plus minus cap_cmim w=7u l=24u
#   X.. anode cathode dantenna w=2u l=2u            ->  D.. anode cathode dantenna w=2u l=2u
#
# What the deck does with the parameters (custom_reader.lvs, map_*_params):
#   MOS : W = w*m (total width, so w must be the total over all fingers; ng
#         is not read and is dropped here), L = l. W and L are compared.
#   MIM : w, l give A = w*l and P = 2(w+l); A, P and m are the compared
#         (primary) parameters, w and l are not. a=/p= given would win.
#   diode: A = w*l and P = 2(w+l) unless a=/p= are given; compared with 1 %
#         tolerance, m summed over parallel diodes.
# Lengths keep their SPICE units (u, n, plain metres): the deck's reader
# scales them itself.
#
# The device name keeps the original name after its X and gains the kind
# letter in front (XMs1 -> MMs1, X1 -> M1); KLayout strips that first letter
# again, so its reports show Ms1 / 1. Subcircuit calls stay X-lines. Comments
# are dropped, '+' continuations joined, and simulator-only cards
# (.include .lib .option .temp .param .control ... .endc and the like)
# are left out. Pure function: text in, text out.
namespace eval zt::cdl {
    # kit device model -> CDL element letter
    variable kinds [dict create \
        sg13_lv_nmos M sg13_lv_pmos M sg13_hv_nmos M sg13_hv_pmos M \
        cap_cmim C dantenna D dpantenna D]
    # parameters dropped from device lines (not read by the deck)
    variable drop {ng}
    # dot-cards kept as they are
    variable keep {.subckt .ends .end .global}
}

# Return the CDL text for a SPICE netlist text.
proc zt::cdl::from_spice {text} {
    variable kinds
    variable drop
    variable keep
    set out {}
    set incontrol 0
    set insub 0
    foreach line [zt::cdl::_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set kw [string tolower [lindex $words 0]]
        if {$incontrol} {
            if {$kw eq ".endc"} { set incontrol 0 }
            continue
        }
        if {$kw eq ".control"} { set incontrol 1; continue }
        if {[string index $kw 0] eq "."} {
            if {$kw ni $keep} continue
            if {$kw eq ".subckt"} {
                if {[llength $words] < 2} {
                    error "zt::cdl::from_spice: .subckt without a name: $line"
                }
                set insub 1
                set used [dict create]
            } elseif {$kw eq ".ends"} {
                set insub 0
            }
            lappend out $line
            continue
        }
        if {[string index $kw 0] ne "x"} {
            # a primitive the deck reads as it is (R, C, M, D ...): keep
            lappend out $line
            continue
        }
        # X-line: split nets from key=value parameters; the model (or
        # subcircuit) name is the last plain word.
        set nets {}
        set params {}
        foreach w [lrange $words 1 end] {
            if {[string first = $w] > 0} {
                lappend params $w
            } else {
                lappend nets $w
            }
        }
        set model [lindex $nets end]
        set lmodel [string tolower $model]
        if {![dict exists $kinds $lmodel]} {
            # a subcircuit call
            lappend out $line
            continue
        }
        set letter [dict get $kinds $lmodel]
        set nnets [expr {[llength $nets] - 1}]
        set want [expr {$letter eq "M" ? 4 : 2}]
        if {$nnets != $want} {
            error "zt::cdl::from_spice: $model wants $want terminals, got $nnets: $line"
        }
        set kept {}
        foreach p $params {
            set k [string tolower [lindex [split $p =] 0]]
            if {$k in $drop} continue
            lappend kept $p
        }
        set name [string range [lindex $words 0] 1 end]
        if {$name eq ""} {
            error "zt::cdl::from_spice: device without a name: $line"
        }
        set cname $letter$name
        if {$insub} {
            if {[dict exists $used [string tolower $cname]]} {
                error "zt::cdl::from_spice: two devices named $cname in one subckt"
            }
            dict set used [string tolower $cname] 1
        }
        # the model in the kit's spelling (lower case), as the deck names its classes
        lappend out [join [concat [list $cname] [lrange $nets 0 end-1] [list $lmodel] $kept] " "]
    }
    return "[join $out \n]\n"
}

# Logical lines: '+' continuations joined, blank and '*' comment lines and
# trailing '$' / ';' comments dropped.
proc zt::cdl::_lines {text} {
    set out {}
    foreach raw [split [string map [list \r ""] $text] \n] {
        set l [string trim $raw]
        regsub {\s+[$;].*$} $l "" l
        regsub -all {\s*=\s*} $l = l
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+"} {
            if {[llength $out] == 0} {
                error "zt::cdl::from_spice: continuation line before any card"
            }
            lset out end [string trim "[lindex $out end] [string trim [string range $l 1 end]]"]
        } else {
            lappend out $l
        }
    }
    return $out
}
