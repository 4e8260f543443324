* pix3t roles: the names the project reaches its devices by (lib/leafspice.tcl zt::leaf).
* zt role reset XMrst
* zt role select XMsel
* zt role follower XMsf
* pix3t: 3T pixel. PMOS reset gives a hard reset of pd to vrst (an NMOS reset
* would lose a threshold and leave no column swing at 1.08 V). The NMOS source
* follower drives the column line directly; the row select is a PMOS in the
* follower's drain (on when sel_n is low), so no select drop sits between pd
* and the column: that drop, with the select's own body effect, squeezed the
* top of the old column (NMOS select in the source: 8-9 % CDS INL, hand/README.md
* "headroom"). The select shares the n-well the reset PMOS needs; its long L
* keeps an idle row's leak into its follower's drain small (621 rows).
* Follower W 8 / L 0.2 (two 4 um fingers): a lower Vgs and more gm at 5 uA.
* Cpd, an 8 x 4.5 um MIM cap on pd (about 55 fF): the follower's Cgs (about
* 15 fF at W 8) ties a floating pd to the column, and with the diode alone
* (about 8 fF) pd followed the column by k = Cgs / (Cgs + Cpd) = 0.7-0.9. The
* column's noise at each release of the reset is then frozen onto pd and
* comes back at the signal sample k / (1 - k) times larger: 450 uV rms of CDS
* noise at SS 125 C against the 150 uV row (bench_noise). At 25 fF: 129-149 uV
* (SS, FF 125 C); at 55 fF with the 3 pF hold caps about 120 uV at FF 125 C.
* The dark signal and the swing a deselected column drags pd by fall with k;
* the conversion gain falls to about a seventh.
* The photodiode is the kit's n+/p-substrate junction diode; its photocurrent
* is a bench source on pd. pd is a port only so benches can reach it; the
* compiler leaves it internal.
.subckt pix3t vdd vrst rst_n sel_n col pd vss
XMrst pd rst_n vrst vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMsel mid sel_n vdd vdd sg13_lv_pmos w=0.5u l=0.52u ng=1 m=1
XMsf mid pd col vss sg13_lv_nmos w=8u l=0.2u ng=2 m=1
XDpd vss pd dantenna w=2u l=2u
XCpd pd vss cap_cmim w=8u l=4.5u
.ends pix3t
