# hand.tcl: hand analysis of the column, as claims the benches test.
#   kT/C      the hold cap the 150 uV CDS-noise row asks for at 125 C
#   slew      bias current over hold cap on the falling step
#   settling  slew, then a single pole C*(1/gm + Ron) down to the limit
#   SDR       input-dependent sampling-time error, closed forms of the seed paper
# Sources only the spec and the leaf netlists; numbers printed by `tclsh hand/hand.tcl`.
namespace eval zt::hand {
    variable k 1.380649e-23
    variable q 1.602176634e-19
    # weak-inversion slope factor for gm ~ I/(n Ut) of the source follower
    variable n_slope 1.35
    # the follower leaves slewing when its error is about 2 n Ut (~70 mV)
    variable vlin 0.07
}
if {![namespace exists ::zt] || ![info exists ::zt::root]} {
    source [file join [file dirname [info script]] .. lib zt.tcl]
}
foreach f {leafspice caps fill} { source [file join $::zt::root lib $f.tcl] }
source [file join $::zt::root scripts milestone.tcl]

proc zt::hand::kelvin {tc} { return [expr {$tc + 273.15}] }

# CDS takes two kT/C samples (reset and signal) and subtracts them.
proc zt::hand::cds_ktc_noise {c tc} {
    variable k
    return [expr {sqrt(2.0 * $k * [kelvin $tc] / $c)}]
}
proc zt::hand::cds_cmin {vn tc} {
    variable k
    return [expr {2.0 * $k * [kelvin $tc] / ($vn * $vn)}]
}

# The kit's MIM area density at a cornerCAP.lib section and the hold cap of
# each node of cds_caps at a cap corner: lib/caps.tcl reads both (the benches
# take the hold cap from there too).
proc zt::hand::cap_density {section} { return [zt::caps::mim_density $section] }
proc zt::hand::hold_cap {{section cap_typ}} { return [zt::caps::hold_cap $section] }

# Falling-step slew (V/s) with the designed bias current.
proc zt::hand::slew {ibias c} { return [expr {$ibias / $c}] }

# Time to settle within eps after a step dv: slew at ibias down to vlin (fall
# only), then one pole tau = C (1/gm + 1/gds_sw) down to eps.
proc zt::hand::settle_time {dir dv eps c ibias gm gds_sw} {
    variable vlin
    set tau [expr {$c * (1.0 / $gm + 1.0 / $gds_sw)}]
    set tlin [expr {$tau * log($vlin / $eps)}]
    if {$dir eq "fall"} {
        return [expr {$c * ($dv - $vlin) / $ibias + $tlin}]
    }
    return $tlin
}

# Design-time estimate with gm from weak inversion and Ron for the switch.
proc zt::hand::gm_weak {i tc} {
    variable n_slope; variable k; variable q
    return [expr {$i / ($n_slope * $k * [kelvin $tc] / $q)}]
}

# Sampling-time error closed forms: x = A w tTR / Vdd.
proc zt::hand::sdr_nmos {x} { return [expr {20.0 * log10(2.0 / $x)}] }
proc zt::hand::sdr_nmos_diff {x} { return [expr {2.0 * [sdr_nmos $x] + 18.0}] }
proc zt::hand::sdr_cmos {x} { return [expr {[sdr_nmos $x] + 7.44}] }

# The printed estimate, beside the spec rows it serves.
proc zt::hand::report {} {
    set spec [zt::spec]
    set t "hand analysis (hand/hand.tcl)\n"
    set nrow [dict get $spec rows cds_noise]
    set vn [expr {[dict get $nrow limit] * 1e-6}]
    set tc [dict get $spec corners ss temp]
    set cmin [cds_cmin $vn $tc]
    set ch [dict get [hold_cap cap_typ] vr]
    append t [format "kT/C: %.0f uV CDS at %s C needs C >= %.3f pF; hold cap %.3f pF gives %.1f uV (kT/C only)\n" \
        [dict get $nrow limit] $tc [expr {$cmin * 1e12}] [expr {$ch * 1e12}] [expr {[cds_ktc_noise $ch $tc] * 1e6}]]
    set col [dict get $spec column]
    set ib [expr {[dict get $col iref] * [dict get $col mirror_ratio]}]
    set srow [dict get $spec rows settling]
    set dv [dict get $srow cond step_v]
    set eps [expr {[dict get $srow limit] * 1e-3}]
    set gm [gm_weak $ib 27]
    # switch Ron at mid-swing, square law: 1/(mu Cox W/L (Vgs - Vt)); about 20 kOhm
    set gds [expr {1.0 / 20e3}]
    append t [format "slew: %.2f uA / %.3f pF = %.2f V/us on the falling step\n" [expr {$ib * 1e6}] \
        [expr {$ch * 1e12}] [expr {[slew $ib $ch] * 1e-6}]]
    append t [format "settling to %.2f mV (design-time estimate; the rows below use the operating point): fall %.0f ns, rise %.0f ns (gm %.0f uS weak inversion, Ron 20 kOhm); limit %.0f ns\n" \
        [dict get $srow limit] [expr {[settle_time fall $dv $eps $ch $ib $gm $gds] * 1e9}] \
        [expr {[settle_time rise $dv $eps $ch $ib $gm $gds] * 1e9}] [expr {$gm * 1e6}] \
        [expr {[dict get $srow cond t_settle] * 1e9}]]
    append t [format "quarter bias: fall %.0f ns (must exceed the limit for the planted fault to be caught)\n" \
        [expr {[settle_time fall $dv $eps $ch [expr {$ib / 4}] [gm_weak [expr {$ib / 4}] 27] $gds] * 1e9}]]
    foreach x {0.05} {
        append t [format "SDR at x=%.2f, the seed's forms (corrected below): nmos %.1f dB, nmos_diff %.1f dB, cmos %.1f dB\n" $x \
            [sdr_nmos $x] [sdr_nmos_diff $x] [sdr_cmos $x]]
    }
    return $t
}

# The rest of the hand analysis: every row from the kit's operating points
# (rows.tcl), the column's headroom over the grid (headroom.tcl) and the
# sampling-time forms (sampling.tcl), where they exist.
foreach f {rows headroom sampling bufnoise} {
    set p [file join $::zt::root hand $f.tcl]
    if {[file exists $p]} { source $p }
}

# The hand's figure of every row it has one for, at each corner of the
# analysis (an: rows::analyse), as the sign-off report's hand column prints
# it (zt::report::cds_sections): row -> corner -> text. The noise row is
# measured at the buffer's output: its figure is the hand's estimate there
# (hbuf: bufnoise::output, the column as built), the hand's part at the hold
# caps labelled beside it.
proc zt::hand::report_cells {an hbuf} {
    set out [dict create]
    dict for {row -} [dict get [zt::spec] rows] {
        dict for {c -} $an {
            if {$row eq "cds_noise"} {
                if {![dict exists $hbuf $c]} continue
                dict set out $row $c [format "%.3g at the output (%.3g at the caps)" [dict get $hbuf $c row_uv] [dict get $hbuf $c caps_uv]]
            } elseif {![catch {rows::figure $an $c $row} hv]} {
                dict set out $row $c [format %.3g $hv]
            }
        }
    }
    return $out
}

# Noise row: the hold cap that would just meet the limit at the worst noise
# corner (the thermal part scales as 1/C, flicker through CDS stays), and the
# MIM plate length two such caps need at the leaf's plate width.
proc zt::hand::cap_for_noise {an} {
    set s [zt::spec]
    set lim [expr {[dict get $s rows cds_noise limit] * 1e-6}]
    set worst ""; set wc ""
    foreach c [dict get $s rows cds_noise cond corners] {
        set n [dict get $an $c noise]
        set need [expr {[dict get $n cds_thermal] * [dict get $n C] / ($lim * $lim - [dict get $n flicker_cds])}]
        if {$worst eq "" || $need > $worst} { set worst $need; set wc $c }
    }
    set carea [cap_density [dict get $s corners $wc cap]]
    set d [zt::leafspice::parse [zt::leafspice::leaf_path $::zt::root cds_caps]]
    set wp [zt::leafspice::um [dict get [lindex [dict get $d cds_caps devices] 0] params w]]
    set len [expr {2.0 * $worst / $carea / $wp}]
    return [dict create cmin $worst corner $wc plate_len_um $len plate_w_um $wp]
}

# The worst hand figure of a row over the corners it names (largest for a max
# row, smallest for a min row), its margin against the limit, and what it is.
proc zt::hand::milestone_rows {an} {
    set s [zt::spec]
    set out [dict create]
    foreach name [dict keys [dict get $s rows]] {
        set row [dict get $s rows $name]
        set cs [dict get $row cond corners]
        set vals {}
        switch -- $name {
            settling {
                # as time: settling time to the limit against the window
                foreach c $cs {
                    set st [dict get $an $c settling]
                    lappend vals $c [expr {max([dict get $st tfall], [dict get $st trise]) * 1e9}]
                }
                set unit ns; set lim [expr {[dict get $row cond t_settle] * 1e9}]; set what "settling time to [dict get $row limit] mV"
            }
            cds_noise {
                foreach c $cs { lappend vals $c [expr {sqrt([dict get $an $c noise cds_total]) * 1e6}] }
                set unit uV; set lim [dict get $row limit]; set what "thermal budget + flicker through CDS"
            }
            offset_sigma {
                foreach c $cs { lappend vals $c [expr {[dict get $an $c offset sigma] * 1e3}] }
                set unit mV; set lim [dict get $row limit]; set what "switches and caps only; buffer not yet designed"
            }
            droop {
                foreach c $cs { lappend vals $c [lindex [rows::worst_max [dict get $an $c droop] mv] 1] }
                set unit mV; set lim [dict get $row limit]; set what "worst hold bias, I t / C"
            }
            cds_inl {
                foreach c $cs {
                    set i [lindex [dict get $an $c inl] 0]
                    lappend vals $c [expr {$i eq "failed" ? 100.0 : $i}]
                }
                set unit %; set lim [dict get $row limit]; set what "gain integrated down the swing"
            }
            current {
                foreach c $cs { lappend vals $c [expr {[dict get $an $c current one] * 1e6}] }
                set unit uA; set lim [dict get $row limit]; set what "one column: sink + reference"
            }
            sdr_nmos_diff {
                set x [dict get $row cond x]
                lappend vals tt [expr {[info commands ::zt::sampling::sdr_corrected] ne "" ? [zt::sampling::sdr_corrected nmos_diff $x] : [sdr_nmos_diff $x]}]
                set unit dB; set lim [dict get $row limit]; set what "ideal threshold switch, corrected form, x = $x"
            }
            cell_height {
                set cn [cap_for_noise $an]
                lappend vals layout [dict get $cn plate_len_um]
                set unit um; set lim [dict get $row limit]
                set what [format "MIM plate length alone for 2 x %.2f pF (noise-minimum cap at %s), a lower bound" \
                    [expr {[dict get $cn cmin] * 1e12}] [dict get $cn corner]]
            }
        }
        set side [dict get $row side]
        set wv ""; set wc ""
        foreach {c v} $vals {
            if {$wv eq "" || ($side eq "max" ? $v > $wv : $v < $wv)} { set wv $v; set wc $c }
        }
        set margin [expr {$side eq "max" ? ($lim - $wv) / $lim : ($wv - $lim) / abs($lim)}]
        if {$unit eq "dB"} { set margin [expr {$wv - $lim}] }
        dict set out $name [dict create hand $wv corner $wc unit $unit limit $lim margin $margin what $what all $vals]
    }
    return $out
}

proc zt::hand::milestone_report {an} {
    set s [zt::spec]
    set m [milestone_rows $an]
    set t "Milestone table (hand figure at the worst of the row's corners; the limit is the specification's)\n"
    append t [format "  %-14s %-8s %9s %11s %-8s %9s  %s\n" row kind limit hand at margin what]
    dict for {name r} $m {
        set row [dict get $s rows $name]
        set mg [expr {[dict get $r unit] eq "dB" ? [format "%+.1f dB" [dict get $r margin]] : [format "%+.0f%%" [expr {100 * [dict get $r margin]}]]}]
        set lim "[dict get $row limit] [dict get $row unit]"
        append t [format "  %-14s %-8s %9s %8.4g %-2s %-8s %9s  %s\n" $name [dict get $row kind] $lim \
            [dict get $r hand] [dict get $r unit] [dict get $r corner] $mg [dict get $r what]]
    }
    append t "  (settling: time to the limit against the [expr {[dict get $s rows settling cond t_settle] * 1e9}] ns window, margin in time)\n"
    append t "Hand analysis behind each row (spec/milestone.tcl, field hand; no row was revised):\n"
    set rec [zt::milestone::record]
    dict for {name row} [dict get $rec rows] {
        append t "  $name: [dict get $row hand]\n"
    }
    return $t
}

# Everything: the design-time figures, every row at each corner, the
# headroom grid, the sampling forms and the milestone table. Runs the
# operating-point decks in rundir (fresh).
proc zt::hand::full_report {rundir} {
    set t [report]
    set an [rows::analyse [rows::run [rows::held_corners] $rundir]]
    append t "\n" [rows::report $an]
    if {[info commands ::zt::hand::headroom::run] ne ""} {
        append t "\n" [zt::hand::headroom::report [zt::hand::headroom::run [file join $rundir headroom]]]
    }
    if {[info commands ::zt::sampling::forms_report] ne ""} {
        append t "\n" [zt::sampling::forms_report]
    }
    append t "\nThe CDS noise at the column buffer's output: the attempts (hand/bufnoise.tcl)\n"
    append t [bufnoise::report [bufnoise::analyse [bufnoise::run $an [file join $rundir bufnoise]] $an]]
    append t "\n" [milestone_report $an]
    return $t
}

if {[info exists argv0] && [file tail $argv0] eq "hand.tcl"} {
    puts -nonewline [zt::hand::full_report [zt::fresh_dir [file join $::zt::root runs hand]]]
}
