* bench_buffer: the column buffer's own settling into its load (spec buffer:
* load_f on every out, the window t_buf). One read of row 0 at the
* photocurrent that puts vs the CDS range under vr (from bench_inl), then the
* buffer reads vs and vr, each window @NWIN@ t_buf long: the level at t_buf
* after a window opens against the level at its end, the settling time to
* the settling row's limit, the slew between 20 and 80 % of the step, and
* (schematic) the buffer's own current and its follower's gm at the end of
* the vr read. Filled by lib/benches_read.tcl.
* corner @CORNER@ view @VIEW@
.include array.sp
.options num_threads=1 reltol=@RELTOL@
.control
set noaskquit
set numdgt=10
alterparam per = 1
alterparam iph = @IPH@
reset
@SAVE@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
@MEAS@
echo "ZT done 1"
.endc
.end
