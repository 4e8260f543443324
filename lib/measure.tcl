# measure.tcl: what the read benches measure and how it comes back. The
# .control lines that measure each read of a transient and echo one
# "ZT <tag> ..." line per read, and the parse of those lines.
namespace eval zt::cds {}

# .control lines that measure reads k0..k1-1 of the last transient and echo
# one line each: ZT rd k cds dpd vr vs pd_r pd_s col_r col_s (the held values
# at the next release, pd and the column where each sample is taken)
# col: the column read (default 0: the one every bench but the noise reads).
proc zt::cds::meas_reads {tm k0 k1 {tag rd} {col 0}} {
    dict with tm {
        # pd and the column as each sample switch starts to open (the start
        # of its falling edge: later the switch's own charge kicks both)
        set a [expr {$s0 + $o_shs + $t_win}]
        set b [expr {$s0 + $o_shr + $t_win}]
        set m [expr {$s0 + $period}]
        set ca $a; set cb $b
        # the buffer's output as each of its windows starts to close
        set bs [expr {$buf > 0 ? $s0 + $o_rds + $t_buf : ""}]
        set br [expr {$buf > 0 ? $s0 + $o_rdr + $t_buf : ""}]
    }
    set t "let kk = $k0\nwhile kk < $k1\n"
    foreach {v e} [list ta $a tb $b tm $m tca $ca tcb $cb tbs $bs tbr $br] {
        if {$e ne ""} { append t "  let $v = $e + kk * $period\n" }
    }
    append t "  meas tran m_vr find v(vr_$col) at=\$&tm\n"
    append t "  meas tran m_vs find v(vs_$col) at=\$&tm\n"
    append t "  meas tran m_pdr find v(x1.pd_0_$col) at=\$&tb\n"
    append t "  meas tran m_pds find v(x1.pd_0_$col) at=\$&ta\n"
    append t "  meas tran m_colr find v(col_$col) at=\$&tcb\n"
    append t "  meas tran m_cols find v(col_$col) at=\$&tca\n"
    append t "  let m_cds = m_vr - m_vs\n  let m_dpd = m_pdr - m_pds\n"
    set more ""
    if {$bs ne ""} {
        append t "  meas tran m_bs find v(out_$col) at=\$&tbs\n  meas tran m_br find v(out_$col) at=\$&tbr\n"
        set more " \$&m_bs \$&m_br"
    }
    append t "  echo \"ZT $tag \$&kk \$&m_cds \$&m_dpd \$&m_vr \$&m_vs \$&m_pdr \$&m_pds \$&m_colr \$&m_cols$more\"\n"
    append t "  let kk = kk + 1\nend\n"
    return $t
}

# The "ZT <tag> ..." lines of an ngspice output: list of dicts.
proc zt::cds::parse_reads {text {tag rd} {prefix ""}} {
    set out {}
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] ne "ZT" || [lindex $w 1] ne $tag} continue
        if {$prefix ne "" && [lindex $w 2] ne $prefix} continue
        set v [lrange $w [expr {$prefix eq "" ? 2 : 3}] end]
        set d [dict create]
        foreach n {k cds dpd vr vs pdr pds colr cols bs br} x $v { if {$x ne ""} { dict set d $n $x } }
        # through the column buffer: its vr read less its vs read
        if {[dict exists $d br] && [string is double -strict [dict get $d br]] && [string is double -strict [dict get $d bs]]} {
            dict set d cdsb [expr {[dict get $d br] - [dict get $d bs]}]
        }
        lappend out $d
    }
    return $out
}
