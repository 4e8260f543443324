* bench_mc_pair: the offset's second bench. One Monte Carlo seed of the two
* sample switches and their hold caps alone (the leaves col_sh_nmos and
* cds_caps from the compiled netlist), driven by an ideal source at each of
* the spec's mismatch levels with the read's shs and shr windows: vr - vs
* once both hold. The array bench's offset should be this pair's (the
* follower, select and sink are common to both samples, the buffer reads
* both through one follower), so the two are held together.
* corner @CORNER@ seed @SEED@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.include @NETLIST@
.temp @TEMP@
.options num_threads=1 reltol=1e-4
.param vdd=@VDD@ vin=@VTOP@ per=1
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin col 0 {vin}
@CONTROLS@
Xs col vs shs vdd vss @SWITCH@
Xr col vr shr vdd vss @SWITCH@
Xc vr vs vss cds_caps
.control
set noaskquit
set numdgt=10
@LEVELS@
echo "ZT done 1"
.endc
.end
