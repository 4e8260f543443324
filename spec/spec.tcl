# spec.tcl: the per-column specification of zinnia-tiler, as data.
# Every bench, gate and test reads limits, conditions and corners from here;
# nothing else holds a figure. Rows follow the specification's "Per-column
# table" (tests/fixtures/specification.md, a byte copy of
# ../shared/specification.md); a test reads that table and fails on any
# difference of limit, side, unit, kind or condition.
#
# Each row: limit = the specification's figure (never eased), side = max|min,
# unit, kind = binding|stretch, measure = the bench that yields it (the one
# row-to-bench map: result files name their bench, the checker takes a row's
# figures from this bench only, and zt::rows_of tells each runner which rows
# it yields), cond =
# conditions it is measured at (corners: the spec corners the row is held
# at; all of them must be measured). The hand analysis behind each row at the
# first milestone is in spec/milestone.tcl. Result files carry values in the
# row's unit.
set zt_spec [dict create]

dict set zt_spec rows settling {
    title "settling error at 1 us after a 0.5 V column step, 5 uA bias"
    limit 0.5 side max unit mV kind binding
    measure bench_settling
    cond {step_v 0.5 t_settle 1e-6 ibias 5e-6 corners {tt ss ff}}
}
dict set zt_spec rows cds_noise {
    title "CDS output noise, rms, at 125 C"
    limit 150 side max unit uV kind binding
    measure bench_noise
    cond {temp 125 corners {tt_1v20_125c ss ff_hot}}
}
dict set zt_spec rows offset_sigma {
    title "column offset sigma after CDS"
    limit 1.0 side max unit mV kind binding
    measure bench_mc
    cond {seeds_ci 40 seeds_full 500 corners {tt ss ff}}
}
dict set zt_spec rows droop {
    title "hold droop over 5 us at 125 C, FF"
    limit 5.0 side max unit mV kind binding
    measure bench_droop
    cond {t_hold 5e-6 corners {ff_1v20_125c ff_1v08_125c ff_hot}}
}
dict set zt_spec rows cds_inl {
    title "CDS INL over a 0.5 V input range"
    limit 1.0 side max unit % kind binding
    measure bench_inl
    cond {range_v 0.5 corners {tt ss ff}}
}
dict set zt_spec rows current {
    title "column supply current at 1.32 V"
    limit 8.0 side max unit uA kind binding
    measure bench_settling
    cond {vdd 1.32 corners {tt_1v32_27c ff ss_1v32_m40c}}
}
dict set zt_spec rows sdr_nmos_diff {
    title "nmos_diff sampling SDR at A*w*tTR/Vdd = 0.05"
    limit 82.1 side min unit dB kind stretch
    measure bench_sampling
    cond {x 0.05 style nmos_diff corners {tt}}
}
dict set zt_spec rows cell_height {
    title "column S/H cell height"
    limit 250 side max unit um kind stretch
    measure layout
    cond {corners {layout}}
}

# Corners. mos/cap/dio name the .lib sections of cornerMOSlv.lib, cornerCAP.lib
# and cornerDIO.lib; rc names the Magic extraction style paired with the corner
# (slow devices with high R and C, fast devices with low R and C).
dict set zt_spec corners tt     {mos mos_tt cap cap_typ dio dio_tt vdd 1.20 temp 27  rc ngspice()}
dict set zt_spec corners ss     {mos mos_ss cap cap_wcs dio dio_ss vdd 1.08 temp 125 rc ngspice(hrhc)}
dict set zt_spec corners ff     {mos mos_ff cap cap_bcs dio dio_ff vdd 1.32 temp -40 rc ngspice(lrlc)}
dict set zt_spec corners ff_hot {mos mos_ff cap cap_bcs dio dio_ff vdd 1.32 temp 125 rc ngspice(lrlc)}

# The corners CI runs on every landing.
dict set zt_spec ci_corners {tt ss ff}

# The full grid that `make corners` runs (models x supplies x temperatures).
dict set zt_spec grid {
    mos {mos_tt mos_ss mos_ff mos_sf mos_fs}
    vdd {1.08 1.20 1.32}
    temp {-40 27 125}
}

# Grid points: the cap and diode corners and the extraction style each MOS
# corner is paired with (the skewed MOS corners take the typical cap, diode
# and extraction, as the named corners pair slow with high R and C and fast
# with low), and the conditions a row fixes on the grid (its own cond: noise
# and droop at 125 C, current at 1.32 V); every other row is held at every
# grid point. A grid point is named <mos>_<vdd>v_<temp>c, e.g. ss_1v08_125c,
# ff_1v32_m40c (zt::corner knows them); a row may name one as a corner.
dict set zt_spec grid_pair {
    mos_tt {cap cap_typ dio dio_tt rc ngspice()}
    mos_ss {cap cap_wcs dio dio_ss rc ngspice(hrhc)}
    mos_ff {cap cap_bcs dio dio_ff rc ngspice(lrlc)}
    mos_sf {cap cap_typ dio dio_tt rc ngspice()}
    mos_fs {cap cap_typ dio dio_tt rc ngspice()}
}
dict set zt_spec grid_rows {
    cds_noise {temp 125}
    droop     {temp 125}
    current   {vdd 1.32}
}

# Each binding row is held at a typical corner and at least two extreme ones,
# each inside the row's own condition (the specification's CI check: "at
# typical and at least two extreme corners"), on the schematic and on the
# extraction (zt::check::corner_cover; CI's top.row_corners_typical_and_extremes
# reads the corners from the spec and the run's result files).
#   nominal: the typical corner's MOS corner, supply and temperature
#   row_fixes: what each row's line of the specification fixes of a corner
#     (noise at 125 C; droop at 125 C, FF; current at 1.32 V; the others
#     nothing): the rest is free. A corner is typical where every free part
#     is nominal, extreme where one is at the grid's edge (a skewed MOS
#     corner, 1.08 or 1.32 V, -40 or 125 C); two extreme corners are two
#     points (ff and ff_1v32_m40c are one).
# The corners each binding row names (its cond corners) follow from these:
#   settling, cds_inl: tt, ss (1.08 V 125 C), ff (1.32 V -40 C)
#   offset_sigma: tt, ss, ff (the Monte Carlo at each, mismatch corners_ci)
#   cds_noise: tt 1.20 V 125 C, ss (1.08 V 125 C), ff_hot (1.32 V 125 C)
#   droop: ff 1.20 V 125 C, ff 1.08 V 125 C, ff_hot (1.32 V 125 C)
#   current: tt 1.32 V 27 C, ff (1.32 V -40 C), ss 1.32 V -40 C (the grid's
#     worst, held there since the grid of 2026-12-17)
dict set zt_spec nominal {mos mos_tt vdd 1.20 temp 27}
dict set zt_spec row_fixes {
    settling     {}
    cds_noise    {temp 125}
    offset_sigma {}
    droop        {mos mos_ff temp 125}
    cds_inl      {}
    current      {vdd 1.32}
    sdr_nmos_diff {}
    cell_height  {}
}

# Grid points where make corners found a row worse than at its own corners,
# cheap enough to run on every landing: CI runs the row's bench there too and
# the checker holds the row there as at its own corners (a condition added,
# no limit changed). From the grid of 2026-12-17 (build/corners/<top>/grid.md):
#   cds_inl: ss 1.08 V -40 C, 0.85 % (0.34 % at the CI corners): the bottom
#     of the range meets the sink's edge
#   current: ss 1.32 V -40 C, 7.595 uA (7.256 at ff 1.32 V -40 C; both on
#     88967d3's bench, whose operating point is a DC solution: the grid's
#     7.52 was read where ngspice's transient op had stopped); now one of the
#     row's own corners (its extreme beside ff), so not listed here
# Settling holds none: with the column's own step (bench_settling, pd on an
# ideal source; issue 26) its grid worst is the CI corner ss itself (0.166 mV
# at 1 us, the rising edge: it ends at the reset level, where the T-switch's
# pair is weakly inverted, 39 kOhm at 125 C, and the follower pushes as far
# as the PMOS select in its drain lets it; the second worst ss 1.20 V 125 C,
# 0.125 mV), the 45 points run at 1dfd632 (zt::bench::run_settling over
# zt::grid::points_for settling). The grid before named ss 1.08 V -40 C (34 mV):
# that bench stepped pd through the reset PMOS, which at the step's bottom
# barely conducts, so pd lagged, not the column; the column's own step there
# settles to 0.0049 mV (column.settling_case_c_settling_step runs it).
# The noise row's and the droop row's grid worsts (make corners) were taken
# before the noise moved to the buffer's output (issue 24): the noise row
# misses at its own corners (row_misses); the droop's (ff 1.08 V 125 C,
# 0.39 mV) is one of the droop row's own corners now (an extreme of its
# condition, FF at 125 C).
dict set zt_spec grid_held {
    cds_inl  {ss_1v08_m40c}
}

# Rows that miss and are known to: each stays in UNMET with its figure, and
# the tests that hold the row expect it to fail (a listed miss that passes is
# a stale entry and fails that test); why: where the analysis and the
# attempts are written down. A row missing and not listed here fails its
# test. Only a row that analysis and three recorded attempts show out of
# reach may stand at a release.
#   cds_noise: measured where the column hands its levels over (the column
#     buffer's output into the spec's 200 fF load, each level as the load
#     holds it at the end of its window): the load sampled full band carries
#     sqrt(2kT/C) = 234.5 uV of CDS noise at 125 C on its own, over the
#     150 uV row, and the buffer's current source and reference add to it
# best: the best figure the recorded attempts reached at the row (the
# specification: a row out of reach stays printed as unmet with the best
# figure reached), UNMET prints it: figures per corner, unit, the attempt,
# the bench and its samples, the patch, the commit and the command it ran
# with, and missed: the row it missed instead, its figures and command. As
# hand/README.md records it (its table of a3 on the noise bench;
# leaf.row_miss_best_as_hand_readme_records holds the two equal).
dict set zt_spec row_misses {
    cds_noise {why "at the column buffer's output the 200 fF load's own sqrt(2kT/C) (234.5 uV at 125 C) exceeds the 150 uV row; analysis and attempts: hand/README.md, 'CDS noise at the buffer's output'"
        best {figures {ss 136.5 ff_hot 141.5} unit uV attempt a3 bench bench_noise samples 60
            patch hand/attempts/a3_band_limit_and_bias.patch commit 3f908ea
            command "tclsh scripts/row.tcl <copy's slice> cds_noise ss,ff_hot -samples 60"
            missed {row current figures {ff 9.42 ss_1v32_m40c 10.0} unit uA command "tclsh scripts/row.tcl <copy's slice> current ff,ss_1v32_m40c"}}}
}

# Mismatch (Monte Carlo): the kit's *_mismatch sections of cornerMOSlv.lib and
# cornerCAP.lib (mm_ok defaults to 1 in sg13_lv_nmos, sg13_lv_pmos and cap_cmim
# there; the plain sections draw nothing; dantenna has no mismatch model).
# Seeds seed0 .. seed0 + n - 1 (n: the offset row's seeds_ci in CI, seeds_full
# by make mc), one ngspice run a seed (setseed N, then reset before each
# analysis, draws the same devices every time in one run: measured).
#   rule: how a row is held over mismatch, the same for every row: its figure
#         over the seeds, mean + k sigma (the offset row's figure is itself the
#         sigma of the column offset, over every column of every seed)
#   corners_ci: where CI runs each row's Monte Carlo (offset at its own
#         corners, tt, ss and ff: the offset row is the Monte Carlo's; INL at
#         tt and droop at ff_hot, rows held by their nominal benches at their
#         corners, the Monte Carlo a check beside them: droop at tt leaks
#         0.003 mV and says nothing); make mc runs each row at every corner
#         the row names
#   droop_case: the droop bench's case run per seed (held low, no row
#         selected: the worst case at ff_hot in the nominal bench)
#   levels: the offset bench's two inputs, the same on both samples: the
#         column at its reset level (dark) and at the bottom of the CDS range
#         (V under the reset level; the bench moves vrst by drop / the read
#         chain's gain)
dict set zt_spec mismatch {
    mos_suffix _mismatch cap_suffix _mismatch
    seed0 1001
    rule_k 3
    corners_ci {offset_sigma {tt ss ff} cds_inl {tt} droop {ff_hot}}
    droop_case bot_none
    levels {dark 0.0 bottom 0.5}
}

# The column buffer (leaves/col_buf): it drives the input of the next release's
# single-slope column ADC, whose comparator input and auto-zero cap load it
# with load_f (a 10 x 13 um MIM plus the wire, at the 10 um pitch). After the
# hold it reads vs, then vr, each for t_buf (the read's window, the settling
# row's t_settle), and must come within the settling row's limit of its final
# value inside it. Its bias: iref (bench-only) into col_buf_ref, about 0.3 uA
# a column.
dict set zt_spec buffer {load_f 200e-15 t_buf 1e-6 iref 0.1e-6}

# Column geometry and bias: 1 uA into the 1/5 reference sets 5 uA per column.
dict set zt_spec column {pitch_um 10.0 ibias 5e-6 iref 1e-6 mirror_ratio 5}

# Switch styles built: each style -> the leaves it chooses by the tile each
# fills (switch: both sample switches, leaves/<leaf>/; a tile a style does
# not name takes the floorplan's shared leaf, lib/floorplan.tcl). The
# specification's other styles (cmos, nmos_diff) are known but not built:
# their deliverables leaf.switch_<style> say why. Adding a style is its leaf
# folder and one line here; the tests walk every style in this list.
dict set zt_spec styles {
    nmos {switch col_sh_nmos}
}

# Array sizes the compiler is held to (rows cols), from the specification.
dict set zt_spec sizes {{1 8} {8 8} {16 16} {32 64}}

# The CDS read (benches/bench_read.sp and the benches built on it). One read:
# the row is selected and the signal level sampled onto vs (shs open for
# t_win), the pixel reset for t_rst, the reset level sampled onto vr (shr open
# for t_win, the reset still on), then reset released, row deselected and the
# pixel integrates for t_int before the next read. t_win is the settling row's
# t_settle; t_gap separates one control edge from the next; t_edge is every
# control edge's rise and fall time. vrst_below: the reset level sits this far
# under vdd, where the NMOS switch still passes the column's top (at vrst = vdd
# the held reset level lags the column by 8-50 mV and the CDS INL is 2-7 %);
# 0.05 V and not more keeps the bottom of the range off the sink at SS -40 C
# (0.1 V below: 6.5 % INL there, 0.05 V: 0.8 %).
dict set zt_spec read {t_rst 0.2e-6 t_int 0.2e-6 t_gap 20e-9 t_edge 1e-9 vrst_below 0.05}

# Bench counts and levels that are not limits (counts, never seconds of wall time).
#   read:  iprobe, the probe photocurrent bench_read calibrates the CDS per ampere at
#   inl:   points of the INL sweep (the row asks at least 11)
#   droop: iph_sat, the saturating photocurrent of the droop bench's saturated pixel
#   noise: samples, the CDS samples the figure is taken over (the figure:
#          the column buffer's vr read less its vs read on the spec's load;
#          the part at the hold caps beside it): every column of
#          the slice carries its own sources and is read at every read, so a
#          transient of reads reads gives (reads - 1) x columns samples (the
#          first read, from the cold start, left out) and the bench runs
#          ceil(samples / columns) + 1 reads; ts, the random sources' step (the
#          figure at the hold caps moved 99.7 -> 137.7 -> 128.2 -> 123.7 uV at 10, 4, 2, 1 ns,
#          40 reads at FF 125 C: the reset's release freezes the column's
#          wide-band noise onto pd, so the sources must reach 250 MHz);
#          seed; lorentz, the corner frequencies whose sum makes the 1/f part;
#          static_samples, samples of the static case's transient;
#          ktc_samples, ktc_dt, ktc_below: the kT/C proof's transient (the
#          switch alone on its hold cap with the bench's own sources,
#          bench_noise_ktc): its samples (rms to 2.9 % standard error), their
#          least spacing (they are taken six of the switch's time constants
#          apart where that is longer), and its level under the column's
#          (0.1 V: the switch's R on its cap between 15 and 110 ns over the
#          three temperatures at SS; at the column's level 2 MOhm at -40 C,
#          under 1 kOhm 0.3 V lower, where its 3 ns on the cap is under two
#          2 ns source steps and the transient fell 17 % short: measured);
#          samples_ci, CI's short form of the noise on both views at each
#          of the row's three corners (make cds runs the schematic over
#          samples): rms over 100 samples has a 7 % standard error, against
#          5 %; a third corner for the row (issue 33) at 200 samples on the
#          schematic would have taken CI past its 60 minutes; fault_samples, the samples of the planted quarter-cap
#          fault's run (it measured 190 uV at the hold caps against the 150 uV
#          row at 200 reads of one column: 60 samples, a 9 % standard error,
#          still take the part at the caps over the row every time, in a
#          third of the time). Each count is at least the
#          samples of the one-column form it replaced (199, 99, 59 reads).
#   buffer: nwin, bench_buffer's windows in t_buf (the level at t_buf is
#          held against the level at the end of a window nwin t_buf long);
#          floor_mv, the error at t_buf under which a read's error is not
#          held to a ratio against its second opinion (as settling's)
#   settling: floor_mv, the error under which a corner's settling error (each
#          edge's, bench_settling's and its second opinion's, the leaf chain
#          of lib/settle_chain.tcl) is not held to a ratio (2e-6 of the
#          step): far under it the two benches' own numerics move an error
#          by its own size, and up to it an error, ten and more time
#          constants down, turns on what the two constructions do not share
#          (the reset PMOS's lag of pd, the extraction's couplings); a corner
#          is let off only where both are under it, and the row's worst
#          figure is held whatever its size (hand/README.md, "Settling
#          figures against second opinions", has the runs);
#          rshunt, the bench's 1 TOhm from every node to ground (its
#          operating point converges directly with it; without it ngspice
#          fell back to a transient op that stopped with the caps charging);
#          igate_max, the most a gate-drive source may carry at the operating
#          point the current row is read at: over it the point is no DC
#          solution and the bench gives no current figure (10 nA: 0.1 % of
#          the supply current of two columns)
dict set zt_spec benches {
    read  {iprobe 10e-9}
    inl   {points 13}
    droop {iph_sat 20e-9}
    noise {samples 200 samples_ci 100 fault_samples 60 ts 2e-9 seed 11 lorentz {3e3 1e4 3e4 1e5 3e5 1e6 3e6 1e7} static_samples 200 ktc_samples 600 ktc_dt 0.1e-6 ktc_below 0.1}
    buffer {nwin 4 floor_mv 0.001}
    settling {floor_mv 0.001 rshunt 1e12 igate_max 10e-9}
}

# Deliverables: everything the specification asks to be built, beside its
# table's rows: each leaf, bench, corner and Monte Carlo run, layout feature,
# view at each size, the 16x16 extracted re-simulation, each proof and each
# planted fault. Each item is one of
#   built    tests {...}: the tests (tests/test_*.tcl) that show it; a test
#            fails if a name is not a test, and a run fails if a named test of
#            a level it ran did not run
#   unbuilt  why {...}: one line, what is missing
#   miss     tests {...} why {...}: built and run, and it shows the
#            specification's claim not holding (its best figure in why)
#   gap      why {...}: a damage the gates do not catch (a known gap)
#   outside_ci why {...}: built and checked by a make target that CI does
#            not run: what ran, at which commit, and what it found; CI does
#            not show it, so it stands in UNMET
# UNMET lists every row not met, then every item not built (every status
# but built).
dict set zt_spec deliverables {
    leaf.pix3t        {what "3T pixel, photodiode as the kit's junction diode plus a bench current" status built
                       tests {leaf.pix3t_bench_photodiode_and_follower leaf.netlists_parse_and_cover_devices}}
    leaf.col_bias     {what "column bias (current sink)" status built
                       tests {column.settling_meets_row_at_ci_corners column.current_vs_device_currents}}
    leaf.switch_nmos  {what "sampling switch, style nmos" status built
                       tests {column.cds_rows_pass_on_schematic array.lvs_klayout_match array.lvs_netgen_match}}
    leaf.switch_cmos  {what "sampling switch, style cmos" status unbuilt
                       why "not drawn: no switch leaf for it and no line in spec styles (built: nmos)"}
    leaf.switch_nmos_diff {what "sampling switch, style nmos_diff" status unbuilt
                       why "not drawn: no switch leaf for it and no line in spec styles (built: nmos)"}
    leaf.cds_caps     {what "CDS reset and signal hold caps" status built
                       tests {column.cds_rows_pass_on_schematic leaf.netlists_parse_and_cover_devices}}
    leaf.col_buf      {what "column buffer" status built
                       tests {column.buffer_settles_in_its_window column.buffer_inl_and_gain column.buffer_vs_leaf_chain}}
    leaf.row_driver   {what "row driver" status unbuilt
                       why "not drawn: the rows' rst_n and sel_n come from bench sources"}
    bench.settling    {what "settling bench (.meas)" status built
                       tests {column.settling_meets_row_at_ci_corners column.settling_vs_hand_analysis column.settling_vs_leaf_chain}}
    bench.droop       {what "droop bench" status built tests {column.droop_vs_operating_point}}
    bench.cds_noise   {what "CDS noise bench: seeded sources sized from .noise, checked against .noise on a static case" status built
                       tests {column.noise_static_checks column.cds_rows_pass_on_schematic leaf.noise_source_density leaf.noise_rms_se_on_known_draws}}
    bench.cds_inl     {what "CDS INL bench" status built tests {column.cds_inl_vs_dc_transfer column.cds_inl_vs_forced_pd array.cds_inl_extracted_vs_forced_pd}}
    bench.distortion  {what "sine with a finite-slope clock through fourier, on transistor switches" status unbuilt
                       why "only the ideal-threshold switch bench exists (benches/bench_sampling_ideal.sp); no transistor-switch distortion bench"}
    runs.ci_corners   {what "CI corners: TT, SS 1.08 V 125 C, FF 1.32 V -40 C" status built
                       tests {leaf.spec_corners_match_specification column.settling_meets_row_at_ci_corners}}
    runs.grid         {what "make corners: the full grid" status built
                       tests {column.grid_plan_covers_the_spec_grid column.grid_runner_on_one_point}}
    runs.mc_ci        {what "40-seed fixed Monte Carlo in CI" status built
                       tests {column.mc_rows_pass_by_the_rule column.mc_decks_use_spec_values}}
    runs.mc_full      {what "500 seeds by make mc (the same code as CI's, seeds_full seeds; not run in CI)" status built
                       tests {column.mc_rows_pass_by_the_rule column.mc_offset_repeats_exactly}}
    layout.pitch      {what "leaf layouts at the 10 um column pitch" status built
                       tests {array.cell_height_stretch_measured}}
    layout.edge_dummies {what "edge dummies" status unbuilt
                       why "no dummy row or column at the array's edges"}
    layout.guard_ring {what "a guard ring round each column S/H" status unbuilt
                       why "no ring is drawn round the column S/H tiles"}
    layout.shields    {what "shield metal between column lines" status built
                       tests {array.layout_check_fails_on_missing_shield array.drc_klayout_full_deck_clean}}
    sim.resim_16x16   {what "DRC, LVS, RC extraction, then re-simulation of the 16x16 array" status unbuilt
                       why "no bench re-simulates the 16x16 array (the extracted benches run on the 2x2 slice only); its DRC, both LVS and its RC extractions run in make sizes, outside CI (spec sizes_run)"}
    proof.ideal_switch_closed_forms {what "an ideal-threshold switch matches the closed forms within 1 dB for x 0.01 to 0.1" status miss
                       tests {leaf.sampling_bench_within_1dB_of_corrected leaf.sampling_seed_forms_disproved_where_wrong}
                       why "the bench holds the corrected forms within 1 dB but misses the specification's nmos_diff, cmos and skewed cmos forms by more than 1 dB (nmos_diff 72.6 dB against 82.1 at x = 0.05); nmos and pmos hold within 0.1 dB"}
    proof.hd2_transistor {what "transistor switches: HD2 flips sign between nmos and pmos edges, cancels in nmos_diff, cmos odd only" status unbuilt
                       why "shown on the ideal-threshold switch only (leaf.sampling_hd2_sign_flips_between_edges); no transistor-switch distortion bench"}
    proof.noise_ktc   {what "the noise bench matches kT/C within 10 % at each temperature (its own transient sources on a switch and its hold cap at -40, 27 and 125 C)" status built
                       tests {column.noise_static_checks}}
    proof.sizes_clean {what "all compiled sizes DRC-clean and LVS-matched" status unbuilt
                       why "(written below from sizes_run)"}
    fault.no_shield   {what "the layout script fails on a missing shield" status built
                       tests {array.layout_check_fails_on_missing_shield}}
    fault.no_ring     {what "the layout script fails on a missing guard ring" status unbuilt
                       why "no guard ring is drawn, so none can be missed (layout.guard_ring)"}
    fault.bias_quarter {what "planted: column bias at a quarter, settling fails" status built
                       tests {column.fault_bias_quarter_fails_settling}}
    fault.caps_quarter {what "planted: hold caps at a quarter, noise fails" status built
                       tests {column.fault_caps_quarter_fails_noise}}
    fault.noise_over_sqrt2 {what "planted (the case c-second-opinion): the CDS noise figure reported 1/sqrt(2) of what the reads give, the noise's second opinion fails" status built
                       tests {column.fault_noise_over_sqrt2_fails_second_opinion}}
    fault.via_open    {what "planted: a hold-cap via opened, LVS fails" status built
                       tests {array.fault_cap_via_open_fails_lvs}}
    fault.row_select_short {what "planted: row select shorted to a column line, LVS fails" status built
                       tests {array.fault_row_select_short_to_column_fails_lvs}}
    fault.spacing_cut {what "planted: a metal spacing cut in one tile, DRC fails" status built
                       tests {array.fault_spacing_cut_fails_drc}}
    fault.drc_no_feol {what "planted: the DRC gate run without the kit's front-end tables (--no_feol, the issue 28 report), the planted front-end case does not get the project's answer" status built
                       tests {array.fault_drc_no_feol_caught}}
    fault.drc_no_beol {what "planted: the DRC gate run without the kit's back-end tables (--no_beol), the planted back-end case does not get the project's answer" status built
                       tests {array.fault_drc_no_beol_caught}}
    fault.drc_no_extra_rules {what "planted: the DRC gate run without the kit's maximal deck (--disable_extra_rules), the planted maximal-deck case does not get the project's answer" status built
                       tests {array.fault_drc_no_extra_rules_caught}}
    fault.drc_no_antenna {what "planted: the DRC gate run without the kit's antenna deck (no --antenna), the planted antenna case does not get the project's answer" status built
                       tests {array.fault_drc_no_antenna_caught}}
    fault.drc_no_offgrid {what "planted: the DRC gate run without the offgrid table (--no_offgrid), the planted geometry case does not get the project's answer" status built
                       tests {array.fault_drc_no_offgrid_caught}}
    fault.drc_no_angle {what "planted: the DRC gate run without the angle table (--no_angle), the planted geometry case does not get the project's answer" status built
                       tests {array.fault_drc_no_angle_caught}}
    fault.drc_no_recommended {what "planted: the DRC gate run without the kit's recommended rules (--no_recommended), the planted back-end case does not get the project's answer" status built
                       tests {array.fault_drc_no_recommended_caught}}
    fault.switch_missized {what "planted: a key device mis-sized (column 0's signal switch), the offset row fails" status built
                       tests {column.fault_switch_missized_fails_offset}}
    fault.clock_edge  {what "planted: a swapped clock edge, the HD2 sign test fails" status unbuilt
                       why "needs the transistor-switch distortion bench (bench.distortion)"}
    drc.deck_parts    {what "each part of the kit's full DRC deck the gate runs (the main deck's front-end, back-end with a recommended rule, and geometry tables, the maximal deck, the antenna deck) fails the gate one grid step past a rule, naming it, and passes just inside; the case c-drc-feol holds its answers (Act.b)" status built
                       tests {array.drc_case_c_drc_feol array.drc_cases_cover_each_part array.drc_cases_just_inside_pass array.drc_front_end_case_fails array.drc_back_end_case_fails array.drc_maximal_deck_case_fails array.drc_antenna_case_fails array.drc_geometry_case_fails}}
    runs.ci_time      {what "CI ends within 60 minutes on 2 cores" status gap
                       why "not shown: .ci/run at c10715b took 6748 s (191 passed, 0 failed) on a machine that ran the landed 2b16943's CI in 5680 s the same day (2102 s the day before), both beside other runs; no run alone on two cores since each binding row was held at a typical and two extreme corners (issue 33)"}
    gap.redundant_via2 {what "a redundant Via2 removed from a pixel's vss frame" status gap
                       why "DRC and both LVS pass it: the frame stays one net through its other vias, and no check counts vias"}
    lvs.leaf_port_rename {what "a port renamed in the .subckt line of cds_caps or col_bias (the array connects leaves by position, so the top-level LVS does not see it): caught by each leaf's LVS against its own subcircuit" status built
                       tests {array.lvs_leaf_port_rename_caught array.lvs_leaves_match}}
}
# The sizes' sign-off outside CI: the last run of `make sizes`
# (scripts/sizes.tcl: each size of `sizes` compiled with all its views, then
# the kit's full DRC deck, both LVS tools on the top and the leaf LVS), its
# commit and command, and what it found at each size: drc, the DRC items by
# rule ({} none); lvs, each LVS gate's verdict; mim, the size's MIM area in
# um2 (its netlist's plates, equal to KLayout's merged MIM of its GDS); and
# mim_gr, the kit's MIM.gR figure the run read (um2). CI does not run it
# (484 s on 2 cores at 08bbf35, 279 s of it the 32x64 compile; README has
# the run's table and times); CI holds every
# size's MIM area to the kit's MIM.gR on its netlist and holds this record's
# mim and mim_gr to what it computes (leaf.mim_area_of_each_size_against_mim_gr).
# The view and proof deliverables of each size are written from this record.
dict set zt_spec sizes_run {
    commit 08bbf35 command "taskset -c 4,5 make sizes (ZT_JOBS=2)" mim_gr 174800
    sizes {
        1x8   {drc {} lvs {klayout match netgen match leaves match} mim 32544}
        8x8   {drc {} lvs {klayout match netgen match leaves match} mim 34560}
        16x16 {drc {} lvs {klayout match netgen match leaves match} mim 73728}
        32x64 {drc {MIM.gR 2} lvs {klayout match netgen match leaves match} mim 331776}
    }
}
# Views at each size the specification names: GDS, LEF, SPICE, extracted
# netlists, the Verilog-A column model and the datasheet. GDS, SPICE and the
# extractions at each size are written from sizes_run: a size the full deck
# flags on MIM.gR alone is a miss of its GDS view naming its MIM area and the
# kit's figure, a clean size is built and checked outside CI, and anything
# else is an error here (a state with no deliverable written for it).
# proof.sizes_clean likewise: a miss while a size is, else outside CI. LEF,
# Verilog-A and the datasheet are not written at any size.
set zt_spec [apply {{spec} {
    set run [dict get $spec sizes_run]
    set at "make sizes at [dict get $run commit]"
    set clean {}; set over {}; set unmatched {}
    foreach sz [dict get $spec sizes] {
        set size [join $sz x]
        set r [dict get $run sizes $size]
        set lvs [dict get $r lvs]
        set lvs_ok [expr {[lsort -unique [dict values $lvs]] eq "match"}]
        if {!$lvs_ok} { lappend unmatched $size }
        set lvs_t "LVS [join [lmap {k v} $lvs {string cat [string map {klayout KLayout leaves "leaf LVS"} $k] " " $v}] {, }]"
        set drc [dict get $r drc]
        if {![dict size $drc] && $lvs_ok} {
            lappend clean $size
            dict set spec deliverables view.gds.$size [list what "gds view at $size" status outside_ci \
                why "compiled and signed off by $at: DRC 0 items on the kit's full deck, $lvs_t; CI lays out only the 2x2 slice"]
        } elseif {[dict keys $drc] eq "MIM.gR"} {
            set m [dict get $r mim]; set g [dict get $run mim_gr]
            set f [format "%s um2 of MIM, %.1f %% of the kit's %s um2 a chip" $m [expr {100.0 * $m / $g}] $g]
            lappend over "$size ($f; [dict get $drc MIM.gR] items)"
            dict set spec deliverables view.gds.$size [list what "gds view at $size" status miss \
                tests {leaf.mim_area_of_each_size_against_mim_gr} \
                why "the kit's full deck flags MIM.gR: $f ([dict get $drc MIM.gR] items, $at); no other DRC item, $lvs_t"]
        } else {
            error "spec sizes_run: $size has DRC items {$drc} and $lvs_t: no deliverable is written for that"
        }
        foreach {view st why} [list \
            lef       unbuilt    "no LEF writer" \
            spice     outside_ci "compiled in CI at this size for its MIM count (netlist view only); matched against its layout by $at: $lvs_t" \
            extracted outside_ci "Magic's extractions (LVS and each CI corner's RC) made by $at; the LVS one against the schematic in netgen: [dict get $lvs netgen]; no bench runs on them" \
            veriloga  unbuilt    "no Verilog-A column model" \
            datasheet unbuilt    "no datasheet writer (the sign-off report covers the 2x2 slice)"] {
            dict set spec deliverables view.$view.$size [list what "$view view at $size" status $st why $why]
        }
    }
    set why "CI signs off the 2x2 slice only and holds each size's MIM area to the kit's MIM.gR on its netlist; $at:"
    if {[llength $over]} { append why " not DRC-clean, MIM.gR: [join $over {, }];" }
    if {[llength $clean]} { append why " DRC 0 items on the full deck and LVS matched: [join $clean {, }];" }
    if {[llength $unmatched]} { append why " LVS not matched: [join $unmatched {, }]" } else { append why " every size LVS-matched (KLayout, netgen, leaves)" }
    set item [dict create what "all compiled sizes DRC-clean and LVS-matched" why $why]
    if {[llength $over] || [llength $unmatched]} {
        dict set item status miss
        dict set item tests {leaf.mim_area_of_each_size_against_mim_gr}
    } else {
        dict set item status outside_ci
    }
    dict set spec deliverables proof.sizes_clean $item
    return $spec
}} $zt_spec]

# A statistical figure (the CDS noise: an rms over a finite count of samples)
# comes with its standard error; the checker holds figure + se_k standard
# errors against a max-row's limit (figure - se_k for a min-row), so a figure
# that passes by less than its own scatter does not pass.
dict set zt_spec se_k 2

# Second opinions: each reported figure is held against an independent
# simulation or computation of the same quantity (lib/checker.tcl
# zt::check::second): the ratio figure / second must lie within
# [1/second_tol, second_tol]. At 1.25 a figure off by a factor 1.5 either way
# fails wherever the two agree within 20 % (each second-opinion test shows it
# on the real figures: the figure scaled by 1.5 and by 1/1.5 fails).
dict set zt_spec second_tol 1.25

# Set to 1 by the first release: from then on a missed binding row fails CI.
dict set zt_spec released 0

# LVS tolerances: how close a device's layout size must come to its schematic
# size in each LVS tool, read in the kit's files (paths under
# $PDK_ROOT/ihp-sg13g2; `where` gives file and line as data, and a test reads
# each value back there). Values are relative differences.
#   netgen, libs.tech/netgen/ihp-sg13g2_setup.tcl:
#     sg13_lv_nmos/pmos: the MOS block, lines 120-148 (devices 123-124):
#       parallel devices merged, L critical and W added (133-135), then
#       tolerance {w 0.01} {l 0.01} (136 for circuit 1, 145 for circuit 2).
#     cap_cmim: the MiM block, lines 267-291: area and perimeter derived from
#       w and l (273-274), parallel plates merged adding both (275-277), then
#       tolerance {area 0.01} {perimeter 0.01} (278, 288). The sum is what is
#       compared: one plate of the eight of a hold cap at +5 % area moves the
#       sum 0.6 % and netgen passes it, a real mis-size let through; KLayout
#       catches it (one plate no longer combines with the rest, below), and
#       the test array.lvs_klayout_catches_what_netgen_passes holds both.
#   KLayout, libs.tech/klayout/tech/lvs:
#     sg13_lv_nmos/pmos: plain mos4 classes (rule_decks/mos_extraction.lvs:35
#       and :61) with no compare delegate: nothing in the deck sets a tolerance
#       for them (the only ones are the inductor's 5 %, custom_devices.lvs:85-87,
#       and the diode's 1 %, :141-142), so KLayout's default compare holds the
#       primary parameters W and L to 1e-6 of their mean (KLayout's
#       src/db/db/dbDeviceClass.cc, default_relative_tolerance = 1e-6).
#       Parallel fingers are combined first (sg13g2.lvs:442, simplify).
#     cap_cmim: rule_decks/custom_mim_extractor.lvs:38-40 makes A, P and m the
#       primary parameters (w and l not, 36-37), no tolerance set: the default
#       1e-6 on A and P. Parallel plates are combined only when their w and l
#       agree within 1e-9 um (custom_combiner.lvs:87, used at :102), summing m
#       (:106); m is compared, so one plate changed by any amount past 1e-9 um
#       leaves the schematic with m 7 + 1 against the layout's m 8 and fails,
#       however small the change. The 1e-6 edge shows on the whole cap.
# edges: the damage the tests plant, as multiples of the tolerance (past must
# fail, inside must pass).
dict set zt_spec lvs {
    netgen {
        mos_w 0.01 mos_l 0.01 cap_area 0.01 cap_perimeter 0.01 cap_parallel sum
        where {
            mos_w {libs.tech/netgen/ihp-sg13g2_setup.tcl 136}
            mos_l {libs.tech/netgen/ihp-sg13g2_setup.tcl 136}
            cap_area {libs.tech/netgen/ihp-sg13g2_setup.tcl 278}
            cap_perimeter {libs.tech/netgen/ihp-sg13g2_setup.tcl 278}
            cap_parallel {libs.tech/netgen/ihp-sg13g2_setup.tcl 276}
        }
    }
    klayout {
        mos_w 1e-6 mos_l 1e-6 cap_area 1e-6 cap_perimeter 1e-6 cap_parallel combine_exact cap_combine_um 1e-9
        where {
            mos_w {libs.tech/klayout/tech/lvs/rule_decks/mos_extraction.lvs 35}
            mos_l {libs.tech/klayout/tech/lvs/rule_decks/mos_extraction.lvs 35}
            cap_area {libs.tech/klayout/tech/lvs/rule_decks/custom_mim_extractor.lvs 38}
            cap_perimeter {libs.tech/klayout/tech/lvs/rule_decks/custom_mim_extractor.lvs 39}
            cap_parallel {libs.tech/klayout/tech/lvs/rule_decks/custom_combiner.lvs 102}
            cap_combine_um {libs.tech/klayout/tech/lvs/rule_decks/custom_combiner.lvs 87}
        }
    }
    edges {past 1.2 inside 0.8}
}
