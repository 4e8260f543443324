* bench_inl: CDS INL. Row 0 read once at each photocurrent of a fixed list
* (lib/benches_read.tcl: from dark to the current that moves vr - vs by the row's
* range, the CDS per ampere taken from bench_read); INL is the largest
* deviation of vr - vs from its best-fit line against the photodiode's own
* voltage change between the two samples, over that range, in % of it.
* corner @CORNER@ view @VIEW@
.include array.sp
.options num_threads=1 reltol=1e-4
.control
set noaskquit
set numdgt=10
alterparam per = 1
@POINTS@
echo "ZT done 1"
.endc
.end
