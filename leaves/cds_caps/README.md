# cds_caps — CDS hold-capacitor tile

Netlist `cds_caps.spice`, layout `cds_caps.tcl` (`zt::lay::cds_caps::draw`, Magic
cell `cds_caps`).

Ports: `vr vs vss`.

Devices: one kit cap_cmim cell per plate size; currently 8 + 8 plates of 7 x 36 um
(3 pF per hold cap), stacked in one column, vr group on top. Bottom plates
(Metal5) are vss, top plates (TopMetal1) are strapped per group.

Tile 10.0 um wide; its height follows the plates' count and length (601.5 um now,
37.24 um a plate; it was 409.5 um with 7 x 24 um plates; `draw` sets it in
`params`). `vr` enters on Metal2 at x=2.5 and `vs` at x=7.5 on the top edge; vs
runs under the vr plates (shielded by their vss Metal5) to a stack between the
groups. vss: shared edge frame, a Metal3/4/5 band at the bottom, p-tap strip.

Spec rows served: `cds_noise` (kT/C); also `droop` (hold capacitance). The column
S/H height (`cell_height`, stretch 250 um) is 621.6 um with these caps and the
column buffer's 8.2 um tile (the tiles below the pixels: 601.5 + 8.2 + 2 x 4.2 + 3.5;
`array.cell_height_stretch_measured` on the compiled 2x2, tiles and GDS alike, CI
of b4336f4; it was 421.4 um with the 2 pF caps, before the buffer): 2 x 3 pF of
MIM at 1.5 fF/um2 needs at least 400 um of a 10 um column.
