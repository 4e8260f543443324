# zinnia-tiler

A Tcl compiler of imager readout arrays for IHP SG13G2 (1.2 V CMOS): 3T pixels
and column sample-and-hold with CDS, built from one list of instances into a
schematic netlist and a layout, then held against the spec through DRC, LVS,
extraction and re-simulation. Target: 1.08 to 1.32 V, -40 to 125 °C.

## Two commands on a fresh machine

Main job (builds the default 2x2 `nmos` slice with all its views and writes a
one-page sign-off report to `build/zt_2x2_nmos/signoff/signoff.md`):

    make

Tests: `make test`

Both need the kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`; the Makefile
sets `PDK=ihp-sg13g2`, whatever the machine's default kit is), tclsh 8.6,
ngspice 45, Magic 8.3, KLayout 0.30 with its Python module (`$PYTHON_EXE`) and
netgen. `.ci/run` checks each and installs from Debian what is missing.

## Layout of the repository

| path | what |
|---|---|
| `spec/spec.tcl` | the spec table as data: rows, limits beside the brief's figures, corners, RC pairs |
| `compile.tcl` | `tclsh compile.tcl rows cols style` builds `build/zt_<r>x<c>_<style>/` |
| `lib/floorplan.tcl` | the one list of instances and connections both views come from |
| `lib/netlist.tcl`, `lib/cdl.tcl` | schematic SPICE (X devices) and CDL (M/C/D) views |
| `lib/layout.tcl`, `scripts/magic_layout.tcl` | Magic placement by abutment, GDS, extraction |
| `leaves/<leaf>/` | one folder per leaf: `<leaf>.spice`, `<leaf>.tcl` (Magic layout), its bench (`bench_<leaf>.sp`, pix3t so far), README |
| `benches/` | one template per analysis, filled per corner by `lib/bench.tcl` |
| `hand/` | hand analysis (`make hand`): every row from the kit's operating points (`rows.tcl`), the headroom grid (`headroom.tcl`), the seed's sampling-time forms corrected (`sampling.tcl`), the milestone table; `hand/README.md` has the derivations |
| `spec/milestone.tcl` | the spec table as fixed at the first milestone; `make milestone` and a test hold `spec/spec.tcl` to it |
| `benches/bench_sampling_ideal.sp`, `lib/sampling.tcl` | the ideal-threshold switch bench that referees the sampling-time forms (`make sdr_ideal`; a short form runs in CI) |
| `lib/checker.tcl`, `scripts/check.tcl` | figures against the spec; the UNMET list |
| `scripts/drc.tcl`, `scripts/lvs_klayout.tcl`, `scripts/lvs_netgen.tcl` | sign-off gates |
| `tests/` | `run.tcl` and one file per level: leaf, column, array, top |

Run folders (`build/`, `runs/`) are made fresh and never committed.

## Spec and UNMET

The first milestone (issue 5) confirmed or revised each row once from hand
analysis; each row's `revised` field says which and why, and the table is now
fixed: `spec/milestone.tcl` holds it and `leaf.spec_fixed_at_milestone` fails
on any change of a brief, limit, side, unit, kind or condition.

Every bench and gate reads `spec/spec.tcl`. A binding row that is unmeasured or
missed stands in UNMET, printed by every test run and by `make check`; stretch
rows are printed and gate nothing. Until the first release a row in UNMET does
not fail CI; after it (`released 1` in the spec) it does.
