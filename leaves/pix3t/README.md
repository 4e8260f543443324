# pix3t — 3T pixel tile

Netlist `pix3t.spice`, layout `pix3t.tcl` (`zt::lay::pix3t::draw`, Magic cell `pix3t`).

Ports: `vdd vrst rst_n sel_n col pd vss` (`pd` is a port for benches only; the
compiler leaves it internal). `sel_n` is the row select, active low.

Devices (sizes read from the netlist at draw time):
`Mrst` sg13_lv_pmos 0.5/0.13 (pd rst_n vrst, bulk vdd),
`Msel` sg13_lv_pmos 0.5/0.52 in the follower's drain (mid sel_n vdd, bulk vdd; same
NWell as `Mrst`, with an n-tap row to vdd), `Msf` sg13_lv_nmos 8/0.2 ng=2 (mid pd col:
two 4 um fingers around one shared source column that sits on the col track, so the
column line sees one diffusion per pixel), `Dpd` dantenna 2x2 (its p+ ring is the
pixel's substrate tie), `Cpd` cap_cmim 8x4.5 (pd vss: top plate, TopMetal1/PLUS, on pd;
bottom plate, Metal5/MINUS, on vss, as in `cds_caps`). The layout takes ng=2 for `Msf`
and ng=1 for the others (m=1) and stops with a message otherwise; it draws `Cpd` at
the netlist's size and stops if it is not cap_cmim from pd to vss or does not fit.

Tile 10.0 x 7.8 um (was 6.1 um with the 4x4 cap). `draw` sets the height: what the
transistors and rails need (6.1 um), or the cap's period if more. At w=8 the cap's
Metal5 is 9.2 um of the 10 um pitch, so its pd TopVia1 cannot sit beside it and goes
in a band below it; the period is then the top plate (4.1 um), Magic's 1.117 um from
its Vmim to that TopVia1, the pad's TopMetal1 0.63 um below the via and TM1.b 1.64 um
to the top plate of the pixel below: 7.797, so 7.8 um. Swapping w and l (4.5 x 8)
would take about 9.5 um (a 9.2 um tall plate), so the netlist keeps w=8 l=4.5.
The transistors, diode and rails are where they were; the extra 1.7 um is at the top.
Metal2 `col` at x=5.0 full height;
Metal1 `pd` along the `Msf` gate contacts (y=5.05) to the `Mrst` drain and, by a
Metal2 riser, the diode; Metal3 rails `vdd` (y=0.96, on the n-tap row), `sel_n`
(2.85), `rst_n` (3.6), `vrst` (5.05); Metal4 `vrst` (x=2.5) and `vdd` (x=7.5) full
height so every pixel row's supplies join (the vdd track continues through
`col_bias` to the switches); vss on the shared edge frame.

`Cpd` is centred across the tile (Metal5 plate x 0.4..9.6, y 1.54..7.24; MIM 1.0..9.0
x 2.14..6.64; top plate 1.2..8.8 x 2.34..6.44), over the transistors and the upper
part of the photodiode (junction x 0.95..2.95, y 0.95..2.95: its lower 0.6 um, y
0.95..1.54, stays free of cap metal). Keeping the whole junction clear would take
about 1 um more of height (the plate above y 2.91: 8.8 um), so the cap covers it; the
pd pad, its strap and the island stay right of the junction (from x=3.0). pd reaches
the top plate by a Metal2 jog from the riser (y=4.3), a Metal2->Metal4 stack (Metal3
pad between the `rst_n` and `vrst` rails), a Metal4 strip down to a Via4 and TopVia1
at (3.82, 0.91) on a 0.62 um Metal5 island, and a 1.64 um TopMetal1 strap up from
0.63 um below the via into the plate. The bottom plate has a Metal5 tab up to two
Via4/Via3 pairs on the top vss half-rail (the MIM is kept 0.81 um from those Via4s
for Magic's MIM.i). Magic's drc(full) flags one MIM.e per pixel where the strap
enters the plate, as in `cds_caps`; the KLayout deck does not. Metal over the diode:
the kit generator's own Metal1, the pd riser, the `vdd`/`sel_n` rails and the `vrst`
Metal4 track, and now most of the cap.

Spec rows served: `settling` (Msf drives the column line), `cds_inl` (follower
linearity up to the reset level). Note: the kit's dantenna generator covers the
diode with contacts and Metal1, so this tile is electrically right but not
optically open.

Bench: `bench_pix3t.sp` (leaf test `leaf.pix3t_bench_photodiode_and_follower`):
row selected (`sel_n` low), reset to 0.3 V below vdd, release, integrate dark and
with 1 nA and 2 nA of bench photocurrent out of pd. Checks that twice the light
gives twice the pd slope, and that the column follows pd with gm/(gm+gmb+gds) of
the follower within 5%, and that pd holds between the MIM alone (54 fF) and twice
it. Measured (schematic): pd holds 64 fF at TT (70 SS, 59 FF: Cpd, the diode and
the W 8 follower's gate), follower gain 0.87 at TT. With the select in the drain there is
no select drop between the follower and the column: reset to vdd itself the gain
is still 0.85 at TT (0.83 SS, 0.87 FF), where the old NMOS select in the source
clipped it to 0.35.
