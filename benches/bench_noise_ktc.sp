* bench_noise_ktc: the kT/C proof on the noise bench's own transient sources
* (lib/benches_noise.tcl noise_ktc_deck): the style's switch alone, on,
* between an ideal source under the column's level and its hold cap; its
* thermal noise drawn as bench_noise draws it (a seeded TRRANDOM current
* across it while its control is high, sized from its .noise resistance at
* this temperature, @RSW@ Ohm); the held node sampled ktc_samples times
* (spec benches noise) a few time constants apart. The rms against sqrt(kT/C).
* corner @CORNER@ temperature @TEMP@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.lib @MODELS@/cornerDIO.lib @DIO@
.include @NETLIST@
.temp @TEMP@
* the noise bench's own options (benches/bench_noise.sp)
.options num_threads=1 reltol=1e-4 rshunt=1e12 method=gear
Vdd vdd 0 @VDD@
Vk kcol 0 @VCOL@
Vshr shr 0 @VDD@
Vshs shs 0 0
Xk kcol kvr shr vdd 0 @SWITCH@
Xkc kvr kvs 0 cds_caps
Rkvs kvs 0 1e12
@SOURCES@
.control
set noaskquit
set numdgt=10
setseed @SEED@
reset
save v(kvr)
tran @TS@ @TSTOP@
@MEAS@
echo "ZT done 1"
.endc
.end
