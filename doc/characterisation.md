# Characterisation

The timing and power views come from our own ngspice runs on the netlists that `signoff extract`
writes (`build/extracted/`), with the well junctions added to GLBB cells (`build/annotated/`, see
below). `python -m nudgebody.characterise` (the `characterise` target of the Makefile) runs one
ngspice process for each cell and corner, as many in parallel as the machine has cores, and writes
`build/lib/nudgebody__CORNER.lib` and the Verilog models with their `specify` delays in
`build/verilog/`. `make views` copies them over the committed ones, and `signoff`'s `rebuilt`
check compares the two on every run.

## Session

Each process runs in pipe mode in its own folder (`build/char/CORNER/CELL/`), with
`OMP_NUM_THREADS=1` and `num_threads=1`. It reads the models and the cell's netlist once, as a
fixture: the cell with each input on a piecewise-linear source and each output on a capacitor. A
job sets every source's waveform and every load of the fixture with `alter` and runs one analysis,
so that no job inherits another's stimulus and none needs a `reset`. The largest cells start first.
Every result is echoed with its job's name, and a missing or unreadable value stops the run with
the job named. Every analysis starts from a DC operating point
that is printed and checked: a node more than 50 mV outside the rails stops the run with the node
and its voltage named, so that a diverged solution is never taken for a result.

| figure | definition |
|---|---|
| delay | 50 % of the input to 50 % of the output |
| slew | 20 % to 80 % of the output, the Liberty's thresholds |
| input edge | a straight ramp whose 20 to 80 % time is the table's slew, given as 51 points that are breakpoints of the transient |
| history | the input makes the opposite edge with the same ramp and holds its level for H from the end of that edge to the start of the measured one, so that the two edges are H and one ramp apart at 50 %, as in `signoff`'s re-simulation |
| side state | every side state that moves the output runs on the whole grid and has a timing group of its own in the Liberty, under a `when` condition where the arc has more than one, so that a min-delay check sees the fastest state and a max-delay check the slowest; the internal energy at each grid point is that of the slowest delay among the side states that were slowest in delay or slew at one of five search points (the centre and the corners) |
| leakage | DC operating point for every input state, VPWR current times VDD |
| internal energy | supply energy from the edge to the end of the switching (the input ramp over and every output that moves within 5 % of the supply of its new rail), less the energy that the supply has put on the load of every output that rises by then (C VDD times the swing that the output has made) and the leakage over the same time: the settled leakage of the new state, or for a GLBB cell its current at the end of a window of five body time constants (below) |
| pin capacitance | charge from the input source over H, divided by VDD, for a rising and a falling edge with the other inputs low |

The counts (five slews at the TT corners and six at SS, five loads, 50 time steps over H) are set
in `nudgebody/characterise/setup.py`. `lib/grid.toml` holds a slew index for each corner and a load
index for each output of each library cell, which every corner shares. Each slew grid spans 0.25 to
10 FO4 of its corner. The run stops, naming `lib/grid.toml`, on a slew or load index that does not
hold its count of positive numbers or does not rise, a load index that does not start at 0.5 fF, an
output of the library (by its Verilog model) with no index, and an index for a cell or an output
that does not exist. Every arc runs on its corner's slews by its output's own loads, and every
output that a run does not measure carries the first point of its index, 0.5 fF. The five search
points are the centre and the four corners of that grid, and the setup and hold tables use the two
ends of the slew grid. The centre is the third slew and the third load of the output's index (20 us
at SS, and 5 fF on the 30 fF index, 12 fF on the 60 fF one and 22 fF on the 120 fF one), and the
Verilog delays and a GLBB cell's body window are taken there.

## Load indexes

Each output's index reaches the largest load that the planned block puts on it, with room for
wiring, and the pin's `max_capacitance` in the Liberty is the top of that index. The tables of an
output name a template of their own load index, `delay_6x5_0p5_7_22_55_120` for the 120 fF index
at SS, and outputs of one index share its templates. The loads come from the block's parts list
and the input pin capacitances of the Liberty at tt_027C_0v30 (`lib/grid.toml` says how each top
was reached):

| output | top (fF) | largest planned load |
|---|---|---|
| `nb_inv_4` Y | 120 | clk to the 16 master latch GATEs, 78.6 fF, and the master row's wire |
| `nb_buf_8` X | 120 | a word's 16 latch GATEs with about 90 um of word line, 88 fF; 16 AOI22 selects, 77.5 fF, up the column; the twin's A or B, 50 to 70 fF |
| `nb_tie_1` HI, LO | 100 | the CIN of the three chains, 72 fF with the twin's at 50 fF, and wire to the one-leg adder |
| `nb_fa_zbb_6` COUT | 80 | the next twin's CIN, 51.6 fF at tt_027C_0v30, a few um up the column |
| `nb_inv_1` Y | 60 | the read-merge inverter: the GLBB adder's A, the twin's A buffer and the one-leg adder's A, 34.6 fF |
| `nb_latch_1` Q | 60 | a master latch: the D of the 8 word latches of its bit, 20.4 fF, across the register file |
| the rest | 30 | a few gate inputs, 15 fF at most |

Inside each index the points lie at about 6, 18 and 45 % of the top. `python -m
nudgebody.studies.load_points CELL --index "[...]"` simulates every arc of a cell at every SS slew
of the grid over 32 loads from 0.5 to 120 fF (cut at the top), with the characteriser's own jobs,
and gives the worst error of linear interpolation in load between the points of the committed index
and of the others given. On this landing (384 transients for `nb_inv_4` and `nb_buf_8`, 312 for
`nb_inv_1`, about a minute each on one core):

| cell | index (fF) | worst delay error | worst slew error |
|---|---|---|---|
| `nb_inv_4` | 0.5, 2, 8, 30, 120 (steps of four) | -6.6 % | +8.7 % |
| `nb_inv_4` | 0.5, 7, 22, 55, 120 | -2.8 % | +3.6 % |
| `nb_buf_8` | 0.5, 2, 8, 30, 120 | -0.7 % | +4.5 % |
| `nb_buf_8` | 0.5, 7, 22, 55, 120 | -0.4 % | +1.7 % |
| `nb_inv_1` | 0.5, 2, 6, 18, 60 (steps of three) | -4.9 % | +7.4 % |
| `nb_inv_1` | 0.5, 4, 12, 27, 60 | -4.3 % | +4.3 % |
| `nb_inv_1` | 0.5, 2, 5, 12, 30 (the first grid) | -2.9 % | +4.5 % |

The inverters' delay bends with the load at slow input slews, so steps of four leave too wide a gap
at the top. The 80 and 100 fF indexes take the same shape unswept: the twin's carry was not swept,
and a tie has no table.

The slowest SS delay of each raised table must stay under H/3, 133.3 us, and its slew inside the
corner's slew index, so that the next cell stays in its own. `python -m nudgebody.characterise
--cells nb_inv_1,nb_inv_4,nb_buf_8,nb_latch_1 --build build/loads` on this landing's indexes, pinned
to two cores (2 min 16 s of wall time, 426 to 476 transients a corner), gave at the top of each
index:

| output | top (fF) | slowest SS delay (us) | its arc | slowest slew at SS, TT 0.3 V, TT 0.5 V (us) | slew index top (us) |
|---|---|---|---|---|---|
| `nb_latch_1` Q | 60 | 131.10 | D to Q rising at 133 us | 57.8, 13.9, 1.11 | 133, 32, 1.75 |
| `nb_inv_1` Y | 60 | 123.68 | A to Y falling at 133 us | 61.8, 16.0, 1.11 | 133, 32, 1.75 |
| `nb_inv_4` Y | 120 | 102.64 | A to Y falling at 133 us | 49.6, 13.6, 0.70 | 133, 32, 1.75 |
| `nb_buf_8` X | 120 | 98.28 | A to X rising at 133 us | 19.3, 4.9, 0.30 | 133, 32, 1.75 |

All four hold H/3, the latch by 2.2 us, and no slew leaves its corner's index. The drawn twin's
COUT, on its 80 fF index, has its slowest SS delay at 96.9 us and its slowest slew at 17.9 us in the
full characterisation of this landing (below). Its pins came out at 65.7 to 71.6 fF on A and B and
51.1 to 53.0 fF on CIN over the three corners, so the next twin's CIN and a few um of wire stay
under the 80 fF top, and the carry-in tie sees 74 fF of pins against its 100 fF.

Raising an index moves the Verilog delays of those cells, since the centre load moves from 5 fF to
12 or 22 fF (`nb_inv_4` at ss_027C_0v30 from 11.8 and 14.0 us to 16.0 and 17.5 us), and widens the
latch's constraint bound with its slowest delay (4488 ns at ss_027C_0v30 against 4341 ns).
`tests/test_load_indexes.py` checks on the committed Liberty that every output pin's
`max_capacitance` is the top of its index and that each of its tables runs on that index.

## FO4

FO4 is the delay of `nb_inv_1` in a chain in which every stage drives four copies of itself, the
mean of rise and fall. Each side copy drives four inverters in turn, and the measured stage is the
fourth, so that its input edge comes from an FO4 stage. `python -m nudgebody.studies.fo4` gave:

| corner | rise (us) | fall (us) | FO4 (us) |
|---|---|---|---|
| tt_027C_0v30 | 3.104 | 3.303 | 3.204 |
| ss_027C_0v30 | 13.57 | 13.82 | 13.70 |
| tt_027C_0v50 | 0.176 | 0.162 | 0.169 |

These are from the run on the sizing landing's `nb_inv_1` (NMOS 1.17 um). The grids were set from
the earlier inverter's 3.148, 13.30 and 0.173 us and are kept, so they now span 0.23 to 9.7 FO4 at
SS and 0.25 to 10 FO4 at the other two corners.

The first landing drove the measured stage from an inverter that drove only it, a sharp edge, and
gave 2.08 us, 8.78 us and 0.11 us. With the side copies' outputs left free the chain gave 3.27 us
at TT 0.3 V, so their load counts for 3 to 5 %. The slew grids of that landing ended at 9.5, 9.0
and 8.7 FO4 of the chain, short of 10, so all three were moved to run from about 0.25 FO4 to just
past 10 FO4, with five points each.

`tests/test_fo4.py` compares the chain at TT 0.3 V with C VDD / I of each edge, where C is four
input capacitances and the output capacitance of the extracted inverter, and I the on current of
the pulling device at |VGS| = VDD and VDS = VDD / 2. In subthreshold the input ramp of an FO4 stage
lasts about as long as its output's and the device conducts fully only near its end, so the 50 %
point comes about C VDD / I after the input's. The run on the sizing landing gave C = 10.95 fF,
I_p = 0.928 nA and I_n = 0.840 nA, so 3.54 us rising and 3.91 us falling by hand against 3.10 us
and 3.30 us in the chain (12 % and 16 % low). At TT 0.5 V the NMOS is 8.5 times the stronger, each edge's input ramp
is set by the other device, and the hand value per edge is off by 47 % and a factor of 4 while the
mean is 9 % off, so the check runs at 0.3 V.

## Simulator options

Every deck and the sign-off configuration use `gmin=1e-18 abstol=1e-15 chgtol=1e-19 trtol=1`.
With ngspice's default `chgtol` of 1e-14 C, more than the whole charge of a 0.3 V output, the
step control followed the time step cap instead of the waveform. On one GLBB arc at TT the slew
of SUM came out 3.89 us with the cap at H/20 and 1.73 us with it at H/1000. With the options
above the delays of three GLBB arcs moved by less than 0.2 % and their slews by less than 2 %
over the same range of caps, and the cap of H/50 is kept. `tests/test_measurements.py` repeats
the check on the inverter.

## Sixth SS slew

A re-simulation of arcs drawn at random between grid points found two of `nb_inv_1`'s A to Y
rising tables off by more than 5 % at ss_027C_0v30 on the five-point slew grid (3.3, 8, 20, 52 and
133 us):

- the delay at 71.4 us and 6.89 fF, between 52 and 133 us
- the transition at 9.49 us and 2.682 fF, between 8 and 20 us

One added slew can help only one of the two intervals. `python -m nudgebody.studies.slew_points
sweep` simulated the arc on the sizing landing's netlist at 19 candidate slews and the five grid
slews, at the grid loads around both points (2, 5 and 12 fF), with the characteriser's own jobs, and
took every error against the two points simulated with a step cap of H/10000. The last column is
the largest error of linear interpolation, delay or transition at 2, 5 or 12 fF, at the swept slews
between 52 and 133 us:

| sixth slew (us) | delay at 71.4 us, 6.89 fF | transition at 9.49 us, 2.682 fF | worst from 52 to 133 us |
|---|---|---|---|
| none | -5.56 % | +5.35 % | -4.63 % |
| 9 | -5.56 % | +2.90 % | -4.63 % |
| 10 | -5.56 % | +1.97 % | -4.63 % |
| 11 | -5.56 % | +2.46 % | -4.63 % |
| 12 | -5.56 % | +2.94 % | -4.63 % |
| 13 | -5.56 % | +3.37 % | -4.63 % |
| 14 | -5.56 % | +3.74 % | -4.63 % |
| 15 | -5.56 % | +4.10 % | -4.63 % |
| 16 | -5.56 % | +4.43 % | -4.63 % |
| 18 | -5.56 % | +4.98 % | -4.63 % |
| 60 | -3.95 % | +5.35 % | -3.39 % |
| 65 | -3.04 % | +5.35 % | -2.72 % |
| 70 | -2.16 % | +5.35 % | -2.21 % |
| 75 | -2.22 % | +5.35 % | -1.78 % |
| 80 | -2.58 % | +5.35 % | -1.40 % |
| 85 | -2.94 % | +5.35 % | -1.26 % |
| 90 | -3.27 % | +5.35 % | -1.57 % |
| 100 | -3.88 % | +5.35 % | -2.23 % |
| 110 | -4.44 % | +5.35 % | -2.94 % |
| 120 | -4.95 % | +5.35 % | -3.65 % |

We added the slew to the larger miss, the delay. Every candidate from 60 to 120 us brings it under
5 %, and 85 us leaves the smallest worst error over the interval, so the SS grid is now 3.3, 8, 20,
52, 85 and 133 us. A point at 70 us would be 0.8 % closer on the drawn delay but sits 1.4 us from it
and leaves the interval at -2.21 %. The same sweep found the interval from 8 to 20 us worse than its
drawn point: the transition at 12 us and 2 fF interpolates 5.95 % high on the grid slews.

After the change, `python -m nudgebody.characterise --cells nb_inv_1 --corners ss_027C_0v30` and
`python -m nudgebody.studies.slew_points survivors` on its Liberty (bilinear in slew and load, as
OpenSTA interpolates inside a table) gave:

| table | slew (ns) | load (fF) | interpolated (ns) | simulated, H/50 cap (ns) | simulated, H/10000 cap (ns) |
|---|---|---|---|---|---|
| cell_rise | 71412 | 6.89 | 35753 | 36836 | 36836 |
| rise_transition | 9488.8 | 2.682 | 4356 | 4172 | 4135 |

The delay is now 2.9 % short. The transition is 4.4 % high against the characteriser's own step cap
and 5.3 % high against the fine one, and it stays in `signoff/pending`. The transition at this point
ends after the last breakpoint of the input ramp, where the cap of H/50 lets the step grow: it came
out 0.9 % long there, and up to 0.9 % long at the grid points of 8 and 20 us with 2 to 12 fF
(4135 ns at H/10000 agrees with the value that the review's re-simulation gave). The delays moved by
less than 0.5 % between the two caps. The rows of the five earlier slews came out identical to the
committed tables, so the Verilog delays do not move.

The load indexes moved `nb_inv_1` Y to 0.5, 4, 12, 27 and 60 fF, so both survivors now lie in a
wider load step. `python -m nudgebody.studies.slew_points survivors` on this landing's SS Liberty
gave 35295 ns for the delay (-4.2 % against 36836 ns) and 4404 ns for the transition (+5.6 % against
the H/50 run and +6.5 % against H/10000), which stays in `signoff/pending`. The slew sweep was not
run again on the new index.

The sixth slew costs `nb_inv_1` ten transients at SS, 62 against 52, one more grid point for each
load of each arc. Its session took 10.7 to 10.9 s against 9.3 to 11.7 s before, three runs each on
a shared machine, most of which is reading the models. Every arc of the library gains five grid
points at SS, and the side-state search and the constraints are unchanged.

## History H

A GLBB gate is slower when its output switched recently, because its body nets follow the output
slowly. `python -m nudgebody.studies.history` measures A to SUM (B = CIN = 0, SUM rising, 5 fF) on
the netlists with well junctions against the time from the previous output edge to this input edge.
The input slew is about one FO4 (2 us at TT, 8 us at SS). Delays in us, from the run on this
landing's cells (153 s on two cores), against the twin `nb_fa_zbb_6` at the GLBB adder's leakage:

| corner | cell | 2 us | 5 us | 10 us | 20 us | 50 us | 100 us | 200 us | 500 us | 1 ms | 2 ms | 5 ms |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_0v30 | nb_fa_glbb_1 | 6.87 | 6.80 | 6.64 | 6.40 | 5.95 | 5.55 | 5.15 | 4.71 | 4.52 | 4.48 | 4.48 |
| tt_027C_0v30 | nb_fa_zbb_6 | 5.16 | 5.35 | 5.41 | 5.47 | 5.52 | 5.56 | 5.57 | 5.58 | 5.57 | 5.58 | 5.58 |
| ss_027C_0v30 | nb_fa_glbb_1 | 23.10 | 23.67 | 23.99 | 24.00 | 23.73 | 23.24 | 22.42 | 20.92 | 19.75 | 18.90 | 18.55 |
| ss_027C_0v30 | nb_fa_zbb_6 | 19.47 | 20.47 | 21.46 | 22.00 | 22.33 | 22.53 | 22.74 | 22.91 | 22.96 | 22.98 | 22.98 |

At TT the GLBB adder is 53 % slower two microseconds after its last edge than when settled, and
still 5 % slower at 500 us. The ZBB twin moves the other way by 8 %, as the internal nodes of its
series stacks discharge. At both corners the GLBB adder is faster than its twin on this arc only
after about 100 to 200 us, and settled it is 20 % faster at TT and SS. Before the sizing landing,
with the one-leg twin at a sixth of the leakage, the same run gave 49 % and 10 % for the GLBB
adder at TT, and the junctions had raised those from the 37 % and 4 to 7 % of a run without them.

H is 400 us, given to sign-off as `step_ns = 400000` and read from there by the characteriser.
It was set when the slowest SS delay on the grid was 130.8 us (`nb_fa_zbb_1` B to SUM falling at
133 us slew and 30 fF, before the sizing landing), three times which is 392 us, longer than one
80 FO4 period at TT (252 us), so the SS bound sets H. The top of the SS slew grid is held at 10 FO4
for this reason. Since the sizing landing the slowest SS delay on the grid was 117.3 us
(`nb_icg_1` CLK to GCLK rising at 133 us and 30 fF). With the load indexes it is 131.10 us
(`nb_latch_1` D to Q rising at 133 us and 60 fF, below), and three times that is 393 us, inside H.
The block's clock period must be at least H.

## Settled library

The table above shows the other side of H: a GLBB gate whose inputs have held for milliseconds is
faster than its table. A hold check needs that faster delay, because the inputs of a block can stay
unchanged for many cycles. The characteriser therefore runs `nb_fa_glbb_1` and `nb_aoi22_glbb_1`
once more at every corner, in every side state on the whole grid, with each edge started from the
DC operating point of its before state, which is the state after an unbounded history. Those tables
make `lib/nudgebody__CORNER_settled.lib`, which repeats every other figure of the library after H,
and which OpenSTA reads with `read_liberty -min` for the min-delay side of every check.

- At 5 us and 5 fF at tt_027C_0v30, CIN falling to COUT with A high and B low takes 5691.6 ns from
  the operating point against 6096.0 ns after H. A deck written by hand that holds the before state
  for 20 ms gives 5688.4 ns (`tests/test_liberty_by_hand.py`, on this landing).
- The settled bodies shift the input level at which the output switches by about 11 mV at TT 0.3 V
  and 18 mV at SS, which moves a delay by a time that grows with the input ramp. At the slowest slew
  and least load some `nb_aoi22_glbb_1` delays are therefore negative at tt_027C_0v30 (the output
  crosses 50 % before the input does), and the settled library keeps them so. The study of that
  effect is in the block timing note, section GLBB early derate.
- At 0.5 V the body nets settle within H, and the two libraries differ by 0.5 % at most.

Settled delay over the delay after H, over every side state and grid point of the two libraries of
this landing:

| corner | `nb_fa_glbb_1` | `nb_aoi22_glbb_1` |
|---|---|---|
| tt_027C_0v30 | 0.777 to 0.965 | 0.044 to 0.979, and 13 of 600 entries negative |
| ss_027C_0v30 | 0.785 to 0.924 | 0.536 to 0.950 |
| tt_027C_0v50 | 0.999 to 1.001 | 0.995 to 1.005 |

The settled libraries sign off in `signoff/nudgebody_settled.toml`, whose `step_ns` of 20 ms (fifty
times H) lets `signoff` start each re-simulated edge from a settled state. On this landing it passed
every table, 836 of 836 items of `arcs` (`signoff run signoff/nudgebody_settled.toml --only
lock,drc,abutment,lvs,pex,lef,original,logic,liberty,arcs`). The settled library holds no internal
power, because the energies of the library after H did not hold after 20 ms (three items of 845 in
the first run). Its `routed` check needs every cell of the block in that configuration's library,
so it is left out, and the row `views:settled_library` of `signoff/pending` says so.

## Well junctions

`signoff extract` gives a GLBB body net only its MOS junctions and wiring. `nudgebody.junctions`
adds, for every body net, the junction of its p-well island to the deep n-well (between the body
net and VPWR) and that of its n-well to the substrate (between VGND and the body net). The islands
are the deep n-well less the n-well in the built GDS, the body n-wells the n-wells that do not touch
the deep n-well, and each is given its net by the record that the layout generator writes beside
the GDS (`build/gds/CELL.wells.json`).

Each junction is written into the cell as a linear capacitor. Its value is the area and sidewall
capacitance of the kit's `diode_pw2dn` or `diode_pd2nw` card at 0.15 V of reverse bias, with the
card's tt parameters, and its multiplier is the kit's own corner factor of that card
(`sw_func_pw_dnw_cj` or `sw_func_nw_pw_cj`), which scales both the area and the sidewall term. One
netlist therefore serves every corner, and the file says so in its header:

```
Cjunction_island_vb_y vb_y VPWR 9.68463e-15 m={sw_func_pw_dnw_cj}
Cjunction_well_vb_y VGND vb_y 4.52955e-15 m={sw_func_nw_pw_cj}
```

`signoff` refuses a diode whose model is no kit device as an ideal element, and it accepts these
capacitors. `[[cell]]` in `signoff/nudgebody.toml` sets `extracted` for both GLBB cells to this
netlist, so the Liberty, the sizing study, the studies and `signoff`'s re-simulation all see the same
circuit. `make extract` asks `signoff extract` for Magic's netlist of them with that entry unset
(`-D annotated=`), and the `annotate` target writes the annotated one from it. Body nets sit near
0.15 V of reverse bias to both rails at 0.3 V. From the card's mj and pb, the island's area
capacitance at 0 V and at 0.3 V of reverse bias is 8 % above and 6 % below the fixed value, and
4 % below it at 0.25 V, the middle of 0.5 V.

The well-junction study keeps the kit's diode cards as the second simulation, under our own names
and without their series resistance. That resistance of 9e-10 ohm is a conductance of 1e9 S beside
body nets of 1e-11 to 1e-15 S, past double precision, and with it the operating point of the first
well-junction study put body nets at -0.35 V and +0.64 V.

`tests/test_junctions.py` probes vb_sum of the adder at 100 kHz with all inputs low. With the diode
form at tt_027C_0v30 the added capacitance must match the hand value from the kit's cj, mj, pb, cjsw,
mjsw and php at the operating point's bias within 10 % (before the sizing landing it read 18.01 fF
against 17.99 fF by hand). With the capacitor form at ss_027C_0v30 it must match the hand value at
0.15 V with the slow corner's parameters within 3 %, which only holds when the session applies the
corner factor. The same file runs the first study's netlist, with the kit's cards as they stand, and
sees the operating-point check stop it.

`python -m nudgebody.studies.well_junctions` times three arcs at the grid centre's slew, 5 fF and
the history H, on Magic's netlist, with the capacitors and with the diodes (run on this landing's
tree, the cells of the sizing landing, at every corner of the library):

| corner | arc | without (us) | capacitors (us) | diodes (us) | capacitors against without | capacitors against diodes |
|---|---|---|---|---|---|---|
| tt_027C_0v30 | A to SUM rising | 6.22 | 6.39 | 6.39 | +2.7 % | +0.0 % |
| tt_027C_0v30 | CIN to COUT rising | 6.04 | 6.23 | 6.23 | +3.1 % | -0.0 % |
| tt_027C_0v30 | CIN to COUT falling | 5.87 | 6.11 | 6.11 | +4.0 % | +0.0 % |
| ss_027C_0v30 | A to SUM rising | 26.61 | 27.89 | 27.88 | +4.8 % | +0.0 % |
| ss_027C_0v30 | CIN to COUT rising | 26.39 | 27.85 | 27.85 | +5.5 % | +0.0 % |
| ss_027C_0v30 | CIN to COUT falling | 28.29 | 29.91 | 29.91 | +5.7 % | +0.0 % |
| tt_027C_0v50 | A to SUM rising | 0.25 | 0.25 | 0.25 | -1.2 % | -0.0 % |
| tt_027C_0v50 | CIN to COUT rising | 0.24 | 0.24 | 0.24 | -0.0 % | +0.0 % |
| tt_027C_0v50 | CIN to COUT falling | 0.37 | 0.37 | 0.37 | -0.3 % | -0.0 % |

The two forms agree within 0.05 % on every arc at all three corners, so the bias dependence that
the capacitors leave out moves no delay that the 5 % of `arcs` could see. At 0.5 V the body nets
have settled long before the end of H, and the junctions move the delays by 1.2 % at most.

`tests/test_liberty_by_hand.py` runs a deck written by hand in `tests/cases/` for A to SUM rising at
5 us and 5 fF on the annotated netlist, in all four side states in which SUM rises, each against the
table of its own `when` group within 5 %, so that a swapped table, edge or condition is still caught
now that `signoff` and our runs share the netlist. On the sizing landing it gave 8.740 us against 8.742 us in the table, from A
falling with B low and CIN high.

Until this landing `signoff` re-simulated Magic's netlist, without the junctions, and 60 GLBB items
of `arcs` that moved past 5 % for that reason alone stood in 'tool:' rows of `signoff/pending`. Two
rising read-select delays at the slowest slew and two read-select energies stood in rows of their
own. With `extracted` set, the first `signoff run` on this landing's views passed every delay, slew
and energy item of both GLBB cells at all three corners. The only items of `arcs` that failed were
the four rows of our own under which nothing failed any more, and those rows and the 60 'tool:' rows
are gone.

At the slowest slew the step cap of H/50 alone made the rising delay of `nb_inv_1` at 0.5 fF 6.1 %
shorter than a cap of H/1000 (2057 ns against 2191 ns). Since the row cells' landing the measured
edge is drawn as 51 points, each a breakpoint, which holds the step under a fiftieth of the ramp
while the output switches: with them the two caps agree within 0.02 % (2186.4 and 2186.1 ns), and
`tests/test_measurements.py` holds that case to 1 %.

## Internal energy

The Liberty energy of an arc is the supply energy from the start of the input edge to the end of
the switching, the moment when the input ramp is over and every output that the edge moves is within
5 % of the supply of its new rail. The energy that the supply has put on every rising output's load
by then is taken off, and so is the leakage over the same time. For a ZBB cell that leakage is the
settled leakage of the new state. The window is short, a few delays, so the leakage term is small
beside the switching charge.

The load's energy is C VDD times the swing that the output has made by the end of the window,
measured at both ends, and not C VDD squared: a rising output that is within 5 % of its rail there
has taken only that share of its charge. Until the load-index landing the whole C VDD squared was
taken off, which put every rising energy 5 % of the load's C VDD squared low, 0.135 fJ at 30 fF and
0.3 V against about 0.2 fJ of `nb_inv_1`'s own. On the load indexes of that landing it made the rise
plus fall energy of `nb_inv_1` at 60 fF negative (-0.046 fJ at ss_027C_0v30, 3.3 us and 60 fF), which
the writer refuses. With the swing taken, the rising energy of `nb_inv_1` at ss_027C_0v30 runs from
0.20 to 0.28 fJ at 0.5 fF and 0.22 to 0.24 fJ at 60 fF, and `tests/test_energy.py` holds the rising
energy at 60 fF to within 30 % of that at 0.5 fF at tt_027C_0v30 (0.219 and 0.198 fJ). The body
window of a GLBB cell ends with its outputs settled, so its whole-window energy still takes off
C VDD squared, and the last 5 % of the load's charge no longer counts as body-following charge.

A GLBB cell is different, because its leakage follows its body nets. After the read select's Y falls
at tt_027C_0v30 its leakage climbs from 2.6 pW to 10.4 pW while vb_y moves from 0.19 V to 0.04 V,
over more than a millisecond. The characteriser therefore measures how fast the body nets follow
(`nudgebody/characterise/body.py`):

- For each input pin and direction, the edge that moves the most outputs is run from a settled state
  for 40 H, and every body net is sampled at 60 times spaced evenly in log time.
- A net's follow time is when it has moved 90 % of the way from its operating point before the edge
  to its operating point after it. A net that moves less than 10 mV is not timed, and one that has
  not followed by the end of the run stops the characterisation.
- The body time constant is the slowest follow time over ln 10, and the energy window is five time
  constants.

Every winning side state of every arc then runs once at the grid centre over that window, with its
time step capped at a four-hundredth of it. The mean supply power over the window's last tenth is
the end current, which replaces the settled leakage in that arc's energy at every grid point. With
the usual cap of H/50 the same mean read 71 to 241 pW for one state of the adder at tt_027C_0v50, and
119 to 123 pW with the finer cap.

| corner | `nb_aoi22_glbb_1` time constant, window (us) | `nb_fa_glbb_1` time constant, window (us) |
|---|---|---|
| tt_027C_0v30 | 312, 1558 | 231, 1155 |
| ss_027C_0v30 | 1334, 6670 | 780, 3899 |
| tt_027C_0v50 | 36.5, 182 | 23.5, 118 |

The same runs give the body-following charge of each arc, the supply charge after the switching
less the end current over that time. It is reported in the results (`build/char/CORNER/results.json`,
`body` of each GLBB cell) and not put into the Liberty. On this landing's run (`make characterise`):

| corner | cell | switching energy (fJ) | body-following charge (fC) | whole window (fJ) | arcs whose whole window is negative |
|---|---|---|---|---|---|
| tt_027C_0v30 | `nb_aoi22_glbb_1` | 0.17 to 0.65 | -5.84 to 0.23 | -1.55 to 0.69 | 11 of 15 |
| tt_027C_0v30 | `nb_fa_glbb_1` | 0.42 to 3.09 | -5.65 to -1.16 | -1.27 to 2.25 | 5 of 27 |
| ss_027C_0v30 | `nb_aoi22_glbb_1` | 0.24 to 0.64 | -1.51 to 0.15 | -0.19 to 0.69 | 5 of 15 |
| ss_027C_0v30 | `nb_fa_glbb_1` | 0.50 to 3.12 | -1.03 to 0.00 | 0.24 to 3.12 | 0 of 24 |
| tt_027C_0v50 | `nb_aoi22_glbb_1` | 0.72 to 1.86 | -1.77 to 0.84 | -0.13 to 2.26 | 5 of 14 |
| tt_027C_0v50 | `nb_fa_glbb_1` | 1.40 to 8.79 | -1.04 to 2.17 | 0.89 to 9.85 | 0 of 26 |

The body-following charge is mostly negative: while the body follows an output that has just
switched, the cell leaks less than it will once the body has settled, and that deficit outweighs the
charge that the followers draw. Energy over the whole window, less the end current over the whole
window, is then negative on most edges that raise the read select's leakage, for example -1.55 fJ
for A1 rising at tt_027C_0v30 with 0.20 fJ of switching energy. The Liberty therefore carries the
switching energy, and the whole-window figure stands beside it in the results. A Liberty reader that
adds settled leakage to these energies overstates a GLBB cell's power by the deficit.

The writer refuses an energy that is not a number, and a rise plus fall energy of an arc that is
negative at any grid point. One edge's energy may be negative. While the input rises, the charge of
the pull-up's gate to source capacitance flows back into VPWR, and on a falling output that draws
little else this leaves the edge below zero: most entries of the falling tables of `nb_inv_1` and
`nb_inv_4`, and some of the B input of `nb_nor2_1` and `nb_nand2_1`, down to -0.27 fJ for `nb_inv_4`
at tt_027C_0v50. One entry of the read select (B2 falling at the slowest slew and largest load at
tt_027C_0v30, -0.02 fJ) is negative because the end current taken off over its 53 us switching is
higher than the cell's leakage at the time. The kit's own `sky130_fd_sc_hd__tt_025C_1v80.lib` holds
39,861 negative internal power entries.

## Runs

The characterisation of the side-state landing (`python -m nudgebody.characterise` pinned to eight
cores with nothing else running, 42 sessions of twelve cells at three corners, the six-leg adder in a
session for each input pin, and six settled sessions of the GLBB cells) took about ten minutes of wall
time:

| corner | transients | seconds in sessions | of which `nb_fa_glbb_1`, `nb_aoi22_glbb_1` | settled transients, seconds |
|---|---|---|---|---|
| tt_027C_0v30 | 4235 | 786 | 121, 25 | 1500, 100 |
| ss_027C_0v30 | 4994 | 872 | 136, 29 | 1800, 118 |
| tt_027C_0v50 | 4234 | 930 | 153, 28 | 1500, 110 |

Every side state runs on the whole grid, which takes 53 to 61 % more transients than the 2688 to
3107 a corner of the run before, which ran only the slowest side states of the search points on it. The six-leg adder took 521 to 609 s of each corner's sessions for 906 to 1086
transients. The body runs of the GLBB cells (time constants and one window run for each winning side
state) add 14 to 24 runs a cell and corner.

Until the read select's landing every corner ran in one session whose fixture held every cell,
and that landing's run took 1342 to 2024 s a corner for 2342 to 2382 transients. A transient
simulates the whole fixture, so its cost grew with the library: on that landing's fixture of six
cells an inverter transient took 0.6 s, against 0.017 s with the inverter alone, while reading the
models takes 6 to 8 s a session. Merging the jobs of different cells into shared runs, one job of
each cell a run, was tried on the six new cells: at tt_027C_0v30 it cut their runs from 312 to 104
and their session time from 52 s to 34 s, but it moved delays at the slowest slew by up to 4.8 %
(`nb_nand2_1`), because the other cells' time points changed the steps there. Each cell therefore
has a session of its own at each corner, and the models are read 33 times instead of 3. The
breakpoints along the measured edge added 20 % to the session time (1410 s without them). The
first landing's `reset`, which re-processed the fixture for every job, has been gone since the
latch's landing, where `alter` on the sources' and capacitors' instance parameters replaced it.

`benchmarks/session_speed.py` (`make bench`) runs 18 transients of `nb_inv_1`, `nb_fa_zbb_6` and
`nb_fa_glbb_1` three ways. On the row cells' landing, when the ZBB adder was one leg, with nothing
else running:

| way | ngspice starts | seconds | one start each over this |
|---|---|---|---|
| one session a cell, as the characteriser runs | 3 | 27.7 | 4.7 |
| one session on the fixture of all eleven cells | 1 | 29.4 | 4.5 |
| one ngspice start a transient | 18 | 131.3 | 1 |

Reading the models takes most of the first way's time here. The characteriser runs 52 to 726
transients in a session of a cell with inputs, over which that start is spread.

## Checks against hand calculations

The figures in this section are from the runs on the row cells' landing, before the sizing landing
re-sized the NMOS of `nb_inv_1` and its fingers from 1.26 to 1.17 um. The tests run on every landing,
and they were not printed again.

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

`tests/test_drive.py` checks the drive of the two strong cells the same way, at tt_027C_0v50 with
200 fF and a 5 ns input slew, short against the delay as the hand value assumes a step. The
currents come from whole extracted cells with the output held at a quarter or three quarters of the
supply. The buffer's hand value adds its first stage, two `nb_inv_1` NMOS driving the eight output
fingers, whose gates are taken as twice the A pin charge of `nb_inv_4`:

| figure | ngspice | hand | ratio |
|---|---|---|---|
| `nb_inv_4` falling delay, C VDD / 2I of its four NMOS | 79.3 ns | 70.7 ns | 1.12 |
| `nb_buf_8` rising delay, both stages | 398 ns | 13 + 325 ns | 1.18 |

The test allows 30 %.

## Latch and clock gate

`nb_latch_1` and `nb_icg_1` run in the same session as the combinational cells
(`nudgebody/characterise/sequential.py`). Their Verilog models declare the latch as
`always @(*) if (EN) q = d;`, from which the characteriser takes the enable pin, its open level and
the data pin. Every job starts with the latch open, so that the operating point holds one state,
and the inputs of a sequential cell have edges of their own, moved against the shared edge times.

| figure | definition |
|---|---|
| D to Q | latch open, D makes the opposite edge H before the measured one |
| GATE to Q (`rising_edge`) | the latch stores the opposite value, D moves half way through the closed period, and GATE opens the latch |
| CLK to GCLK | GATE held high, so GCLK follows CLK on both edges |
| setup | the data pin moves to its new value before the closing edge of the clock pin; the least offset of the 50 % points at which the new value is stored |
| hold | the data pin moves away after the closing edge; the least offset at which the old value stays |
| stored value | the output at the end of the window within 10 % of the supply of its level, the other level a fail, anything between stops the run |
| leakage | the state is set with the latch open, then held for H, and the supply current is averaged over the last tenth of H |
| pin capacitance | charge over the swing itself (two ramps), since a pin on a transmission gate draws leakage that would count as capacitance over H |

Setup and hold are found by bisection with a fixed count of 8 halvings, after both ends of the
bracket have been checked, on a 2 by 2 table of the clock and data slews at the ends of the
corner's slew grid. The bracket spans both ramps and twice the cell's slowest delay. Each
bisection costs ten transients. The passing end is kept, so a setup or hold is pessimistic by up to
its bracket over 2 to the power of 8, and the Liberty header states the widest such bound of each
cell. For `nb_latch_1` that is 1040 ns at tt_027C_0v30 and 4341 ns at ss_027C_0v30, both at the
slowest clock and data slews. At tt_027C_0v30 with GATE 750 ns and D 32000 ns the bound is 633 ns,
and a run of the same characteriser with 12 halvings put the rising-D setup at 13783 ns against the
table's 14377 ns. In that run all 16 setup and hold entries of the latch came out at or below the
8-step ones, each by less than its bound.

## Not characterised

`nb_tap_1` has no logic and stands in the Liberty with its area and supply pins only. The latch
and the clock gate have no minimum pulse width in the Liberty.
