# hand/: hand analysis, the claims the benches test

`make hand` (`tclsh hand/hand.tcl`) prints all of it; the sign-off report
carries it too. Every input comes from `spec/spec.tcl`, the leaf netlists, the
kit's model files or a small ngspice operating point of the leaves; no figure
is typed twice. Tests: `tests/test_leaf_hand.tcl`, `tests/test_leaf_sampling.tcl`,
`tests/test_leaf_headroom.tcl`, and `column.hand_rows_settling_vs_bench`.

| file | what |
|---|---|
| `hand.tcl` | design-time figures (kT/C, slew), the milestone table, `full_report`, `report_cells` (the sign-off report's hand column: each row's hand figure, the CDS noise's at the buffer's output from `bufnoise.tcl`) |
| `rows.tcl`, `rows_deck.tcl`, `rows_report.tcl`, `bench_hand_op.sp` | every spec row from one operating-point deck a corner (tt, ss, ff, ff_hot): the analysis and the devices the deck reads (`rows.tcl`), the deck's fill and run (`rows_deck.tcl`), the printed tables (`rows_report.tcl`) |
| `check_droop.sp`, `check_pedestal.sp`, `check_vth_mc.sp` | second opinions the tests hold the hand figures against |
| `headroom.tcl`, `headroom_deck.tcl`, `headroom_report.tcl`, `bench_headroom.sp` | the milestone column's headroom over the full grid, its architecture options, and the built column beside them: the analysis and the devices the deck reads (`headroom.tcl`), the variants' netlists and the deck (`headroom_deck.tcl`), the report (`headroom_report.tcl`) |
| `milestone_column.spice` | the leaf netlists at the first milestone (6b40af0), the record the headroom study edits |
| `sampling.tcl` | the seed paper's sampling-time forms, corrected, and an exact model |

## The column the rows describe

The column as built (leaves/, commit 09f58bf): the 3T pixel's NMOS follower
(W 8 / L 0.2, two fingers) drives the column from its source; the row select is
a PMOS (W 0.5 / L 0.52) in the follower's **drain**, on when its row line
`sel_n` is at 0 V; the sink W 5 / L 1 mirrored from the bench reference
W 1.49 / L 1 fed 1 uA; each hold cap (then 2 pF; 3 pF since issue 6: eight
plates of 7 x 36 um, 3.05 pF at cap_typ) behind a **T-switch**: two NMOS
W 8 / L 0.13 (two fingers) in series on one gate line (XMs1 on the column,
XMs2 on the held node) and a PMOS clamp W 0.15 / L 1 that ties their middle
node to vdd while the gate is low. During a read the pixel's reset level is
vdd - `vrst_below` (spec `read`, 0.05 V): that is the top of pd in every deck.
At that level the T's gate overdrive is slightly negative (vov -0.02 to
-0.08 V): the reset sample is taken through a pair in weak inversion, 23-39 kOhm
(it is 0.25 kOhm half a volt lower). Several figures below follow from that.

### The follower with its select in the drain (the derivation)

Nodes mid (m, the follower's drain) and col (c, its source); pd is the input.
The follower carries gm (pd - c) - gmb c + gds (m - c) from mid to col. The
select's gate (sel_n) and its source and bulk (vdd) are AC ground, so it is
only its own conductance gsel = gds_sel from mid to ground (no gm, no body
effect). The sink is gsk from col to ground. With Gs = gm + gmb + gds and
currents im, ic injected into mid and col:

    (gsel + gds) m - Gs c        = im
    -gds m       + (Gs + gsk) c  = ic            det = gsel (Gs + gsk) + gds gsk

- Output conductance of the follower (ic = 1, gsk = 0): 1/G_out = (1/Gs)(1 + gds/gsel).
  The select in the drain raises the source resistance 1/Gs only by gds/gsel
  (12-28 %: the select in triode, 43-100 uS, against the follower's 12-15 uS);
  in the source it added its whole 1/gsel (plus its body effect) in series.
- Gain pd -> col: gm gsel / det, i.e. the old gm/(Gs + gsk) with Gs scaled by
  gsel/(gsel + gds): gain 0.81-0.87 from the reset level down (was 0.15 at the top).
- Noise: the follower's channel current flows mid -> col (im = -1, ic = 1):
  col voltage gsel/det, about 1/(Gs + gsk), as before. The select's channel
  current flows vdd -> mid (im = 1): gds/det, about (gds/gsel)/Gs. Its noise
  reaches the column divided by gsel/gds, the gain back from the follower's
  drain to its source: 3-7 uV of the CDS budget, where in the source it was a
  series resistor with its own kT/C share.
- The column's R_col (the sink's injection, ic = 1) is (gsel + gds)/det; with
  the T's two channels in series R_on = 1/gds1 + 1/gds2, one pole
  C (R_col + R_on).

Checked: on synthetic cases with known answers (an ideal follower hides the
select's noise entirely; a follower that is only a resistor puts 1/gf and 1/gsel
in series and the two noises give kT/C together, shared as the resistances;
1/G_out, the gain, the select's transfer against the closed forms to 1e-9),
and R_col + R_on against the DC slope of a forced-hold sweep at both ends of the
step (within 1.1 % at every corner).

## The rows (rows.tcl)

One deck a corner: the pixel with pd on an ideal source at the read's reset
level, the row selected (sel_n 0 V), the sink from the reference, the
reset-sample T on into the real hold caps, the signal T off; on their own
supplies (so vdd's current is the read column's alone) an off T with its
terminals on sources (droop) and a copy of pixel, sink and T with the held
node forced by a source (the settling edges).

Per corner (tt 1.20 V 27 C, ss 1.08 V 125 C, ff 1.32 V -40 C, ff_hot 1.32 V 125 C):

| figure | tt | ss | ff | ff_hot | limit |
|---|---|---|---|---|---|
| CDS noise total, uV rms | 81.7 | 90.4 | 77.4 | **101.3** | 150 (ss, ff_hot) |
| - switch (T) | 58.1 | 63.3 | 53.7 | 68.6 | |
| - bias line | 41.9 | 46.1 | 41.8 | 56.2 | |
| - sink / follower / select | 19.2 / 18.4 / 3.7 | 21.9 / 19.7 / 6.0 | 18.6 / 18.2 / 2.8 | 26.0 / 24.0 / 6.7 | |
| - flicker through CDS | 28.6 | 33.8 | 25.8 | 33.2 | |
| R_col / R_on at the reset level, kOhm | 6.5 / 30.6 | 9.0 / 38.7 | 5.1 / 22.8 | 8.2 / 29.3 | |
| settling to 0.5 mV, fall / rise, ns | 259 / 362 | 329 / **548** | 205 / 238 | 241 / 340 | 1000 (tt ss ff) |
| hold droop, worst case, mV | 0.0034 | 0.085 | 0.012 | **0.099** | 5 (ff_hot) |
| CDS INL over 0.5 V, % (hand / DC) | 0.21 / 0.22 | **0.29** / 0.31 | 0.17 / 0.18 | 0.46 / 0.48 | 1 (tt ss ff) |
| offset sigma after CDS, uV | 40.8 | 34.6 | **50.0** | 46.0 | 1000 (tt) |
| current, one column (sink + 1 uA), uA | 7.02 | 6.55 | **7.47** | 6.98 | 8 (ff) |

- **CDS noise.** The read chain as the network above. Each thermal source's
  density is the model's own `sid` (no gamma guess), turned into the col voltage
  it makes with the cap off; one pole R_tot C (R_tot = R_col + R_on) makes a
  white density S into S/(4 R_tot C) on the cap; the T's two channels in series
  give kT/C R_on/R_tot. CDS subtracts two independent samples, both at the reset
  level (a dark read): twice the variance. Flicker (`sfl`/f) through the CDS
  transfer 4 sin^2(pi f dt), dt = t_rst + t_settle (the read's two t_gap, 40 ns,
  left out). With the reset sample taken through a weakly inverted T, R_on is
  3-5 R_col and the switch's kT/C share is now the largest term, then the bias
  line (the reference's noise on vbn times (gm_sink/gm_ref)^2). Checked: the same
  budget on the .noise band is 2.0-3.2 % above ngspice's .noise at every corner.
- **Settling as time, quasi-static.** The column node's own capacitance is small
  next to the hold cap's, so at each level V of the hold cap the chain (pixel,
  sink, T) delivers the current I(V) it gives with the held node on a source.
  The deck forces a copy's held node over the step (0.25 mV steps) with pd at
  the edge's end: falling, pd one column step under the reset level (from the
  DC transfer); rising, pd at the reset level. The time to come within 0.5 mV of
  the end (where I = 0) is C * integral dV/|I|, taken in u = ln|V_end - V| as
  C * integral R du with R = |V_end - V|/|I|, which stays smooth down to the end
  (R -> R_col + R_on). Falling: the sink slews (4.0-4.9 uA at the end, it leaves
  saturation on the way) and the follower comes back near the end. Rising: the
  follower pushes as far as the PMOS select in its drain lets it (12.7 uA at SS,
  25-43 uA elsewhere, so 27-94 ns of slew), then the tail, where the T is weakly
  inverted: its R_on falls as the held node lags, so the tail is shorter than the
  one-pole form C (R_col + R_on) ln(70 mV / 0.5 mV) gives (ss 548 ns against
  622 ns). Against bench_settling (commit 09f58bf): tt 259 / 362 ns against
  267 / 366 ns, ff 205 / 238 against 214 / 241, ss rise 548 against 554; the ss
  fall was 11 % long (329 against 297 ns): that bench stepped vrst, the
  follower's Cgs kicked pd 6 mV low as the column fell (seen in v(pd) of the
  bench), which kept the follower off and the sink's current up, and the reset
  PMOS restored pd within about 0.3 us. The hand takes pd as a clean step, as
  bench_settling has since issue 26 (pd on an ideal source).
- **Droop.** The off T (gate 0 V) at every bias a hold sees: the column at its
  reset level with the row selected (top), with no row selected (none, 0 V), with
  a saturated pixel (sat, pd at 0 V); the held node at the top (hi) and the
  bottom (lo) of the 0.5 V range. The clamp holds the middle node at vdd (6 mV
  under it at ff_hot, where the column-side NMOS leaks 75 nA into a 0 V column),
  so the held-side NMOS has the middle node as its upper terminal and the held
  node as its lower one: its channel charges the held node, set by how close the
  held node sits to the gate's 0 V, whatever the column does. Against it the
  held-side junction and the gate's tunnelling at the held end (the tunnelling at
  the middle end goes to the clamp). I t / C on the real cap. Worst at ff_hot with
  the held node high: gate 31.7 pA and junction 4.6 pA out of it, 0.099 mV in 5 us
  (the same at every column level); at ss with the held node at 0.15 V the channel
  wins, 38 pA in, 0.085 mV up. The milestone's single switch gave 14.4 mV with
  the column at 0 V. A hold transient of the real cap agrees within 1 % (0.0986
  and 0.0142 mV); the parts add up to the held source's current.
- **CDS INL.** The small-signal gain pd -> col (the network above) solved down the
  swing from each operating point, integrated into a transfer, least-squares line
  over the 0.5 V from the reset level: 0.17-0.46 %. The gain is 0.81-0.87 from top
  to bottom (the follower alone 0.82-0.89), where the milestone's NMOS select took
  it to 0.15 at the top. The DC transfer of the same deck agrees within 6 %; the
  headroom study's DC transfer of the built column gives the same top level and
  INL to 0.01 %.
- **Offset after CDS.** One sample's pedestal on a fast gate edge: while the gate
  falls from vdd to where the pair stops conducting, col, mid and the held node
  are joined by the two channels; the edge is fast against R_on C but slow against
  the channels' transit, so each charge leaves through both ends in proportion to
  the conductance to each: along col - XMs1 - mid - XMs2 - out a charge x of the
  way along reaches out with weight x. The held node takes Q1/4 + 3 Q2/4 of the
  channels (Q = C_ox W L vov, with the model's `lp_cox` a finger's, times the
  fingers), half the overlaps' charge on mid over the conducting swing, and the
  held-side overlap over the whole swing. (A single switch by the same rule gives
  the familiar Q/2 + C_ov vdd.) At the reset level the pair is below threshold:
  overlap only. Sigma from the kit's 1-sigma mismatch (Vth 3.9 mV um/sqrt(WL) a
  device, L 2 nm and W 4 nm a device, absolute, cap 1 % um/sqrt(area)): 35-50 uV
  for both samples, L mismatch the largest part. The follower, select and sink are
  common to both samples and cancel. Checked: XMs2's Vth sigma over 40 mismatch
  seeds (4.10 mV against 3.82 mV); the pedestal of the T opening on a 0.1 ns edge,
  at the signal level (hand 15-16 % above the transient: 5.17 against 4.49 mV at
  tt) and the reset level (5-8 % above), and what the T adds over its held-side
  NMOS alone (hand 1.84 mV against 1.53 mV at tt, within 25 % at each corner; the
  single switch by itself runs 12-13 % high by the same rule, so the charge terms'
  magnitude, not the T's split, carries most of the difference).
- **Current.** Sink from the operating point plus the reference (for one column
  and shared by 64): 7.47 uA at FF 1.32 V -40 C, leaving 0.53 uA for the buffer
  (the sink's L 1 sits 6.47 uA at the column's top). Checked against the supply
  current of the deck within 2 %.

## Benches against the hand (issue 6)

The CDS benches (`lib/runner.tcl`, `lib/benches_*.tcl`) on the 2x2 schematic, with the hold caps at
3 pF and the 55 fF pd cap (the hand's table above was taken before those two;
`make hand` gives the current hand figures; the test `column.cds_vs_hand_analysis`
prints each bench figure beside them and holds it within 2x: a bound on the
hand analysis, too loose to catch a wrong figure. Each reported figure is held
against a second opinion within the spec's `second_tol` (1.25 each way, where
a factor 1.5 either way fails): "Second opinions" below):

| figure | bench (schematic) | hand | which is right, and why |
|---|---|---|---|
| CDS noise ss / ff_hot, uV | 99.9 / 122.7 | 74.9 / 83.8 | the bench. The hand's static case holds pd on an ideal source. In the read pd floats: when the reset releases, the charge on pd is fixed with the column's noise of that instant across the follower's Cgs, and at the signal sample it returns at the column as about k/(1-k) of it (k = Cgs / (Cgs + Cpd), about 0.2 with the 55 fF cap). The column's noise at the release is wide-band: the hold caps are off the column then (325 uV rms at the column in the bench, against 60 uV on a tracking hold cap). 0.25 x 0.85 x 325 uV = 70 uV, added in quadrature to the hand's 84 uV, gives 109 uV at ff_hot; the rest is the floating pd's lower effective gm during the signal sample. Before the pd cap (k 0.7-0.9) this term was 450 uV. It needs the bench's sources to reach 250 MHz: at 10 ns steps the figure was 20-30 % low. |
| CDS INL tt / ss / ff, % (ss 1.08 V -40 C, grid_held) | 0.339 / 0.308 / 0.311 (0.853); extracted 0.333 / 0.311 / 0.298 | 0.21 / 0.29 / 0.17; the DC transfer 0.218 / 0.304 / 0.180 | the bench. The hand and the DC transfer are the follower path with pd still and the switch tracking; the read samples while the light still integrates, and three things it adds change the figure, each printed by `column.cds_inl_vs_dc_transfer` from the bench's own points. (1) The column lags the falling pd (the follower's current is short by what discharges the hold cap), more the more light: at the range's end the column at the signal sample sits +11.4 / +17.0 / +7.7 mV above the DC transfer's column at that pd. The lag bends the transfer against the DC path's own bend: against dpd the column at the signal sample has 0.098 / 0.183 / 0.105 % INL (the DC transfer 0.218 / 0.304 / 0.180) and 1.5-3.3 % less gain (0.8347 / 0.8044 / 0.8551 against the DC transfer's 0.8536 / 0.8318 / 0.8683; the test holds the bench's gain within 5 % of it). (2) The T-switch: at the reset level it is barely on, so the held level's offset from the column at the sample (vs - cols) changes fastest at the top of the range: at tt -1.50 mV at the dark point, -0.34 mV one point down (the falling column drags the barely-on T), then steadily to -3.72 mV at the range's end (ss -0.36, +0.77, ... -2.75; ff -2.03, -1.28, ... -4.69): the held pair 0.312 / 0.285 / 0.284 %. (3) The buffer's read adds 0.02-0.03 %: 0.339 / 0.308 / 0.311 %. The DC path leaves (1) and (2) out, so it is no second opinion of the INL from below (the bench is 1.6 and 1.7x its figure at tt and ff, 1.01x at ss) and its check stays one-sided (bench <= DC + 0.3 %). The second opinion is the same reads with pd forced (`lib/inl_forced.tcl`): each level set and ramping through the signal sample at the light's slope there (the dark read's own slope plus the light's; pd falls in the dark too, 1.41 / 9.29 / 0.23 mV/us at tt / ss / ff, and at ss that slope sets how the barely-on T samples the top point), the same column, switch, caps and buffer: 0.336 / 0.307 / 0.305 (0.867), extracted 0.335 / 0.311 / 0.300, bench / forced 1.010 / 1.004 / 1.022 (0.984), extracted 0.994 / 0.999 / 0.994 (`column.cds_inl_vs_forced_pd`, `array.cds_inl_extracted_vs_forced_pd`, held within the spec's second_tol). Figures: 70d61f1, tests/test_column_cds.tcl and tests/test_array_cds.tcl each run alone after sourcing tests/harness.tcl. |
| droop ff_hot, mV | 0.0501 (extracted 0.2164) | 0.066 | the bench. Its second opinion (`zt::cds::droop_second`: the operating point's leak I t / C plus the kick, the sum of C_k dV_k / C over the nodes the netlist's capacitances couple to the held node) gives 0.0499 on the schematic (ratio 1.003) and 0.2181 on the extraction (0.992); every case and cap within 2 uV of it (at 14688d0: the schematic by `tclsh scripts/row.tcl <build> droop ff_hot`, both views by the tests `column.droop_second_opinion` and `array.droop_second_opinion_extracted` on fixtures of `run_view` with `{read inl droop}` at ff_hot). The hand is the T-switch's held-side NMOS alone (its gate's tunnelling and its junction at the held end: the droop table of `make hand`); on the bench's held node the column buffer's read switches (`leaves/col_buf`, issue 7, after the hand's droop analysis) feed current back in through the PMOS's drain junction to its n-well at vdd, and the bench's 1 TOhm path takes 1 pA. The extracted figure is mostly kick (the transient's change after its first 0.5 us is within 15 % of the operating point's leak): the gate's fall at the end of the reset sample's window pulls the T's middle node down, the clamp brings it back to vdd at the start of the hold, 0.59 V up (the deck's `ZT dk` lines), and the layout puts 1.14 fF between it and vr_0: 0.59 V x 1.14 fF / 2.8 pF = +0.24 mV; a column falling 0.96 V takes 0.05 mV back through 0.16 fF. Until 7e5a86b the schematic's transient leaked 32 % more than its operating point held high (0.0657 against 0.0499 mV on vr) and 19 % less held low (0.0323 against 0.0401 on vs; at 35921b3, `run_view` with `{read inl droop}` at ff_hot, the figures of `column.droop_vs_operating_point`), a conductance of 9 pS to ground: ngspice 45's source stepping, the third try of the transient's operating point at t = 0 at the bench's tolerances, leaves gmin (1e-12 S) from every node to ground on the matrix diagonal for the transient op and the transient after it, on the held node and the inner nodes of its 8 MIM caps: -9 pS x V t / C is -15.7 uV at 0.96 V and -7.4 uV at 0.45 V, the difference to within 0.4 uV. A 0 V source between a held node on a source and its caps carried a DC current in that transient, and none with the source stepping skipped (`srcsteps=0`) or at gmin 1e-15, which the droop benches now run at. The operating point was right. |
| settling | see `column.hand_rows_settling_vs_bench` | | within 20 % at each edge and corner |

## Second opinions (issue 25)

Each reported figure is held against an independent simulation or
computation of the same quantity: the ratio figure / second must lie within
[1/1.25, 1.25] (spec `second_tol`; `zt::check::second`), and each test also
shows the figure scaled by 1.5 and by 1/1.5 failing at the two's real ratio
(`expect_second` in tests/harness.tcl).

- **CDS noise** (the figure at the buffer's output, and its part at the hold
  caps): the same seeded sources in the frequency domain (`noise_fd` in
  lib/benches_noise.tcl). The transient's sources (each a zero-order hold of
  step ts: density times sinc^2(pi f ts)) go through the transfers of the
  read's three states (`bench_noise_states`, from the schematic's leaf
  subckts): the reset sample (reset on, the reset switch on; to vr), the
  signal sample (pd floating, the signal switch on; to vs) and the reset's
  release (reset on, both switches off; to the column). After the release the
  floating pd follows its column by k (its capacitive divider, read in the
  signal state), so the column's noise n_r at the release comes back at the
  signal sample as -g k / (1 - g k) n_r (g the follower path's gain). The
  samples are taken as independent. The buffer's own part is its `.noise`
  spectrum weighted by 4 sin^2(pi f dt) for its two reads dt apart. Against
  the transient (schematic; the second opinion's terms from 9c19e6c's
  decks, the transient's figures over 200 samples from the column level's
  run on 3f908ea's benches, `tclsh tests/run.tcl column`):

  | corner | part | vr / vs / release on vs, uV | second opinion, uV | transient, uV | ratio |
  |---|---|---|---|---|---|
  | ss | at the caps | 57.3 / 62.5 / 64.6 | 106.6 | 110.8 +- 5.6 | 1.04 |
  | ss | at the output (buffer 462.3) | | 474.5 | 463.4 +- 23.3 | 0.98 |
  | ff_hot | at the caps | 61.8 / 65.8 / 61.0 | 108.9 | 112.0 +- 6.0 | 1.03 |
  | ff_hot | at the output (buffer 446.0) | | 459.1 | 454.8 +- 22.9 | 0.99 |

  (g 0.81, k 0.18: the release's term is what the hand's budget leaves out,
  and what "the floating pd" paragraph above estimated at 70 uV.)
  The noise_over_sqrt2 case (the figure reported at 1/sqrt(2)) is a planted
  fault; the copy's `scripts/row.tcl ... cds_noise ff_hot -samples 60 -second`
  fails it (a7a6679's copy, `tclsh scripts/row.tcl <2x2 netlist> cds_noise
  ff_hot -samples 60 -second`): figure 302.2 uV against 459.1, ratio 0.658,
  exit 1; the project the same way: 427.4 against 459.1, ratio 0.931, exit 0.
- **The kT/C proof** now runs on the noise bench's own transient sources (the
  switch alone on its hold cap, its thermal noise drawn as `bench_noise`
  draws it, sized from its `.noise` at each temperature; `bench_noise_ktc`),
  0.1 V under the column's level, where the switch's time constant on its cap
  is 15-110 ns over the three temperatures at SS (at the column's level it is
  6 us at -40 C, and 0.3 V lower under 3 ns, where two source steps of 2 ns
  cut its band: the transient then fell 17 % short, measured). Its samples
  are taken six of the switch's time constants apart (0.1 us at least), 600
  of them (the decks `zt::cds::noise_ktc_deck` builds at 9c19e6c, run
  outside the test runner on the compiled 2x2 schematic; the tests print the
  same lines in `column.noise_static_checks`):

  | corner | -40 C | 27 C | 125 C |
  |---|---|---|---|
  | ss: transient / sqrt(kT/C), uV | 29.9 / 31.0 (0.966) | 35.8 / 35.2 (1.019) | 41.2 / 40.5 (1.017) |
  | ff_hot | 34.1 / 34.2 (0.997) | 38.5 / 38.8 (0.991) | 43.2 / 44.7 (0.966) |

  each with a standard error of 2.9 %; the lag-1 correlation of the samples
  under 0.07.

## Benches against the hand (issue 7: buffer and Monte Carlo)

The column with its buffer (`leaves/col_buf`), 40 seeds at tt, schematic
(`tests/test_column_mc.tcl`, `tests/test_column_cds_buffer.tcl`). The offset
rows: the array bench (the Monte Carlo) and its second opinion as
`tests/test_column_mc.tcl` and `tests/test_array_cds.tcl` print them at
664800e (column.mc_offset_vs_second_opinion, array.mc_offset_extracted); the
ideal-source form, the terms and the common devices' share from
`tclsh scripts/offset_sens.tcl 2 2 nmos sample -ideal`, `... sample -extracted`
and `... all` at 664800e; the pair bench's and 35921b3's figures from
`tests/test_column_mc.tcl` at 35921b3 (column.mc_offset_vs_second_bench_and_hand),
the extraction's at 35921b3 from its `zt::mc::run_offset` on its tt extraction:

| figure | array bench | second bench | hand | which is right, and why |
|---|---|---|---|---|
| offset sigma, same input on both samples, column 0.5 V under its reset level, uV | 71.4 (held pair), 70.6 (through the buffer) | 75.8 / 75.2: the second opinion (`lib/sens.tcl`: the same column on the nominal models, each of the 42 mismatch parameters of the devices that carry one sample moved by one kit sigma each way, the changes summed in power; the bench is 0.94 of it); 59.3 / 59.4 the same with the column on an ideal source, the pair bench's form, whose Monte Carlo gave 60.3 | 38 (sqrt 2 x one sample's 27) | the array bench, as its second opinion says. The second opinion draws nothing, so the array's 1.22x over the pair bench was not another draw of the same devices: it is the column's own source. On an ideal source the column-side NMOS of each T (XMs1) reaches the held node through its threshold only (its delvto term 14-17 uV, its L term under 2 uV); on the column, which the follower holds through its own 1/gm, XMs1's L term is 20-24 uV and its delvto term under 4 uV, and XMs2's L term rises from 27-30 to 38-42 uV: the channel charge the T pushes onto the column comes back through XMs2 before it is off. Every device common to both samples (the pixel, the sink, the buffer's follower and source) adds under 0.1 % of the power. The hand's L term takes the channel charge in proportion to L only; near minimum length the threshold moves with L too (-1.0 mV/nm at tt, measured on W 8 / L 0.13 at 0.13 and 0.132 um), which adds a quarter to that term (dQ/Q = dL/L + dVth/vov: 1.5 % + 0.4 % for 2 nm); and it has no column source. |
| the same, at the reset level (dark), uV | 9.5 / 10.3 | 9.2 / 10.0 (the bench 1.03 of it); on an ideal source 8.9 / 9.8; the pair bench 7.3 | 1.3 | the benches. Here the source barely matters; the array's 10 / 13 against the pair's 7 (35921b3) had two other causes: the buffer's transmission gates, whose W terms carry 27 % of the power through the buffer (2.3-2.7 uV each) and which the pair bench had not, and the buffer's reads echoed to 6 digits, in 10 uV steps near 1 V (now measured as a difference in ngspice). The hand takes the T below threshold there (vov -0.05 V) as overlap only; in fact its turn-on kick (1.7 mV) settles back through a barely-on switch within the 1 us window, and what is left follows each threshold to first order over the kit's spread (every term's change at + and - one sigma within 25 % of the other). Not the row's figure (the bottom level is 7x larger). |
| offset sigma after extraction (tt RC), column 0.5 V under its reset level, uV | 49.7 through the buffer (80.0 with 35921b3's deck at reltol 1e-4, whose integration error moved a run's columns alike; it moves in its last digit from build to build: Magic writes the extraction's elements in another order each time) | 53.2: the second opinion recomputed on the extraction (`zt::sens::extracted`: the six terms that carry 99 % of the schematic's power, each device's fingers moved together, column 0 up and column 1 down; the rest carried; the bench is 0.93 of it) | | both, with the kit as it draws. Magic extracts each finger as an instance of its own and the kit draws w, l, delvto and factuo per instance: the two fingers of XMs1 and of XMs2 draw their L apart, so each L term falls by sqrt 2 (XMs2's from 41 to 25 uV), while delvto and factuo scale with the area and stay; the layout takes a tenth or so more off each switch term (XMs2's delvto 23 against 27 uV). So the extraction's offset is 0.70 of the schematic's. Neither view is the device's truth: the kit's L and W sigmas are one figure for any size, given per instance. At the dark level the recomputation gives 7.4 uV against the bench's 5.8 (0.78) and is not held; why is not settled. |
| buffer's own offset | cancels: through the buffer 72 against 73 uV at the held pair | | a follower per level: sqrt 2 x 2.2 mV um / sqrt(3 um2) = 1.8 mV | the architecture: one follower reads both levels |
| buffer rising read: slew, V/us | 1.21 / 1.25 / 1.12 (tt / ss / ff) | | Ibuf / C_load: 1.31 / 1.38 / 1.20 | both within 10 %: the bench's load also holds the follower's own capacitance on out (about 17 fF) |
| buffer rising read: settled to 0.5 mV, ns | 520 / 555 / 528 | | slew + C_load / gm ln(70 mV / 0.5 mV): 453 / 474 / 466 | the bench, 12-17 % longer: the follower leaves weak inversion while it slews, and gm rises back only near the end |
| current, one column at ff 1.32 V -40 C, uA | 7.256 a column of two (sink, buffer, shared references); 7.595 at ss 1.32 V -40 C, the row's worst (88967d3, `tclsh scripts/row.tcl <2x2 nmos slice> current ss_1v32_m40c,ff,tt`) | 7.264 / 7.595: the supplies at the same operating point solved again at reltol 1e-7, abstol 1e-15; 7.256 / 7.595 the device sum | sink + buffer (mirror ratio 0.3 uA) + 1.1 uA of references | the bench, within 0.1 % of both second opinions at every point the row is held (`column.current_case_c_current_grid`); the buffer by its mirror ratio is 10-20 % above its operating point (0.24-0.28 uA). Until 88967d3 the bench's operating point failed Newton, gmin and source stepping (held nodes behind open switches have no DC path) and ngspice's transient op stopped with the caps still charging: the gate-drive sources carried 0.3-0.9 uA and vdd read 6.98 uA at ss 1.32 V -40 C, 8 % under the devices' sum (7.52 at ae0c0f6: where that op stopped moved from build to build). With 1 TOhm from every node to ground (spec `benches settling rshunt`) it converges directly, each gate source a few pA; the bench gives no figure where one carries over 10 nA (`igate_max`; the planted fault `settling_no_rshunt` is caught so). |

## Settling figures against second opinions (issue 25)

Each settling figure is held against a deck of the column built from the
leaves' own subckts, not the compiled array (`lib/settle_chain.tcl`), within
the spec's `second_tol` (1.25, and the figure scaled by 1.5 either way must
fail: the real ratio must lie within about 0.84-1.19):

- **The settling row** (`benches/bench_settling_chain.sp`; tests
  `column.settling_vs_leaf_chain`, `array.settling_extracted_vs_leaf_chain`):
  the column's own step, pd on a source with the read pixel's reset off (how
  the case `c-settling-step` asks it, and how the next bench_settling will
  make it), a column for each of the slice's on the shared references (each
  with its idle pixel, sink, both T switches, hold caps and the buffer
  following vr into its load). pd's low level comes from secant steps on
  operating points; one transient from the reset level's operating point,
  each edge's error t_settle on read against the level 3 t_settle on. The
  extracted view's chain adds every capacitance the corner's extraction puts
  on each column line and reset-held node, lumped to vss. Held: each edge's
  settling time and error at each CI corner, and the row's worst figure.
- **The column buffer** (`benches/bench_buffer_chain.sp`;
  `column.buffer_vs_leaf_chain`): the hold caps behind their off T switches
  started (`.ic`) at the levels bench_buffer's read left them at as its vs
  read opens (bench_buffer now prints them), a buffer a column on one
  reference, the spec's load, bench_buffer's read controls. Held: each read's
  settled time and error at t_buf, and the two figures the bench reports (its
  larger error, its longer time).

Two things the chains had to carry to agree with the benches at all (each
found on a deck without it, whose figures came out outside the tolerance;
those decks are not kept): the slice's second column (the two buffers'
outputs fall together in the vs read and kick their shared reference's vbp
through each current source's Cgd; its recovery sets the vs read's tail,
so a single buffer settled well inside the array's time; with one column
the settling chain's ff rising tail fell outside the tolerance too, the
second sink kicking the shared vbn), and, in the buffer chain, the read
benches' 1 TOhm bench path on each held node (`lib/read.tcl`). At TT the
error at t_buf is the held node's drift over the window's last 3 us (in
bench_buffer's waveform out follows vr, which falls in a straight line from
t_buf to the window's end), a few fA on 3 pF: the path alone draws vr
(about 0.74 V at TT) / 1 TOhm = 0.74 pA, 0.25 uV/us, 0.74 uV over those
3 us against the vr read's 4.6 uV (below). At SS 125 C the vs read's
0.106 mV is that drift too (vs itself rises by as much over the same 3 us
in bench_buffer's waveform: the hold's leak at 125 C), not the buffer's
tail: bench_buffer's error at t_buf holds the hold's droop over the window
as well as the buffer's settling. The settling chain's vs nodes (not read
there) carry a 1 GOhm path instead: with none or 1 TOhm its operating
points do not converge at reltol 1e-4 (Newton, gmin and source stepping all
fail; without the hold caps, the kit's MIM plates each behind 55 mOhm, they
converge even at 1e-5) and ngspice falls back to a transient start, several
times slower, with the same errors.

The figures (ae8ab77, `tclsh scripts/settle_resolution.tcl`, ZT_JOBS=2,
193 s on 2 cores; the tests print the same lines at the CI corners):

| view | corner | edge | bench_settling error, mV | chain | ratio | settling time, ns: bench | chain | ratio |
|---|---|---|---|---|---|---|---|---|
| schematic | tt | fall | 4.6e-7 | 2.2e-8 | (under the floor) | 396.1 | 400.5 | 0.989 |
| schematic | tt | rise | 0.00748 | 0.007491 | 0.998 | 522.6 | 522.8 | 1.000 |
| schematic | ss | fall | 1.3e-6 | 3.6e-8 | (under the floor) | 569.4 | 508.8 | 1.119 |
| schematic | ss | rise | 0.1656 | 0.1657 | 1.000 | 822.9 | 822.9 | 1.000 |
| schematic | ff | fall | 7.4e-9 | 3.8e-9 | (under the floor) | 316.9 | 319.2 | 0.993 |
| schematic | ff | rise | 8.887e-5 | 8.778e-5 | (under the floor; 1.012) | 327.2 | 327.2 | 1.000 |
| extracted | tt | fall | 4.1e-7 | 2.2e-8 | (under the floor) | 400.9 | 408.6 | 0.981 |
| extracted | tt | rise | 0.008511 | 0.008855 | 0.961 | 531.7 | 533.9 | 0.996 |
| extracted | ss | fall | 1.12e-4 | 1.6e-7 | (under the floor) | 587.5 | 519.4 | 1.131 |
| extracted | ss | rise | 0.1793 | 0.1854 | 0.967 | 833.7 | 838.2 | 0.995 |
| extracted | ff | fall | 8.4e-9 | 8.5e-10 | (under the floor) | 320.5 | 325.5 | 0.985 |
| extracted | ff | rise | 7.0e-5 | 8.32e-5 | (under the floor; 0.842) | 333.6 | 332.8 | 1.002 |

The row's worst figure, held whatever its size: ss rising, 0.1656 mV
against 0.1657 (schematic), 0.1793 against 0.1854 (extracted).

| corner | read | bench_buffer error at t_buf, mV | chain | ratio | settled time, ns: bench | chain | ratio |
|---|---|---|---|---|---|---|---|
| tt | vs | 0.001554 | 0.001547 | 1.005 | 171.4 | 171.7 | 0.998 |
| tt | vr | 0.004621 | 0.004641 | 0.996 | 520.0 | 520.0 | 1.000 |
| ss | vs | 0.1060 | 0.1060 | 1.000 | 204.5 | 204.1 | 1.002 |
| ss | vr | 0.02563 | 0.02561 | 1.001 | 554.5 | 554.5 | 1.000 |
| ff | vs | 0.002744 | 0.002732 | 1.004 | 145.7 | 145.8 | 0.999 |
| ff | vr | 0.01436 | 0.01439 | 0.998 | 528.2 | 528.2 | 1.000 |

**Where the reset PMOS limited (before issue 26).** The figures above are
from ae8ab77, when bench_settling stepped vrst with the reset on, so its pd
followed through the reset PMOS. Since issue 26 (1dfd632) bench_settling
makes the column's own step as the chain does (pd on an ideal source, the
reset off): at ss_1v08_m40c both give 0.004895 mV rising, 434 / 433 ns
falling and 506 / 506 ns rising (column.settling_case_c_settling_step), and
the ss falling edge's 1.12 below is gone (509 ns, as the chain's 508.8).
What that bench did: At the CI corners that PMOS
slows only the falling edge at ss (125 C): the settling time runs 1.12
(schematic) and 1.13 (extracted) times the chain's, inside the tolerance,
and the extracted error at 1 us, 1.1e-4 mV against the chain's 1.6e-7, is
the PMOS's tail on pd; both under the floor. At the settling row's
grid_held point ss_1v08_m40c it is the figure: the falling edge's error
34.05 mV (settled in 9603 ns) against the chain's 2e-8 mV (433 ns); the
rising edge there, which ends at the reset level where the PMOS is strong,
agrees (0.0049 against 0.004895 mV, 505.7 against 505.6 ns), as the case
`c-settling-step`'s own bench found (0.005 mV, 520 ns; its falling edge
426 ns, "0.001 mV", which the chain puts far lower). The grid_held points
are not held to the chain in the tests: the row stands missed there until
bench_settling makes the column's own step.

**Resolution.** Until 575412a both benches read each error as the
difference of two levels, each read by `meas`, which keeps 7 digits of
what it reads: 1e-7 V at a level under 1 V. The rising edge at ff read
1e-7 V, the falling edges 0 (35921b3, `tests/test_column.tcl`
column.settling_meets_row_at_ci_corners: "ff settling 0.0001 mV (fall 0,
rise 1E-07 V)", "tt ... rise 7.4E-06 V"); the difference read as one now
gives 8.887e-8 V and 7.480e-6 V. Each bench at other settings (ae8ab77,
the same run; errors in mV, schematic):

| bench | setting | tt fall | tt rise | ss fall | ss rise | ff fall | ff rise |
|---|---|---|---|---|---|---|---|
| bench_settling | as run (reltol 1e-4, 2 ns) | 4.6e-7 | 0.007480 | 1.34e-6 | 0.1656 | 7.4e-9 | 8.887e-5 |
| bench_settling | reltol 1e-6 | 4.6e-7 | 0.007481 | 1.03e-5 | 0.1657 | 1.9e-8 | 8.904e-5 |
| bench_settling | 0.5 ns | 4.5e-7 | 0.007483 | 1.68e-6 | 0.1656 | 3.3e-9 | 8.875e-5 |
| leaf chain | as run (reltol 1e-4, 2 ns) | 2.2e-8 | 0.007491 | 3.6e-8 | 0.1657 | 3.8e-9 | 8.778e-5 |
| leaf chain | reltol 1e-5 | 1.7e-8 | 0.007491 | 9.2e-8 | 0.1657 | 1.3e-7 | 8.796e-5 |
| leaf chain | reltol 1e-6 | 1.3e-7 | 0.007491 | 8.6e-8 | 0.1657 | 4.4e-8 | 8.762e-5 |
| leaf chain | 5 ns | 5.7e-8 | 0.007470 | 3.2e-8 | 0.1655 | 2.6e-7 | 8.754e-5 |
| leaf chain | 0.5 ns | 2.8e-9 | 0.007495 | 4.8e-8 | 0.1657 | 9.7e-10 | 8.771e-5 |
| bench_buffer (vs, vr) | as run (reltol 1e-4, 5 ns) | 0.001554 | 0.004621 | 0.1060 | 0.02563 | 0.002744 | 0.01436 |
| bench_buffer | reltol 1e-6 | 0.001558 | 0.004616 | 0.1058 | 0.02563 | 0.002744 | 0.01437 |
| bench_buffer | 1 ns | 0.001561 | 0.004599 | 0.1060 | 0.02565 | 0.002755 | 0.01434 |
| buffer chain | as run (reltol 1e-4, 5 ns) | 0.001547 | 0.004641 | 0.1060 | 0.02561 | 0.002732 | 0.01439 |
| buffer chain | reltol 1e-6 | 0.001553 | 0.004632 | 0.1059 | 0.02561 | 0.002734 | 0.01438 |
| buffer chain | 1 ns | 0.001554 | 0.004619 | 0.1060 | 0.02563 | 0.002742 | 0.01437 |

(For the buffer rows the columns are each corner's vs read, then vr read.)
The rising edges and every buffer read move by 0.5 % or less; the falling
edges, 1e-5 mV and under, move by their own size and more (bench_settling's
ss fall 1.3e-6 mV at reltol 1e-4, 1.0e-5 at 1e-6; the chain's ff fall
3.8e-9 to 2.6e-7): there an error is numerics, not a figure. Between that
and 0.001 mV the rising edges at ff (7e-5 to 9e-5 mV, 2e-7 of the step,
ten and more time constants down) are resolved by each bench, but turn on
what the two constructions do not share: the schematic's agree within
1.2 %, the extracted's (the extraction's couplings against the chain's
capacitance lumped to vss) within 16 %. The extraction itself comes out with
its elements in another order each build (the same elements and values),
and that alone moves the extracted errors under the floor from run to run
(ff fall, chain: 9.0e-9 mV in b355ef1's run, 8.5e-10 in ae8ab77's). So the floor, spec `benches
settling floor_mv` and `benches buffer floor_mv`: 0.001 mV (2e-6 of the
step, 1/500 of the row). A corner's error pair is let off the ratio only
where both are under it (`zt::check::under_floor`, the harness's
`expect_second_or_floor`); one over is held, and a bench that reads nothing
where its second opinion reads something fails; each edge's settling time
is held at every corner, so an edge a bench did not make fails there; the
row's worst figure is held whatever its size. Every buffer read is over the
floor and held.

## The column's headroom (headroom.tcl)

The study is of the column as it was at the first milestone, kept as a record
(`milestone_column.spice`, the leaves at 6b40af0): its grid and its options are
edits of that record, so they reproduce whatever leaves/ becomes. Beside them the
column as built (leaves/ as they are now: variant `built`, the select's active-low
port driven by the same bench inverter as the p-variants), at the spec's iref, in
every options table and over the whole grid.

Over the whole grid (5 MOS corners x 1.08/1.20/1.32 V x -40/27/125 C, 45 points):
col_hi with the pixel in reset at vrst = vdd and the row selected (pd - Vgs_sf -
Vds_sel with the select in the source, pd - Vgs_sf in the drain, checked as an
identity against the node voltages), col_lo where the sink's current falls 2 %
under the line through its own currents 50 and 100 mV higher (a DC sweep; PSP's
`vdss` sits 20-34 mV above it, where the current is only 0.5 % down), the swing
between them, the span where the follower keeps 95 % of its gain, and the DC INL
of a 0.5 V fall from the top; for the built column also from the read's reset
level vdd - vrst_below.

- **Milestone column:** short at every point. Worst ss 1.08 V -40 C: swing 346 mV
  (-154 against 0.5 V), and the column cannot fall 0.5 V at all; at ss 1.08 V 125 C
  374 mV. Where it can fall 0.5 V the INL is 8.5-9.8 %: the NMOS select (gate at
  vdd, Vth 0.51 V with body effect against the follower's 0.44 V) squeezes the top
  like a second follower.
- **Options** (at ss 1.08 V 125 C / ss 1.08 V -40 C / ff 1.08 V 125 C): the NMOS
  select moved to the drain barely helps (it still drops a threshold from vdd);
  a wider sink or follower alone gains 30-50 mV; a wide NMOS select (W 32, L 0.26)
  with a 4x follower and an L/4 sink reaches +101 / +30 mV with 0.3-0.9 % INL but
  costs 8.3 um2 of select and 34 fF of row line a pixel; a select gate above vdd is
  not available (one supply); no lower vrst helps the milestone column.
- **Recommended (p5):** a PMOS select in the follower's drain (W 0.5, L 0.52, in
  the n-well the reset PMOS already needs; on when its row line is low), the
  follower W 8 / L 0.2, sink and reference at L 0.5: min swing 529 mV (+29) at
  ss 1.08 V -40 C, +97 mV at ss 1.08 V 125 C, INL at most 0.5 % over all 45 points,
  select 0.26 um2, row line 2.6 fF a pixel, an idle row 0.2 fF on the column, and
  an idle row's leak small enough for 621 rows.
- **Built** (p5 with the follower in two fingers, sink and reference at L 1 for
  the current row, reference W 1.49 for 5 uA at 1 uA): 26-42 mV less swing than
  p5 over the grid (the L 1 sink's edge sits 84-132 mV up against 73-115 mV, and
  its current over the grid is 5.6-6.9 uA against p5's 5.0-6.2 uA); min swing 499 mV (-1) at
  ss 1.08 V -40 C, +57 mV at ss 1.08 V 125 C; INL from pd = vdd at most 0.6 % at all
  45 points. From the read's reset level (vdd - 0.05 V) the window is 43 mV lower:
  at the INL row's corners 0.2 / 0.3 / 0.2 % (tt / ss / ff), 44 of 45 grid points
  within 1 %, the exception ss 1.08 V -40 C (1.1 %: its window ends 43 mV under the
  sink's edge). Fewest rows an idle row's leak allows: 683 (ff 1.08 V 125 C).

## CDS noise at the buffer's output (bufnoise.tcl)

The CDS noise row is measured where the column hands its levels over: the
column buffer's vr read less its vs read on the spec's load (`buffer load_f`,
200 fF, the next release's ADC input), each as the load holds it at the end
of its window (`bench_noise`). The part at the hold caps, where the row was
held before issue 24, is printed beside it.

**Analysis.** A capacitance C sampled full band from anything that drives it
through a resistance (here the follower's 1/gm) holds sqrt(kT/C) a sample:
165.8 uV for 200 fF at 125 C. Two reads 1.02 us apart are independent there
(the load's pole, gm/C, sits near 5 MHz), so their difference holds
sqrt(2kT/C) = 234.5 uV: over the 150 uV row with nothing else added. The
buffer adds to it: its current source's channel noise lands on the load as
the follower's does, and the reference's noise (one a column pair in the
bench, one an array on chip) is mirrored into the source with the mirror's
gain squared. ngspice `.noise` of the leaf alone on the load (1 Hz to
100 GHz, the case c-noise-output): 332.5 uV a sample at SS 1.08 V 125 C;
through the two reads' difference (the spectrum weighted by
4 sin^2(pi f dt), `zt::cds::cds_weighted`) 462 uV at SS and 446 uV at FF
1.32 V 125 C. A figure at the output under the load's sqrt(2kT/C) is a bench
bug (the bench gives no figure then).

What it takes: the buffer's share must come under about sqrt(150^2 - P^2),
P the part at the hold caps (the hand's 75-84 uV; the bench's 111-112 uV at SS and FF 125 C over 200 samples).
The buffer's CDS falls as 1/sqrt(C) only where its own noise rules; its
reference's share falls only with a filter on vbp. With the reference
filtered, 2.2 pF on out brings the buffer's CDS to 106-116 uV (attempt a2
below). To slew the CDS range (0.5 V) onto 2.2 pF and settle to 0.5 mV
within the 1 us window the buffer needs about ten times its bias (a3:
2.7 uA), and the column's current then exceeds the 8 uA row (the sink's
5 uA, its L 1 output resistance at 1.32 V -40 C and the shared references
leave the buffer about 0.5 uA; `hand/rows.tcl` current).

**Attempts** (`hand/bufnoise.tcl`, the buffer alone as each attempt changes
it, at the noise row's corners and the current row's; the row estimate is the
attempt's buffer CDS and the hand's part at the caps in power; the current is
the hand's column current at ff plus what the attempt adds to the buffer's).
Run by `make hand` and by the test `leaf.hand_buffer_noise_attempts_out_of_reach`
(commit 5f22aa7, `tclsh tests/run.tcl leaf`; the hand's part at the caps is 75 / 84 uV, under the bench's, so the estimates are the attempts' best case):

| attempt | what | ss: buffer CDS / row estimate (uV) / settling error (mV) | ff_hot: buffer CDS / row estimate (uV) / settling error (mV) | ff: current (uA) | misses |
|---|---|---|---|---|---|
| built | as built | 462 / 468 / 0 | 446 / 454 / 0 | 6.78 | noise ss 468 uV; noise ff_hot 454 uV |
| a1 | reference filtered: 10 pF from vbp to vdd | 386 / 393 / 0.0163 | 359 / 369 / 0.018 | 6.78 | noise ss 393 uV; noise ff_hot 369 uV |
| a2 | a1 and 2 pF on out (a band limit of its own), bias as built | 116 / 138 / 342 | 106 / 136 / 331 | 6.78 | buffer settling ss 342 mV; buffer settling ff_hot 331 mV |
| a3 | a2 with the buffer and its bias x10 | 116 / 138 / 0.156 | 108 / 137 / 0.168 | 8.95 | current ff 8.95 uA |

a3 on the noise bench itself (`hand/attempts/a3_band_limit_and_bias.patch`
applied to a copy of 3f908ea, its 2x2 compiled with `-views netlist`, then
`tclsh scripts/row.tcl <copy's slice> cds_noise ss,ff_hot -samples 60` for
the noise and `tclsh scripts/row.tcl <copy's slice> current ff,ss_1v32_m40c`
for the current row): the best figure the recorded attempts reached at the
noise row, which spec `row_misses` carries as its `best` and UNMET prints
(`leaf.row_miss_best_as_hand_readme_records` holds the spec to this table):

| attempt | commit | samples | noise ss (uV) | noise ff_hot (uV) | held ss / ff_hot (uV) | at the hold caps ss / ff_hot (uV) | current ff (uA) | current ss_1v32_m40c (uA) |
|---|---|---|---|---|---|---|---|---|
| a3 | 3f908ea | 60 | 136.5 | 141.5 | 163 / 167 | 99 / 116 | 9.42 | 10.0 |

The noise at the buffer's output over 60 samples has a standard error of
about 9 %: held at figure + 2 standard errors, over the row. The current
misses the 8 uA row (the built column: 7.26 and 7.60 uA; the attempt's copy
on 88967d3's bench, whose operating point is a DC solution, gives the same
9.419 and 9.997 uA). The noise bench at 3f908ea
read without the read's start conductance; this run kept it (without it the
copy's SS transient stopped at 100 ns, "timestep too small" at the reset
source), as the bench does since b4336f4.

Each attempt misses a row: a1 the noise, a2 the buffer's settling, a3 the
current (and, on the bench, the noise). The row stands in UNMET as a listed
miss (spec `row_misses`) with its figure and a3's on the bench (the table
above) as the best reached. What would reach it lies outside
this release: the column's sink off while the buffer drives (a read phase
in which the column draws the buffer's current, not both), or an ADC input
that band-limits what it samples (a specified input of the load, which the
specification does not give).

# Sampling-time error (hand/sampling.tcl)

Input-dependent sampling-time error of a switch opened by a clock of finite
slope (seed: Hayasaka & Kobayashi, "Input-Dependent Sampling-Time Error Effects
in MOS Sampling Circuits", sections II to 4: the NMOS, PMOS and CMOS sampling
circuits). Refereed by the
ideal-threshold switch bench `benches/bench_sampling_ideal.sp` (`lib/sampling.tcl`,
`make sdr_ideal`, `tests/test_leaf_sampling.tcl`).
x = A·ω·tTR/Vdd. SDR = fundamental over the rss of **all** harmonics (DC excluded).
Signs are taken in the fundamental's own frame θ′ (fundamental = F sin θ′).

## The implicit equation

v = M + A sin θ, θ = ωt. The NMOS clock falls Vdd → 0 in tTR and opens the switch
when clk = v + Vth. Call the nominal instant (clk = M + Vth) t_ref and the actual one
t_ref + δ: −(Vdd/tTR)·δ = A sin(θ + ωδ) = y, the held value minus M. With
s = y/A this is, exactly,

    s = sin(θ − x s)      (NMOS, falling edge)        s = sin(θ + x s)   (PMOS, rising edge)

so s depends on x alone (bench: four (A, f, tTR, Vdd) sets at one x agree to 0.01 dB).
It is Kepler's equation (E = θ ∓ x s, s = sin E), whose series is known exactly:

    s = (2/x) Σₙ (∓1)ⁿ⁺¹ Jₙ(n x)/n · sin nθ   →   HDₙ = Jₙ(n x)/(n J₁(x))
      = sin θ ∓ (x/2) sin 2θ + (3x²/8) sin 3θ + O(x³)

- **nmos / pmos**: HD2 = −x/2 (NMOS) and +x/2 (PMOS); SDR = 20log(2/x). The seed's
  figure is right; its sign is not (it writes φ = +x sin θ on the falling edge, so
  its HD2 is +x/2). The seed's HD3 is x²/8; it is 3x²/8 (no effect on SDR at x ≤ 0.1).
- **nmos_diff** (M ± (A/2) sin θ, one clock, x on the differential A): the m side is
  the p side at θ + π, so the difference keeps the odd harmonics of the x/2 series
  and cancels every even one exactly: HDₙ = Jₙ(nx/2)/(n J₁(x/2)), n odd;
  HD3 = **3x²/32**, SDR = **20log(32/(3x²))**. The seed keeps only the cos(φ/2) term
  (the instant taken from the input at the nominal instant) and gets x²/32: it drops
  the second-order term x² sin θ cos²θ of the instant (δ depends on v at the
  actual instant). Seed − 9.54 dB: 72.6 dB at x = 0.05, not 82.1.
- **cmos, no skew**: the switch opens at the later instant, t_ref + (tTR A/Vdd)|s|:
  s ≈ sin θ + x g(θ), g = cos θ |sin θ|. g has only odd harmonics, the (2n+1)-th
  −(4/π)/((2n−1)(2n+3)) on cos(2n+1)θ: HD3 = **4x/(5π)**, not the seed's 2x/(3π)
  (it keeps only one of the two cos 2nθ terms of |sin θ| that feed cos 3θ).
  By Parseval (mean g² = 1/8) all harmonics together are x·√(1/4 − 16/(9π²)) = 0.2643x:
  SDR = **20log(2/x) + 5.54 dB** (the seed's +7.44 is 1.9 dB optimistic).
- **cmos with skew** (NMOS reference at t0 + ts/2, PMOS at t0 − ts/2,
  ε = Vdd·ts/(2A·tTR)): instant t0 + (tTR A/Vdd)|s − ε|, g = cos θ |sin θ − ε|
  = d/dθ[½(sin θ − ε)|sin θ − ε|]. With S = sgn(sin θ − ε) (mean −2α/π, −2 sin 2mα/(mπ)
  on cos 2mθ, 4 cos kα/(kπ) on sin kθ for odd k, α = asin ε) every harmonic of g
  follows in closed form (`zt::sampling::skew_g`); the three that matter:

      a1 (cos θ)  =  (2/(3π)) [√(1−ε²)(2+ε²) + 3ε asin ε]
      HD2 (sin 2θ′) = −(x/π) [asin ε + ε√(1−ε²)(5−2ε²)/3]      seed: +(x/π)[asin ε + 3ε√(1−ε²)]
      HD3 (cos 3θ′) = −(4x/(5π)) (1−ε²)^(5/2)                  seed: (2x/(3π))(1+5ε²)√(1−ε²)
      all harmonics = x √(1/4 + ε² − a1²)     (Parseval: mean g² = 1/8 + ε²/2)

  For |ε| ≥ 1 a1 = |ε| and the total is x/2: the nmos (ε ≥ 1, HD2 −x/2) or pmos
  (ε ≤ −1, +x/2) figure, as the seed says. In between the seed's expansion of
  |sin θ − ε| has wrong sin θ and cos 2θ terms (they are −(2/π)(asin ε + ε√(1−ε²))
  and −(4/(3π))(1−ε²)^(3/2)) and drops the sin 3θ term −(4/(3π))ε(1−ε²)^(3/2) that
  also feeds HD2: its γ(ε) form is pessimistic by 2.4, 4.9 and 5.7 dB at
  ε = 0.25, 0.5 and 0.75.

Second order (implicit equation, all styles): x²[(3/8) sin 3θ − ε cos 2θ − (1/8 + ε²/2) sin θ].
The corrected cmos forms stay first order: the second-order share of the total is
under 0.01 dB up to x = 0.1 (`zt::sampling::corrected` prints the second-order HD2
and HD3 parts in the fundamental's frame).

## Corrected forms (what to remember)

| style | SDR | HD2 | HD3 |
|---|---|---|---|
| nmos | 20log(2/x) | −x/2 | +3x²/8 |
| pmos | 20log(2/x) | +x/2 | +3x²/8 |
| nmos_diff | 20log(32/(3x²)) | 0 (exact) | +3x²/32 |
| cmos | 20log(2/x) + 5.54 | 0 | 4x/(5π) on cos 3θ′ |
| cmos_skew | −20log(x√(1/4 + ε² − a1²)) | −(x/π)[asin ε + ε√(1−ε²)(5−2ε²)/3] | (4x/(5π))(1−ε²)^(5/2) |

## Seed / corrected / exact / bench (dB)

From `make sdr_ideal` (x at 6 values, 4 sets for nmos, 80 runs; 6 s on 8 cores,
20 s on 2). exact: Newton on the instant equation at the bench's 64 instants, same
projection. bench: ngspice, held values. Worst |bench − corrected| 0.009 dB, worst
|bench − exact| < 0.0001 dB over the whole sweep.

| style | ε | x = 0.01 seed / corr / exact / bench | x = 0.05 | x = 0.1 | HD2 sign |
|---|---|---|---|---|---|
| nmos | | 46.02 / 46.02 / 46.02 / 46.02 | 32.04 / 32.04 / 32.04 / 32.04 | 26.02 / 26.01 / 26.01 / 26.01 | − |
| pmos | | 46.02 / 46.02 / 46.02 / 46.02 | 32.04 / 32.04 / 32.04 / 32.04 | 26.02 / 26.01 / 26.01 / 26.01 | + |
| nmos_diff | | 110.10 / 100.56 / 100.56 / 100.56 | 82.14 / 72.60 / 72.60 / 72.60 | 70.10 / 60.57 / 60.57 / 60.57 | 0 |
| cmos | 0 | 53.46 / 51.56 / 51.55 / 51.55 | 39.49 / 37.58 / 37.57 / 37.57 | 33.46 / 31.56 / 31.55 / 31.55 | 0 |
| cmos_skew | 0.25 | 47.70 / 50.12 / 50.13 / 50.13 | 33.72 / 36.14 / 36.15 / 36.15 | 27.70 / 30.12 / 30.13 / 30.13 | − |
| cmos_skew | 0.5 | 42.95 / 47.87 / 47.87 / 47.87 | 28.97 / 33.89 / 33.89 / 33.89 | 22.95 / 27.87 / 27.86 / 27.86 | − |
| cmos_skew | 0.75 | 40.76 / 46.42 / 46.42 / 46.42 | 26.78 / 32.44 / 32.44 / 32.44 | 20.76 / 26.42 / 26.42 / 26.42 | − |
| cmos_skew | 1.5 | 46.02 / 46.02 / 46.02 / 46.02 | 32.04 / 32.04 / 32.04 / 32.04 | 26.02 / 26.02 / 26.01 / 26.01 | − |
| cmos_skew | −0.5 | 42.95 / 47.87 / 47.87 / 47.87 | 28.97 / 33.89 / 33.89 / 33.89 | 22.95 / 27.87 / 27.86 / 27.86 | + |

nmos_diff even harmonics and cmos HD2: under 1e-9 of the fundamental (the bench's floor).

## The bench and its floor

Sine source, linear PULSE clocks of slope Vdd/tTR (overdriven 0.6 V past both rails
so no ramp corner sits near a crossing), S switches whose control is K·(clk − v − Vth)
(NMOS) or K·(v − |Vthp| − clkb) (PMOS), 1 pF hold cap, Ron 1e-5 Ω, Roff 1e15 Ω,
gear integration; 64 coherent samples (97 input cycles), read mid-hold.
ngspice limits the step near a switch threshold only to 0.75 of the remaining
control change plus 0.05 V, so the crossing is found to a time step unless the
control is steep: K = 1 misses nmos_diff at x = 0.01 by 39 dB (held values off by
2e-3 of A), K = 1e2 by 0.8 dB, K = 1e4 by 0.002 dB, K = 1e6 (used) by < 0.001 dB with
held values within 1.7e-7 of A of the exact ones (worst case, x = 0.1). `meas` rounds
its results to seven digits and `echo` prints six, so the bench reads vectors
(mean over the hold window, interpolated control crossing) and echoes each held
value as an exact integer plus six digits of the rest (1e-11 V).

## Short-window sampling (second seed)

1 + 2r = eʳ has the non-zero root r = τ2/τ1 = **1.2564** (`zt::sampling::short_window_ratio`, Newton).

Not refereed here: the seed's differential samplers with clock skew (its 2.2 with
t_skw and 4.2 B); the bench has no style for them yet.
