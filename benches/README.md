# benches

One template per analysis; `lib/bench.tcl` fills the `@KEY@` fields per corner
from `spec/spec.tcl` and runs each corner in a fresh run folder (one ngspice
thread each, corners in parallel). A bench instantiates the compiled array by
the port names on its `.subckt` line, so the schematic (`<top>.spice`) and the
extraction (`<top>.pex.<corner>.spice`) drop into the same deck.

| bench | rows it measures | what it does |
|---|---|---|
| `bench_settling.sp` | settling, current | All rows held in reset, row 0 selected, the reset switch tracking. `vrst` (the PMOS reset's source, so pd follows it) first ramps slowly to find the level that moves the column 0.5 V, then steps down and back up with 1 ns edges. The error is read 1 us after each edge against the value 10 us after it; the worse direction is the figure. The operating point gives the supply current (per column) and, on the schematic, the device currents and small-signal figures the hand check uses. |
| `bench_sampling_ideal.sp` | sdr_nmos_diff (its reference) | The seed paper's model, in a bench only: a sine into S switches whose control is K times (clock − input − Vth) (K = 1e6 so ngspice lands on the crossing), finite-slope PULSE clocks per style (nmos falling, pmos rising, nmos_diff, cmos with and without skew), 64 coherent held samples read from the hold caps, analysed in `lib/sampling.tcl` by projection onto the harmonics of the input phase. `make sdr_ideal` runs the full sweep, CI the short form; both held against `hand/sampling.tcl`. |

Ideal sources (supplies, the 1 uA bias reference, the step) live here only.
Why all rows are held in reset: a pixel out of reset has a floating pd whose DC
level the kit's dantenna model (a breakdown fit) cannot settle, and the
operating point fails at SS 125 C.
