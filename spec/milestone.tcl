# milestone.tcl: the spec table as fixed at the first milestone (issue 5),
# with the hand analysis behind each row (hand/hand.tcl, hand/README.md).
# No row was revised: every limit is the specification's figure. A test fails
# if spec/spec.tcl differs from it in any limit, side, unit, kind or cond.
set zt_milestone [dict create]
dict set zt_milestone rows settling {limit 0.5 side max unit mV kind binding cond {step_v 0.5 t_settle 1e-6 ibias 5e-6 corners {tt ss ff}}
    hand {hand analysis (hand/rows.tcl) settles the present column to 0.5 mV in 229-354 ns hand, 232-532 ns bench over tt/ss/ff, a margin of at least 0.47 us in time against the 1 us window; the quarter-bias fault still misses it}}
dict set zt_milestone rows cds_noise {limit 150 side max unit uV kind binding cond {temp 125 corners {ss ff_hot}}
    hand {hand budget 96-115 uV rms (kT/C of the 2 pF hold caps, follower, select, sink, bias line and switch thermal terms, flicker through CDS) at 125 C, within 2-3 % of .noise; the bias line, not the switch, is the largest term}}
dict set zt_milestone rows offset_sigma {limit 1.0 side max unit mV kind binding cond {seeds_ci 40 seeds_full 500 corners {tt}}
    hand {switch charge-injection/feedthrough and cap mismatch from the kit Pelgrom terms give 5-7 uV; nearly all of the 1 mV is left to the column buffer, which must be shared by vr and vs or have pair devices of at least 30 um2}}
dict set zt_milestone rows droop {limit 5.0 side max unit mV kind binding cond {t_hold 5e-6 corners {ff_hot}}
    hand {hand analysis gives 14.4 mV at ff_hot when the column sits at 0 V during a hold (no row selected or a saturated pixel; channel current of the off switch, junction 1e-15 A) and 0.01 mV with the column at its reset level; that is work for the column redesign, not a reason to move the limit}}
dict set zt_milestone rows cds_inl {limit 1.0 side max unit % kind binding cond {range_v 0.5 corners {tt ss ff}}
    hand {hand analysis gives 8-9 % because the select device (gate at vdd) saturates at the reset level (gain 0.15 there against 0.84 mid-range); the headroom table points to the fix, the limit stays}}
dict set zt_milestone rows current {limit 8.0 side max unit uA kind binding cond {vdd 1.32 corners {ff}}
    hand {sink 5.1-5.8 uA plus the 1 uA reference gives 6.8 uA for one column at FF 1.32 V -40 C (5.85 uA a column at 64 columns), leaving 1.2 uA for the column buffer}}
dict set zt_milestone rows sdr_nmos_diff {limit 82.1 side min unit dB kind stretch cond {x 0.05 style nmos_diff corners {tt}}
    hand {the seed form 20log10(32/x^2) drops the second-order term of the sampling instant; the corrected form 20log10(32/(3x^2)) gives 72.6 dB at x = 0.05 for an ideal-threshold switch (hand/README.md, held by the ideal-switch bench), so the row is a stretch that even an ideal-threshold nmos_diff switch misses at x = 0.05 (the corrected form reaches 82.1 dB only below x = 0.029)}}
dict set zt_milestone rows cell_height {limit 250 side max unit um kind stretch cond {corners {layout}}
    hand {the noise row needs about 1 pF a hold cap (hand budget), about 9 plates of 7x24 um for both caps, which fits 250 um at the 10 um pitch; the present 2 pF caps (chosen so the quarter-bias fault fails settling) do not}}
