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
