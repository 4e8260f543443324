# col_bias — column current sink tile

Netlist `col_bias.spice` (subckt `col_bias`; `col_bias_ref` is bench-only and not
laid out), layout `col_bias.tcl` (`zt::lay::col_bias::draw`, Magic cell `col_bias`).

Ports: `col vbn vss`.

Device: `Msink` sg13_lv_nmos 5/1 (size from the netlist; ng=1, m=1 only), drawn by the
kit generator with its guard ring (substrate tie) and rotated so W runs across the
column.

Tile 10.0 x 3.5 um (was 4.6 at L 2; the height follows L). Metal2 `col` at x=5.0 full
height (Via1 onto the drain); Metal3 rail `vbn` at the tile centre; Metal4 `vdd`
pass-through at x=7.5 (full height, no device on it: the pixels' vdd track on its way
to the switch tiles); vss on the shared edge frame.

Spec rows served: `current` (sets the column bias) and `settling` (slew/settling at
the bias current).
