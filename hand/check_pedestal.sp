* check_pedestal: the hand offset's charge terms held against a transient.
* The sampling T-switch tracks a column held at a fixed level (an ideal
* source) onto the real hold cap, then opens on a fast gate edge (its clamp
* then takes the middle node to vdd); the pedestal is the held level's step.
* Beside it, on the same gate edge and its own hold cap, the T's held-side
* NMOS alone as a single switch (subckt sh_single, written by the test from
* the leaf's device line): the difference is what the T adds (the column-side
* channel's and the middle node's share), which the hand gives on its own.
* Template: @KEY@ fields filled by tests/test_leaf_hand.tcl.
* corner @CORNER@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.include @LEAVES@/@SWITCH@/@SWITCH@.spice
.include @LEAVES@/cds_caps/cds_caps.spice
@SINGLE@
.temp @TEMP@
.options num_threads=1 reltol=1e-6
Vcol col 0 @VCOL@
Vg g 0 pwl(0 @VDD@ 50n @VDD@ 50.1n 0)
Vvs vs 0 0
Vdd vdd 0 @VDD@
Xsw col vr g vdd 0 @SWITCH@
Xcaps vr vs 0 cds_caps
Xsw1 col vr1 g vdd 0 sh_single
Xcaps1 vr1 vs 0 cds_caps
.control
set noaskquit
set numdgt=10
tran 0.05n 80n
meas tran v0 find v(vr) at=49n
meas tran v1 find v(vr) at=80n
let ped = v0 - v1
echo "ZT pedestal $&ped"
meas tran w0 find v(vr1) at=49n
meas tran w1 find v(vr1) at=80n
let ped1 = w0 - w1
echo "ZT pedestal1 $&ped1"
echo "ZT done 1"
.endc
.end
