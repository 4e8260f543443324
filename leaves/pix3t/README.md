# pix3t — 3T pixel tile

Netlist `pix3t.spice`, layout `pix3t.tcl` (`zt::lay::pix3t::draw`, Magic cell `pix3t`).

Ports: `vdd vrst rst_n sel col pd vss` (`pd` is a port for benches only; the
compiler leaves it internal).

Devices (sizes read from the netlist at draw time):
`Mrst` sg13_lv_pmos 0.5/0.13 (bulk vdd, own NWell + n-tap),
`Msf` sg13_lv_nmos 2/0.2, `Msel` sg13_lv_nmos 2/0.13, `Dpd` dantenna 2x2 (its p+ ring
is the pixel's substrate tie). The layout takes ng=1, m=1 and stops with a message otherwise.

Tile 10.0 x 6.1 um. Metal2 `col` at x=5.0 full height; Metal3 rails `sel` (y=1.0),
`vrst` (3.82), `rst_n` (4.65), `vdd` (5.2); Metal4 `vrst` (x=2.5) and `vdd` (x=7.5)
full height so every pixel row's supplies join; vss on the shared edge frame.

Spec rows served: `settling` (Msf/Msel drive the column line). Note: the kit's
dantenna generator covers the diode with contacts and Metal1, so this tile is
electrically right but not optically open.

Bench: `bench_pix3t.sp` (leaf test `leaf.pix3t_bench_photodiode_and_follower`):
reset to 0.3 V below vdd, release, integrate dark and with 1 nA and 2 nA of
bench photocurrent out of pd. Checks that twice the light gives twice the pd
slope, and that the column follows pd with gm/(gm+gmb+gds) of the follower
within 5%. Measured: pd holds about 5 fF. Within about 0.1 V of vdd the
select device (gate at vdd) clips the column, so the follower gain there
collapses (0.35 at pd = vdd at TT) — the reset level matters for CDS INL.
