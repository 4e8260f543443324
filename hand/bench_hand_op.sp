* bench_hand_op: the operating points the hand analysis reads, one corner.
* The read chain as one column sees it while a row is read: pixel (pd driven
* by an ideal source, so the pixel's own reset noise stays out of the column's
* budget), select on, column sink from the reference, the reset-sample switch
* on (tracking onto vr), the signal switch off, the hold caps. A second,
* separate switch with its terminals on ideal sources gives the off-currents
* a hold sees (droop). Template: @KEY@ fields filled by hand/rows.tcl.
* corner @CORNER@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.lib @MODELS@/cornerDIO.lib @DIO@
.include @LEAVES@/pix3t/pix3t.spice
.include @LEAVES@/col_bias/col_bias.spice
.include @LEAVES@/col_sh_nmos/col_sh_nmos.spice
.include @LEAVES@/cds_caps/cds_caps.spice
.temp @TEMP@
.options num_threads=1 reltol=1e-4
* vs holds no charge here (its switch is off): a 1 TOhm bench path defines its
* DC level so the operating point converges (vs is not measured)
Rvs vs 0 1e12
Vdd vdd 0 @VDD@
Vrst vrst 0 @VDD@
Vrstn rst_n 0 @VDD@
Vsel sel 0 @VDD@
Vpd pd 0 dc @VDD@ ac 1
Iref vdd vbn @IREF@
Xref vbn 0 col_bias_ref
Xbias col vbn 0 col_bias
Xpix vdd vrst rst_n sel col pd 0 pix3t
Vshr shr 0 @VDD@
Vshs shs 0 0
Xshr col vr shr 0 col_sh_nmos
Xshs col vs shs 0 col_sh_nmos
Xcaps vr vs 0 cds_caps
* the off switch of a hold, terminals on sources (column side, held side)
Vhc hcol 0 0
Vho hout 0 0
Xoff hcol hout 0 0 col_sh_nmos
.control
set noaskquit
set numdgt=10
* 1. reset level: pd at the top of its range
op
echo "ZT col_hi $&v(col)"
echo "ZT mid_hi $&v(xpix.mid)"
echo "ZT ivdd $&i(vdd)"
@OPHI@
* 2. the column with no row selected, and with a saturated pixel (pd at 0)
alter vsel dc = 0
op
echo "ZT col_none $&v(col)"
alter vsel dc = @VDD@
alter vpd dc = 0
op
echo "ZT col_sat $&v(col)"
alter vpd dc = @VDD@
* 3. the read chain's noise on the tracking hold cap (a static case)
noise v(vr) vpd dec 20 @FMIN@ @FMAX@
echo "ZT onoise_total $&onoise_total"
* 4. the follower path's DC transfer, pd down from the reset level
dc vpd @PDLO@ @VDD@ @PDSTEP@
@DCPRINT@
* 5. small-signal figures down the swing (the hand gain)
@SWEEPOPS@
* 6. the off switch at each bias a hold can see
@DROOPOPS@
echo "ZT done 1"
.endc
.end
