* bench_offset_sens: the offset row's second opinion (lib/sens.tcl). One
* column of the style, built from the leaves of the compiled netlist by the
* floorplan's instance list of a 1 x 1 array: its pixel held in reset and
* selected (deselected while it would integrate, as in the read), the sink
* on its reference, the two sample switches, the hold caps and the column
* buffer on the spec's load, under the read's controls with the buffer's
* phase; the corner's nominal models (no mismatch section: no draw). Per
* level of the spec's mismatch levels one transient as it stands, then one
* per mismatch parameter and sign, each parameter moved by one of the
* kit's sigmas (alter), echoed back as the device holds it, and set back.
* The offset is measured as the Monte Carlo's (zt::mc::offset_meas).
* reltol: the Monte Carlo's (zt::mc::reltol_default, lib/mc.tcl).
* corner @CORNER@ level @LEVEL@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.lib @MODELS@/cornerDIO.lib @DIO@
.include @NETLIST@
.include bench_refs.spice
.temp @TEMP@
.options num_threads=1 reltol=@RELTOL@
.param vdd=@VDD@ vrst=@VRST@
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vrst}
* the sink's and the buffer's bias references (bench-only), the buffer's load
Iref vdd vbn @IREF@
Xref vbn vss col_bias_ref
Irefb vbp 0 @IREFB@
Xrefb vbp vdd col_buf_ref
Cl out_0 vss @LOAD@
* the read's controls (PWL, one read): row 0 in reset, its select, the
* sample windows, the buffer's reads
@CONTROLS@
* the held nodes start on the column, as after the reads before (a bench
* conductance until t_init, as in cds_array)
@INIT@
* the column
@COLUMN@
.control
set noaskquit
@RUNS@
echo "ZT done 1"
.endc
.end
