# benches

One template per analysis; `lib/bench.tcl` fills the `@KEY@` fields per corner
from `spec/spec.tcl` and runs each corner in a fresh run folder (one ngspice
thread each, corners in parallel). A bench instantiates the compiled array by
the port names on its `.subckt` line, so the schematic (`<top>.spice`) and the
extraction (`<top>.pex.<corner>.spice`) drop into the same deck.

| bench | rows it measures | what it does |
|---|---|---|
| `bench_settling.sp` | settling, current | The column's own step: row 0 selected and out of reset, each column's pd of it on an ideal source, the other rows in reset and deselected, the reset switch tracking. pd first ramps slowly to find the level that moves the column 0.5 V, then steps down and back up with 1 ns edges (until issue 26 the bench stepped `vrst` through the reset PMOS, and at SS 1.08 V -40 C pd lagged where that PMOS turns off: 34 mV at 1 us, pd's lag and not the column's). The error is read 1 us after each edge against the value 10 us after it; the worse direction is the figure. The operating point gives the supply current (per column) and, on the schematic, the device currents and small-signal figures the hand check uses. |
| `bench_sampling_ideal.sp` | sdr_nmos_diff (its reference) | The seed paper's model, in a bench only: a sine into S switches whose control is K times (clock − input − Vth) (K = 1e6 so ngspice lands on the crossing), finite-slope PULSE clocks per style (nmos falling, pmos rising, nmos_diff, cmos with and without skew), 64 coherent held samples read from the hold caps, analysed in `lib/sampling.tcl` by projection onto the harmonics of the input phase. `make sdr_ideal` runs the full sweep, CI the short form; both held against `hand/sampling.tcl`. |

| `cds_array.sp` | (included by the four below) | The compiled array under the CDS read of row 0, filled per corner and view by `lib/read.tcl` from the spec's `read` dict: supplies, the reset level vdd - vrst_below, the bias reference, the read's controls as periodic PULSE sources (start in reset with the row selected; integrate t_int deselected; select; shs open t_win; reset on for t_rst; shr open t_win with the reset still on), a photocurrent out of each row-0 (and row-1) photodiode by its hierarchical net name `x1.pd_<r>_<c>` (the layout labels the same nets, so the extracted view has them too), and a 1 TOhm path on each held node for the operating point. |
| `bench_read.sp` | (calibration, the report's plot) | One read dark and one at the probe photocurrent (`benches read iprobe`): the CDS per ampere the other benches scale their light by, and the probe read's waveform (`read_wave.txt`, plotted at SS in the sign-off report). |
| `bench_inl.sp` | cds_inl | One read at each of `benches inl points` photocurrents from dark to the one that moves vr - vs by the row's range (re-scaled once if it falls short). INL: the largest deviation of vr - vs from its best-fit line against the photodiode's own change between the two samples (pd read where each sample switch starts to open), in % of the range; the same against the photocurrent (the photodiode's C(V) included) is printed beside it. |
| `bench_inl_forced.sp` | cds_inl (its second opinion) | The INL bench's read of row 0 with column 0's photodiode forced by an ideal source through a 1 S conductance instead of lit (`lib/inl_forced.tcl`). A dark read with the conductance at 0 (pd floating) gives the photodiode's own change and slope at the signal sample (the reset's release, the select's kicks, its leak); then at each of `benches inl points` levels dk from that change to where bench_inl's range ends, pd sits at vrst until the select has switched, ramps through vrst - dk at the signal sample at the slope the light gives there (the dark slope plus (dk - d0) over the time from the reset's release to the sample), goes on at that slope until the reset switches on and is back at vrst for the reset sample. INL as bench_inl's (held pair and buffer, the larger), against the set levels. Time step the edge gap (4x bench_inl's). |
| `bench_droop.sp`, `bench_droop_op.sp` | droop | One read (dark: the held signal at the top of the range; lit to the range: at its bottom), then t_hold from the end of the reset sample's window with the column where the array can put it: no row selected, a saturated pixel on row 1 selected (its pd held low by a bench switch), a pixel in reset selected. Figure: the worst single-cap change over t_hold, including the kick the hold's first edges couple in (on the extraction up to +0.25 mV, mostly the T's middle node coming back to vdd through 1.14 fF to vr_0: `array.droop_second_opinion_extracted` at 14688d0); vr - vs beside it, and the leak part (the change after the first 0.5 us, scaled to t_hold); each node the netlist's capacitances couple to a held node is measured over the hold as well. The second deck holds each held node on a source at the level the transient held it and reads the leak. The figure's second opinion (`zt::cds::droop_second`): that leak, I * t_hold / C, plus the kick, the sum of C_k dV_k / C over the coupled nodes; within 1 % of the figure on both views (hand/README.md, the droop row, names the run). Both decks run at gmin 1e-15: at ngspice's 1e-12 the transient kept 9 pS from the held node to ground (bench_droop.sp). |
| `bench_noise_static.sp`, `bench_noise.sp` | cds_noise (the sources' step: 2 ns, see spec `benches noise`) | The static case (one column from the schematic's leaf subckts, pd on an ideal source at the reset level, the reset switch tracking): `.noise` at the column and an AC impedance give the column's current noise a + b/f; a switch and its hold cap alone give kT/C at -40, 27 and 125 C and the switch's resistance; the column buffer alone on the spec's load (its input on an ideal source at the column's level) gives its full-band output spectrum, its own current noise at its output (its reference ideal) and its reference's at vbp, each a + b/f. `bench_noise.sp` then adds seeded Gaussian sources (devices make no noise in a transient): into each column's node a current, white plus a sum of Lorentzians (`benches noise lorentz`, each node in amperes so its capacitor does not cut the time step) for the 1/f part, sized so its one-sided density is a + b/f (`leaf.noise_source_density` holds it against its own periodogram; ngspice's TRNOISE would give the 1/f part directly, but it draws from a generator `setseed` does not reach: two runs of one deck differed), and each sample switch's thermal noise as a TRRANDOM current across it gated by its control (a series source would need a node the array does not have; ungated it would random-walk the held cap). Run on the static case (its transient rms against the `.noise` it was sized from) and on the array, dark, every column read at every read and then read out by its buffer (vs, then vr, each for t_buf onto the spec's load: the read's timing with the buffer's phase; the buffer's own current noise into each column's out, its reference's into vbp, sized as the column's), for `benches noise samples` samples; the figure is the rms of the buffer's vr read less its vs read, each as the load holds it at the end of its window, over every column's reads (the first, from the cold start, left out; each column's own mean out) with its standard error, and the checker holds figure + `se_k` standard errors against the row. The rms of vr - vs at the hold caps is printed beside it as a part. A figure under the load's sqrt(2kT/C) (no band limit is built before the load) is a bench bug: no figure, the row fails. |

Ideal sources (supplies, the 1 uA bias reference, the step, the photocurrents,
the INL second opinion's forced photodiode,
the noise sources and the saturated pixel's switch) live here only.
Why all rows are held in reset: a pixel out of reset has a floating pd whose DC
level the kit's dantenna model (a breakdown fit) cannot settle, and the
operating point fails at SS 125 C.
