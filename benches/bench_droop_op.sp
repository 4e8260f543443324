* bench_droop_op: the leak part of the droop figure's second opinion
* (lib/benches_droop.tcl droop_second). The same array, its
* controls held where a hold leaves them for each column condition, each held
* node on a bench source at the level the transient held it at; the current
* those sources give is the hold's leak (off switches, junctions, gate
* tunnelling). Expected droop = I * t_hold / C.
* corner @CORNER@ view @VIEW@
.include array.sp
* the default tolerances: at reltol 1e-6 this operating point reports
* currents of 75 uA that no device carries (measured); abstol resolves pA;
* gmin 1e-15 as in bench_droop (should the op reach its source stepping,
* ngspice leaves gmin from every node to ground, pA on the held nodes)
.options num_threads=1 abstol=1e-14 gmin=1e-15
Vfr vr_0 0 dc 0
Vfs vs_0 0 dc 0
@PDSRC@
.control
set noaskquit
set numdgt=10
@CASES@
echo "ZT done 1"
.endc
.end
