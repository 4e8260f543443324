# magic_layout.tcl: build the leaf tiles, place an instance file, write GDS and
# (optionally) the extracted netlists.  Run by Magic:
#
#   ZT_ROOT=<repo> ZT_INSTFILE=<inst.tcl> ZT_GDS=<out.gds> [ZT_EXTDIR=<dir>] \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         scripts/magic_layout.tcl
#
# Needs PDK_ROOT set and PDK=ihp-sg13g2.  With ZT_EXTDIR empty or unset extraction is
# skipped; otherwise <top>.lvs.spice, <top>.pex.spice and one <leaf>.lvs.spice per leaf
# the instance list uses (each leaf cell extracted flat on its own) are written there, and with
# ZT_RC = {corner style ...} (e.g. "tt ngspice() ss ngspice(hrhc)") also one
# <top>.pex.<corner>.spice per corner, extracted with that RC-corner style.
# Exits 1 with a one-line message on any error, 0 on success.

proc zt_fail {msg} {
    catch {zt::layout::cleanup}
    puts stderr "magic_layout: $msg"
    flush stderr
    exit 1
}

proc zt_env {name {required 1}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {return $::env($name)}
    if {$required} {zt_fail "environment variable $name is not set"}
    return ""
}

if {[catch {
    if {[zt_env PDK 0] ne "ihp-sg13g2"} {zt_fail "PDK must be ihp-sg13g2 (got '[zt_env PDK 0]')"}
    set root     [file normalize [zt_env ZT_ROOT]]
    set instfile [file normalize [zt_env ZT_INSTFILE]]
    set gds      [file normalize [zt_env ZT_GDS]]
    set extdir   [zt_env ZT_EXTDIR 0]
    if {![file readable $instfile]} {zt_fail "cannot read instance file $instfile"}
    source [file join $root lib layout.tcl]
    # exactly the leaves the instance list names
    set used [zt::layout::instfile_leaves $instfile]
    zt::layout::build_leaves $root $used
    zt::layout::place $instfile $gds
    set top [dict get [zt::layout::read_instfile $instfile] top]
    if {$extdir ne ""} {
        # tile sizes, for the cell-height row and the datasheet
        set t ""
        foreach leaf $used { append t [list $leaf [zt::layout::tile_size $leaf]] \n }
        set f [open [file join $extdir tiles.tcl] w]; puts -nonewline $f $t; close $f
        # Magic's full DRC as a second opinion to KLayout's deck (small arrays)
        if {[zt_env ZT_MAGIC_DRC 0] eq "1"} {
            load $top
            select top cell
            drc style drc(full)
            drc check
            drc catchup
            set n [drc list count total]
            set f [open [file join $extdir magic_drc.txt] w]
            set why {}
            foreach {w boxes} [drc listall why] { lappend why "$w x[llength $boxes]" }
            puts $f "magic drc(full) count $n ([join $why {; }])"
            close $f
        }
        zt::layout::extract $top $extdir [zt_env ZT_RC 0]
        # each leaf the instance list uses, extracted on its own (the leaf LVS)
        zt::layout::extract_leaves [lsort $used] $extdir
    }
    zt::layout::cleanup
} err]} {
    # one line: the message, or the first line of the trace when the message is empty
    set line [lindex [split [string trim $err] \n] 0]
    if {$line eq ""} {set line [lindex [split [string trim $::errorInfo] \n] 0]}
    if {[info exists ::env(ZT_DEBUG)]} {puts stderr $::errorInfo}
    zt_fail $line
}
quit -noprompt
