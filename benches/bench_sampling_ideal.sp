* bench_sampling_ideal: the referee of the sampling-time-error closed forms
* (hand/sampling.tcl). Ideal threshold switches, finite-slope linear clocks, a
* sine input; one held sample per clock period, read mid-hold.
* Template: @KEY@ fields are filled per run by lib/sampling.tcl (zt::sampling::deck).
* style @STYLE@ x @X@ eps @EPS@
*
* Coherent sampling: @N@ clock periods of @TPER@ s; the input makes a whole,
* coprime number of cycles over them. Each period: the NMOS clock falls
* Vdd -> 0 in tTR (the PMOS clock rises 0 -> Vdd), the switch opens when its
* control crosses zero, the cap holds, the value is read at @TREAD@ s into the
* period, and the clocks return before the next period's track phase.
*
* The switch: a voltage-controlled switch whose control is K times the
* overdrive, K*(clk - v - Vth) for NMOS and K*(v - |Vthp| - clkb) for PMOS,
* threshold 0, no hysteresis. Why K (1e6): ngspice's switch limits the time
* step as its control nears the threshold to 0.75 of the remaining control
* change plus 0.05 V (swtrunc.c), and flips the switch at the first time point
* past it; with K = 1 the held values are off by up to a time step times the
* input slope (2e-3 of A, 39 dB lost on nmos_diff at x = 0.01); with K = 1e6
* the step converges geometrically onto the crossing and lands within
* 0.05 V / (K * Vdd/tTR), 2e-16 to 4e-15 s here (held values within 2e-7 of A).
* Ron is tiny so the cap follows the input with a delay Ron*C (1e-17 s), which
* is linear (a phase shift, no distortion); gear (BDF2) integration keeps that
* stiff branch from ringing when the step is much longer than Ron*C. Roff*C is
* 1000 s: the held value droops by 4e-10 of itself before it is read.
* reltol stays at its default: between switch events the circuit is linear,
* and reltol 1e-4 or 1e-5 give the same held values to the last digit, while
* 1e-6 makes ngspice give up at a switch event (time step too small).
.options num_threads=1 method=@METHOD@ @OPTIONS@
.param vdd=@VDD@
Vinp inp 0 SIN(@VM@ @AP@ @FIN@ 0 0 0)
@DIFF@Vinm inm 0 SIN(@VM@ @AM@ @FIN@ 0 0 0)
* Clocks: slope Vdd/tTR (tTR @TTR@ s). Each ramp runs @OV@ V past both rails
* (so it lasts @TRAMP@ s) and only its middle, Vdd -> 0, is ever crossed. At a
* ramp's first corner the switch's step control still holds the flat clock's
* rate of change, so the first step on the ramp is not limited by it; a
* crossing within that step is missed by up to the step (3e-3 V seen with the
* corner 1.5 ns before the crossing). Hence the overdrive, which keeps every
* crossing away from the corner, and the largest step @TMAX@ s: half the
* time from the corner to the earliest possible crossing.
* NMOS clock falls from Vdd + ov at @TSN@ s; PMOS clock rises from -ov at @TSP@ s.
Vclk clk 0 PULSE(@CLKHI@ @CLKLO@ @TSN@ @TRAMP@ @TEDGE@ @PWN@ @TPER@)
Vclkb clkb 0 PULSE(@CLKLO@ @CLKHI@ @TSP@ @TRAMP@ @TEDGE@ @PWP@ @TPER@)
.model swi sw vt=0 vh=0 ron=@RON@ roff=@ROFF@
* NMOS on the p side: control K*(clk - (inp + Vth))
@SN_P@Vthn_p thn_p inp @VTHN@
@SN_P@Ectl_sn_p ctl_sn_p 0 clk thn_p @K@
@SN_P@S_sn_p inp hold_p ctl_sn_p 0 swi
* PMOS on the p side: control K*((inp - |Vthp|) - clkb)
@SP_P@Vthp_p thp_p inp -@VTHP@
@SP_P@Ectl_sp_p ctl_sp_p 0 thp_p clkb @K@
@SP_P@S_sp_p inp hold_p ctl_sp_p 0 swi
* NMOS on the m side (nmos_diff): same clock
@SN_M@Vthn_m thn_m inm @VTHN@
@SN_M@Ectl_sn_m ctl_sn_m 0 clk thn_m @K@
@SN_M@S_sn_m inm hold_m ctl_sn_m 0 swi
Chold_p hold_p 0 @CHOLD@
@DIFF@Chold_m hold_m 0 @CHOLD@
.control
set noaskquit
@SN_P@save v(inp) v(hold_p) v(ctl_sn_p)
@SP_P@save v(inp) v(hold_p) v(ctl_sp_p)
@SN_M@save v(inm) v(hold_m) v(ctl_sn_m)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
* Figures are taken straight from the vectors: meas rounds its result to
* seven digits (1e-7 V on a held value, 1e-12 s on an instant at 10 us), and
* echo prints six, so
*  - a held value is the mean of the hold node over a window around the read
*    time (the node is flat there), echoed in two parts: hi = floor(v*1e5),
*    an integer under 1e5 (exact), and lo = v*1e5 - hi (six digits): 1e-11 V;
*  - an opening instant is the control's zero crossing, interpolated between
*    the last time point with the control above zero and the first at or under
*    it, echoed as its offset from the nominal instant t0_j (six digits of a
*    few ns).
let j = 0
while j < @N@
  let t0j = @T0@ + j * @TPER@
  let trd = @TREAD@ + j * @TPER@
  let tw0 = j * @TPER@
  let mh = (time ge trd - @THW@) * (time le trd + @THW@)
  let mw = (time ge tw0) * (time le trd)
  let hp = mean(v(hold_p) * mh) / mean(mh)
  let hi = floor(hp * 1e5)
  let lo = hp * 1e5 - hi
  echo "ZT hp_hi_$&j $&hi"
  echo "ZT hp_lo_$&j $&lo"
@DIFF@  let hm = mean(v(hold_m) * mh) / mean(mh)
@DIFF@  let hi = floor(hm * 1e5)
@DIFF@  let lo = hm * 1e5 - hi
@DIFF@  echo "ZT hm_hi_$&j $&hi"
@DIFF@  echo "ZT hm_lo_$&j $&lo"
@SN_P@  let c = v(ctl_sn_p)
@SN_P@  let pos = mw * (c gt 0)
@SN_P@  let neg = mw * (c le 0)
@SN_P@  let ta = vecmax(time * pos)
@SN_P@  let tb = vecmin(time * neg + 1 - neg)
@SN_P@  let ca = vecmax(c * (time eq ta))
@SN_P@  let cb = vecmin(c * (time eq tb))
@SN_P@  let dt = ta + (tb - ta) * ca / (ca - cb) - t0j
@SN_P@  echo "ZT tsn_p_$&j $&dt"
@SP_P@  let c = v(ctl_sp_p)
@SP_P@  let pos = mw * (c gt 0)
@SP_P@  let neg = mw * (c le 0)
@SP_P@  let ta = vecmax(time * pos)
@SP_P@  let tb = vecmin(time * neg + 1 - neg)
@SP_P@  let ca = vecmax(c * (time eq ta))
@SP_P@  let cb = vecmin(c * (time eq tb))
@SP_P@  let dt = ta + (tb - ta) * ca / (ca - cb) - t0j
@SP_P@  echo "ZT tsp_p_$&j $&dt"
@SN_M@  let c = v(ctl_sn_m)
@SN_M@  let pos = mw * (c gt 0)
@SN_M@  let neg = mw * (c le 0)
@SN_M@  let ta = vecmax(time * pos)
@SN_M@  let tb = vecmin(time * neg + 1 - neg)
@SN_M@  let ca = vecmax(c * (time eq ta))
@SN_M@  let cb = vecmin(c * (time eq tb))
@SN_M@  let dt = ta + (tb - ta) * ca / (ca - cb) - t0j
@SN_M@  echo "ZT tsn_m_$&j $&dt"
  let j = j + 1
end
let npts = length(time)
echo "ZT npts $&npts"
* where the transient got to (short of @TSTOP@ s if ngspice gave up)
let tend = vecmax(time)
echo "ZT tend $&tend"
echo "ZT done 1"
.endc
.end
