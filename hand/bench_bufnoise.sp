* bench_bufnoise: the column buffer alone (its leaf's subckt, its reference
* fed the spec's iref, the spec's load on out) as an attempt at the CDS
* noise row at its output changes it (hand/bufnoise.tcl): the attempt's
* parts (a cap from vbp to vdd, a cap on out beside the load) and the
* buffer's subckt @M@ times (its bias with it). Gives its supply current,
* its full-band output spectrum (1 Hz to 100 GHz, as the case
* c-noise-output) and its error at t_buf after its input steps up by the
* CDS range through the read gate (the slow edge: the current source pulls
* the output up).
* corner @CORNER@ attempt @ATTEMPT@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerCAP.lib @CAP@
.include @LEAF@
.temp @TEMP@
.options num_threads=1 reltol=1e-4
Vdd vdd 0 @VDD@
Irefb vbp 0 @IREFB@
Xref vbp vdd col_buf_ref
Vin in 0 dc @VTOP@ ac 1 pwl(0 @VBOT@ 2u @VBOT@ @TUP@ @VTOP@)
Vrds rds 0 @VDD@
Vrdsn rds_n 0 0
Vrdr rdr 0 0
Vrdrn rdr_n 0 @VDD@
Xb in in rds rds_n rdr rdr_n vbp out vdd 0 col_buf m=@M@
Cl out 0 @LOADF@
@PARTS@
.control
set noaskquit
set numdgt=10
op
let ib = -i(vdd) - @IREFB@
echo "ZT ibuf $&ib"
noise v(out) vin dec 20 1 100g
echo "ZT sample $&onoise_total"
setplot previous
let kk = 0
let nn = length(frequency)
while kk < nn
  let ff = frequency[kk]
  let sb = onoise_spectrum[kk]
  echo "ZT bsp $&kk $&ff $&sb"
  let kk = kk + 1
end
tran 2n @TSTOP@
meas tran v_buf find v(out) at=@TBUF@
meas tran v_fin find v(out) at=@TFIN@
let err = abs(v_buf - v_fin) * 1e3
echo "ZT err_mv $&err"
echo "ZT done 1"
.endc
.end
