# rows_report.tcl: the printed tables of the hand analysis of every row
# (hand/rows.tcl's figures per corner): CDS noise, settling as time, hold
# droop, CDS INL, offset sigma after CDS, current per column.
namespace eval zt::hand::rows {}

proc zt::hand::rows::u {v s} { return [format %.3g [expr {$v * $s}]] }

# The report: one table a row, figure beside limit and margin, per corner.
proc zt::hand::rows::report {an} {
    set s [zt::spec]
    set t ""
    set lim [dict get $s rows cds_noise limit]
    append t "CDS noise (thermal budget, rms at the hold caps, CDS = 2 samples; limit $lim uV)\n"
    append t [format "  %-7s %6s %7s %7s %7s | %8s %8s %8s %8s %8s %8s | %8s %8s %8s %8s %7s\n" corner T_C C_pF Rcol_k Ron_k \
        switch follower select sink bias kT/C 1samp cds_th flick_cds total margin]
    dict for {c a} $an {
        set n [dict get $a noise]
        set line [format "  %-7s %6s %7.3f %7.2f %7.2f |" $c [dict get [zt::corner $c] temp] [expr {[dict get $n C] * 1e12}] \
            [expr {[dict get $n rcol] / 1e3}] [expr {[dict get $n ron] / 1e3}]]
        foreach term {switch follower select sink bias} {
            append line [format " %8.1f" [expr {sqrt(2.0 * [dict get $n terms $term]) * 1e6}]]
        }
        set tot [expr {sqrt([dict get $n cds_total]) * 1e6}]
        append line [format " %8.1f | %8.1f %8.1f %8.1f %8.1f %6.0f%%\n" [expr {sqrt(2.0 * [dict get $n ktc]) * 1e6}] \
            [expr {sqrt([dict get $n sample]) * 1e6}] [expr {sqrt([dict get $n cds_thermal]) * 1e6}] \
            [expr {sqrt([dict get $n flicker_cds]) * 1e6}] $tot [expr {100.0 * ($lim - $tot) / $lim}]]
        append t $line
    }
    append t "  (terms: each source's share of the CDS variance, as uV rms; kT/C is sqrt(2kT/C) of the hold cap for scale;\n"
    append t "   flicker through CDS with the samples [format %.2f [expr {[read_dt] * 1e6}]] us apart, from the model's sfl; the pixel's own reset\n"
    append t "   noise (kT/C of pd, uncorrelated between the two samples of a 3T read) is the pixel's, not the column's row)\n"
    set row [dict get $s rows settling]
    append t "\nSettling as time (quasi-static: the hold cap on the chain's current at each of its levels, pd stepped; window [u [dict get $row cond t_settle] 1e9] ns)\n"
    append t [format "  %-7s %8s %8s | %8s %8s %8s %8s | %8s %8s %8s %8s | %8s %8s %9s\n" corner fall_ns rise_ns \
        slewf_ns slewr_ns ib_lo_uA irise_uA Rlo_k Rlo_dc_k Rhi_k Rhi_dc_k polef_ns poler_ns margin_ns]
    dict for {c a} $an {
        set st [dict get $a settling]
        set C [dict get $a noise C]
        append t [format "  %-7s %8.0f %8.0f | %8.0f %8.0f %8.2f %8.2f | %8.2f %8.2f %8.2f %8.2f | %8.0f %8.0f %9.0f\n" $c \
            [expr {[dict get $st tfall] * 1e9}] [expr {[dict get $st trise] * 1e9}] \
            [expr {[dict get $st tslew] * 1e9}] [expr {[dict get $st tslew_rise] * 1e9}] \
            [expr {[dict get $st ib_lo] * 1e6}] [expr {[dict get $st irise_max] * 1e6}] \
            [expr {[dict get $st tau_lo] / $C / 1e3}] [expr {[dict get $st rtot_lo_dc] / 1e3}] \
            [expr {[dict get $st tau_hi] / $C / 1e3}] [expr {[dict get $st rtot_hi_dc] / 1e3}] \
            [expr {[dict get $st tfall_pole] * 1e9}] [expr {[dict get $st trise_pole] * 1e9}] \
            [expr {[dict get $st margin] * 1e9}]]
    }
    append t "  (slew: to [u $::zt::hand::vlin 1e3] mV short of the end; ib_lo: the sink's current at the falling edge's end; irise: the most\n"
    append t "   the follower and its PMOS select give the rising edge; R: R_col + R_on at each end, from the network (follower with\n"
    append t "   the select in its drain, sink, the T's two NMOS) and from the sweep's own end (dc); pole: slew, then one pole at R)\n"
    set row [dict get $s rows droop]
    append t "\nHold droop over [u [dict get $row cond t_hold] 1e6] us (off T-switch from the operating point, I t / C; limit [dict get $row limit] mV)\n"
    append t [format "  %-7s %-8s %7s %7s %7s %11s %11s %11s %11s %11s %9s\n" corner case vcol_V vhold_V vmid_V \
        channel_A junction_A gate_A total_A clamp_A droop_mV]
    dict for {c a} $an {
        dict for {name d} [dict get $a droop] {
            append t [format "  %-7s %-8s %7.3f %7.3f %7.3f %11.3e %11.3e %11.3e %11.3e %11.3e %9.4f\n" $c $name [dict get $d vcol] \
                [dict get $d vhold] [dict get $d vmid] [dict get $d ch] [dict get $d jn] [dict get $d gate] [dict get $d isigned] \
                [dict get $d ids1] [dict get $d mv]]
        }
        lassign [worst_max [dict get $a droop] mv] wn wv
        append t [format "  %-7s worst: %s, %.4f mV, margin %.0f%%\n" $c $wn $wv [expr {100.0 * ([dict get $row limit] - $wv) / [dict get $row limit]}]]
    }
    append t "  (cases: column with no row selected (none), a saturated pixel (sat), at the reset level (top);\n"
    append t "   held node at the top (hi) or the bottom (lo) of the [dict get $s rows cds_inl cond range_v] V range; currents into the held node, + charges it:\n"
    append t "   the held-side NMOS's channel from the middle node (vmid, tied to vdd by the clamp), its held-side junction and gate;\n"
    append t "   clamp_A: the column-side NMOS's leak that the clamp supplies)\n"
    set row [dict get $s rows cds_inl]
    append t "\nCDS INL over [dict get $row cond range_v] V (the follower path's gain down the swing; limit [dict get $row limit] %)\n"
    append t [format "  %-7s %8s %8s %10s | %-40s\n" corner hand_% dc_% slope "gain top/mid/bottom (follower alone)"]
    dict for {c a} $an {
        set gp ""
        foreach g [dict get $a gain_parts] { append gp [format "%.3f (%.3f) " [lindex $g 3] [lindex $g 2]] }
        set hi [dict get $a inl]; set dc [dict get $a inl_dc]
        set hv [expr {[lindex $hi 0] eq "failed" ? "short" : [format %.3f [lindex $hi 0]]}]
        set dv [expr {[lindex $dc 0] eq "failed" ? "short" : [format %.3f [lindex $dc 0]]}]
        set sl [expr {[lindex $hi 0] eq "failed" ? "-" : [format %.3f [lindex $hi 1]]}]
        append t [format "  %-7s %8s %8s %10s | %s\n" $c $hv $dv $sl $gp]
    }
    set row [dict get $s rows offset_sigma]
    append t "\nColumn offset sigma after CDS (T-switch charge injection and feedthrough mismatch, cap mismatch; limit [dict get $row limit] mV)\n"
    append t [format "  %-7s %-7s %7s %8s %8s %8s %8s | %8s %8s %8s %8s | %9s %9s %11s\n" corner sample vov_V vch_uV vmid_uV vft_uV ped_uV \
        s_vt_uV s_L_uV s_W_uV s_C_uV sigma_uV buf_mV pair_um2]
    dict for {c a} $an {
        set o [dict get $a offset]
        dict for {lvl p} [dict get $o parts] {
            append t [format "  %-7s %-7s %7.3f %8.1f %8.1f %8.1f %8.1f | %8.2f %8.2f %8.2f %8.2f |" $c $lvl [dict get $p vov] \
                [expr {[dict get $p vch] * 1e6}] [expr {[dict get $p vmid] * 1e6}] [expr {[dict get $p vft] * 1e6}] \
                [expr {[dict get $p pedestal] * 1e6}] [expr {[dict get $p t_vt] * 1e6}] \
                [expr {[dict get $p t_l] * 1e6}] [expr {[dict get $p t_w] * 1e6}] [expr {[dict get $p t_c] * 1e6}]]
            if {$lvl eq "signal"} {
                append t [format " %9.2f %9.3f %11.1f\n" [expr {[dict get $o sigma] * 1e6}] \
                    [expr {[dict get $o buffer_share] * 1e3}] [dict get $o pair_area_um2]]
            } else { append t "\n" }
        }
    }
    set mm [dict get [lindex [dict values $an] 0] offset mm]
    append t "  (kit mismatch, 1 sigma: Vth [dict get $mm delvto] V um / sqrt(WL), W [dict get $mm dw] m, L [dict get $mm dl] m, cap [dict get $mm cap] um / sqrt(area);\n"
    append t "   pedestal of one sample on a fast edge: the channels' charge (Q1/4 + 3 Q2/4), half the overlaps' charge on mid over the\n"
    append t "   conducting swing, the held-side overlap over the whole swing; follower, select and sink are common to both samples and\n"
    append t "   cancel; buf_mV is what is left for the column buffer,\n"
    append t "   pair_um2 the W L each device of a differential buffer pair would need to stay inside it)\n"
    set row [dict get $s rows current]
    append t "\nCurrent per column at the supply the row names (sink from the operating point, buffer by its mirror ratio, both references' share; limit [dict get $row limit] uA)\n"
    append t [format "  %-7s %6s %9s %9s %9s %9s %12s %12s %12s\n" corner vdd sink_uA buf_uA iref_uA irefb_uA "1 col_uA" "[max_cols] cols_uA" margin_1col]
    dict for {c a} $an {
        set i [dict get $a current]
        append t [format "  %-7s %6.2f %9.3f %9.3f %9.3f %9.3f %12.3f %12.3f %12.3f\n" $c [dict get [zt::corner $c] vdd] \
            [expr {[dict get $i isink] * 1e6}] [expr {[dict get $i ibuf] * 1e6}] [expr {[dict get $i iref] * 1e6}] \
            [expr {[dict get $i irefb] * 1e6}] [expr {[dict get $i one] * 1e6}] \
            [expr {[dict get $i wide] * 1e6}] [expr {[dict get $i margin_one] * 1e6}]]
    }
    return $t
}
