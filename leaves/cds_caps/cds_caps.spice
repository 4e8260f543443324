* cds_caps roles: the names the project reaches its devices by (lib/leafspice.tcl zt::leaf).
* zt role plate XCr0
* cds_caps: reset (vr) and signal (vs) hold caps, each 3 pF as eight
* 7 um x 36 um MIM plates in parallel (380 fF each with the kit's 1.5 fF/um2
* and 0.04 fF/um edge). Why 3 pF and not the 0.49 pF that kT/C alone asks
* (sqrt(2kT/C) <= 150 uV at 125 C): the CDS noise is more than the caps' kT/C.
* The column's own noise lands on them too (bench_noise, sources sized from
* .noise): at 2 pF the worst corner (FF 125 C, where cap_bcs makes them 1.8 pF)
* measured 124-133 uV against the 150 uV row, at 3 pF about 120 uV. At 1 pF
* the column would also settle 2.5x inside 1 us, so a column bias at a quarter
* would still pass settling; at 3 pF it misses further.
* Bottom plate (Metal5, MINUS) on vss; top plate (TopMetal1, PLUS) on the held node.
.subckt cds_caps vr vs vss
XCr0 vr vss cap_cmim w=7u l=36u
XCr1 vr vss cap_cmim w=7u l=36u
XCr2 vr vss cap_cmim w=7u l=36u
XCr3 vr vss cap_cmim w=7u l=36u
XCr4 vr vss cap_cmim w=7u l=36u
XCr5 vr vss cap_cmim w=7u l=36u
XCr6 vr vss cap_cmim w=7u l=36u
XCr7 vr vss cap_cmim w=7u l=36u
XCs0 vs vss cap_cmim w=7u l=36u
XCs1 vs vss cap_cmim w=7u l=36u
XCs2 vs vss cap_cmim w=7u l=36u
XCs3 vs vss cap_cmim w=7u l=36u
XCs4 vs vss cap_cmim w=7u l=36u
XCs5 vs vss cap_cmim w=7u l=36u
XCs6 vs vss cap_cmim w=7u l=36u
XCs7 vs vss cap_cmim w=7u l=36u
.ends cds_caps
