* cds_array: the compiled array under the CDS read of row 0, the circuit every
* read bench (bench_read, bench_inl, bench_droop, bench_noise) includes.
* Filled per corner and view by lib/read.tcl from spec/spec.tcl (read timing,
* corner, bias); written into each run folder as array.sp.
* corner @CORNER@ view @VIEW@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.lib @MODELS@/cornerDIO.lib @DIO@
.include @NETLIST@
.include bench_refs.spice
.temp @TEMP@
* iph: row 0's photocurrent; from th on row 0 is deselected (desel0_h) and
* row 1 does what rst1_h, seln1_h, iph1 say (the droop bench's column
* conditions; rst1_0: row 1's reset before th); per: the read period (a bench that wants one read sets it long)
.param vdd=@VDD@ vrst=@VRST@ iph=0 iph1=0 th=1 desel0_h=0 rst1_0=0 rst1_h=0 seln1_h=@VDD@ per=@PERIOD@
Vdd vdd 0 {vdd}
Vss vss 0 0
@VRSTSRC@
* bias: the bench reference current into the bench-only reference
Iref vdd vbn @IREF@
Xref vbn vss col_bias_ref
@BUFFER@
* the read of row 0 (PULSE: v1 v2 delay rise fall flat period); it starts in
* reset with the row selected, so pd has a DC level at the operating point
@CONTROLS@
* the light: a current out of each photodiode of row 0 (and row 1), reached by
* their hierarchical net names
@LIGHT@
* a 1 TOhm bench path on each held node: the operating point sees off switches only
@HOLDR@
X1 @PORTCONN@ @TOP@
