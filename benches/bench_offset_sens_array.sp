* bench_offset_sens_array: the offset row's second opinion on a compiled
* array's extraction (lib/sens.tcl, zt::sens::extracted). The array as the
* Monte Carlo reads it (cds_array with the buffer's phase, row 0 held in
* reset, one read at a level's vrst) on the corner's nominal models (no
* draw). One transient as it stands, then one per parameter: the instances
* that draw one device's mismatch moved together, column 0's by + the step
* and column 1's by - it (the columns share no node the offset reads), each
* echoed back as the instance holds it, and set back.
* reltol: the Monte Carlo's (zt::mc::reltol_default, lib/mc.tcl).
* corner @CORNER@ view @VIEW@ level @LEVEL@
.include array.sp
.options num_threads=1 reltol=@RELTOL@
.control
set noaskquit
@RUNS@
echo "ZT done 1"
.endc
.end
