* col_sh_nmos: NMOS sampling switch from the column line onto a hold cap.
* Minimum L for the lowest on-resistance; W sets Ron against charge injection.
.subckt col_sh_nmos in out g vss
XMsw in g out vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends col_sh_nmos
