* bench_pix3t: the pixel alone. Reset pd to vrst, release it, and let the
* photodiode integrate: dark (the kit diode's own current) and with the bench
* photocurrent Iph out of pd. The column is a 5 uA ideal sink (the leaf stand-in
* for col_bias). Template: @KEY@ fields filled per corner by lib/bench.tcl.
* corner @CORNER@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.lib @MODELS@/cornerDIO.lib @DIO@
.include @LEAF@
.temp @TEMP@
.options num_threads=1 reltol=1e-4
.param vdd=@VDD@ iph=0
Vdd vdd 0 {vdd}
* reset level inside the follower's linear range (the follower needs its drain,
* vdd less the select PMOS's drop, above the column by its saturation voltage)
Vrst vrst 0 {vdd - @VRST_BELOW@}
* reset (PMOS, active low) until 1 us, then integrate
Vrstn rst_n 0 pwl(0 0 1u 0 1.01u {vdd})
* row selected: the select PMOS in the follower drain is on with sel_n low
Vseln sel_n 0 0
Iload col 0 @IBIAS@
* the light: a current out of pd, outside the leaf
Iph pd 0 {iph}
X1 vdd vrst rst_n sel_n col pd 0 pix3t
.control
set noaskquit
* source-follower small-signal gain at the reset level, from the operating point
* (the select PMOS in the drain, in triode, adds little)
op
let gm = @n.x1.xmsf.nsg13_lv_nmos[gm]
let gmb = @n.x1.xmsf.nsg13_lv_nmos[gmb]
let gds = @n.x1.xmsf.nsg13_lv_nmos[gds]
let a_op = gm / (gm + gmb + gds)
echo "ZT a_op $&a_op"
* integration at each photocurrent: pd and column slopes over the same window
foreach ip 0 @IPH1@ @IPH2@
  alterparam iph = $ip
  reset
  tran 2n 1.8u
  meas tran pda find v(pd) at=@TA@
  meas tran pdb find v(pd) at=@TB@
  meas tran cla find v(col) at=@TA@
  meas tran clb find v(col) at=@TB@
  let dpd = pdb - pda
  let dcol = clb - cla
  echo "ZT dpd_$ip $&dpd"
  echo "ZT dcol_$ip $&dcol"
end
echo "ZT done 1"
.endc
.end
