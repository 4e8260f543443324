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
