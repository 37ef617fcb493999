# Characterisation

The timing and power views come from our own ngspice runs on the netlists that `signoff extract`
writes (`build/extracted/`). `python -m nudgebody.characterise` (the `characterise` target of the
Makefile) runs one ngspice process per corner, the three corners in parallel, and writes
`build/lib/nudgebody__CORNER.lib` and the Verilog models with their `specify` delays in
`build/verilog/`. `make views` copies them over the committed ones, and `signoff`'s `rebuilt`
check compares the two on every run.

## Session

Each corner's process runs in pipe mode in its own folder (`build/char/CORNER/`), with
`OMP_NUM_THREADS=1` and `num_threads=1`. It reads the models and every cell's extracted netlist
once, as one fixture: every cell is instantiated, each input on a two-edge ramp source and each
output on a capacitor, all set by parameters. A job changes the parameters with `alterparam`,
calls `reset` and runs one analysis. Every result is echoed with its job's name, and a missing or
unreadable value stops the run with the job named.

| figure | definition |
|---|---|
| delay | 50 % of the input to 50 % of the output |
| slew | 20 % to 80 % of the output, the Liberty's thresholds |
| input edge | a straight ramp whose 20 to 80 % time is the table's slew |
| history | the input makes the opposite edge H before the measured one, so the output last switched H before it |
| side state | every side state that moves the output is simulated at five grid points (centre and corners); each arc runs the slowest of every point on the rest of the grid, reusing the search runs, and keeps the slowest at each point |
| leakage | DC operating point for every input state, VPWR current times VDD |
| internal energy | supply energy over H after the edge, less the after-state leakage over H and C V squared of every output that rises |
| pin capacitance | charge from the input source over H, divided by VDD, for a rising and a falling edge with the other inputs low |

The counts (five slews, five loads, the five search points, 50 time steps over H) are set in
`nudgebody/characterise/setup.py`. The index grids are fixed per corner in `lib/grid.toml` and
follow each corner's FO4 of `nb_inv_1` (2.08 us, 8.78 us and 0.11 us, from
`nudgebody.studies.fo4`).

## Simulator options

Every deck and the sign-off configuration use `gmin=1e-18 abstol=1e-15 chgtol=1e-19 trtol=1`.
With ngspice's default `chgtol` of 1e-14 C, more than the whole charge of a 0.3 V output, the
step control followed the time step cap instead of the waveform. On one GLBB arc at TT the slew
of SUM came out 3.89 us with the cap at H/20 and 1.73 us with it at H/1000. With the options
above the delays of three GLBB arcs moved by less than 0.2 % and their slews by less than 2 %
over the same range of caps, and the cap of H/50 is kept. `tests/test_measurements.py` repeats
the check on the inverter.

## History H

A GLBB gate is slower when its output switched recently, because its body nets follow the output
slowly. `python -m nudgebody.studies.history` measures A to SUM (B = CIN = 0, SUM rising, 5 fF)
against the time from the previous output edge to this input edge. The input slew is about one
FO4 (2 us at TT, 8 us at SS). Delays in us, from the run of this landing:

| corner | cell | 2 us | 5 us | 10 us | 20 us | 50 us | 100 us | 200 us | 500 us | 1 ms | 2 ms | 5 ms |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_0v30 | nb_fa_glbb_1 | 7.15 | 7.14 | 7.06 | 6.92 | 6.59 | 6.26 | 5.88 | 5.46 | 5.29 | 5.24 | 5.23 |
| tt_027C_0v30 | nb_fa_zbb_1 | 6.58 | 6.74 | 6.80 | 6.86 | 6.93 | 6.96 | 6.98 | 6.98 | 6.98 | 6.98 | 6.99 |
| ss_027C_0v30 | nb_fa_glbb_1 | 23.85 | 24.38 | 24.73 | 24.85 | 24.85 | 24.78 | 24.56 | 24.07 | 23.62 | 23.34 | 23.23 |
| ss_027C_0v30 | nb_fa_zbb_1 | 26.57 | 27.44 | 28.13 | 28.62 | 28.96 | 29.22 | 29.45 | 29.66 | 29.73 | 29.75 | 29.75 |

At TT the GLBB adder is 37 % slower two microseconds after its last edge than when settled, and
still 4 to 7 % slower at 400 to 500 us. The ZBB twin moves the other way by 6 %, as the internal
nodes of its series stacks discharge. At SS the GLBB curve rises to 24.9 us at 20 to 50 us and
falls to 23.2 us when settled.

H is 400 us, given to sign-off as `step_ns = 400000` and read from there by the characteriser.
Three times the slowest SS delay on the grid (124.8 us, `nb_fa_zbb_1` B to SUM falling at 120 us
slew and 30 fF) is 374 us, longer than one 80 FO4 period at TT (166 us), so the SS bound sets H.
The block's clock period must be at least H.

`signoff` re-simulates each arc from the DC operating point of the previous vector, which is a
settled history. For the GLBB adder's A to SUM rising at TT (12 us slew, 30 fF) our table gives
13.92 us and `signoff`'s slowest side state 13.35 us, 4.3 % apart. A first run that chose the
side state at the grid centre alone gave 12.47 us there, 6.6 % short of a side state that is
slower at that point; the search at five points replaced it.

## Runs

The characterisation of this landing (8 cores, three corners in parallel):

| corner | transients | seconds |
|---|---|---|
| tt_027C_0v30 | 1104 | 820 |
| ss_027C_0v30 | 1004 | 695 |
| tt_027C_0v50 | 984 | 792 |

A transient costs about 0.8 s in the session, half of it in `reset` of the fixture that holds every
cell. `benchmarks/session_speed.py` ran the same ten transients both ways in one run: 15.9 s in
one session, models read once, against 90.6 s with one ngspice start each, a ratio of 5.7, with
equal results. Over a whole corner the ratio grows, since the 8 s start is paid once.

## Checks against hand calculations

`tests/test_measurements.py` runs the measurement code on the extracted inverter at
tt_027C_0v50, where the NMOS drives nine times the PMOS current at half swing, with 200 fF:

| figure | ngspice | hand | ratio |
|---|---|---|---|
| falling delay, C (VDD/2) / I of the NMOS | 0.307 us | 0.283 us | 1.09 |
| rising delay, C (VDD/2) / I of the PMOS | 2.66 us | 2.60 us | 1.02 |
| supply energy of a rising output against C VDD squared | 50.6 fJ | 50.0 fJ | 1.01 |

A falling output draws 0.015 fJ from the supply. The tests allow 25 % on the delays and 15 % on
the energy, which a factor of two or a swapped edge would break. The leakage of both inverter
states moves by less than 1 % when gmin drops from 1e-18 to 1e-21.

## Not characterised

`nb_tap_1` has no logic and stands in the Liberty with its area and supply pins only. No cell
is sequential yet, so there are no constraint arcs.
