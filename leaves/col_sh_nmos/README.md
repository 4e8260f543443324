# col_sh_nmos — T sampling-switch tile

Netlist `col_sh_nmos.spice`, layout `col_sh_nmos.tcl` (`zt::lay::col_sh_nmos::draw`,
Magic cell `col_sh_nmos`).

Ports: `in out g vdd vss`.

Devices (sizes from the netlist): `Ms1` sg13_lv_nmos 8/0.13 ng=2 (in g mid),
`Ms2` sg13_lv_nmos 8/0.13 ng=2 (mid g out), `Mcl` sg13_lv_pmos 0.15/1 (mid g vdd,
bulk vdd) that ties the middle node to vdd while g is low. `Ms1` and `Ms2` must have
the same W, L and ng: they are drawn as the 2 ng fingers of one kit generator cell with
its guard ring (the tile's substrate tie), rotated so W runs across the column; the
contact rows from the top are in, mid, out, mid, in (the held node `out` on the shared
middle row). `Mcl` sits in its own NWell with an n-tap to vdd. m=1 only.

Tile 10.0 x 4.2 um (was 4.0 with the single W 1 switch; the height follows the finger
count). Metal2 `in` at x=5.0 full height, `out` at x=2.5 full height, a pass-through
track at x=7.5 (full height, unconnected in the tile); Metal3 rail
`g`, and `mid` from the NMOS across the in track to the PMOS; Metal4 `vdd` at both
x=2.5 and x=7.5 (full height, strapped), so the mirrored tile also meets the vdd track
that comes down from the pixels through `col_bias` at x=7.5; vss on the shared edge
frame. The compiler mirrors the lower switch of a column (flip 1) so its `out` lands
on x=7.5 and its pass-through carries the upper switch's `out` (x=2.5) down to
`cds_caps`. Because `out` runs the full height, the mirrored switch's `out` (x=7.5)
continues into the upper switch's pass-through, so that track is part of `vs` and
never a floating net (an `out` that stopped at its top contact row left it dangling:
an unconnected Metal2 node in the extracted netlists).

Spec rows served: `settling` (switch on-resistance into the hold cap); also `droop`
(the held side sees its own held node as its lower terminal, mid held at vdd) and
`cds_inl` (switch charge injection).
