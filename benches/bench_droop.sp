* bench_droop: hold droop. Row 0 is read once (dark, or lit so that vr - vs
* is the row's full range: the held signal level at both ends of the swing);
* as the reset sample's window closes the column is put where the array can
* put it during a hold (lib/benches_droop.tcl: no row selected, a saturated pixel on
* another row selected, a pixel in reset selected) and both caps hold for
* t_hold. Figure: the worst single-cap change over t_hold.
* corner @CORNER@ view @VIEW@
.include array.sp
* the droop is tens of microvolts on a node near 1 V: tolerances under it.
* gmin 1e-15 (ngspice's default 1e-12): at these tolerances the operating
* point at t = 0 fails its direct and gmin-stepping tries (at ff_hot, on the
* schematic and the extraction) and goes on to source stepping, which leaves
* gmin from every node to ground on the matrix diagonal for the transient op
* and the transient after it (skipping the source stepping, or gmin 1e-15,
* takes it away). At 1e-12 S a held node
* carries 9 pS (itself and the inner nodes of its 8 MIM caps), 8.6 pA at
* 0.96 V beside a leak of about 27 pA: hand/README.md, the droop row
.options num_threads=1 reltol=1e-5 vntol=1e-8 abstol=1e-14 gmin=1e-15
* the saturated pixel: column 0's row-1 photodiode held low from the start by
* a bench switch stronger than its reset PMOS (a photocurrent that large
* forward-biases the kit's diode, and the simulator's step collapses on the
* diode's internal node; pulled to 0 V in the run, the same); held low the
* follower is off and, once row 1 is selected, the sink takes the column to 0 V
.param sat_h=0
.model swsat sw(vt=0.5 vh=0.1 ron=1e3 roff=1e16)
Vsatlv satlv 0 0.1
Vsatc satc 0 {sat_h}
@SATSW@
.control
set noaskquit
set numdgt=10
alterparam per = 1
alterparam th = @TH@
@CASES@
echo "ZT done 1"
.endc
.end
