* bench_hand_op: the operating points the hand analysis reads, one corner.
* The read chain as one column sees it while a row is read: pixel (pd driven
* by an ideal source at the read's reset level vdd - vrst_below, so the
* pixel's own reset noise stays out of the column's budget), row selected
* (sel_n at 0 V: the PMOS select in the follower's drain on), column sink from
* the reference, the reset-sample T-switch on (tracking onto vr), the signal
* T-switch off, the hold caps. Two more circuits on their own supplies, so the
* supply current vdd gives is the read column's alone:
*   the off T-switch of a hold with its column and held terminals on ideal
*   sources (droop; its clamp ties the middle node to vddo),
*   a copy of the pixel, the sink and the tracking T-switch with the held
*   node forced by a source: the current that charges the hold cap at each
*   of its levels on a settling edge (the column node's own capacitance is
*   small next to the hold cap's, so the edge is quasi-static).
* Template: @KEY@ fields filled by hand/rows.tcl.
* corner @CORNER@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.lib @MODELS@/cornerDIO.lib @DIO@
.include @LEAVES@/pix3t/pix3t.spice
.include @LEAVES@/col_bias/col_bias.spice
.include @LEAVES@/@SWITCH@/@SWITCH@.spice
.include @LEAVES@/cds_caps/cds_caps.spice
.temp @TEMP@
.options num_threads=1 reltol=1e-4
* vs holds no charge here (its switch is off): a 1 TOhm bench path defines its
* DC level so the operating point converges (vs is not measured)
Rvs vs 0 1e12
Vdd vdd 0 @VDD@
Vrst vrst 0 @VTOP@
Vrstn rst_n 0 @VDD@
Vseln sel_n 0 0
Vpd pd 0 dc @VTOP@ ac 1
Iref vdd vbn @IREF@
Xref vbn 0 col_bias_ref
Xbias col vbn 0 col_bias
Xpix vdd vrst rst_n sel_n col pd 0 pix3t
Vshr shr 0 @VDD@
Vshs shs 0 0
Xshr col vr shr vdd 0 @SWITCH@
Xshs col vs shs vdd 0 @SWITCH@
Xcaps vr vs 0 cds_caps
* the off switch of a hold, terminals on sources (column side, held side)
Vddo vddo 0 @VDD@
Vhc hcol 0 0
Vho hout 0 0
Xoff hcol hout 0 vddo 0 @SWITCH@
* the edges: pixel, sink and tracking switch with the held node on a source
* (pd at a level)
Vddf vddf 0 @VDD@
Vpdf pdf 0 @VTOP@
Vcf vrf 0 0
Xpixf vddf vrst rst_n sel_n colf pdf 0 pix3t
Xbiasf colf vbn 0 col_bias
Xshf colf vrf shr vddf 0 @SWITCH@
.control
set noaskquit
set numdgt=10
* 1. reset level: pd at the top of its range
op
echo "ZT col_hi $&v(col)"
echo "ZT mid_hi $&v(xpix.mid)"
echo "ZT ivdd $&i(vdd)"
@OPHI@
let zz = v(col)
set colhi = $&zz
set holdhi = $&zz
let zz = v(col) - @RANGE@
set holdlo = $&zz
let zz = v(col) - @STEP@
set coltgt = $&zz
let zz = v(col) - @STEP@ - @EDGE_PAD@
set cflo = $&zz
let zz = v(col) + @EDGE_PAD@
set cfhi = $&zz

* 2. the column with no row selected, and with a saturated pixel (pd at 0)
alter vseln dc = @VDD@
op
echo "ZT col_none $&v(col)"
alter vseln dc = 0
alter vpd dc = 0
op
echo "ZT col_sat $&v(col)"
alter vpd dc = @VTOP@
* 3. the read chain's noise on the tracking hold cap (a static case)
noise v(vr) vpd dec 20 @FMIN@ @FMAX@
echo "ZT onoise_total $&onoise_total"
* 4. the follower path's DC transfer, pd down from the reset level; the pd
*    that puts the column one step under its reset level, and the edges
dc vpd @PDLO@ @VTOP@ @PDSTEP@
wrdata dc_transfer.txt v(col) v(vr)
meas dc pdstep when v(col)=$coltgt
let zz = pdstep
set pdstep = $&zz
echo "ZT pd_step $&zz"
save all @ISK@ @ISF@
alter vpdf dc = $pdstep
dc vcf $cflo $cfhi @EDGE_STEP@
wrdata edge_fall.txt i(vcf) @ISK@ @ISF@
alter vpdf dc = @PD_TOP@
dc vcf $cflo $cfhi @EDGE_STEP@
wrdata edge_rise.txt i(vcf) @ISK@ @ISF@

* 5. small-signal figures down the swing (the hand gain)
@SWEEPOPS@
alter vpd dc = @PD_TOP@

* 6. the off switch at each bias a hold can see
alter vseln dc = @VDD@
op
let zz = v(col)
set colnone = $&zz
alter vseln dc = 0
alter vpd dc = 0
op
let zz = v(col)
set colsat = $&zz
alter vpd dc = @PD_TOP@
@DROOPOPS@

echo "ZT done 1"
.endc
.end
