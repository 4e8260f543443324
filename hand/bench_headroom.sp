* bench_headroom: the column's DC headroom at one MOS corner, every supply and
* temperature of the spec's grid that falls in this deck (hand/headroom.tcl).
* Four circuits share one bias reference:
*   A  the column at its highest level: pixel in reset (PMOS on, pd = vrst = vdd),
*      row selected, column sink mirrored from the reference (operating point)
*   B  the follower's transfer: reset off, pd driven by the bench from 0 to vdd
*   C  the sink alone, its column voltage swept from 0 to vdd
*   D  an unselected pixel (sel = 0, in reset at vdd) on B's column: the
*      select's off current, the leak each idle row adds to a column
* The pixel and bias subckts come from the leaves (pix.spice, bias.spice written
* into the run folder; variants are edits of the leaf text, never of leaves/).
* Template: @KEY@ fields are filled by zt::hand::headroom::deck.
* corner @MOS@ variant @VARIANT@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.lib @MODELS@/cornerDIO.lib @DIO@
* the pixel's pd cap (cap_cmim; the headroom is DC, so the typical section)
.lib @MODELS@/cornerCAP.lib cap_typ
.include pix.spice
.include bias.spice
.options num_threads=1 reltol=1e-4
.param vdd=@VDD0@ iref=@IREF@
Vdd vdd 0 {vdd}
Vss vss 0 0
* bias: the bench reference current into the bench-only reference
Iref vdd vbn {iref}
Xref vbn vss col_bias_ref
* A: highest column level
Vrst vrst 0 {vdd}
Vrstn rst_n 0 0
Vsel sel 0 {vdd}
X1 vdd vrst rst_n sel col pd vss pix3t
Xb col vbn vss col_bias
* B: transfer, pd from the bench (a pd left to the reset PMOS in weak
* inversion has no DC definition: kit-notes)
Vrstoff rst_off 0 {vdd}
Vpd pdb 0 {vdd}
X2 vdd vrst rst_off sel colb pdb vss pix3t
Xbb colb vbn vss col_bias
* D: idle row on column B
X3 vdd vrst rst_n vss colb pd3 vss pix3t
* C: the sink alone
Vcx colx 0 {vdd}
Xbx colx vbn vss col_bias
.control
set noaskquit
set numdgt=10
* device figures in a sweep are saved only when named
save all @n.x3.xmsel.nsg13_lv_nmos[ids]
@POINTS@
echo "ZT done 1"
.endc
.end
