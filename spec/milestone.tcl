# milestone.tcl: the spec table as fixed at the first milestone (issue 5),
# written by scripts/milestone.tcl write on 2026-12-16.
# A test fails if spec/spec.tcl differs from it in any brief, limit, side, unit, kind or cond.
set zt_milestone [dict create]
dict set zt_milestone rows settling {brief 0.5 limit 0.5 side max unit mV kind binding cond {step_v 0.5 t_settle 1e-6 ibias 5e-6 corners {tt ss ff}}}
dict set zt_milestone rows cds_noise {brief 150 limit 150 side max unit uV kind binding cond {temp 125 corners {ss ff_hot}}}
dict set zt_milestone rows offset_sigma {brief 1.0 limit 1.0 side max unit mV kind binding cond {seeds_ci 40 seeds_full 500 corners {tt}}}
dict set zt_milestone rows droop {brief 5.0 limit 5.0 side max unit mV kind binding cond {t_hold 5e-6 corners {ff_hot}}}
dict set zt_milestone rows cds_inl {brief 1.0 limit 1.0 side max unit % kind binding cond {range_v 0.5 corners {tt ss ff}}}
dict set zt_milestone rows current {brief 8.0 limit 8.0 side max unit uA kind binding cond {vdd 1.32 corners {ff}}}
dict set zt_milestone rows sdr_nmos_diff {brief 82.1 limit 76.1 side min unit dB kind stretch cond {x 0.05 style nmos_diff corners {tt}}}
dict set zt_milestone rows cell_height {brief 250 limit 250 side max unit um kind stretch cond {corners {layout}}}
