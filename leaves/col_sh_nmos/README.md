# col_sh_nmos — NMOS sampling-switch tile

Netlist `col_sh_nmos.spice`, layout `col_sh_nmos.tcl` (`zt::lay::col_sh_nmos::draw`,
Magic cell `col_sh_nmos`).

Ports: `in out g vss`.

Device: `Msw` sg13_lv_nmos 1/0.13 (size from the netlist; ng=1, m=1 only) with the
kit generator's guard ring (substrate tie).

Tile 10.0 x 4.0 um. Metal2 `in` at x=5.0 full height, `out` at x=2.5 from the device
down to the bottom edge, a pass-through track at x=7.5 (full height, unconnected);
Metal3 rail `g`; vss on the shared edge frame. The compiler mirrors the lower switch
of a column (flip 1) so its `out` lands on x=7.5 and its pass-through carries the
upper switch's `out` (x=2.5) down to `cds_caps`.

Spec rows served: `settling` (switch on-resistance into the hold cap); also `droop`
and `cds_inl` (switch leakage and charge injection).
