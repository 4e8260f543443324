* bench_read: one CDS read of row 0 (lib/read.tcl, timing from spec read):
* the pixel starts in reset, leaves it, integrates its photocurrent; the row
* is selected and the signal level sampled onto vs (shs); the pixel is reset
* and the reset level sampled onto vr (shr); then both hold. CDS = vr - vs.
* Run dark and at a probe photocurrent: the other read benches take the CDS
* per ampere from it, and the report plots the probe read's waveform.
* corner @CORNER@ view @VIEW@
.include array.sp
.options num_threads=1 reltol=1e-4
.control
set noaskquit
set numdgt=10
* one read: the period longer than the run
alterparam per = 1
alterparam iph = 0
reset
tran @TSTEP@ @TSTOP@
@MEAS_DARK@
alterparam iph = @IPROBE@
reset
tran @TSTEP@ @TSTOP@
@MEAS_PROBE@
wrdata read_wave.txt v(col_0) v(vr_0) v(vs_0) v(x1.pd_0_0) v(shs) v(shr) v(rst_n_0) v(sel_n_0)
echo "ZT done 1"
.endc
.end
