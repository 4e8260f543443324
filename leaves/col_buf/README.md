# col_buf — column buffer

Netlist `col_buf.spice` (subckt `col_buf`; `col_buf_ref` in the same file is
bench-only and is not laid out), layout `col_buf.tcl` (`zt::lay::col_buf::draw`,
Magic cell `col_buf`), bench `benches/bench_buffer.sp` (its settling, run by
`lib/benches_read.tcl` on the compiled array at the INL corners, `make cds`, the sign-off
report and `make corners` over the grid).

Ports: `vr vs rds rds_n rdr rdr_n vbp out vdd vss`.

## Layout

Tile 10.0 x 8.2 um (it adds to the column S/H height: 621.6 um with it). Bottom to
top: the follower XMf (rotated, W across the column) in its own n-well tied to
`out` by an n-tap; the transmission gates' two NMOS as one two-finger generated cell
(columns vr | g | vs) with a p-tap strip to the left vss edge; the two PMOS as one
two-finger cell right above them, strapped straight down on Metal1; the current
source XMb in the vdd n-well beside them. Metal3 rails rds, rdr, rdr_n, rds_n, vbp
cross the tile; vr (x = 2.5) and vs (x = 7.5) pass through on Metal2 full height;
vdd on Metal4 at both x = 2.5 and 7.5 (from the switch tiles); no Metal2 at x = 5.0
near the top edge, where the column line of the switch tile above ends.

The follower's n-well is the only one not on vdd: 1.8 um of PWell (NW.b1) to every
other n-well, across tile edges too. The kit's KLayout deck does not check that
here: its n-well nets are traced through the PMOS channels (Activ is not cut at the
gate), so it sees `out` and vdd as one net (a 1.0 um gap passed it, flat and deep,
and Magic's DRC; a copy of the check with Activ cut at the gate flagged it). The
spacing holds by construction in `col_buf.tcl`.

## What it drives, and when

The spec's `buffer` dict: the input of the next release's single-slope column ADC
(its comparator input and auto-zero cap, 200 fF with the wire), and a window of
t_buf = 1 us for each level. After the hold the buffer reads vs (`rds`), then vr
(`rdr`); the ADC converts each level in turn and subtracts (digital CDS). It must
come within the settling row's 0.5 mV of the level's final value inside t_buf.

## Why this architecture

- **One follower for both levels, in turn.** Its threshold, and everything else in
  its path, is common to vr and vs and cancels in vr - vs. A follower per level
  would put sqrt(2) x 2.2 mV um / sqrt(WL) of PMOS threshold mismatch (1.8 mV for
  this W 10 / L 0.3) straight into the offset row; a differential pair would need
  30 um2 a device (the milestone's hand figure) for 0.5 mV. Measured (40 seeds, tt):
  through the buffer the column offset sigma is within a few uV rss of the held
  pair's (tests `column.mc_offset_vs_second_opinion`).
- **vs first, then vr.** The follower's gate keeps the level it read last and shares
  charge with the next one (Cg / C_hold, about 0.15 %). Read after the previous
  read's vr, which sits at the reset level like the vr now, vs takes a share of
  (vr - vs): a gain error, with no memory of the previous row's signal.
- **A PMOS follower with its n-well on its own source.** No body effect: gain 0.99
  and a DC INL under 0.12 % over the 0.5 V range at all 45 grid points (a
  standalone sweep at design time; `column.buffer_inl_and_gain` holds the gain in
  the array). The held levels run from 0.04 V (vs, SS 1.08 V -40 C) to 0.96 V (vr,
  FF 1.32 V 125 C): an NMOS follower cannot take the bottom. The PMOS is wide and
  short (W 10 / L 0.3, two fingers) so it runs in weak inversion at 0.3 uA and its
  |Vgs| (0.13-0.40 V over the grid) leaves its current source 0.10 V or more at the
  column's top (worst fs 1.08 V -40 C).
- **Transmission gates** (W 0.3 / L 0.13 each): the levels span nearly the supply.
- **Current source** W 3 / L 2 from `vbp`; `col_buf_ref` (W 1 / L 2, bench-only, one
  per array) fed the spec's 0.1 uA sets about 0.25-0.28 uA a column. It counts in the
  current row (bench_settling keeps the buffer following vr so it draws its bias).

## Figures (2x2 schematic; `make` gives the extracted ones)

| figure | tt | ss 1.08 V 125 C | ff 1.32 V -40 C |
|---|---|---|---|
| vr read (rises by the 0.5 V range): settled to 0.5 mV in | 520 ns | 555 ns | 528 ns |
| vs read (falls): settled in | 171 ns | 205 ns | 146 ns |
| error at t_buf (vr / vs read) | 0.005 / 0.002 mV | 0.026 / 0.106 mV | 0.014 / 0.003 mV |
| rising slew (hand: Ibuf / C_load) | 1.21 (1.31) V/us | 1.24 (1.38) V/us | 1.12 (1.20) V/us |
| buffer current a column | 0.26 uA | 0.28 uA | 0.24 uA |

Over the 45-point grid (`make corners`) the vr read settles in 460-596 ns (worst
ff 1.08 V 125 C), at least 40 % of the window to spare.

The rising read is current-limited: slew Ibuf / C_load, then one pole C_load / gm.
The falling read is not (the follower pulls down). Margin in time: at least 445 ns
of the 1 us window.

The CDS noise row is measured at this leaf's output, on the spec's load, as
the load holds each level at the end of its window (`bench_noise`): that is
where the column hands its levels over. Its own noise dominates there. A load
of 200 fF sampled full band carries sqrt(kT / C_load) = 165.8 uV at 125 C a
sample from whatever drives it through a resistance (the follower's 1/gm),
sqrt(2 kT / C_load) = 234.5 uV on the difference of the two reads, over the
150 uV row by itself; the current source and the reference (mirrored into
every column) add to it: ngspice `.noise` of this leaf alone on the
load gives 332.5 uV a sample at SS 1.08 V 125 C (the case c-noise-output,
`leaf.noise_output_case_buffer_dot_noise`), 446-462 uV on the difference of
its two reads 1.02 us apart (hand/bufnoise.tcl), 1.90 to 1.97 times the
load's sqrt(2kT/C) in amplitude, 3.6 to 3.9 times its power (the run:
README.md, "Corners and mismatch"). The row misses and stands
in UNMET; hand/README.md, "CDS noise at the buffer's output", has the
analysis and the attempts.

Spec rows served: `cds_noise` (measured at its output), `offset_sigma` (its offset cancels; measured through it),
`cds_inl` (measured through it as well as at the held pair; the larger is the
figure), `current` (its bias and reference share).
