* bench_inl_forced: the CDS INL's second opinion (lib/inl_forced.tcl fills
* it). The INL bench's read of row 0 again, with column 0's photodiode forced
* by an ideal source through a 1 S conductance (gain 0 in the dark read) in
* place of the light: one dark read with the photodiode floating gives the
* photodiode's own level change and slope at the signal sample (the reset's
* release, the select's kicks, its leak); then each level of the sweep
* forces pd to vrst until the select has switched, then down a ramp through
* vrst - dk at the signal sample at the slope sk the light gives there, on
* at that slope until the reset switches on, then back to vrst for the
* reset sample. vr - vs and the column buffer's reads are measured as in
* bench_inl.
* corner @CORNER@ view @VIEW@
.include array.sp
.options num_threads=1 reltol=1e-4
* the forcing: vrst plus an offset (altered per level), into pd through Gpdf
Vpdr pdr0 0 {vrst}
Vpdf pdf pdr0 pwl(0 0 1 0)
Gpdf x1.pd_0_0 0 x1.pd_0_0 pdf 0
.control
set noaskquit
set numdgt=10
alterparam per = 1
reset
* the dark read, pd floating
tran @TSTEP@ @TSTOP@
@MEAS_DARK@
* the levels, pd forced
alter @gpdf[gain] = 1
@LEVELS@
echo "ZT done 1"
.endc
.end
