* milestone_column.spice: the column's leaf netlists as they were at the first
* milestone (commit 6b40af0, before the column redesign), kept as a record so
* the headroom study (hand/headroom.tcl) stays reproducible: its grid, options
* and recommendation are edits of this column, not of leaves/. The built
* column is leaves/ itself (the study's "built" row). Taken with
*   git show 6b40af0:leaves/<leaf>/<leaf>.spice
* for pix3t, col_bias, col_sh_nmos and cds_caps, concatenated unchanged.
* Do not edit: a change here changes the milestone study.

* ---- leaves/pix3t/pix3t.spice at 6b40af0
* pix3t: 3T pixel. PMOS reset gives a hard reset of pd to vrst (an NMOS reset
* would lose a threshold and leave no column swing at 1.08 V). NMOS source
* follower and NMOS row select drive the column line. The photodiode is the
* kit's n+/p-substrate junction diode; its photocurrent is a bench source on pd.
* pd is a port only so benches can reach it; the compiler leaves it internal.
.subckt pix3t vdd vrst rst_n sel col pd vss
XMrst pd rst_n vrst vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMsf vdd pd mid vss sg13_lv_nmos w=2u l=0.2u ng=1 m=1
XMsel mid sel col vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDpd vss pd dantenna w=2u l=2u
.ends pix3t

* ---- leaves/col_bias/col_bias.spice at 6b40af0
* col_bias: column current sink. Long L keeps the output resistance up and the
* ratio to col_bias_ref steady with column voltage.
.subckt col_bias col vbn vss
XMsink col vbn vss vss sg13_lv_nmos w=5u l=2u ng=1 m=1
.ends col_bias

* col_bias_ref: diode-connected reference; fed 1 uA it sets
* vbn for 5 uA per column. W is 1.35 um, not 1 um: at W=1 um the narrow-width
* effect gave 6.65 uA (TT, column at 0.4 V), at 1.35 um 5.0 uA. One per array
* (the spine keeps it in the bench).
.subckt col_bias_ref vbn vss
XMref vbn vbn vss vss sg13_lv_nmos w=1.35u l=2u ng=1 m=1
.ends col_bias_ref

* ---- leaves/col_sh_nmos/col_sh_nmos.spice at 6b40af0
* col_sh_nmos: NMOS sampling switch from the column line onto a hold cap.
* Minimum L for the lowest on-resistance; W sets Ron against charge injection.
.subckt col_sh_nmos in out g vss
XMsw in g out vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends col_sh_nmos

* ---- leaves/cds_caps/cds_caps.spice at 6b40af0
* cds_caps: reset (vr) and signal (vs) hold caps, each 2 pF as eight
* 7 um x 24 um MIM plates in parallel (255 fF each with the kit's 1.5 fF/um2
* and 0.04 fF/um edge). Why 2 pF and not the 0.49 pF that kT/C alone asks
* (sqrt(2kT/C) <= 150 uV at 125 C): at 1 pF the column settles 2.5x inside
* 1 us, so a column bias at a quarter still passes settling; at 2 pF the
* unfaulted SS column settles in 0.53 us and a quarter bias misses (hand/hand.tcl).
* Bottom plate (Metal5, MINUS) on vss; top plate (TopMetal1, PLUS) on the held node.
.subckt cds_caps vr vs vss
XCr0 vr vss cap_cmim w=7u l=24u
XCr1 vr vss cap_cmim w=7u l=24u
XCr2 vr vss cap_cmim w=7u l=24u
XCr3 vr vss cap_cmim w=7u l=24u
XCr4 vr vss cap_cmim w=7u l=24u
XCr5 vr vss cap_cmim w=7u l=24u
XCr6 vr vss cap_cmim w=7u l=24u
XCr7 vr vss cap_cmim w=7u l=24u
XCs0 vs vss cap_cmim w=7u l=24u
XCs1 vs vss cap_cmim w=7u l=24u
XCs2 vs vss cap_cmim w=7u l=24u
XCs3 vs vss cap_cmim w=7u l=24u
XCs4 vs vss cap_cmim w=7u l=24u
XCs5 vs vss cap_cmim w=7u l=24u
XCs6 vs vss cap_cmim w=7u l=24u
XCs7 vs vss cap_cmim w=7u l=24u
.ends cds_caps
