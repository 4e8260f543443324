# hand/: hand analysis, the claims the benches test

`make hand` (`tclsh hand/hand.tcl`) prints all of it; the sign-off report
carries it too. Every input comes from `spec/spec.tcl`, the leaf netlists, the
kit's model files or a small ngspice operating point of the leaves; no figure
is typed twice. Tests: `tests/test_leaf_hand.tcl`, `tests/test_leaf_sampling.tcl`,
`tests/test_leaf_headroom.tcl`, and `column.hand_rows_settling_vs_bench`.

| file | what |
|---|---|
| `hand.tcl` | design-time figures (kT/C, slew), the milestone table, `full_report` |
| `rows.tcl`, `bench_hand_op.sp` | every spec row from one operating-point deck a corner (tt, ss, ff, ff_hot) |
| `check_droop.sp`, `check_pedestal.sp`, `check_vth_mc.sp` | second opinions the tests hold the hand figures against |
| `headroom.tcl`, `bench_headroom.sp` | the column's headroom over the full grid, and the architecture options |
| `sampling.tcl` | the seed paper's sampling-time forms, corrected, and an exact model |

## The rows (rows.tcl)

One deck a corner: the pixel with pd on an ideal source (so the pixel's own
reset noise stays out of the column's budget), select on, the sink from the
reference, the reset-sample switch on into the real hold caps, the signal switch
off; and a separate off switch with its terminals on sources.

- **CDS noise.** The read chain as a small-signal network (follower G1 = gm+gmb+gds
  at mid; select: gds(m−c) − (gm+gmb)c; sink gds at col). Each thermal source's
  density is the model's own `sid` (no γ guess), turned into the col voltage it
  makes with the cap off; one pole R_tot·C (R_tot = R_col + R_on) makes a white
  density S into S/(4 R_tot C) on the cap; the switch gives kT/C·R_on/R_tot. CDS
  subtracts two independent samples: twice the variance. Flicker (`sfl`/f) goes
  through the CDS transfer 4 sin²(πfΔt), Δt = t_rst + t_settle. Checked: the
  same budget on the `.noise` band is within 2–3 % of ngspice's `.noise` at every
  corner; each term's formula on a synthetic case with a known answer.
  Measured: 96–115 µV at 125 °C against 150; the **bias line** (the reference's
  noise on vbn, times (gm_sink/gm_ref)²) is the largest term (57–68 µV), above the
  switch's kT/C share (49–64 µV); flicker through CDS 42–52 µV. The pixel's own
  reset noise (kT/C of a 5 fF pd, about 1 mV at 125 °C, uncorrelated between the
  two samples of a 3T read) belongs to the pixel, not to this row.
- **Settling as time.** Falling edge: the sink slews the cap; the slew time is
  ∫ C dV / I_sink(V) over the column levels the sweep visited (the sink's current
  falls where it leaves saturation), then one pole from 2nUt to the limit.
  Rising edge: the follower pushes until 2nUt from the end, then one pole at the
  reset level, where the select saturates and R_col is largest (τ 45–75 ns against
  17–30 ns at the bottom). Against bench_settling: within 8 % at tt and ff, both
  edges, and on the rising edge at ss; the ss falling edge runs 532 ns on the
  bench against 354 ns by hand because the bench's step is not a step at pd:
  with vrst low the reset PMOS is in weak inversion, the follower's Cgs kicks pd
  14 mV as the column falls, and pd recovers slowly (seen in v(pd) of the bench).
- **Droop.** The off switch at every bias a hold sees (column at the reset level,
  with no row selected, with a saturated pixel; held node at the top or the
  bottom of the range): channel, junction and gate currents from the operating
  point, I·t/C. At ff_hot the column at 0 V gives 5.3 nA of channel current and
  14.4 mV in 5 µs (the junction is 1e-15 A); with the column at its reset level
  0.01 mV. A hold transient of the real cap agrees within 1 %.
- **CDS INL.** The small-signal gain pd→col solved down the swing from each
  operating point, integrated into a transfer, least-squares line over the
  0.5 V the column covers: 8–9 %. The gain is 0.15 at the reset level (the select,
  gate at vdd, saturates) against 0.84 mid-range, and 0.42 at the bottom at ss
  (the sink leaves saturation). The DC transfer of the same deck agrees within 7 %.
- **Offset after CDS.** Half the channel charge (C_ox·(Vgs−Vth) of the switch at
  each sample's level) plus the overlap feedthrough, over the hold cap, and their
  sigma from the kit's 1-sigma mismatch (Vth 3.9 mV·µm/√(WL), W 4 nm, L 2 nm, cap
  1 %·µm/√area): 5–7 µV for both samples. The follower, select and sink are common
  to both samples and cancel. The column buffer has the rest of 1 mV; a
  differential buffer pair would need 30 µm² a device. Checked: the switch's Vth
  sigma over 40 mismatch seeds (9.2 mV against 10.8 mV), and the pedestal of a
  switch opening on a fast edge (within 11 %).
- **Current.** Sink from the operating point plus the reference (for one column
  and shared by 64): 6.8 µA at FF 1.32 V −40 °C, leaving 1.2 µA for the buffer.

## The column's headroom (headroom.tcl)

Over the whole grid (5 MOS corners x 1.08/1.20/1.32 V x -40/27/125 C, 45 points):
col_hi with the pixel in reset at vrst = vdd and the row selected (pd - Vgs_sf -
Vds_sel, checked as an identity against the node voltages), col_lo where the
sink's current falls 2 % under the line through its own currents 50 and 100 mV
higher (a DC sweep; PSP's `vdss` sits 20-34 mV above it, where the current is
only 0.5 % down), the swing between them, the span where the follower keeps 95 %
of its gain, and the DC INL of a 0.5 V fall from the top.

- **Present column:** short at every point. Worst ss 1.08 V -40 C: swing 346 mV
  (-154 against 0.5 V), and the column cannot fall 0.5 V at all; at ss 1.08 V 125 C
  374 mV. Where it can fall 0.5 V the INL is 8.5-9.8 %: the NMOS select (gate at
  vdd, Vth 0.51 V with body effect against the follower's 0.44 V) squeezes the top
  like a second follower.
- **Options** (at ss 1.08 V 125 C / ss 1.08 V -40 C / ff 1.08 V 125 C): the NMOS
  select moved to the drain barely helps (it still drops a threshold from vdd);
  a wider sink or follower alone gains 30-50 mV; a wide NMOS select (W 32, L 0.26)
  with a 4x follower and an L/4 sink reaches +101 / +30 mV with 0.3-0.9 % INL but
  costs 8.3 um2 of select and 34 fF of row line a pixel; a select gate above vdd is
  not available (one supply); no lower vrst helps the present column.
- **Recommended (p5):** a PMOS select in the follower's drain (W 0.5, L 0.52, in
  the n-well the reset PMOS already needs; on when its row line is low), the
  follower W 8 / L 0.2, sink and reference at L 0.5: min swing 529 mV (+29) at
  ss 1.08 V -40 C, +97 mV at ss 1.08 V 125 C, INL at most 0.5 % over all 45 points,
  select 0.26 um2, row line 2.6 fF a pixel, an idle row 0.2 fF on the column, and
  an idle row's leak small enough for 621 rows. The reference must be re-sized
  for the spec's 1 uA at L 0.5, the row driver gives an active-low select.

# Sampling-time error (hand/sampling.tcl)

Input-dependent sampling-time error of a switch opened by a clock of finite
slope (seed: Hayasaka & Kobayashi, `../shared/seeds/000_*.txt`). Refereed by the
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
