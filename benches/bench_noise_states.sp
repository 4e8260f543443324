* bench_noise_states: the read's three states, for the CDS noise figures'
* second opinion in the frequency domain (lib/benches_noise.tcl noise_fd),
* from the schematic's own leaf subckts: a copy of the column (pixel, sink
* from the bench reference, both sample switches and the hold caps) in each
* state, a unit AC current into its column and across its on switch (one at
* a time), |H|^2 of each to the node it reaches echoed at every grid point
* (the static deck's grid), and the follower path's gain pd -> vr with pd on
* an ideal source and the reset switch tracking.
* corner @CORNER@ view @VIEW@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.lib @MODELS@/cornerDIO.lib @DIO@
.include @NETLIST@
.include bench_refs.spice
.temp @TEMP@
.options num_threads=1 reltol=1e-4
Vdd vdd 0 @VDD@
Vrst vrst 0 @VRST@
Vsel sel_n 0 0
Vshr shr 0 @VDD@
Vshs shs 0 0
Iref vdd vbn @IREF@
Xref vbn 0 col_bias_ref
* the gain: pd on an ideal source at the reset level, the reset switch on
Vpd pd 0 dc @VRST@ ac 1
Xpix vdd vrst vdd sel_n col pd 0 pix3t
Xbias col vbn 0 col_bias
Xshr col vr shr vdd 0 @SWITCH@
Xshs col vs shs vdd 0 @SWITCH@
Xcaps vr vs 0 cds_caps
Rvs vs 0 1e12
* the read's three states, a copy of the column in each, for the noise
* figures' second opinion in the frequency domain (lib/benches_noise.tcl
* noise_fd): R, the reset sample (reset on, shr on); S, the signal sample
* (reset off, pd floating, held at the reset level at DC only, shs on);
* F, the reset's release (reset on, both switches off: what the column's
* noise puts on pd there stays on it until the signal sample). Unit AC
* currents (off during .noise) into each column and across each on switch.
XpixR vdd vrst 0 sel_n colR pdR 0 pix3t
XbiasR colR vbn 0 col_bias
XshrR colR vrR shr vdd 0 @SWITCH@
XshsR colR vsR shs vdd 0 @SWITCH@
XcapsR vrR vsR 0 cds_caps
RvsR vsR 0 1e12
IcR 0 colR dc 0 ac 0
IwR colR vrR dc 0 ac 0
XpixS vdd vrst vdd sel_n colS pdS 0 pix3t
* pd floats above a few mHz; at DC the inductor holds it at the reset level
* (on a 1 TOhm path alone the operating point did not converge at SS)
LpdS pdS vrst 1e9
XbiasS colS vbn 0 col_bias
XshrS colS vrS shs vdd 0 @SWITCH@
XshsS colS vsS shr vdd 0 @SWITCH@
XcapsS vrS vsS 0 cds_caps
RvrS vrS 0 1e12
IcS 0 colS dc 0 ac 0
IwS colS vsS dc 0 ac 0
XpixF vdd vrst 0 sel_n colF pdF 0 pix3t
XbiasF colF vbn 0 col_bias
XshrF colF vrF shs vdd 0 @SWITCH@
XshsF colF vsF shs vdd 0 @SWITCH@
XcapsF vrF vsF 0 cds_caps
RvrF vrF 0 1e12
RvsF vsF 0 1e12
IcF 0 colF dc 0 ac 0
.control
set noaskquit
set numdgt=10
op
ac dec @PPD@ @FMIN@ @FMAX@
let gpd = mag(v(vr)[0])
echo "ZT gpd $&gpd"
alter vpd acmag = 0
@STATES@
echo "ZT done 1"
.endc
.end
