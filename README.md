# zinnia-tiler

A Tcl compiler of imager readout arrays for IHP SG13G2 (1.2 V CMOS): 3T pixels
and column sample-and-hold with CDS, built from one list of instances into a
schematic netlist and a layout, then held against the spec through DRC, LVS,
extraction and re-simulation. Target: 1.08 to 1.32 V, -40 to 125 °C.

## Two commands on a fresh machine

Main job (builds the default 2x2 `nmos` slice's views: GDS, SPICE, CDL and
the Magic extractions for LVS and for each RC corner, these capacitance
only: the extracted netlists the benches run hold capacitors and no
resistor, `lib/layout.tcl` says why Magic's extresist is not run, so the
extracted figures leave out the wires' resistance (its RC delay on the
column lines, the control lines and the buffer's output) and the RC corner
pairs differ only in capacitance; the sign-off report says the same,
counted in the netlists, and
`array.extraction_capacitance_only_as_the_readme_and_report_say` holds
this sentence to the run's netlists; the specification's
LEF, Verilog-A column model and datasheet are not built yet and stand in
UNMET. It writes a one-page sign-off report to
`build/zt_2x2_nmos/signoff/signoff.md`; it names
each step as it starts, prints a progress line at least every 30 s while runs
go on, and ends with its wall time per step; it takes the short forms of the
noise and of the Monte Carlo, named in the report. It took 4312 s (72 min)
on 2 cores: `taskset -c 2,3 env ZT_JOBS=2 make` on a fresh clone of a3e4e8c
with an empty HOME, beside two CI runs on four other cores of a machine that
ran 2.7-3.3x slower than the 2026-12-17 one (where 197d730's took 964 s);
the two noise steps 1333 and 2009 s of it, with each row now at three
corners; exit 0, every binding row at a typical and two extreme corners in
both views):

    make

Tests: `make test`

The tests end with the UNMET list and a table of their ten slowest. Their
longest shared work (each style's extracted CDS benches, the faults' row
gates) runs as background jobs started ahead of the tests that read it
(`tests/harness.tcl`), so two cores stay busy.

**CI's time is not shown within the specification's 60 minutes.** `.ci/run`
on a fresh clone of c10715b (`taskset -c 6,7`, empty HOME, CI=true): 191
passed, 0 failed, tests 6748 s (112 min), with `make` on two other cores for
its first 35 minutes and a CI run of the landed 2b16943 on two more from its
63rd minute. The same day, on the same machine, 2b16943's own CI (which took
2102 s alone on 2026-12-17) took 5680 s and 5362 s beside other runs (the
second beside this CI and `make`: 175 passed, 0 failed), and the DRC case
test took 356 s against 108 s the day before: this machine ran 2.7-3.3x
slower than the one the 35-minute figure came from, and no run here was
alone. The slowest part is the CDS noise transients (the schematic's three
corners, 2923 s of test time with the kT/C proofs; the extraction's, a
background job, 661 s of waiting), then the Monte Carlo (963 s) and the
extracted offset Monte Carlo (319 s). The spec's deliverable `runs.ci_time`
stands in UNMET until a run alone on two cores shows it.

Both need the kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`; the Makefile
sets `PDK=ihp-sg13g2`, whatever the machine's default kit is), tclsh 8.6,
ngspice 45, Magic 8.3, KLayout 0.30 with its Python module (`$PYTHON_EXE`),
netgen and gnuplot (the report's plots). `.ci/run` checks each and installs
from Debian what is missing.

## Layout of the repository

| path | what |
|---|---|
| `spec/spec.tcl` | the specification as data: the table's rows (each limit the specification's; each row's `measure` is the one row-to-bench map, read through `zt::measure`, `zt::rows_of` and `zt::bench_corners` in `lib/zt.tcl` by the runners, the grid, the Monte Carlo, the sign-off report, `scripts/row.tcl`, the checker and the tests), corners, RC pairs, and the deliverables (built with their tests, or not yet, with the reason) |
| `compile.tcl` | `tclsh compile.tcl rows cols style` builds `build/zt_<r>x<c>_<style>/` |
| `lib/floorplan.tcl` | the one list of instances and connections both views come from; the style's leaves (spec `styles`) |
| `lib/netlist.tcl`, `lib/cdl.tcl` | schematic SPICE (X devices) and CDL (M/C/D) views |
| `lib/layout.tcl`, `scripts/magic_layout.tcl` | Magic placement by abutment, GDS, extraction |
| `leaves/<leaf>/` | one folder per leaf: `<leaf>.spice` (opening with the role lines that name its devices for the rest of the project), `<leaf>.tcl` (Magic layout), its bench (`bench_<leaf>.sp`, pix3t so far), README |
| `benches/` | one template per analysis, filled per corner by `lib/bench.tcl` |
| `hand/` | hand analysis (`make hand`): every row from the kit's operating points (`rows.tcl`; its deck `rows_deck.tcl`, its tables `rows_report.tcl`), the headroom grid (`headroom.tcl`; `headroom_deck.tcl`, `headroom_report.tcl`), the seed's sampling-time forms corrected (`sampling.tcl`), the CDS noise at the column buffer's output and the attempts at it (`bufnoise.tcl`, its deck `bufnoise_deck.tcl` and `bench_bufnoise.sp`; `attempts/` the one measured on the noise bench as a netlist patch), the milestone table; `hand/README.md` has the derivations |
| `spec/milestone.tcl` | the spec table as fixed at the first milestone, with the hand analysis behind each row (no row revised); `make milestone` and a test hold `spec/spec.tcl` to it |
| `lib/read.tcl`, `benches/cds_array.sp` | the CDS read of the compiled array: its timing (from the spec's `read` dict), its control sources, the array include |
| `lib/measure.tcl`, `lib/stats.tcl` | the read benches' `.control` measurement lines and the parse of their `ZT ...` lines; the fit and rms the figures use |
| `lib/benches_read.tcl`, `lib/benches_droop.tcl`, `lib/benches_noise.tcl`, `benches/bench_{read,inl,buffer,droop,droop_op,noise_static,noise}.sp` | the benches built on the read, deck and figures per bench: read, CDS INL and the buffer's settling; hold droop and its second opinion; CDS noise |
| `lib/inl_forced.tcl`, `benches/bench_inl_forced.sp` | the CDS INL's second opinion: the INL bench's reads again with the photodiode forced by an ideal source, each level set and ramping at the light's slope at the signal sample; the tests hold the INL both ways against it (schematic and extraction) |
| `lib/runner.tcl` | `zt::cds::run_view`: the read benches of one view in five stages (`make cds` on the schematic; the sign-off report and the tests run them on the schematic and the extraction); sources the files above |
| `lib/caps.tcl` | the hold cap of each node from the cds_caps leaf and the kit's MIM density at a cap corner (the droop and noise figures and the hand analysis read it here) |
| `lib/fill.tcl` | `zt::fill`: the one template filler (every bench, hand and leaf deck); an unfilled `@KEY@` field or a map key the template lacks is an error |
| `lib/plot.tcl` | PNG plots for the report (gnuplot): the read's waveform at SS, the Monte Carlo offset histogram |
| `lib/mc.tcl`, `benches/bench_mc_offset.sp`, `scripts/mc.tcl` | Monte Carlo over the kit's mismatch sections, seeds fixed and listed: the offset row (same input on both samples, through the column buffer), INL and droop per seed, each row held at mean + 3 sigma; `make mc` runs the offset row's `seeds_full` (500) at every corner the rows name, CI the `seeds_ci` (40) |
| `lib/sens.tcl`, `benches/bench_offset_sens.sp`, `benches/bench_offset_sens_array.sp`, `scripts/offset_sens.tcl` | the offset row's second opinion, computed and not drawn: one column from its leaves on the nominal models, each mismatch parameter of the devices that carry one sample moved by + and - one kit sigma, the offset's changes summed in power; on the extraction the terms that carry 95 % of the power recomputed with each device's fingers; the script prints it term by term |
| `lib/grid.tcl`, `scripts/corners.tcl` | `make corners`: every bench over the spec's full grid (5 MOS corners x 1.08/1.20/1.32 V x -40/27/125 C) on the schematic, all cores, a table per row with the grid's worst point held against the limit (`build/corners/<top>/grid.md`) |
| `benches/bench_buffer.sp` | the column buffer's settling into its load within its window |
| `lib/settle_chain.tcl`, `benches/bench_settling_chain.sp`, `benches/bench_buffer_chain.sp` | the settling figures' second opinions, decks of the column built from the leaves' own subckts (not the compiled array): the column's own step with pd on a source (the extracted view's with the extraction's capacitance on the column lines and held nodes), and the column buffer's two reads from the held levels; `scripts/settle_resolution.tcl` prints the benches' figures against them and each bench's errors at other reltols and time steps |
| `benches/bench_sampling_ideal.sp`, `lib/sampling.tcl` | the ideal-threshold switch bench that referees the sampling-time forms (`make sdr_ideal`; a short form runs in CI) |
| `lib/checker.tcl`, `scripts/check.tcl` | figures against the spec (a row's figures from its own bench only; a figure with a standard error held as figure + `se_k` standard errors); the UNMET list |
| `lib/report.tcl` | the sign-off report's parts the tests build on their own: its first line (the commit it was built from, `zt::commit` in `lib/zt.tcl`, which `make sizes` names too), the Extraction paragraph counted in the extracted netlists, the tables of the read benches' rows with the hand's figure of each beside it |
| `scripts/drc.tcl` | the DRC sign-off gate: the kit's full deck through its `run_drc.py` (`--antenna --no_density --mp=1`): the main deck with every class of its tables (front-end `rule_decks/feol`, back-end `rule_decks/beol` with their recommended `...R` rules, geometry: offgrid and angle, forbidden layers, pins), the maximal deck (`sg13g2_maximal.drc`, the kit's extra rules, front- and back-end) and the antenna deck; density only with `--density`. It reads the decks' own logs to hold that every part ran: a part left out is a tool error (exit 2), never a pass |
| `tests/test_array_drc.tcl`, `tests/cases/make_drc_cases.tcl` | the DRC gate's reach: for each part (front-end, back-end with TM2.bR, maximal, antenna, geometry) a layout written at test time with that part's cases one grid step past their rules must fail naming exactly them, and all cases just inside must pass; the case `../shared/cases/c-drc-feol` (Act.b at 0.20 um fails, 0.21 um passes; a missing file fails); a copy with each part switched off (faults `drc_no_*`) must not give the project's answer |
| `scripts/lvs_klayout.tcl`, `scripts/lvs_netgen.tcl` | LVS sign-off gates; both also hold the schematic's top pin order to Magic's extraction (both tools pair pins by name) |
| `scripts/sizes.tcl` | `make sizes`: each size of spec `sizes` compiled with all its views through DRC, both LVS tools and the leaf LVS, with its MIM area; a table with each step's wall time and a verdict per size (`build/sizes/sizes.md`) |
| `lib/mim.tcl`, `scripts/mim_budget.tcl` | a size's MIM area from its netlist's cap_cmim plates (and KLayout's merged MIM of a GDS, and the total the deck states), the kit's MIM.gR read from its deck and rule files, a size held against it with the spec's listing; `make mim` prints each specified size's area and share of it |
| `scripts/lvs_leaves.tcl` | the leaf LVS: each leaf cell of the GDS through both tools against its own subcircuit of the compiled netlist (Magic writes `<leaf>.lvs.spice` per leaf) |
| spec `lvs` | each LVS tool's tolerance for MOS W/L and the MIM cap, with the kit file and line it was read at |
| `scripts/row.tcl` | one spec row's bench on a compiled schematic at named corners, the row held at those corners: exit 0 pass, 1 fail, 2 error |
| `tests/` | `run.tcl` (the levels in order) and `harness.tcl` (the test and fixture procs, the shared fixtures, the background jobs), one file per level: leaf, column, array, top; a run ends with the UNMET list and a table of its ten slowest tests |
| `tests/faults/` | the planted faults, one patch each (`git diff` form, a header saying which gate must catch it and why); `tests/faults.tcl` applies each to a copy of the project in the run folder and runs that gate with the copy's own code: it must fail there and pass on the project. Nothing in the product plants a fault |

Run folders (`build/`, `runs/`) are made fresh and never committed.

## The column (issue 6)

Per column, bottom to top: the two 3 pF hold caps, the column buffer, two
sample switches, the current sink, then the pixels. What each part is and why (numbers in the leaf
netlists' comments, `hand/README.md` and the sign-off report):

- **Pixel** (`leaves/pix3t`, 10 x 7.8 um): PMOS reset to vrst; the select is a
  PMOS in the NMOS follower's drain (active-low `sel_n_<r>`), so no select drop
  sits between pd and the column (the NMOS select in the source gave 8-9 % CDS
  INL); follower W 8 / L 0.2; a 55 fF MIM cap on pd. Without it the follower's
  Cgs tied the floating pd to the column: the column's noise at each release of
  the reset was frozen onto pd and came back at the signal sample, 450 uV of
  CDS noise.
- **Sample switch** (`leaves/col_sh_nmos`): a T of two NMOS W 8 with a weak
  PMOS tying the middle to vdd in hold, so the held node's leak does not
  depend on the column (a single NMOS drooped 14-36 mV with the column at 0 V).
- **Hold caps** (`leaves/cds_caps`): 3 pF each (the column's own noise lands on
  them as well as kT/C).
- **Sink** (`leaves/col_bias`): W 5 / L 1 from a 1 uA reference (bench-only).
- **Column buffer** (`leaves/col_buf`, issue 7): after the hold it reads vs,
  then vr, through transmission gates onto one PMOS follower (its n-well on its
  own source: gain 0.99) into the next release's ADC input (spec `buffer`:
  200 fF, 1 us a level). One follower for both levels, so its own offset
  cancels in vr - vs; about 0.27 uA a column from a 0.1 uA reference
  (bench-only). The CDS INL is measured through it as well as at the caps,
  and the CDS noise row is measured at its output, where the column hands
  its levels over (below).
- **Read** (spec `read`): reset level vdd - 0.05 V (where the NMOS switch still
  passes the column's top); select, sample the signal (1 us), reset 0.2 us,
  sample the reset level with the reset on (1 us), integrate 0.2 us deselected.

## Sizes and the kit's MIM budget (issue 27)

The specification names four sizes (spec `sizes`: 1x8, 8x8, 16x16, 32x64)
and asks that every compiled size be DRC-clean and LVS-matched. All four
compile, and all four match in both LVS tools and the leaf LVS. **32x64 is
not DRC-clean with today's caps**: the kit's full deck flags MIM.gR, its
recommended maximum of MIM a chip, 174,800 um2 (read by `zt::mim::gr` from
`beol/6_11_mim.drc` and the rule files it takes the figure from), because
the array holds 331,776 um2 of it, 189.8 %. 1x8, 8x8 and 16x16 are clean.
UNMET says so: `view.gds.32x64` and `proof.sizes_clean` are misses naming the
area and the figure, and what only `make sizes` checks (the GDS, SPICE and
extracted views of the other sizes, the SPICE and extracted views of 32x64)
stands as `outside_ci` with the commit and the result. The spec's
`sizes_run` records the run below, and the deliverables of each size are
written from that record.

What runs where:

- CI lays out and signs off the 2x2 slice only. It holds every specified
  size's MIM area, counted on the size's compiled netlist view (its
  cap_cmim plates, through the subcircuits; no layout, seconds), to MIM.gR as
  the deck applies it: `leaf.mim_area_of_each_size_against_mim_gr` (the case
  c-mim-budget, its known answers in `tests/fixtures/c-mim-budget`) fails a
  size over the figure unless the spec lists it as a miss naming its area
  and the figure, and a listed miss that is not over. Its edges
  (`tests/test_leaf_mim.tcl`): the made-up sizes 32x33 (within) and 32x34
  (over), the figure moved to each size's area (equal passes, as in the
  deck, 0.01 um2 under fails), and copies of the kit's deck missing, garbled
  or contradicting itself, each an error. `array.mim_area_netlist_vs_gds`
  holds the count to KLayout's merged MIM (36/0) on the slice's GDS.
- `make mim` prints the same per size in about a second.
- `make sizes` (`scripts/sizes.tcl`) compiles each size with all its views
  and runs the full DRC deck, both LVS tools and the leaf LVS on it; it holds
  the netlist's MIM count to the GDS's and, where the deck flags MIM.gR, to
  the total the deck states. It is not in CI: the run below takes 8 minutes
  on 2 cores, and CI must end within 60 with the rest of the tests.

`taskset -c 4,5 make sizes` with ZT_JOBS=2 at 08bbf35 (the gates run two at
a time; wall times in s; MIM the netlist's count, equal to the GDS's and, at
32x64, to the deck's stated total):

| size | MIM (um2) | of MIM.gR | DRC items | LVS KLayout | LVS netgen | leaf LVS | compile | DRC | LVS KLayout | LVS netgen | leaf LVS | gates, at once |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1x8 | 32,544 | 18.6 % | 0 | match | match | match | 3.6 | 33.3 | 5.6 | 0.2 | 25.3 | 33.3 |
| 8x8 | 34,560 | 19.8 % | 0 | match | match | match | 5.2 | 34.9 | 6.6 | 0.2 | 24.5 | 34.9 |
| 16x16 | 73,728 | 42.2 % | 0 | match | match | match | 20.3 | 45.4 | 7.8 | 0.6 | 25.7 | 45.4 |
| 32x64 | 331,776 | 189.8 % | MIM.gR 2 | match | match | match | 279.0 | 61.6 | 13.1 | 4.8 | 24.5 | 61.6 |

Verdicts: 1x8, 8x8 and 16x16 clean; 32x64 the listed miss (MIM.gR alone,
every LVS match); 484.5 s in all, exit 0. The DRC at each size ran the
main, maximal and antenna decks (`--no_density`, as on the slice).

**Why 32x64 misses, and what would fit** (analysis; nothing is resized
here). From `make mim` at 08bbf35: a column holds 4,032 um2 of hold caps
(cds_caps: 16 plates of 7 x 36 um, 3 pF a side) and 36 um2 a pixel (Cpd,
8 x 4.5 um). At 32 rows that is 5,184 um2 a column; 64 columns need
331,776 um2, and the figure holds 33 columns (32x33: 171,072 um2, 32x34:
176,256). The hold caps alone at 64 columns are 64 x 4,032 = 258,048 um2,
148 % of the figure. For 32x64 to fit beside the pixels' caps as they are,
a column's hold caps would have 1,579 um2, 39 % of today's: about 1.2 pF a
side. Routes, each a design change of its own:

- Smaller hold caps: they are 3 pF for the noise (`leaves/cds_caps`: at
  2 pF the worst corner measured 124-133 uV at the caps against the 150 uV
  row), the noise row already misses at the buffer's output, and at 1 pF
  the planted quarter-bias fault would no longer fail settling. Not without
  a new noise budget.
- Hold caps of another device the specification allows: MOS gate
  capacitance (sg13_lv_nmos/pmos) takes no MIM, but it moves with the held
  level over the 0.5 V range (INL) and its gate leaks at 125 C (droop); both
  rows would need their analysis again.
- Fewer hold-cap pairs: columns sharing one S/H divide the hold caps' area:
  2:1 gives 32 x 4,032 + 73,728 = 202,752 um2 (still over), 4:1 gives
  16 x 4,032 + 73,728 = 138,240 um2 (79 %), at two and four times the
  row's read time.
- The pixels' Cpd is 73,728 um2 at 32x64 (42 % of the figure); it is there
  for the CDS noise (450 uV without it, "The column").

MIM.gR is a figure for a whole chip, and the deck runs it among its
recommended rules (`--no_recommended` would drop it; the gate runs the full
deck, as the specification asks). Whatever else the chip holds in MIM (the
next release's column ADC loads the buffer with a 10 x 13 um MIM a column,
spec `buffer`) comes out of the same 174,800 um2: even 16x16 leaves the rest
of the chip 57.8 % of it.

## Adding a style

A switch style is data: spec `styles` maps each built style to the leaves it
chooses (today `nmos {switch col_sh_nmos}`; a style chooses the switch tile's
leaf, the other tiles are the floorplan's shared leaves). `compile.tcl`
accepts a style when it is in that list (the specification's cmos and
nmos_diff are known and refused as "not built yet"; their deliverables say
why). The floorplan puts the style's switch in both switch tiles, Magic draws
exactly the leaves the instance list names, the cell height sums that list's
tiles below the pixels, and the leaf LVS checks each leaf the list uses.
Nothing outside a leaf names its devices: each leaf's netlist opens with
role lines (`* zt role pass XMs2`, `* zt role follower XMsf`, ...; read by
`zt::leaf` in `lib/leafspice.tcl`), and the benches' operating-point prints,
the hand analysis and the tests reach devices through them (the offset's
second opinion finds the devices that carry one sample by their nets); bench templates that build the switch alone take its subckt
as `@SWITCH@` from the compiled netlist or the style.

A new style touches four files, three of them new, and no others:

- `leaves/<leaf>/<leaf>.spice` (new): `.subckt <leaf> in out g vdd vss`, with
  role lines for `pass` (the held-side device, whose channel charge lands on
  the hold cap) and `pass_col` (the column-side device);
- `leaves/<leaf>/<leaf>.tcl` (new): its Magic tile (`zt::lay::<leaf>`: its
  `params` and `draw`), keeping the tiling contract in `lib/layout.tcl`; the
  floorplan places it twice a column, the signal switch mirrored;
- `leaves/<leaf>/README.md` (new);
- `spec/spec.tcl`: one line in `styles` (and, for one of the specification's
  styles, its `leaf.switch_<style>` deliverable set to built, with its tests).

The tests walk every style in `styles` through netlist, layout, DRC, both LVS
tools, the leaf LVS, the CDS benches and the Monte Carlo (schematic and
extracted; the planted faults and the LVS damage cases run on the first
style), so a style added later is covered
without a test edit; `leaf.style_added_by_the_spec_alone` builds a spec copy
(`ZT_SPEC`) with a made-up style on `col_sh_nmos` and shows the floorplan,
instance list and netlist follow it. What still assumes the T of two NMOS in
series: the settling bench's switch conductance (pass and pass_col in
series) and the hand analysis's switch terms (`hand/rows.tcl`: the T's
middle node, its clamp); a switch of another shape needs those read again.

## Corners and mismatch

CI holds every binding row at a typical corner and at least two extreme
ones, each inside the row's own condition (the specification's CI check: "at
typical and at least two extreme corners"), on the schematic and on the
extraction:

| row | typical | extreme |
|---|---|---|
| settling, CDS INL | TT 1.20 V 27 C | SS 1.08 V 125 C, FF 1.32 V -40 C (INL also SS 1.08 V -40 C, `grid_held`) |
| CDS noise (at 125 C) | TT 1.20 V | SS 1.08 V, FF 1.32 V |
| droop (at 125 C, FF) | FF 1.20 V | FF 1.08 V, FF 1.32 V |
| current (at 1.32 V) | TT 27 C | FF -40 C, SS -40 C (the grid's worst) |
| offset sigma (40-seed Monte Carlo) | TT | SS, FF |

The INL's and the droop's Monte Carlo run beside them at TT and at FF
1.32 V 125 C. The spec's `nominal` and `row_fixes` say what is typical and
what each row's condition fixes (a test holds `row_fixes` to the
specification's table); a corner is extreme where one free part is at the
grid's edge. `tclsh scripts/row_corners.tcl RESULTDIR` prints each row's
corners from the spec and a run's result files and exits 1 where a row lacks
a typical corner or two extreme points in a view (CI:
`top.row_corners_typical_and_extremes`, which also fails it on spec copies
with the settling row at TT alone and the droop row at FF 1.32 V 125 C alone;
`make` prints the same table and fails without it). Each extracted run takes
the extraction its MOS corner pairs with (spec `grid_pair`: SS with
ngspice(hrhc), FF with ngspice(lrlc), the others ngspice()). Until issue 33
noise and droop were held at SS and FF 125 C only, droop at FF 1.32 V 125 C
alone, the offset at TT alone and the current at FF 1.32 V -40 C and its grid
point; the droop at FF 1.08 V 125 C, seven times the one at 1.32 V, was held
by no gate CI ran.

The CDS noise is a statistical figure: every column of the slice is read at
every read (each with its own sources), the figure is the rms over the
samples with its standard error, and the row is held at figure + 2 standard
errors (spec `se_k`). CI's short form counts `benches noise samples_ci` (100)
on both views at the row's three corners, 7 % standard error; `make cds` runs
the schematic over `samples` (200, 5 %). At 200 on the schematic, the third
corner would have taken CI past its 60 minutes. A noise transient that stops
("timestep too small") runs once more, the same deck and draws, under the
trapezoidal rule, and its result records the rule it came from (raw
`method`, `gear_stopped`): the extracted SS transient stopped at the start
conductance's release (100 ns) under gear in 2b16943's CI build and under
the trapezoidal rule in an earlier one (Magic writes an extraction's
elements in another order each build). One that stops under both gives no
figure, and the row's tests fail.

**The CDS noise row misses, and is out of reach with this column and load.**
The row is measured where the column hands its levels over: the column
buffer's vr read less its vs read on the spec's 200 fF load, each as the
load holds it at the end of its window (the figure at the hold caps is
printed beside it as a part). The load sampled full band carries
sqrt(2kT/C) = 234.5 uV of CDS noise at 125 C on its own, over the 150 uV
row before anything else adds to it, and the buffer's current source and
reference add to it: the buffer alone on the load (its `.noise` spectrum
through the two reads' difference, 1.02 us apart) carries 462 uV at SS
1.08 V 125 C and 446 uV at FF 1.32 V 125 C, 1.90 to 1.97 times the load's
sqrt(2kT/C) in amplitude, 3.6 to 3.9 times its power (hand/bufnoise.tcl's
built attempt on 1d52134's leaves, printed by
`leaf.hand_buffer_noise_attempts_out_of_reach`, `tclsh tests/run.tcl leaf`;
`column.readme_buffer_noise_ratio_against_the_run` holds this sentence to
the noise bench's own figure of the buffer alone, `buf_cds_uv`, and the
load's sqrt(2kT/C) in the run). The row's figure there: 463 +- 23 uV at SS
1.08 V 125 C and 455 +- 23 uV at FF 1.32 V 125 C (schematic, 200 samples;
the part at the hold caps 111 and 112 uV; run on 3f908ea's benches,
`tclsh tests/run.tcl column`).
A figure there under the load's sqrt(2kT/C) is a bench bug, not a figure
(`leaf.noise_figure_under_load_floor_is_a_bench_bug`). The analysis and the
three recorded attempts (the reference filtered; a band limit of the
buffer's own on its output; that with the bias to slew it) are in
hand/README.md, "CDS noise at the buffer's output": each misses a row (the
noise, the buffer's settling or the current), because the capacitance that
brings the buffer's noise under the row is more than its bias slews over the
CDS range in its window inside the 8 uA current row. The row stands in UNMET
as a listed miss (spec `row_misses`) with its figure and the best figure
the recorded attempts reached (spec `row_misses` `best`, as hand/README.md
records it: a3 on the noise bench, which missed the current row). Until the noise row
was moved here (issue 24) it was held at the hold caps, a node nothing
outside the column reads.

The offset row's figure is held against a second opinion that draws
nothing (`lib/sens.tcl`): one column built from its leaves on the nominal
models, each mismatch parameter of the devices that carry one sample (both
T-switches, the buffer's transmission gates, the hold caps) moved by one kit
sigma each way, the offset's changes summed in power; on the extraction the
terms that carry 95 % of that power are recomputed with each device's
fingers, which Magic extracts, and the kit draws, one by one. The Monte Carlo
came to 0.94 and 1.03 of it on the schematic (the bottom of the range, which
sets the figure, and dark) and 0.93 on the extraction at the bottom of the
range (664800e, `tests/test_column_mc.tcl` and `tests/test_array_cds.tcl`);
`scripts/offset_sens.tcl` prints it term by term, and hand/README.md (issue
7's table) says why the pair bench it replaced was low. The offset bench runs
at reltol 1e-5 (at 1e-4 a run's integration error moved its columns' offsets
alike, most of the extraction's figure); the tests hold its first seed to
itself at 1e-6.

Longer targets, each from a fresh clone:

    make cds        # the CDS read benches on the schematic, the noise over samples
    make corners    # every bench over the full 45-point grid (schematic)
    make mc         # 500 seeds at every corner the offset, INL and droop rows name

Where the grid finds a row worse than at its own corners and the bench is
cheap, the spec's `grid_held` names the point: CI runs the bench there too and
the checker holds the row there (today INL at SS 1.08 V -40 C; the current's
SS 1.32 V -40 C and the droop's FF 1.08 V 125 C are now among those rows' own
corners).

The current row is read at `bench_settling`'s operating point (the column
at its reset level): all that vdd, and vrst where it sources, gives, over the
columns. The deck puts 1 TOhm from every node to ground (spec `benches
settling rshunt`): without it the operating point failed Newton, gmin and
source stepping, and ngspice's transient op stopped with the caps still
charging, the gate-drive sources carrying 0.3-0.9 uA and vdd 8 % under the
devices' sum (6.98 uA at SS 1.32 V -40 C). The bench gives no figure where a
gate-drive source carries over `igate_max` (10 nA), and each figure is held
at every point the row is held against the device sum and against the
supplies solved again at reltol 1e-7 (`column.current_case_c_current_grid`,
3 %): 7.595 uA at SS 1.32 V -40 C, the row's worst (margin 5 %), 7.256 uA at
FF 1.32 V -40 C (88967d3, `tclsh scripts/row.tcl <2x2 nmos slice> current
ss_1v32_m40c,ff`).

Settling is measured on the column's own step (`bench_settling`: row 0
selected and out of reset, pd on an ideal source, 1 ns edges; issue 26). It
meets the row at every grid point; its worst is the CI corner SS 1.08 V
125 C, 0.166 mV at 1 us on the rising edge: that edge ends at the reset
level, where the T-switch's pair is weakly inverted (39 kOhm at 125 C) and
the follower pushes only as far as the PMOS select in its drain lets it, so
it settles to 0.5 mV in 823 ns of the 1 us window; falling edges are
bias-limited slews and settle in 320-510 ns. Until issue 26 the bench
stepped pd through the pixel's reset PMOS, and at SS 1.08 V -40 C, where
that PMOS barely conducts at the step's bottom, pd lagged (34 mV at 1 us):
that miss in UNMET was the bench's, not the column's, and the sentence that
blamed the T-switch was false. The column's own step there settles to
0.0049 mV (`column.settling_case_c_settling_step`, the case
c-settling-step). Figures from the 45-point run at 1dfd632
(`zt::bench::run_settling` over `zt::grid::points_for settling`).

Each prints a Markdown report (`build/corners/<top>/grid.md`,
`build/mc/<top>/mc.md`, with the offset histogram) and its wall time; the
sign-off report (`make`) includes the offset row's 40-seed Monte Carlo and the
last grid table.

## Spec and UNMET

`spec/spec.tcl` holds the specification's per-column table as data: each
row's limit is the specification's figure, never eased (no row was revised at
the first milestone; `spec/milestone.tcl` keeps the hand analysis behind each
row). `leaf.spec_rows_match_specification` reads the table from
`tests/fixtures/specification.md`, a byte copy of `../shared/specification.md`,
and fails on any difference of limit, side, unit, kind or condition.

The spec also lists the specification's deliverables: each leaf and switch
style, bench, corner and Monte Carlo run, layout feature, view at each size,
the 16x16 extracted re-simulation, each proof and each planted fault. Each is
`built` with the tests that show it, or `unbuilt`, `miss` (built, and it shows
the specification's claim not holding), `gap` (a damage the gates do not
catch) or `outside_ci` (built and checked by a make target CI does not run:
what ran, at which commit, what it found), each with its reason.

UNMET is one list: every row not met (binding or stretch, with its figure and
where), then every deliverable not built. `make test` and CI print it after
every run, whatever level ran; `make check` prints the same for the sign-off's
results. Until the first release (`released 1` in the spec) it does not fail
CI; from then on anything in it does.
