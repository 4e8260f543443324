* bench_noise_static: the static cases of the CDS noise bench (lib/benches_noise.tcl).
* A column's read chain from the schematic's own leaf subckts: the pixel
* selected with pd on an ideal source at the reset level (the photodiode's
* reset noise is the pixel's, not the column's: a 3T read cannot cancel it),
* the column sink mirrored from the bench reference, the reset-sample switch
* on (tracking onto vr). Gives (1) the column's output noise and impedance,
* from which the transient's current source at the column is sized; (2) a
* switch and its hold cap alone on an ideal source (kT/C at three
* temperatures, and the switch's resistance for its transient source);
* (3) the tracking case's integrated noise on vr over the band the transient
* reproduces; (4) the column buffer alone (its leaf's subckt) reading vs on
* an ideal source at the column's level, its reference fed the spec's iref,
* the spec's load on out: its full-band output spectrum (what the load
* samples), and the densities its transient sources are sized from: the
* buffer's own output current noise with vbp on an ideal source (Xbq), and
* its reference's noise current at vbp.
* corner @CORNER@ view @VIEW@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.lib @MODELS@/cornerDIO.lib @DIO@
.include @NETLIST@
.include bench_refs.spice
.temp @TEMP@
.options num_threads=1 reltol=1e-4
Vdd vdd 0 @VDD@
Vrst vrst 0 @VRST@
Vrstn rst_n 0 @VDD@
Vseln sel_n 0 0
Vpd pd 0 dc @VRST@ ac 1
Iref vdd vbn @IREF@
Xref vbn 0 col_bias_ref
Xbias col vbn 0 col_bias
Xpix vdd vrst rst_n sel_n col pd 0 pix3t
Vshr shr 0 @VDD@
Vshs shs 0 0
Xshr col vr shr vdd 0 @SWITCH@
Xshs col vs shs vdd 0 @SWITCH@
Xcaps vr vs 0 cds_caps
* vs holds no charge here (its switch is off): a 1 TOhm bench path sets its level
Rvs vs 0 1e12
* the column's impedance: a unit AC current (off during .noise)
Icol 0 col dc 0 ac 0
* zt: the static case's transient takes the circuit above this line
* the switch alone: an ideal source at the column's level, the switch on, one cap
Vk kcol 0 dc 0.5 ac 1
Vkg kg 0 @VDD@
Xk kcol kvr kg vdd 0 @SWITCH@
Xkc kvr kvs 0 cds_caps
Rkvs kvs 0 1e12
* the column buffer alone: with its reference (Xbuf), and with vbp on an
* ideal source at the reference's level (Xbq); unit AC currents into out, bq
* and vbpb for their impedances (off during .noise)
Vbin bin 0 dc 0.5 ac 1
Irefb vbpb 0 @IREFB@
Xbref vbpb vdd col_buf_ref
Xbuf bin bin vdd 0 0 vdd vbpb bout vdd 0 col_buf
Clb bout 0 @LOADF@
Vbq vbpq 0 dc 0
Xbq bin bin vdd 0 0 vdd vbpq bq vdd 0 col_buf
Clq bq 0 @LOADF@
Ibz 0 bq dc 0 ac 0
Ivz 0 vbpb dc 0 ac 0
.control
set noaskquit
set numdgt=10
op
let zz = v(col)
set colhi = $&zz
echo "ZT col_hi $&zz"
alter vk dc = $colhi
let zb = zz - @BELOW@
set colbot = $&zb
alter vbin dc = $colhi
let zb = v(vbpb)
set vbref = $&zb
alter vbq dc = $vbref
* (1) the column's noise density and its impedance at f1 and f2 (grid points)
noise v(col) vpd dec @PPD@ @FMIN@ @FMAX@
setplot previous
let s1 = onoise_spectrum[@I1@]^2
let s2 = onoise_spectrum[@I2@]^2
echo "ZT scol1 $&s1"
echo "ZT scol2 $&s2"
alter vpd acmag = 0
alter icol acmag = 1
ac dec @PPD@ @FMIN@ @FMAX@
let z1 = mag(v(col)[@I1@])
let z2 = mag(v(col)[@I2@])
echo "ZT zcol1 $&z1"
echo "ZT zcol2 $&z2"
alter icol acmag = 0
alter vpd acmag = 1
* (3) the tracking case on vr, over the band the transient's sources span
noise v(vr) vpd dec @PPD@ @FL@ @FMAX@
echo "ZT track_band $&onoise_total"
* (2) the switch alone: its white density at the lowest grid point, then kT/C
noise v(kvr) vk dec @PPD@ @FMIN@ @FMAX@
setplot previous
let sv0 = onoise_spectrum[0]^2
echo "ZT sw_sv0 $&sv0"
* (4) the buffer: its full-band output spectrum into the load (every point)
noise v(bout) vbin dec @PPD@ @FMIN@ @FMAX@
echo "ZT buf_total $&onoise_total"
setplot previous
let kk = 0
let nn = length(frequency)
while kk < nn
  let ff = frequency[kk]
  let sb = onoise_spectrum[kk]
  echo "ZT bsp $&kk $&ff $&sb"
  let kk = kk + 1
end
* the buffer with vbp ideal: its output density and impedance at f1 and f2
noise v(bq) vbin dec @PPD@ @FMIN@ @FMAX@
setplot previous
let s1 = onoise_spectrum[@I1@]^2
let s2 = onoise_spectrum[@I2@]^2
echo "ZT sbuf1 $&s1"
echo "ZT sbuf2 $&s2"
* the reference's noise at vbp
noise v(vbpb) vbin dec @PPD@ @FMIN@ @FMAX@
setplot previous
let s1 = onoise_spectrum[@I1@]^2
let s2 = onoise_spectrum[@I2@]^2
echo "ZT sref1 $&s1"
echo "ZT sref2 $&s2"
alter vbin acmag = 0
alter ibz acmag = 1
alter ivz acmag = 0
ac dec @PPD@ @FMIN@ @FMAX@
let z1 = mag(v(bq)[@I1@])
let z2 = mag(v(bq)[@I2@])
echo "ZT zbuf1 $&z1"
echo "ZT zbuf2 $&z2"
alter ibz acmag = 0
alter ivz acmag = 1
ac dec @PPD@ @FMIN@ @FMAX@
let z1 = mag(v(vbpb)[@I1@])
let z2 = mag(v(vbpb)[@I2@])
echo "ZT zref1 $&z1"
echo "ZT zref2 $&z2"
@KTC@
echo "ZT done 1"
.endc
.end
