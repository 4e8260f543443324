* check_pedestal: the hand offset's charge terms held against a transient.
* The sampling switch tracks a column held at a fixed level (an ideal source)
* onto the real hold cap, then opens on a fast gate edge; the pedestal is the
* held level's step. A fast edge splits the channel charge about evenly
* between the two sides, as the hand's half does.
* Template: @KEY@ fields filled by tests/test_leaf_hand.tcl.
* corner @CORNER@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.include @LEAVES@/col_sh_nmos/col_sh_nmos.spice
.include @LEAVES@/cds_caps/cds_caps.spice
.temp @TEMP@
.options num_threads=1 reltol=1e-6
Vcol col 0 @VCOL@
Vg g 0 pwl(0 @VDD@ 50n @VDD@ 50.1n 0)
Vvs vs 0 0
Xsw col vr g 0 col_sh_nmos
Xcaps vr vs 0 cds_caps
.control
set noaskquit
set numdgt=10
tran 0.05n 80n
meas tran v0 find v(vr) at=49n
meas tran v1 find v(vr) at=80n
let ped = v0 - v1
echo "ZT pedestal $&ped"
echo "ZT done 1"
.endc
.end
