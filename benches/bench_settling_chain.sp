* bench_settling_chain: the settling row's second opinion, the column's own
* step built from the leaves' own subckts (not the compiled array), a column
* for each of the slice's (they share the sink's reference and the buffer's,
* as in the array; column 0 is read): the read pixel with its reset off and pd
* on a source (the column's step, not the reset PMOS's), the column's other
* pixels idle (in reset, deselected), the sink, the reset-sample T switch on
* into the hold caps, the signal T off, the column buffer following vr into
* the spec's load; for the extracted view, the extraction's capacitance on
* each column line and reset-held node, lumped to vss. vs_<k> (its T off,
* not read here) carries a @RVS@ ohm bench path to vss: with none (or
* 1 TOhm), at this reltol, Newton, gmin and source stepping fail at the
* operating points and ngspice falls back to a transient start, slow, with
* the same errors (hand/README.md). pd steps from the
* reset level (vtop) to the level that puts vr_0 one step under its own,
* found on operating points, and back: one transient from the reset level's
* operating point, each edge's error read t_settle after the edge starts
* against the level @NFIN@ t_settle after it (the next edge's start), as a
* difference (v(vr_0) less that level: meas keeps 7 digits of what it
* reads). Beside it (off_rise), the transient's end less the reset level's
* operating point: the held node returns to its operating point only as well
* as the nodes that float in the chain let it.
* Template: @KEY@ fields are filled by lib/settle_chain.tcl.
* corner @CORNER@ view @VIEW@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.lib @MODELS@/cornerDIO.lib @DIO@
.include @LEAVES@/@PIXEL@/@PIXEL@.spice
.include @LEAVES@/@BIAS@/@BIAS@.spice
.include @LEAVES@/@SWITCH@/@SWITCH@.spice
.include @LEAVES@/@CAPS@/@CAPS@.spice
.include @LEAVES@/@BUF@/@BUF@.spice
.temp @TEMP@
.options num_threads=1 reltol=@RELTOL@
* dv: the falling edge (0: none)
.param vdd=@VDD@ dv=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 @VTOP@
Vpd pd pdx dc @VTOP@
Vst pdx 0 pwl(0 0 @T0@ 0 @T1@ {dv} @TFIN@ {dv} @TFIN1@ 0)
* the read row: reset off, selected; the other rows: in reset, deselected
Vrstn0 rst_n0 0 {vdd}
Vseln0 sel_n0 0 0
Vrstni rst_ni 0 0
Vselni sel_ni 0 {vdd}
Iref vdd vbn @IREF@
Xref vbn vss @BIAS_REF@
Vshr shr 0 {vdd}
Vshs shs 0 0
* the column buffers follow vr (rdr on)
Irefb vbp 0 @IREFB@
Xrefb vbp vdd @BUF_REF@
Vrds rds 0 0
Vrdsn rds_n 0 {vdd}
Vrdr rdr 0 {vdd}
Vrdrn rdr_n 0 0
@COLUMNS@
.control
set noaskquit
* 1. the reset level: pd at vtop (this plot keeps vhi, vr_0's level)
op
let vhi = v(vr_0)
set p_hi = $curplot
echo "ZT vhi $&vhi"
* 2. the pd that puts vr_0 one step under vhi: secant steps on operating
*    points (shell variables carry 6 digits: pd to 1e-6 V; the step is read
*    on the transient)
let tgt = vhi - @STEP@
set tgt = $&tgt
set p0 = @VTOP@
set e0 = @STEP@
set p1 = @PD1@
repeat @SECANT@
  alter vpd dc = $p1
  op
  let e1 = v(vr_0) - $tgt
  let p2 = $p1 - e1 * ($p1 - $p0) / (e1 - $e0)
  set p0 = $p1
  set e0 = $&e1
  set p1 = $&p2
end
echo "ZT vlo $p1"
echo "ZT secant_residual $&e1"
* 3. both edges in one transient from the reset level's operating point: pd
*    falls at t0, rises nfin t_settle later; each edge's final level is the
*    one nfin t_settle after it (the rise's, the transient's end)
let dv = $p1 - @VTOP@
alterparam dv = $&dv
reset
tran @TSTEP@ @TSTOP@ 0 @TMAX@
meas tran vh0 find v(vr_0) at=@T0@
meas tran vf_fall find v(vr_0) at=@TFIN@
meas tran vf_rise find v(vr_0) at=@TEND@
let step = vh0 - vf_fall
echo "ZT step $&step"
let ef = v(vr_0) - vf_fall
meas tran e1_fall find ef at=@TREAD@
meas tran e9_fall find ef at=@TFIN@
let err_fall = e1_fall - e9_fall
echo "ZT err_fall $&err_fall"
let aef = abs(ef)
meas tran tl_fall when aef=@LIMIT_V@ fall=LAST from=@T0@ to=@TFIN@
let ts_fall = tl_fall - @T0@
echo "ZT ts_fall $&ts_fall"
let er = v(vr_0) - vf_rise
meas tran e1_rise find er at=@TREAD2@
meas tran e9_rise find er at=@TEND@
let err_rise = e1_rise - e9_rise
echo "ZT err_rise $&err_rise"
let aer = abs(er)
meas tran tl_rise when aer=@LIMIT_V@ fall=LAST from=@TFIN@ to=@TEND@
let ts_rise = tl_rise - @TFIN@
echo "ZT ts_rise $&ts_rise"
let or = v(vr_0) - {$p_hi}.vhi
meas tran off_rise find or at=@TEND@
echo "ZT off_rise $&off_rise"
echo "ZT done 1"
.endc
.end
