# Supply sweep

We measure the four full adders of the comparison from 0.2 V to 0.5 V in 0.05 V steps at TT and
SS, 27 C: `nb_fa_glbb_1`, its equal-leakage twin `nb_fa_zbb_6`, the equal-width
`nb_fa_zbb_1` and the kit's `sky130_fd_sc_hd__fa_1`. At every point each cell first has its DC
truth table checked, and then its mean leakage, its mean delay and its energy per operation at a
clock of 80 FO4 of that point are measured.

## Netlists

Our adders are simulated on the netlists that the characteriser loads, so the GLBB adder carries
its well junctions (Characterisation, section Well junctions) and the ZBB adders are Magic's
netlists from `signoff extract`. The kit's adder is simulated on the netlist that
`signoff extract signoff/nudgebody.toml sky130_fd_sc_hd__fa_1` writes to
`build/extracted/sky130_fd_sc_hd__fa_1.spice`. The project's configuration serves this without a
change, because `signoff extract` extracts kit cells from the kit's own layout, and `make extract`
now writes it. The kit cell is neither copied nor renamed. Its ports come from the extracted
netlist, its directions and area from the kit's LEF, and its functions from the kit's TT Liberty.
VPB and VNB are tied to VPWR and VGND, as the characteriser's fixture ties ours.

## Method

| figure | definition |
|---|---|
| corner | `Corner(name, process, vdd, 27)` with the kit's `tt` and `ss` sections, named as `tt_027C_0v25` |
| truth table | DC operating point of all 8 input states; every output must lie within 10 % of the supply of the rail of its logic value, otherwise the point is "does not switch" with the measured levels |
| leakage | mean supply power over the 8 DC states |
| FO4 | `nudgebody.studies.fo4` at that corner and supply; the clock period is 80 FO4 |
| delay | mean of four edges, A to SUM and CIN to COUT, each rising and falling, with the side inputs of the sizing study (B and CIN low for A, A high and B low for CIN), a 500 ps input slew (20 % to 80 %) and 1.2 fF on each output, all after a history H of 400 us |
| GLBB delay after one period | the same four edges with a history of one 80 FO4 period instead of H |
| energy per operation | supply energy of VPWR over 100 random vectors divided by 100, one vector per clock period, each input toggling with probability 0.1, 0.2 or 0.3, 1.2 fF on each output |

These are the sizing study's arcs, slew and load (`nudgebody.sizing`, `SLEW_PS`, `LOAD_FF`,
`ARCS`, `mean_delay` and `mean_leakage`), so that a delay here and there means the same thing.
The window after each measured edge is the longer of H and 1000 FO4. A history is rounded down to
three significant digits before it is used (so the GLBB period history is up to 1 % shorter than
80 FO4), because the characteriser's delay measure writes the time of its edge with six, and at
ss_027C_0v30 that rounding put the measure's start 0.3 ns past the end of the 0.83 ns input ramp.

Where the kit's adder has not settled H after the opposite edge, its delay is taken from a
settled start instead, with a history as long as the window (1000 FO4). The ZBB adders and
`nb_fa_glbb_1` never needed this. A point whose outputs still do not cross half the supply inside
the window would be "does not switch" with the output levels at the end of the window.

The vectors come from a fixed seed (21), with 10 warm-up vectors before the 100 counted ones so
that the GLBB body nets leave their DC levels. The same vectors drive every cell at every point.
Each vector is applied over a 500 ps ramp at the start of its period. The input sources' own
energy is not counted, because a driving gate pays it from its own supply. The period is 80 FO4,
doubled while the slowest of the cell's measured edges is longer than half of it. Every output is
also sampled at the end of every period and must lie within 10 % of the supply of its new rail,
otherwise the run is made again at twice the period, up to four times. A held run at activity 0
with the same count and period gives the energy at zero activity.

Two settings differ from the characteriser's runs, and neither loosens a tolerance:

- The energy runs integrate with Gear (`method=gear`). With the trapezoidal rule the supply current
  rang, and a period with no edge drew -5.25 fJ against the 0.09 fJ of leakage that it draws with
  Gear (`nb_fa_zbb_1`, tt_027C_0v50).
- A run that stops on a step too small is made once more with a time step cap 100 times finer,
  since ngspice's least step follows the cap. Every such stop is found by a first measure taken at
  the end of the run, which a stopped run loses. The kit's adder needed this at SS 0.2 V and 0.25 V,
  where its edges come 97 ms into a settled delay run and seconds into an energy run.

## Run

`python -m nudgebody.studies.supply -j 2` at commit 25db864, pinned to two cores, took 1898 s
(31 min 38 s of wall time, 57 min 35 s of CPU) for the 56 points. `make supply` runs the same with
one worker per core. The run writes its tables to `build/study/supply/table.md` and its ngspice
decks and logs under `build/study/supply/CORNER/CELL/`. Every figure below comes from this run. It
exits with 1 when a run fails or a hand check misses, and this run did neither.

## Delay

Mean of the four edges, with the FO4 of `nb_inv_1` and the clock period of each point. A cell
whose delay was taken from a settled start gives that history in parentheses.

| corner | FO4 | 80 FO4 | nb_fa_glbb_1 after H | nb_fa_zbb_6 after H | nb_fa_zbb_1 after H | sky130_fd_sc_hd__fa_1 after H | nb_fa_glbb_1 after 80 FO4 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_027C_0v20 | 19.8 us | 1.58 ms | 29.1 us | 26.3 us | 28.3 us | 4.75 ms (after 19.7 ms) | 24.1 us |
| tt_027C_0v25 | 7.82 us | 626 us | 10.4 us | 11.4 us | 12.1 us | 1.47 ms (after 7.82 ms) | 9.77 us |
| tt_027C_0v30 | 3.2 us | 256 us | 3.91 us | 5.04 us | 5.26 us | 430 us (after 3.2 ms) | 4.15 us |
| tt_027C_0v35 | 1.4 us | 112 us | 1.58 us | 2.32 us | 2.4 us | 122 us | 1.84 us |
| tt_027C_0v40 | 662 ns | 53 us | 697 ns | 1.12 us | 1.15 us | 35.3 us | 849 ns |
| tt_027C_0v45 | 330 ns | 26.4 us | 329 ns | 563 ns | 577 ns | 10.7 us | 407 ns |
| tt_027C_0v50 | 169 ns | 13.5 us | 161 ns | 292 ns | 300 ns | 3.48 us | 199 ns |
| ss_027C_0v20 | 97.4 us | 7.79 ms | 179 us | 135 us | 149 us | 53.1 ms (after 97.3 ms) | 120 us |
| ss_027C_0v25 | 36.1 us | 2.89 ms | 56.8 us | 53.4 us | 57.6 us | 20.5 ms (after 36 ms) | 44.1 us |
| ss_027C_0v30 | 13.7 us | 1.1 ms | 19 us | 21.4 us | 22.9 us | 6.73 ms (after 13.6 ms) | 16.9 us |
| ss_027C_0v35 | 5.52 us | 442 us | 6.88 us | 9.03 us | 9.54 us | 2.02 ms (after 5.52 ms) | 6.8 us |
| ss_027C_0v40 | 2.41 us | 193 us | 2.73 us | 4.04 us | 4.25 us | 550 us (after 2.4 ms) | 2.91 us |
| ss_027C_0v45 | 1.13 us | 90.6 us | 1.19 us | 1.92 us | 2.01 us | 147 us | 1.31 us |
| ss_027C_0v50 | 561 ns | 44.9 us | 552 ns | 959 ns | 1 us | 40.9 us | 609 ns |

The GLBB adder is faster than its equal-leakage twin from 0.25 V up at TT (3.91 us against
5.04 us at 0.3 V, 161 ns against 292 ns at 0.5 V) and from 0.3 V up at SS. At 0.2 V it is the
slowest of our three adders at both corners (29.1 us against 26.3 us and 28.3 us at TT), and at
SS 0.25 V it lies between its twin and `nb_fa_zbb_1`. After one 80 FO4 period of history it is
slower than after H from 0.3 V up at TT and from 0.4 V up at SS, as the plan expects, but faster
than after H below that (24.1 us against 29.1 us at TT 0.2 V). Those are exactly the points where
80 FO4 is longer than H (1.58 ms and 626 us at TT 0.2 and 0.25 V, 442 us to 7.79 ms at SS 0.2 to
0.35 V, against 400 us), so the body nets have settled further there than after H, as in the
history curve of the Characterisation note, section History H.

## Leakage

Mean over the eight input states, in pW.

| corner | nb_fa_glbb_1 | nb_fa_zbb_6 | nb_fa_zbb_1 | sky130_fd_sc_hd__fa_1 |
| --- | --- | --- | --- | --- |
| tt_027C_0v20 | 6.74 | 11.6 | 1.82 | 0.00573 |
| tt_027C_0v25 | 12 | 15.5 | 2.43 | 0.0079 |
| tt_027C_0v30 | 19.9 | 19.9 | 3.11 | 0.0105 |
| tt_027C_0v35 | 31.3 | 24.8 | 3.87 | 0.0133 |
| tt_027C_0v40 | 48.9 | 30.2 | 4.71 | 0.0165 |
| tt_027C_0v45 | 76.7 | 36.3 | 5.64 | 0.0202 |
| tt_027C_0v50 | 123 | 43 | 6.66 | 0.0242 |
| ss_027C_0v20 | 0.896 | 1.53 | 0.233 | 0.00167 |
| ss_027C_0v25 | 1.58 | 2.02 | 0.307 | 0.00219 |
| ss_027C_0v30 | 2.7 | 2.57 | 0.39 | 0.00283 |
| ss_027C_0v35 | 4.66 | 3.17 | 0.48 | 0.00344 |
| ss_027C_0v40 | 8.18 | 3.83 | 0.578 | 0.00417 |
| ss_027C_0v45 | 14.8 | 4.54 | 0.685 | 0.00506 |
| ss_027C_0v50 | 27.6 | 5.32 | 0.801 | 0.00597 |

At tt_027C_0v30, where the twin was sized, both adders leak 19.9 pW. The GLBB adder's leakage
grows faster with the supply (123 pW against 43 pW at TT 0.5 V) and slower below 0.3 V (6.74 pW
against 11.6 pW at TT 0.2 V).

## Energy per operation

Energy per operation at activities 0.1, 0.2 and 0.3, and of the held run at activity 0, all in fJ.
The period column says which period each cell's runs used.

| corner | cell | period | held (fJ) | at 0.1 (fJ) | at 0.2 (fJ) | at 0.3 (fJ) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_027C_0v20 | nb_fa_glbb_1 | 1.58 ms (80 FO4) | 8.76 | 10.8 | 10.6 | 10.8 |
| tt_027C_0v20 | nb_fa_zbb_6 | 1.58 ms (80 FO4) | 15.5 | 19.1 | 19.6 | 19.8 |
| tt_027C_0v20 | nb_fa_zbb_1 | 1.58 ms (80 FO4) | 2.43 | 3.02 | 3.09 | 3.13 |
| tt_027C_0v20 | sky130_fd_sc_hd__fa_1 | 25.3 ms (16 x 80 FO4) | 0.0995 | 0.212 | 0.286 | 0.297 |
| tt_027C_0v25 | nb_fa_glbb_1 | 626 us (80 FO4) | 6.23 | 7.65 | 7.72 | 7.8 |
| tt_027C_0v25 | nb_fa_zbb_6 | 626 us (80 FO4) | 8.2 | 10.7 | 11.8 | 11.9 |
| tt_027C_0v25 | nb_fa_zbb_1 | 626 us (80 FO4) | 1.29 | 1.69 | 1.87 | 1.9 |
| tt_027C_0v25 | sky130_fd_sc_hd__fa_1 | 5.01 ms (8 x 80 FO4) | 0.0265 | 0.14 | 0.26 | 0.274 |
| tt_027C_0v30 | nb_fa_glbb_1 | 256 us (80 FO4) | 4.28 | 5.38 | 5.75 | 5.82 |
| tt_027C_0v30 | nb_fa_zbb_6 | 256 us (80 FO4) | 4.31 | 6.48 | 8.16 | 8.33 |
| tt_027C_0v30 | nb_fa_zbb_1 | 256 us (80 FO4) | 0.676 | 1.03 | 1.32 | 1.35 |
| tt_027C_0v30 | sky130_fd_sc_hd__fa_1 | 2.05 ms (8 x 80 FO4) | 0.0141 | 0.165 | 0.338 | 0.356 |
| tt_027C_0v35 | nb_fa_glbb_1 | 112 us (80 FO4) | 3 | 4.06 | 4.76 | 4.84 |
| tt_027C_0v35 | nb_fa_zbb_6 | 112 us (80 FO4) | 2.36 | 4.64 | 6.99 | 7.19 |
| tt_027C_0v35 | nb_fa_zbb_1 | 112 us (80 FO4) | 0.369 | 0.751 | 1.15 | 1.18 |
| tt_027C_0v35 | sky130_fd_sc_hd__fa_1 | 449 us (4 x 80 FO4) | 0.00382 | 0.2 | 0.433 | 0.455 |
| tt_027C_0v40 | nb_fa_glbb_1 | 53 us (80 FO4) | 2.22 | 3.4 | 4.43 | 4.53 |
| tt_027C_0v40 | nb_fa_zbb_6 | 53 us (80 FO4) | 1.36 | 4.02 | 7.12 | 7.36 |
| tt_027C_0v40 | nb_fa_zbb_1 | 53 us (80 FO4) | 0.212 | 0.662 | 1.19 | 1.23 |
| tt_027C_0v40 | sky130_fd_sc_hd__fa_1 | 212 us (4 x 80 FO4) | 0.0022 | 0.257 | 0.561 | 0.588 |
| tt_027C_0v45 | nb_fa_glbb_1 | 26.4 us (80 FO4) | 1.76 | 3.12 | 4.49 | 4.6 |
| tt_027C_0v45 | nb_fa_zbb_6 | 26.4 us (80 FO4) | 0.811 | 4.02 | 7.97 | 8.26 |
| tt_027C_0v45 | nb_fa_zbb_1 | 26.4 us (80 FO4) | 0.126 | 0.672 | 1.34 | 1.39 |
| tt_027C_0v45 | sky130_fd_sc_hd__fa_1 | 52.7 us (2 x 80 FO4) | 0.000662 | 0.319 | 0.702 | 0.733 |
| tt_027C_0v50 | nb_fa_glbb_1 | 13.5 us (80 FO4) | 1.46 | 3.05 | 4.77 | 4.91 |
| tt_027C_0v50 | nb_fa_zbb_6 | 13.5 us (80 FO4) | 0.492 | 4.39 | 9.26 | 9.64 |
| tt_027C_0v50 | nb_fa_zbb_1 | 13.5 us (80 FO4) | 0.0764 | 0.739 | 1.56 | 1.63 |
| tt_027C_0v50 | sky130_fd_sc_hd__fa_1 | 13.5 us (80 FO4) | 0.000201 | 0.392 | 0.861 | 0.899 |
| ss_027C_0v20 | nb_fa_glbb_1 | 7.79 ms (80 FO4) | 6.55 | 7.14 | 7.27 | 7.33 |
| ss_027C_0v20 | nb_fa_zbb_6 | 7.79 ms (80 FO4) | 11.7 | 12.6 | 13.3 | 13.4 |
| ss_027C_0v20 | nb_fa_zbb_1 | 7.79 ms (80 FO4) | 1.8 | 1.92 | 2.04 | 2.06 |
| ss_027C_0v20 | sky130_fd_sc_hd__fa_1 | 249 ms (32 x 80 FO4); 498 ms (64 x 80 FO4) | 0.202 | 0.922 | 0.964 | 0.989 |
| ss_027C_0v25 | nb_fa_glbb_1 | 2.89 ms (80 FO4) | 4.28 | 4.85 | 5.19 | 5.24 |
| ss_027C_0v25 | nb_fa_zbb_6 | 2.89 ms (80 FO4) | 5.73 | 6.81 | 8.01 | 8.13 |
| ss_027C_0v25 | nb_fa_zbb_1 | 2.89 ms (80 FO4) | 0.882 | 1.05 | 1.25 | 1.27 |
| ss_027C_0v25 | sky130_fd_sc_hd__fa_1 | 92.4 ms (32 x 80 FO4) | 0.0958 | 0.316 | 0.435 | 0.454 |
| ss_027C_0v30 | nb_fa_glbb_1 | 1.1 ms (80 FO4) | 2.78 | 3.43 | 4.01 | 4.07 |
| ss_027C_0v30 | nb_fa_zbb_6 | 1.1 ms (80 FO4) | 2.76 | 4.19 | 5.95 | 6.09 |
| ss_027C_0v30 | nb_fa_zbb_1 | 1.1 ms (80 FO4) | 0.424 | 0.661 | 0.959 | 0.983 |
| ss_027C_0v30 | sky130_fd_sc_hd__fa_1 | 35.1 ms (32 x 80 FO4) | 0.0458 | 0.248 | 0.419 | 0.442 |
| ss_027C_0v35 | nb_fa_glbb_1 | 442 us (80 FO4) | 1.93 | 2.73 | 3.55 | 3.62 |
| ss_027C_0v35 | nb_fa_zbb_6 | 442 us (80 FO4) | 1.37 | 3.27 | 5.67 | 5.85 |
| ss_027C_0v35 | nb_fa_zbb_1 | 442 us (80 FO4) | 0.21 | 0.531 | 0.937 | 0.968 |
| ss_027C_0v35 | sky130_fd_sc_hd__fa_1 | 7.07 ms (16 x 80 FO4) | 0.0101 | 0.219 | 0.451 | 0.477 |
| ss_027C_0v40 | nb_fa_glbb_1 | 193 us (80 FO4) | 1.47 | 2.46 | 3.55 | 3.64 |
| ss_027C_0v40 | nb_fa_zbb_6 | 193 us (80 FO4) | 0.72 | 3.18 | 6.31 | 6.54 |
| ss_027C_0v40 | nb_fa_zbb_1 | 193 us (80 FO4) | 0.11 | 0.529 | 1.06 | 1.1 |
| ss_027C_0v40 | sky130_fd_sc_hd__fa_1 | 3.08 ms (16 x 80 FO4) | 0.00533 | 0.265 | 0.568 | 0.599 |
| ss_027C_0v45 | nb_fa_glbb_1 | 90.6 us (80 FO4) | 1.25 | 2.47 | 3.85 | 3.96 |
| ss_027C_0v45 | nb_fa_zbb_6 | 90.6 us (80 FO4) | 0.401 | 3.51 | 7.46 | 7.76 |
| ss_027C_0v45 | nb_fa_zbb_1 | 90.6 us (80 FO4) | 0.0613 | 0.591 | 1.26 | 1.31 |
| ss_027C_0v45 | sky130_fd_sc_hd__fa_1 | 725 us (8 x 80 FO4) | 0.00141 | 0.321 | 0.702 | 0.739 |
| ss_027C_0v50 | nb_fa_glbb_1 | 44.9 us (80 FO4) | 1.15 | 2.63 | 4.34 | 4.47 |
| ss_027C_0v50 | nb_fa_zbb_6 | 44.9 us (80 FO4) | 0.232 | 4.08 | 8.95 | 9.31 |
| ss_027C_0v50 | nb_fa_zbb_1 | 44.9 us (80 FO4) | 0.0354 | 0.69 | 1.51 | 1.58 |
| ss_027C_0v50 | sky130_fd_sc_hd__fa_1 | 179 us (4 x 80 FO4) | 0.000405 | 0.391 | 0.861 | 0.904 |

The vectors give these rising output edges per operation, the same for every cell and point:

| activity | COUT | SUM |
|---|---|---|
| 0.1 | 0.05 | 0.14 |
| 0.2 | 0.15 | 0.23 |
| 0.3 | 0.16 | 0.23 |

With 100 vectors the rising edges at 0.2 and 0.3 differ by 0.01 per operation, so the energies at
those two activities lie close together. At 80 FO4 and below about 0.3 V the GLBB and ZBB adders
spend most of their energy in leakage (at tt_027C_0v30 the held run is 4.28 fJ of the GLBB adder's
5.38 fJ at activity 0.1). The first figures of the plan (nudgebody architecture, section Measured
starting point), 5.0 fJ and 0.88 fJ at activity 0.1 for the GLBB adder and `nb_fa_zbb_1` at
TT 0.3 V with 5 fF loads, lie near the 5.38 fJ and 1.03 fJ here.

## The kit's adder

`sky130_fd_sc_hd__fa_1` passes the DC truth table at every point, so no point of this run is
"does not switch". At ss_027C_0v20 its SUM is high at 193.5 mV and up and low at 0.055 mV and down.
The design review (Design review of the first plan, row 5) saw SUM at 1.25 mV of 0.2 V at SS. That is the kit's default gmin of 1e-12 S,
which swamps the cell's off currents: with it every output of the cell lies between 74 mV and
79 mV, and the study gives "does not switch" there (the test below). The project runs with
1e-18 S (`[spice] options`).

It is slower than H at low supply. At TT from 0.2 V to 0.3 V and at SS from 0.2 V to 0.4 V its
output had not settled 400 us after the opposite edge, so its delay is taken from a settled start
of 1000 FO4. Its slowest edge ranges from 88.9 ms at ss_027C_0v20 to 5.71 us at tt_027C_0v50. Its
energy is taken at 2 to 64 periods of 80 FO4 wherever its slowest edge is longer than half of one
period. At ss_027C_0v20 the held run used 32 periods, while at the three activities some outputs
were late at period ends there, so those were taken again at 64 periods (the table lists both).
Only at tt_027C_0v50 does it run at 80 FO4.

## Hand checks

The energy of every run is checked against two hand figures at the three corners of the committed
Liberty, with a limit of 30 % either way, so that a factor of two is caught:

- The slope of energy against the hand energy of the run's output edges must be one. The hand
  energy is the rising edges per operation of each output times C V squared. C is the output's
  load and the capacitance charged when its driving gate net rises: wiring from the extracted
  netlist on the output and that net, the gates on that net, and the diffusion on both, taken at
  the input capacitance per um of `nb_inv_1` in the Liberty (1.48 fF/um at tt_027C_0v50).
- The held run's energy must equal its input state's DC leakage times the period.

| corner | cell | hand C per SUM / COUT rise (fF) | measured over hand slope | held over leakage x period | within |
| --- | --- | --- | --- | --- | --- |
| tt_027C_0v30 | nb_fa_glbb_1 | 30.0 / 35.0 | 0.713 | 1.000 | yes |
| tt_027C_0v30 | nb_fa_zbb_6 | 84.1 / 103.1 | 1.070 | 1.000 | yes |
| tt_027C_0v30 | nb_fa_zbb_1 | 14.3 / 17.8 | 1.055 | 1.000 | yes |
| tt_027C_0v30 | sky130_fd_sc_hd__fa_1 | 9.9 / 12.3 | 0.927 | 1.002 | yes |
| tt_027C_0v50 | nb_fa_glbb_1 | 30.5 / 35.5 | 1.105 | 1.000 | yes |
| tt_027C_0v50 | nb_fa_zbb_6 | 86.2 / 105.7 | 1.074 | 1.000 | yes |
| tt_027C_0v50 | nb_fa_zbb_1 | 14.7 / 18.2 | 1.062 | 1.000 | yes |
| tt_027C_0v50 | sky130_fd_sc_hd__fa_1 | 10.2 / 12.6 | 0.876 | 1.004 | yes |
| ss_027C_0v30 | nb_fa_glbb_1 | 29.7 / 34.5 | 1.066 | 1.000 | yes |
| ss_027C_0v30 | nb_fa_zbb_6 | 82.6 / 101.3 | 1.126 | 1.000 | yes |
| ss_027C_0v30 | nb_fa_zbb_1 | 14.1 / 17.5 | 1.110 | 1.000 | yes |
| ss_027C_0v30 | sky130_fd_sc_hd__fa_1 | 9.8 / 12.1 | 0.948 | 1.017 | yes |

Every point is inside the limit. The GLBB adder at tt_027C_0v30 lies 29 % under the hand slope,
near the limit, while the ZBB adders lie within 13 % at every checked corner. The hand C leaves
out the GLBB body nets and the series nodes of the stacks.

## Tests

`tests/test_supply.py` (53 cases, 9.4 s of user and 0.9 s of system CPU with its ngspice runs,
10.6 s of wall time on two cores) holds:

- the 10 % level limit just inside and just outside, high and low, and a cell that does not switch
  with its levels;
- the worst level, the least high and greatest low levels, and the slowest arc, each in both orders;
- the period's doubling just inside and just outside half a period, and an output late at a
  period's end just inside and outside;
- the FO4 guess just inside and outside a factor of two, a window too short, and a FO4 that never
  settles;
- the history's rounding, a delay measure that starts before its edge, the end probe inside a stop
  rounded down, and a run that stops early made again once;
- a missing or garbled netlist of the kit's adder, of our adder and of the hand check, and a missing
  Liberty, each failing with the file named;
- `sky130_fd_sc_hd__fa_1` at ss_027C_0v20, which switches with the project's gmin and does not
  with 1e-12 S;
- both hand checks on `nb_fa_zbb_1` at tt_027C_0v50 with 24 vectors, and that twice the capacitance
  or twice the period fails them.
