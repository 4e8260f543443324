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
pixel's substrate tie). The layout takes ng=2 for `Msf` and ng=1 for the others (m=1)
and stops with a message otherwise.

Tile 10.0 x 6.1 um (unchanged by the redesign). Metal2 `col` at x=5.0 full height;
Metal1 `pd` along the `Msf` gate contacts (y=5.05) to the `Mrst` drain and, by a
Metal2 riser, the diode; Metal3 rails `vdd` (y=0.96, on the n-tap row), `sel_n`
(2.85), `rst_n` (3.6), `vrst` (5.05); Metal4 `vrst` (x=2.5) and `vdd` (x=7.5) full
height so every pixel row's supplies join (the vdd track continues through
`col_bias` to the switches); vss on the shared edge frame.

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
