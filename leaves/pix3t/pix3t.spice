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
