* bench_noise: CDS noise by transient. The array is read @READS@ times in a
* row (lib/cds.tcl, timing from spec read), dark, with seeded Gaussian
* sources (TRRANDOM; devices make no noise in a transient) sized from the
* static case's .noise (bench_noise_static): a current into column 0 (white
* plus 1/f, the 1/f a sum of Lorentzians) and, across each sample switch
* while it conducts, its thermal noise as a current. The figure: the rms of
* vr - vs over the reads. Also run on the static case alone (@CASE@) to hold
* the transient against the .noise it was sized from.
* corner @CORNER@ view @VIEW@ case @CASE@
@CIRCUIT@
.options num_threads=1 reltol=1e-4
@SOURCES@
.control
set noaskquit
set numdgt=10
setseed @SEED@
reset
tran @TS@ @TSTOP@
@MEAS@
echo "ZT done 1"
.endc
.end
