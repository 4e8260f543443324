* bench_buffer_chain: the column buffer's second opinion, its two reads built
* from the leaves' own subckts (not the compiled array), a column for each of
* the slice's (their buffers share one reference, as in the array; column 0
* is read): the hold caps behind their two T switches (off; the column on a
* source at vr's level) with the read benches' bench path to vss on each held
* node (lib/read.tcl), the buffer and the spec's load. vr and vs start at the
* levels bench_buffer's read left them at as its vs read opens (.ic: held
* there for the operating point, floating after), so the hold's own leaks
* move them in the windows as in the array. As bench_buffer: rdr on first
* (the follower's gate at vr, as after the previous read), then the vs read,
* then the vr read, each window @NWIN@ t_buf long. Per window: the level at
* t_buf against the level at the window's end, read as a difference; the
* last time the output is off that end by the settling row's limit; the step.
* Template: @KEY@ fields are filled by lib/settle_chain.tcl.
* corner @CORNER@ view @VIEW@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.include @LEAVES@/@SWITCH@/@SWITCH@.spice
.include @LEAVES@/@CAPS@/@CAPS@.spice
.include @LEAVES@/@BUF@/@BUF@.spice
.temp @TEMP@
.options num_threads=1 reltol=@RELTOL@
.param vdd=@VDD@
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcol col 0 @VR@
Vsh sh 0 0
Irefb vbp 0 @IREFB@
Xrefb vbp vdd @BUF_REF@
@CONTROLS@
@COLUMNS@
.control
set noaskquit
tran @TSTEP@ @TSTOP@ 0 @TMAX@
@MEAS@
echo "ZT done 1"
.endc
.end
