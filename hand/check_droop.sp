* check_droop: the hand droop figure's second opinion. The off T-switch of a
* hold (gate at 0, its clamp tying the middle node to vdd) between a column
* held at a fixed level and the real hold cap (cds_caps), which starts at the
* held level and is left alone for the hold time; the droop is read from the
* cap, not from an operating point. The droop is a few tens of uV on a node
* near 1 V: the tolerances are set so the simulator's own error sits well under
* it (vntol 1 nV, reltol 1e-7: a relative 1e-5 of 1 V would be 10 uV).
* Template: @KEY@ fields filled by tests/test_leaf_hand.tcl.
* corner @CORNER@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.include @LEAVES@/@SWITCH@/@SWITCH@.spice
.include @LEAVES@/cds_caps/cds_caps.spice
.temp @TEMP@
.options num_threads=1 reltol=1e-7 vntol=1e-9 abstol=1e-16
Vdd vdd 0 @VDD@
Vhc hcol 0 @VCOL@
Vvs vs 0 0
Xsw hcol vr 0 vdd 0 @SWITCH@
Xcaps vr vs 0 cds_caps
.ic v(vr)=@VHOLD@
.control
set noaskquit
set numdgt=10
tran 10n @THOLD@
meas tran v0 find v(vr) at=0
meas tran v1 find v(vr) at=@THOLD@
let droop = v0 - v1
echo "ZT v0 $&v0"
echo "ZT droop $&droop"
echo "ZT done 1"
.endc
.end
