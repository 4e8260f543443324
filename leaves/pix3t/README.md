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
pixel's substrate tie), `Cpd` cap_cmim 4x4 (pd vss: top plate, TopMetal1/PLUS, on pd;
bottom plate, Metal5/MINUS, on vss, as in `cds_caps`). The layout takes ng=2 for `Msf`
and ng=1 for the others (m=1) and stops with a message otherwise; it draws `Cpd` at
the netlist's size and stops if it is not cap_cmim from pd to vss or does not fit.

Tile 10.0 x 6.1 um (unchanged: the cap fits the height the transistors and rails
already set). Metal2 `col` at x=5.0 full height;
Metal1 `pd` along the `Msf` gate contacts (y=5.05) to the `Mrst` drain and, by a
Metal2 riser, the diode; Metal3 rails `vdd` (y=0.96, on the n-tap row), `sel_n`
(2.85), `rst_n` (3.6), `vrst` (5.05); Metal4 `vrst` (x=2.5) and `vdd` (x=7.5) full
height so every pixel row's supplies join (the vdd track continues through
`col_bias` to the switches); vss on the shared edge frame.

`Cpd` sits over the transistors (Metal5 plate x 4.53..9.73, y 0.56..5.76; MIM
5.13..9.13 x 1.16..5.16), right of the photodiode, which moved to the left margin
(centre x 1.95, was 2.3) so that no cap metal is over its junction (x 0.95..2.95): the
pd pad (TopMetal1, from x=3.0) and island (Metal5) sit between the junction and the
plate. pd reaches the top plate by a Metal2 jog from the riser (y=4.3), a
Metal2->Metal4 stack (Metal3 pad between the `rst_n` and `vrst` rails), a Metal4 strip,
Via4/TopVia1 and a 1.64 um TopMetal1 strap into the plate. The bottom plate has a
Metal5 tab down to two Via4/Via3 pairs on the bottom vss half-rail (the MIM is kept
0.81 um from those Via4s for Magic's MIM.i). Magic's drc(full) flags one MIM.e per
pixel where the strap leaves the plate, as in `cds_caps`; the KLayout deck does not.
Metal over the diode is still the kit generator's own Metal1 and the pd riser.

Spec rows served: `settling` (Msf drives the column line), `cds_inl` (follower
linearity up to the reset level). Note: the kit's dantenna generator covers the
diode with contacts and Metal1, so this tile is electrically right but not
optically open.

Bench: `bench_pix3t.sp` (leaf test `leaf.pix3t_bench_photodiode_and_follower`):
row selected (`sel_n` low), reset to 0.3 V below vdd, release, integrate dark and
with 1 nA and 2 nA of bench photocurrent out of pd. Checks that twice the light
gives twice the pd slope, and that the column follows pd with gm/(gm+gmb+gds) of
the follower within 5%. Measured (schematic): pd holds about 9 fF (the W 8
follower's gate), follower gain 0.87 at TT. With the select in the drain there is
no select drop between the follower and the column: reset to vdd itself the gain
is still 0.85 at TT (0.83 SS, 0.87 FF), where the old NMOS select in the source
clipped it to 0.35.
