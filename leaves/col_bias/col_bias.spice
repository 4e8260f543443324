* col_bias roles: the names the project reaches its devices by (lib/leafspice.tcl zt::leaf).
* zt role sink XMsink
* zt role ref XMref col_bias_ref
* col_bias: column current sink. L 1 (not 2): the sink's saturation voltage
* sets the bottom of the column swing, and a 0.5 V CDS range at SS 1.08 V
* 125 C needs the column to reach about 0.1 V (hand/README.md "headroom").
* Not L 0.5: its output resistance let the current at the column's top reach
* 6.9 uA at FF 1.32 V -40 C (7.45 uA a column with the reference) against the
* 8 uA row; at L 1 it is 6.4 uA.
.subckt col_bias col vbn vss
XMsink col vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1
.ends col_bias

* col_bias_ref: diode-connected reference; fed 1 uA it sets vbn for 5 uA per
* column (TT, column at 0.4 V: 5.0 uA). W 1.49 um, not 1 um: the narrow-width
* effect makes the ratio of currents larger than the ratio of widths (at
* W 1 um: 7.3 uA). One per array (the spine keeps it in the bench).
.subckt col_bias_ref vbn vss
XMref vbn vbn vss vss sg13_lv_nmos w=1.49u l=1u ng=1 m=1
.ends col_bias_ref
