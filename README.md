# nudgebody

nudgebody is a SKY130 standard-cell library for a sensor-node accumulator that runs between
0.3 V and 0.5 V. Its centre is a mirror full adder with gate-level body biasing (GLBB), its
zero-body-bias (ZBB) twin and the cells of an 8 by 16 latch register file. Every cell is drawn
from a hand-written schematic, signed off with `signoff`, and characterised from its extracted
netlist with our own ngspice runs.

## Getting started

On a fresh machine, from the project root:

```
make          # layout, LEF, extracted and annotated netlists, Liberty and Verilog of every cell, the routed acc16
make test     # unit tests, the sizing study, signoff run signoff/nudgebody.toml, the kit's poly.7 and npc.4, then the open items
```

Both targets first create `.venv` and install the Python packages of `pyproject.toml` into it.
`make views` copies the rebuilt LEF files over the committed ones in `cells/`.

## Tools

The project needs these tools from the machine, on `PATH` or under `$PDK_ROOT`:

| tool | used for |
|---|---|
| `signoff` | sign-off of every cell; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 | characterisation, sizing and studies |
| Magic 8.3 | LEF abstracts (`lef write`), and inside `signoff` for DRC, extraction and LVS |
| Netgen 1.5 | LVS inside `signoff` |
| KLayout 0.30 | the kit's DRC deck inside `signoff`, and the kit's rules poly.7 and npc.4 (`make feol`) |
| OpenROAD-flow-scripts at `$FLOW_HOME`, OpenROAD 26Q2 and Yosys 0.69 | the routed block `acc16` (`make block`, `block/acc16/README.md`) |
| Icarus Verilog 13 | the gate-level simulation of the block |
| sky130A under `$PDK_ROOT` | device models, rule decks, Magic technology |

`signoff run signoff/nudgebody.toml` ends in `SIGNOFF PASS` on the npc.4 landing (14 checks
passed, goals not applicable), and only that last line is signed off. The settled libraries'
configuration runs without its routed check and ends in `SIGNOFF PARTIAL` (`views:settled_library`). `signoff/pending` still lists every figure, cell,
study and fault of the specification that is not met or not built yet, and the project's own
misses, and no release is cut while it holds a row.

## Template

The template is a PDKMaster technology from c4m-pdk-sky130 (0.2.7, with pdkmaster 0.12.1) and a
c4m-flexcell 0.4.7 `StdCellCanvas`, built in `nudgebody/layout/template.py`. The cell generators take
their rule values from that canvas.

| item | value |
|---|---|
| row height | 6.12 um, 18 tracks of 0.34 um |
| sites | `nb_core` 0.46 by 6.12 um, `nb_dbl` 0.46 by 12.24 um (`lib/nb_sites.lef`) |
| rails | met1, 0.48 um, centred on the cell edges, VGND at y = 0 |
| n-well edge | 2.9 um above VGND in every single-height cell |
| pins | li1, centred on tracks at x = 0.23 + 0.46 i, y = 0.17 + 0.34 j |
| devices | `nfet_01v8_lvt` and `pfet_01v8`, L = 0.15 um |

Every package that the specification names installs from PyPI here, so none is replaced.
flexcell's own cells do not pass the kit's decks on this canvas. Built with 0.48 um rails, its
inverter had 10 markers in the kit's KLayout deck (licon.1, licon.3, licon.5, nsdm/psdm overlap)
and 17 in Magic's full rules. We therefore draw every cell with gdstk on the canvas's values
(`nudgebody/layout/rowcell.py`, `cells/NAME/layout.py`). No cell is exported through PDKMaster.

## Cells

| cell | function | size (um) | state |
|---|---|---|---|
| `nb_inv_1` | inverter | 1.38 x 6.12 | drawn and model checks pass |
| `nb_tap_1` | n-well and substrate tap | 0.92 x 6.12 | drawn checks pass |
| `nb_fa_zbb_1` | mirror full adder, zero body bias, one leg at the library unit | 8.74 x 6.12 | drawn and model checks pass |
| `nb_fa_zbb_6` | the GLBB adder's twin at equal leakage, six legs of `nb_fa_zbb_1`, three a row | 23.46 x 12.24 | drawn and model checks pass |
| `nb_fa_glbb_1` | mirror full adder, gate-level body bias, four BBGs | 31.74 x 12.24 | drawn and model checks pass |
| `nb_latch_1` | register-file latch bit, transparent while GATE is high | 5.52 x 6.12 | drawn and model checks pass |
| `nb_icg_1` | write clock gate, GCLK = CLK and GATE latched while CLK is low | 6.44 x 6.12 | drawn and model checks pass |
| `nb_aoi22_glbb_1` | read select, Y = !(A1 A2 + B1 B2), gate-level body bias, one BBG | 18.40 x 12.24 | drawn and model checks pass |
| `nb_inv_4` | inverter, four fingers of `nb_inv_1` | 3.22 x 6.12 | drawn and model checks pass |
| `nb_buf_8` | word-line buffer, X = A, two and eight fingers | 6.90 x 6.12 | drawn and model checks pass |
| `nb_nand2_1` | Y = !(A B), for the block's decoders | 1.84 x 6.12 | drawn and model checks pass |
| `nb_nor2_1` | Y = !(A + B), for the block's decoders | 1.84 x 6.12 | drawn and model checks pass |
| `nb_tie_1` | HI and LO, each the drain of a device held by a diode-connected one | 1.84 x 6.12 | drawn checks and level bench pass |
| `nb_fill_1` | filler, rails and wells only | 0.46 x 6.12 | drawn checks pass |

Each cell lives in `cells/NAME/`: the schematic `NAME.spice` (the one source of topology and
sizes), the Verilog model `NAME.v`, the layout generator `layout.py` and the LEF `NAME.lef`
written by Magic from the built GDS (`scripts/write_lef.tcl`). The sizing script writes the device
widths (`sizing/README.md`).

The full adder is one diffusion row for each polarity, in the Euler order of
`cells/nb_fa_zbb_1/layout.py`. Inputs meet on met1 tracks in the channel, and the parallel
nodes of each gate are joined on li1 beside the diffusion. ZBB cells bring their bodies out as
VPB and VNB, and `nb_tap_1` ties them. The tap cell is two sites wide, so that its n-well meets
the 0.84 um minimum width on its own. Implants and LVTN of single-height cells stop 0.19 um short
of the top and bottom edges, so that cells meeting only at a corner across a rail keep their
spacing.

`nb_fa_zbb_6` is the GLBB adder's twin at equal leakage. The sizing script widens it into six
identical legs of `nb_fa_zbb_1`, and in the schematic the devices and internal nets of leg k end in
`_k`. Legs 1 to 3 form one row of the generator in the lower half of a double-height cell on
`nb_dbl`, and legs 4 to 6 the same row mirrored about VPWR in the upper half. Each shared net is
joined between the halves by one met2 vertical over the VPWR rail. The cell holds no tap and brings
VPB and VNB out, so `nb_tap_1` cells beside it tie the bodies, and at 23.46 um every diffusion lies
within the 15 um of LU.2 and LU.3 of a tap on either side. The rows, the size and the wiring of the
shared nets are in `cells/nb_fa_zbb_6/README.md`. `tests/test_taps.py` fails when any ZBB cell
other than `nb_tap_1` draws tap diffusion.

Where two devices of different widths share a contact column, the diffusion steps in width there.
The kit's poly.7 asks for 0.25 um of diffusion past a gate, and a step counts against it, while
the narrower gate's poly must keep 0.075 um from the step. The row generator therefore gives the
wider device's side of such a column the wide gap (0.27 um from the gate's edge to the step), and
the GLBB generator gives the column one more pitch and puts the step halfway between the gates.

The row generator draws NPC as one band over the gate pads, 0.1 um past each pad's contact. The
kit's npc.4 keeps NPC 0.09 um from every gate, so where the band would come nearer a gate its edge
steps back over that gate and 0.09 um either side. A step that would leave a tooth of NPC narrower
than its least width of 0.27 um fills the tooth in, and one that would bare a pad's contact is
refused. The GLBB generator draws its NPC band without steps, and on the two cells it draws the band
keeps 0.09 um from every gate.

The deck that `signoff` runs (`sky130A_mr.drc`) codes neither poly.7 nor npc.4, so `make feol`,
part of `make test`, runs both from `scripts/feol.drc`, as the kit's own KLayout deck codes them in
its front-end section, on every cell and on the routed block, and fails on any marker. On the npc.4
landing it finds none.

The latch and the clock gate use the same generator. Their input transmission gate and clocked
feedback inverter need both clock phases on opposite devices, so the two are paired crosswise: the
input NMOS shares its column with the feedback's clock PMOS, and the input PMOS with the feedback's
clock NMOS, which leaves one gate net in every column. The reasons for the latch's topology and its
margins are in `cells/nb_latch_1/README.md`.

The row cells for the block follow the same plan. `nb_inv_4` and the output stage of `nb_buf_8`
are fingers of the `nb_inv_1` devices that share their source and drain columns. The buffer's
output stage is split around its first stage, so that X has a strap at the row's left end, which
is the only place where it lands on a site track while an A pad does too. Its schematic gives the
sizing: a word line is 16 latch GATE pins and about 90 um of met1, about 88 fF, and the two stages
of two and eight fingers each work at a stage effort of 4 to 5. `nb_tie_1` drives HI from a PMOS
whose gate is held low by a diode-connected NMOS, and LO from an NMOS held by a diode-connected
PMOS. A cross-coupled tie was tried first and has a second stable state: with 1 G to the other
rail its operating point at ss_027C_0v30 came out with HI low. The tie has no input, so `signoff`
judges it by `benches/tie_levels.sp`, whose rows ask for HI above 90 % and LO below 10 % of the
supply with 10 G to the other rail at every corner. `nb_fill_1` is one site of rails, wells and
implants.

GLBB cells are double height on `nb_dbl`. Their device rows are placed on the grid of
`nudgebody/layout/router.py`, a negotiated-congestion router on li1 and met1, which joins them. The well
plan, the size and what sets it are in `cells/nb_fa_glbb_1/README.md`, and for the read select,
whose one island and one body n-well cost 11.4 times the area of a ZBB AOI22, in
`cells/nb_aoi22_glbb_1/README.md`.

## Timing and power views

`lib/nudgebody__tt_027C_0v30.lib`, `lib/nudgebody__ss_027C_0v30.lib` and
`lib/nudgebody__tt_027C_0v50.lib` come from our own ngspice runs on the netlists of
`signoff extract`, one ngspice session for each cell and corner. The netlist of a GLBB cell carries no well
junction, so `python -m nudgebody.junctions` (the `annotate` target) adds the p-well island to
deep n-well and n-well to substrate junctions of every body net, sized from the wells of the built
GDS. Each junction is a linear capacitor inside the cell, the kit's area and sidewall capacitance at
0.15 V of reverse bias times the kit's corner factor, so one netlist serves every corner. `signoff`
signs both GLBB cells off on that annotated netlist (`extracted` in `signoff/nudgebody.toml`), so
our tables and its re-simulation see the same circuit. The Liberty header names the cells so
annotated. Every arc holds its inputs and outputs for the history H = 400 us between the end of
its opposite edge and the start of its own (`step_ns` in `signoff/nudgebody.toml`), because a GLBB
gate is slower shortly after its output last switched. Each combinational arc has one timing group
for each state of the other inputs that lets it move the output, under that state's `when`
condition, so a min-delay check sees the fastest state and a max-delay check the slowest.

A GLBB gate whose inputs have been held far longer than H is faster still. For min-delay checks
`lib/nudgebody__CORNER_settled.lib` therefore holds the tables of `nb_fa_glbb_1` and
`nb_aoi22_glbb_1` with every edge started from the operating point of its before state, and the
block's timing reads it with `read_liberty -min`. The settled libraries sign off in a configuration
of their own, `signoff/nudgebody_settled.toml`, which holds every vector for 20 ms. Its routed check
cannot pass for a library of two cells, so `make signoff` runs it without that check, and its
verdict is SIGNOFF PARTIAL (listed in `signoff/pending`).
The Verilog models carry `specify` delays read back from the libraries, the slowest side state where
an arc has several. The method, FO4, the choice of H and the run times are in
`doc/characterisation.md`.

| corner | FO4 (us) | slew grid (us) | transients | seconds in sessions | settled transients, seconds |
|---|---|---|---|---|---|
| tt_027C_0v30 | 3.148 | 0.75 to 32 | 4235 | 786 | 1500, 100 |
| ss_027C_0v30 | 13.30 | 3.3 to 133, six points | 4994 | 872 | 1800, 118 |
| tt_027C_0v50 | 0.173 | 0.043 to 1.75 | 4234 | 930 | 1500, 110 |

The 48 sessions of the side-state landing's run took about ten minutes of wall time on eight cores
(`python -m nudgebody.characterise` pinned with `taskset -c 0-7`, with nothing else running).

Each output has its own load index in `lib/grid.toml`, shared by the three corners, and its
`max_capacitance` is the top of it: 120 fF for `nb_buf_8` X and `nb_inv_4` Y, which drive the
block's word lines, read selects and master-row clock (about 80 to 90 fF each), 100 fF for the tie
that drives the three carry-ins, 80 fF for the twin's carry, 60 fF for `nb_inv_1` Y and
`nb_latch_1` Q, and 30 fF for the rest. At the top of each raised index the slowest SS delay stays
under H/3 (131.1 us for `nb_latch_1` at 60 fF), and each output slew inside its corner's slew
index. How the tops and the points were chosen is in `doc/characterisation.md`, "Load indexes".

A GLBB cell's internal energy takes its end current after five body time constants, because its
body nets are still moving at the end of H. The method and the body-following charge that it
reports apart are in `doc/characterisation.md`.

`make bench` runs `benchmarks/session_speed.py`: 18 transients took 27.7 s in one session a cell,
29.4 s in one session on the fixture of all eleven cells and 131.3 s with one ngspice start each.

## Block

`make block` places and routes the accumulator `acc16` (the acc16 note) with every row cell, and
`make timing` times it in OpenSTA at the three corners (Block timing). Each bit's GLBB
adder takes `x` through two `nb_inv_1`, so that a new `x` at the rising clk edge cannot reach the
master row before it has closed. On the poly.7 landing setup and hold are met at every corner, at
120 FO4 at tt_027C_0v30 and 80 FO4 at the others:

| corner | least hold slack from x to the master row (ns) | least margin of the rising-edge bench, nominal and 10 samples (us) |
|---|---|---|
| tt_027C_0v30 | 5106.3, x[15] | 3.507, -0.352 |
| ss_027C_0v30 | 19529.4, x[15] | 15.514, -0.658 |
| tt_027C_0v50 | 267.9, x[14] | 0.351, 0.221 |

The bench `hold_rise` keeps the master's old value in every case and sample, and its rows pass. In
one of the ten samples at both 0.3 V corners the sum crosses 50 % before clk_n does, so the least
margin there is negative, and the master still keeps its value (Block timing, section Hold race at
the rising clk edge). The falling-edge race passes `hold_race_margin` in every sample, with 0.641 us
at least. The slacks are from `make timing` and the margins from `signoff sim
signoff/nudgebody.toml hold_rise` at each corner with 0 and 10 samples, on the poly.7 landing.

## Studies

Each study prints its table and writes its runs under `build/study/`, after `make`:

| command | what it measures |
|---|---|
| `.venv/bin/python -m nudgebody.studies.fo4` | FO4 of `nb_inv_1` in a chain where every stage drives four, at every corner |
| `.venv/bin/python -m nudgebody.studies.history` | a GLBB and a ZBB arc against the time since the output last switched |
| `.venv/bin/python -m nudgebody.studies.history settled -j N` | every arc of both GLBB cells at the grid's search points after H and after 20 ms, and the least ratio of the two at each corner (Block timing, section GLBB early derate) |
| `.venv/bin/python -m nudgebody.studies.well_junctions` | the wells of the GLBB adder, and its delays without well junctions, with them as capacitors and with the kit's diode cards, at the three corners |
| `.venv/bin/python -m nudgebody.studies.load_points CELL` | the error of linear interpolation in load on a cell's load index at every SS slew, against a dense load sweep |
| `.venv/bin/python -m nudgebody.studies.latch_margins` | hold and write margins of `nb_latch_1` from 0.5 V down, and its lowest supply |
| `make agreement` (`.venv/bin/python -m nudgebody.studies.agreement`) | the GLBB and ZBB carry chains and a read path of the routed acc16 in ngspice against OpenSTA at both CI corners, and the GLBB derate (`doc/timing.md`) |
| `make supply` (`.venv/bin/python -m nudgebody.studies.supply -j N`) | truth table, mean delay, leakage and energy per operation at 80 FO4 and activity 0.1, 0.2 and 0.3 of the four adders, `sky130_fd_sc_hd__fa_1` included, from 0.2 to 0.5 V at TT and SS (`doc/supply.md`, `doc/comparison.md`) |
| `make body_swing` (`.venv/bin/python -m nudgebody.studies.body_swing -j N`) | high and low levels of every BBG of both GLBB cells at DC and one 80 FO4 period after a switch, from 0.2 to 0.5 V at TT and SS, the loaded-BBG cross-check and the well-junction currents at 0.5 V (`doc/body_swing.md`) |
| `tests/cases/double_height/run.sh` | `signoff` and OpenROAD on a double-height probe cell |
| `.venv/bin/python -m nudgebody.sizing` | k for equal rise and fall, the twin widened to the GLBB adder's leakage, the BBG followers swept, and both adders' delays at equal leakage (`make sizing`, run by CI, fails when a schematic does not carry its widths; `--write` rewrites them; `sizing/README.md`) |

The sizing study answers the library's first question. On the poly.7 landing at TT 0.3 V, with the twin `nb_fa_zbb_6`
widened into six legs to the GLBB adder's leakage (19.9 pW), the GLBB adder's mean delay after H at
1.2 fF is 0.77 times the twin's, every arc is 11 to 31 % faster and the ripple-carry stage 26 to
29 % faster. After H/10 the advantage is gone (1.06 times). The GLBB adder takes 1.35 times the
area (388.5 against 287.2 um2). Drawing the twin in two rows moved its mean delay by 0.2 %, since
its shared nets kept their wiring. The method and tables are in `sizing/README.md`.

The latch margin study on the sizing landing's extracted `nb_latch_1` at 27 C gave these figures, and `signoff`
runs the same hold bench and write deck as the rows `latch_hold`, `latch_written` and
`latch_write_time`:

| supply (V) | hold at SS (mV) | hold at SS (% of supply) | slower write at SS (us) |
|---|---|---|---|
| 0.50 | 197.6 | 39.5 | 7.6 |
| 0.30 | 103.4 | 34.5 | 47.7 |
| 0.20 | 54.9 | 27.5 | 300.4 |

The lowest supply is 0.18 V at SS, below which the write in one 532 us GATE pulse (the high phase of
the 80 FO4 clock at SS 0.3 V) runs out, and 0.14 V at TT, below which the hold margin falls under
10 % of the supply. The method and the topology comparison are in `cells/nb_latch_1/README.md`.

## Code

The Python package is layered so that data flows one way, from the schematics to the figures. A
module imports only from its own layer, the layer just above it in this table and the base, and
`tests/test_layers.py` fails on any other import.

| layer | modules |
|---|---|
| base | `nudgebody/kit.py`, `nudgebody/schematic.py`, `nudgebody/spice/` |
| layout | `nudgebody/layout/` (template, shapes, router, row generator, GLBB generator, well plan and the loader of `cells/NAME/layout.py`), every `cells/NAME/layout.py` |
| views | `nudgebody/build.py` (GDS and LEF), `nudgebody/views.py`, `nudgebody/junctions.py`, `nudgebody/feol.py` |
| measurement | `nudgebody/characterise/`, `nudgebody/studies/`, `nudgebody/sizing.py`, `nudgebody/resize.py` |

Layout code never imports the ngspice session. Probes that draw a cell outside the library (the
double-height placement probe and the ZBB AOI22) are kept in `tests/cases/`, because a study never
imports a layout generator.

## CI

`.ci/run` checks for the tools, runs `make test` with an empty HOME, and prints the wall time of
each stage with the core count. `make test` builds the layouts and netlists, then runs the
characterisation, the sizing study and the block's flow side by side, and then the unit tests, both
`signoff run`s, the block's timing and `make feol` side by side, so the stage times overlap and the
total is less than their sum. The hold-repair landing (at ee04615) ran on a clean clone pinned to
cores 0 and 1, alone on the machine, and ended green in 2129 s. The npc.4 landing's code (at
7d7917a) ran green in 2668 s on a clean clone pinned to cores 0 and 1, while for its first quarter
hour other runs used other cores (characterise 2039, signoff 567, block 456, unit 400, sizing 241,
feol 65 s). The runs of the timing study's landing and the
block's landing are given for comparison, as they were reported then.

| stage | 2 cores, hold-repair landing (s) | 2 cores, timing study's landing (s) | 2 cores, block's landing (s) |
|---|---|---|---|
| install (venv and packages) | 25 | 63 | 53 |
| layout | 13 | 37 | 31 |
| lef | 19 | 36 | 33 |
| extract (the kit's adder included) | 8 | 19 | 14 |
| annotate | 1 | 1 | 1 |
| characterise (42 sessions, 48 on the hold-repair landing) | 1630 | 3623 | 2575 |
| sizing, beside characterise | 171 | 574 | 488 |
| block, beside characterise | 287 | 1107 | 769 |
| unit tests | 240 | 885 | 573 |
| signoff run, beside the unit tests (both configurations on the hold-repair landing) | 454 | 1182 | 882 |
| timing, beside characterise | 8 | 21 | 5 |
| total | 2129 | 4922 | 3556 |

On the hold-repair landing every side state runs on the whole grid and the settled libraries add
4800 transients, so the characterisation ran 13463 transients and 4800 settled ones, against 8565
on the timing study's landing. Its sessions took 912 to 1066 s a corner, against 1698 to 1890 s
there, although no deck of a transient grew. The cause of that difference was not looked into.

Two changes took time off by count. Each ngspice session read the kit's whole model library, about
10 s of CPU for a 2 MB transistor file, and the project's decks start well over a hundred sessions
in a run. `nudgebody/spice/models.py` now writes the library section of each process once, with the
transistor file cut to the five 1.8 V devices that the decks use, and a session reads it in a tenth of
a second. `tests/test_models.py` runs one deck on both libraries and gets the same figures, and the
23 characterisation sessions that were run both ways on the twin's landing gave identical results.
The sizing study also measures the leg units from the narrowest up and stops once every follower
sizing has its legs (six units instead of 22).
