* bench_settling: the column's own 0.5 V step (the pixel's follower output, pd
* driven), through the reset-sample switch onto its hold cap, column bias at
* 5 uA; error at 1 us after each edge.
* Template: @KEY@ fields are filled per corner by lib/bench.tcl from spec/spec.tcl.
* corner @CORNER@ view @VIEW@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.lib @MODELS@/cornerDIO.lib @DIO@
.include @NETLIST@
.include @REFNET@
.temp @TEMP@
* reltol 1e-4: the error read is 0.1 % of the step, so the simulator's own
* tolerance sits well under it (1e-3 default would be comparable)
.options num_threads=1 reltol=@RELTOL@
* rshunt: 1 TOhm from every node to ground. Without it the operating point's
* Newton, gmin and source stepping all failed (held nodes behind open
* switches have no DC path) and ngspice's transient op stopped with the caps
* still charging: at SS 1.32 V -40 C the gate-drive sources carried 0.3-0.9 uA
* that no gate draws and vdd read 8 % under the devices' sum. With it the
* operating point converges directly (each gate source a few pA); at 1.3 V a
* node it adds 1.3 pA, far under the figures read (uA of supply, a 5 uA sink).
.options rshunt=@RSHUNT@
.param vdd=@VDD@ vtop=@VTOP@
* the step: row 0 selected and out of reset, pd on an ideal source (each
* column's, below), as a read moves the column when light or the
* select moves pd. pd starts at the read's reset level (vtop = vdd -
* vrst_below, spec read) and falls by the amount that moves the column 0.5 V
* (found on a slow ramp first), holds 10 us, and comes back. tr is the edge
* time: 40 us for the ramp, 1 ns for the step. The other rows sit in reset
* at vrst, deselected.
.param vlo=0.3 t1=2u tr=40u t2=60u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vtop}
@PDSRC@
* bias: bench reference current into the bench-only reference (col_bias_ref)
Iref vdd vbn @IREF@
Xref vbn vss col_bias_ref
* controls: row 0 selected and out of reset, other rows idle; reset switch tracking
@ROWSRC@
Vshr shr 0 {vdd}
Vshs shs 0 0
@BUFFER@
X1 @PORTCONN@ @TOP@
.control
set noaskquit
* numdgt asks for ten digits; echo of a vector still gives six significant
* digits (measured here), which is enough for figures read at 0.1 mV and up
set numdgt=10
* 1. operating point at the reset level: column level, supply currents, and
* the current of every gate-drive source (ig_*): a DC solution draws none
* through a gate, so the current row is a figure only where each is under the
* spec's benches settling igate_max (lib/bench.tcl settling_figures). Then
* the operating point solved again from there at reltol 1e-7, abstol 1e-15
* (its supplies and gate currents, *_tight): the current row's second opinion.
option reltol=1e-3
op
let colhi = v(@OUT@)
let ivdd = -i(vdd)
let ivrst = -i(vrst)
let target = colhi - @STEP@
* shell variables outlive the op plot
set target = $&target
set colhi = $&colhi
echo "ZT colhi $&colhi"
echo "ZT ivdd $&ivdd"
echo "ZT ivrst $&ivrst"
@IGATE@
@OPPRINT@
option reltol=1e-7 abstol=1e-15
op
let ivdd_tight = -i(vdd)
let ivrst_tight = -i(vrst)
echo "ZT ivdd_tight $&ivdd_tight"
echo "ZT ivrst_tight $&ivrst_tight"
@IGATE_TIGHT@
option reltol=@RELTOL@ abstol=1e-12
* 2. slow ramp of pd from the reset level to 0.3 V: the pd that puts the column 0.5 V down
tran 20n 44u
let vlo = -1
meas tran tlo when v(@OUT@)=$target fall=1
let vlo = @VTOP@ - (@VTOP@ - 0.3) * (tlo - 2u) / 40u
echo "ZT vlo $&vlo"
if vlo < 0
  echo "ZT swing_short 1"
  let vlo = 0.3
end
* 3. the step both ways; final values taken 10 us after each edge
alterparam vlo = $&vlo
alterparam tr = 1n
alterparam t2 = 12u
reset
@TRANSAVE@
tran 2n 22u 0 @TMAX@
meas tran vhi0 find v(@OUT@) at=1.99u
meas tran vf_fall find v(@OUT@) at=11.99u
meas tran v_fall find v(@OUT@) at=@TFALL@
meas tran vf_rise find v(@OUT@) at=21.99u
meas tran v_rise find v(@OUT@) at=@TRISE@
let step = vhi0 - vf_fall
* each error read as a difference from the level at its read: meas keeps 7
* digits of what it reads, so the two levels' own difference came in steps
* of their last digit (1e-7 V at a level under 1 V); the difference keeps 7
* digits of the error
let dfall = v(@OUT@) - v_fall
let drise = v(@OUT@) - v_rise
meas tran df1 find dfall at=@TFALL@
meas tran df9 find dfall at=11.99u
meas tran dr1 find drise at=@TRISE@
meas tran dr9 find drise at=21.99u
let err_fall = abs(df1 - df9)
let err_rise = abs(dr1 - dr9)
echo "ZT step $&step"
echo "ZT err_fall $&err_fall"
echo "ZT err_rise $&err_rise"
* settling time to within the limit, each direction (for the hand check)
let lim = @LIMIT_V@
let efall = abs(v(@OUT@) - vf_fall)
let erise = abs(v(@OUT@) - vf_rise)
meas tran ts_fall when efall=$&lim fall=LAST from=2u to=11.9u
meas tran ts_rise when erise=$&lim fall=LAST from=12u to=21.9u
let tsf = ts_fall - 2u
let tsr = ts_rise - 12u
echo "ZT ts_fall $&tsf"
echo "ZT ts_rise $&tsr"
* falling slew between 80 % and 20 % of the step (bias current over hold cap)
let v80 = vf_fall + 0.8 * step
let v20 = vf_fall + 0.2 * step
meas tran t80 when v(@OUT@)=$&v80 fall=1 from=2u
meas tran t20 when v(@OUT@)=$&v20 fall=1 from=2u
let slew = 0.6 * step / (t20 - t80)
echo "ZT slew_fall $&slew"
* rising slew over the same band: the follower pushes, the bias does not limit it
meas tran r20 when v(@OUT@)=$&v20 rise=1 from=12u
meas tran r80 when v(@OUT@)=$&v80 rise=1 from=12u
let slewr = 0.6 * step / (r80 - r20)
echo "ZT slew_rise $&slewr"
@TRANPRINT@
echo "ZT done 1"
.endc
.end
