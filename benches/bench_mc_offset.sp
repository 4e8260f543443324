* bench_mc_offset: one Monte Carlo seed of the column offset after CDS,
* column buffer included (lib/mc.tcl, timing from spec read and buffer).
* Row 0 is held in reset and selected, so the column, and so both samples,
* take one input: vs (shs), then vr (shr), then the buffer reads vs and vr
* onto out. One read per level of the spec's mismatch levels (the reset
* level, then the bottom of the CDS range), each its own transient.
* The kit's mismatch sections are loaded (array.sp); setseed then reset
* draws this seed's devices, the same ones for each level. One seed per
* ngspice run. reltol: lib/mc.tcl (zt::mc::offset_deck).
* corner @CORNER@ view @VIEW@ seed @SEED@
.include array.sp
.options num_threads=1 reltol=@RELTOL@
.control
set noaskquit
set numdgt=10
@LEVELS@echo "ZT done 1"
.endc
.end
