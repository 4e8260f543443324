* col_sh_nmos roles: the names the project reaches its devices by (lib/leafspice.tcl zt::leaf).
* zt role pass_col XMs1
* zt role pass XMs2
* zt role keeper XMcl
* col_sh_nmos: NMOS sampling switch from the column line onto a hold cap, as a
* T: two NMOS in series on one gate line, and a weak PMOS that ties their
* middle node to vdd while the gate is low (hold). Why a T: with one NMOS the
* hold leaks through its channel whenever the column sits near 0 V (no row
* selected, a saturated pixel): 5 nA a um of W at FF 125 C, 14-36 mV over 5 us
* on 2 pF. With the middle at vdd the held-side device sees its own held node
* as its lower terminal (at least 0.4 V at FF 125 C), and leaks 1e4 x less,
* whatever the column does. The PMOS is minimum W and long L: it only has to
* carry the column-side device's off current, and a weak one injects little
* charge in the edge both it and the NMOS conduct.
* Minimum L for the NMOS: in this kit a longer lv NMOS has a lower Vth and
* leaks more (kit-notes). W 8 each (two 4 um fingers): at SS 1.08 V 125 C the
* column's reset level sits only about 0.1 V above where the pair stops
* conducting, and the held node's rise to it set the settling time: 0.94 us of
* the 1 us window at W 2 and W 4, 0.43 us at W 8. The off current grows with W
* but stays 1e-3 of the droop limit (held node at least 0.4 V at FF 125 C).
.subckt col_sh_nmos in out g vdd vss
XMs1 in g mid vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMs2 mid g out vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMcl mid g vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
.ends col_sh_nmos
