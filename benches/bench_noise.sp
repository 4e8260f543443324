* bench_noise: CDS noise by transient. The array is read @READS@ times in a
* row (lib/benches_noise.tcl, timing from spec read), dark, with seeded
* Gaussian sources (devices make no noise in a transient) sized from the
* static case's .noise (bench_noise_static): into each column's node a
* current (TRRANDOM: white plus a sum of Lorentzians for the 1/f part) and,
* across each sample switch while it conducts, its thermal noise as a
* current (TRRANDOM). Every column
* is read at every read. The figure: the rms of vr - vs over every column's
* reads, each column's own mean out, with its standard error. Also run on the
* static case alone (@CASE@) to hold the transient against the .noise it was
* sized from.
* corner @CORNER@ view @VIEW@ case @CASE@
@CIRCUIT@
* rshunt: 1 TOhm from every node to ground (under a pA at the supply);
* method gear in place of the trapezoidal rule. With the random sources'
* steps the extracted transients stopped at t_init ("timestep too small")
* without rshunt, and with it alone in some builds (Magic writes an
* extraction's elements in another order each build): measured on two
* builds' extractions at SS and FF 125 C. On the schematic the same draws
* under gear gave 448.1 / 397.2 uV at the output and 101.5 / 104.3 uV at the
* caps (ss / ff_hot, 20 samples), against 448.8 / 392.1 and 103.1 / 110.3
* under the trapezoidal rule.
.options num_threads=1 reltol=1e-4 rshunt=1e12 method=gear
@SOURCES@
.control
set noaskquit
set numdgt=10
setseed @SEED@
reset
save @SAVE@
tran @TS@ @TSTOP@
@MEAS@
echo "ZT done 1"
.endc
.end
