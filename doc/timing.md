# Block timing

The routed acc16 is timed by OpenSTA at tt_027C_0v30, ss_027C_0v30 and tt_027C_0v50. Every word
and the master row are latches, so the register file is a two-phase design with one clock. The
master row is open while clk is low, its GATE driven by `nb_inv_4`, and a word is open while its
gated clock is high, through its `nb_icg_1` and `nb_buf_8`. OpenSTA times the paths from the word
latches through the read path and the adders into the master row, and from the master row back into
the words, with time borrowing at both.

## Run

`make timing` runs `python -m nudgebody.timing` once `make block` has routed the block. For each
corner it writes an SDC and a Tcl script into `build/timing/CORNER/` and runs `sta` on:

- the flow's final netlist `6_final.v` and its `6_final.spef`;
- our Liberty of that corner from `lib/`, and its settled library `nudgebody__CORNER_settled.lib`
  with `read_liberty -min`, so that every min-delay path takes the GLBB cells' delays after an
  unbounded history (characterisation note, section Settled library);
- the SDC below.

| SDC item | value |
|---|---|
| clock | `clk`, 80 FO4 of the corner or longer where setup needs it, propagated |
| FO4 (`python -m nudgebody.studies.fo4`) | 3204 ns, 13700 ns and 169 ns |
| period | 384.48 us (120 FO4), 1096 us and 13.52 us |
| input and output delay | 0 against the rising clk edge |
| port drivers | `nb_buf_8` on every input, clk included |
| GLBB derate | `glbb_derate`, late cell delay of `nb_fa_glbb_1` and `nb_aoi22_glbb_1`: 2.925, 1.199 and 1.540 |

The GLBB derate of each corner comes from the timing study (section GLBB derate). It was measured
on the adder's carry chain only and is applied to `nb_aoi22_glbb_1` as well.

The FO4 figures were run again on the poly.7 landing (`python -m nudgebody.studies.fo4`, 9 s on
two cores) and match the characterisation note, section FO4, to the nanosecond. The inputs are driven by `nb_buf_8` because an ideal port has
a slew of zero, which lies under every slew index and would time the first gate of each input path
outside its table.

A period longer than 80 FO4 is tried, in steps of 10 FO4, only where setup fails at 80 FO4. No
corner needed it. The run exits with 2 when it cannot run (a missing or garbled netlist, SPEF,
Liberty, grid or OpenSTA report, or a driven net that the SPEF leaves without parasitics), naming
the file. It exits with 1 when a check fails that `signoff/pending` does not list.

## Setup and hold

From `python -m nudgebody.timing`, the run of `make timing`, pinned to cores 6 and 7 on the poly.7
landing, with the derates above and the routed block of that landing. Slacks are in ns.

| corner | period | setup slack | setup margin to the closing edge | hold slack | race hold slack | hold slack from x to the master row |
|---|---|---|---|---|---|---|
| tt_027C_0v30 | 384480 (120 FO4) | 0.0, master[15] | 20273.8, sum[15] | 4896.5, `write_port[6].clock_gate` GATE | 10187.2 | 5106.3, x[15] |
| ss_027C_0v30 | 1096000 (80 FO4) | 0.0, master[15] | 206244.2, sum_unit[15] | 19529.4, master[15] | 43098.6 | 19529.4, x[15] |
| tt_027C_0v50 | 13520 (80 FO4) | 0.0, master[15] | 1352.2, sum_zbb[15] | 168.0, `write_port[6].clock_gate` GATE | 647.7 | 267.9, x[14] |

Setup and hold are met at every corner, but at tt_027C_0v30 only at 120 FO4. With the derate of
2.925 the GLBB sum of bit 15 misses the closing edge of master[15] at 80, 90, 100 and 110 FO4, so
the run lengthens the period in steps of 10 FO4 until it is met. The setup slack is OpenSTA's own,
which is zero at a latch that borrows, and the GLBB sum of bit 15 arrives at master[15] after the
master row has opened at every corner. The setup margin to the closing edge adds the borrow that
each latch has left, so it is the time by which the data could come later before a latch misses
its closing edge.

Each master latch must keep its value until clk has risen through `nb_inv_4` and closed it, while a
new `x`, which changes at that edge, runs through its port driver and the GLBB adder of its bit.
The GLBB adder therefore takes `x` through two `nb_inv_1` (`hold_delay_first` and
`hold_delay_second` of each slice), and the last column gives the least slack of the sixteen paths
from `x[i]` to the D of `master[i]`. Hold takes the fastest side state of every arc and, for the
GLBB cells, the settled library, and no derate. The bench of section Hold race at the rising clk
edge simulates the path from `x[15]`. At tt_027C_0v50 the least of the sixteen is that of `x[14]`,
3.2 ns under the 271.1 ns of `x[15]`.

## The race at the falling clk edge

At the falling clk edge `nb_inv_4` opens the master row, whose latches then pass the new sum to the
words, while the gated clock of the written word falls through `nb_icg_1` and `nb_buf_8` and closes
it. The report picks out these checks as the hold checks whose launching latch has its GATE from
`nb_inv_4` and whose capturing latch has its GATE from an `nb_buf_8`. The worst of the 128 is bit 10
of word 2, from `master[10]$_DLATCH_P_` to `words[2].bits[10]$_DLATCH_P_`. Times are in ns from the
falling clk edge at the port, which comes after the port driver's own delay. The stages are from
`report_checks -path_delay min` between these two latches, on the inputs of `make timing` on the
poly.7 landing.

| stage | tt_027C_0v30 | ss_027C_0v30 | tt_027C_0v50 |
|---|---|---|---|
| `master_clock` (`nb_inv_4`) A to Y rising | 6379.8 | 27125.9 | 500.9 |
| `master[10]` GATE to Q | 13586.7 (rising) | 58459.0 (rising) | 638.5 (falling) |
| `write_port[2].clock_gate` (`nb_icg_1`) CLK to GCLK falling | 5499.0 | 23787.4 | 262.3 |
| `write_port[2].clock_driver` (`nb_buf_8`) A to X falling | 7198.8 | 30852.3 | 334.2 |
| hold time of `words[2].bits[10]` D | -2918.5 | -12153.5 | -104.8 |
| word GATE falls after master GATE rises | 6318.0 | 27513.9 | 95.6 |
| hold slack | 10187.2 | 43098.6 | 647.7 |

The master row therefore opens before the gated clocks have fallen at every corner, by 6.3 us at
TT 0.3 V, 27.5 us at SS and 0.10 us at TT 0.5 V. The check is met only because the master latch
takes longer from GATE to Q than that overlap less the word latch's hold time. The nominal slack is
about three quarters of the master's GATE to Q delay at 0.3 V and one of its delays at 0.5 V. The
race under mismatch is simulated in ngspice (section Hold race).

## Hold race

The testbench `benches/hold_race.sp` is the signoff bench `hold_race`. It builds the race path of
bit 4 of word 0 from the extracted cells with two pairs of master and word latch, one taking a new 1 over an
old 0 and the other a new 0 over an old 1. Both pairs share the clock cells, as bits of one word do
in the block.

- An `nb_buf_8` drives the clk net from a fast edge, as the SDC's driving cell does, so the clk
  slew follows the corner. Its 20 to 80 % fall at nominal is 2458 ns at tt_027C_0v30, 10307 ns at
  ss_027C_0v30 and 72.0 ns at tt_027C_0v50, where OpenSTA gives the clk port 2535.3, 10531.5 and
  74.8 ns.
- `nb_inv_4` drives the master GATE net, and `nb_icg_1` with its enable tied high drives the
  `nb_buf_8` of the word GATE net.
- The master D takes the new value while the master row is closed, and clk falls 12 FO4 after it
  rose. FO4 is 13.7 us at 0.3 V (the SS figure, at TT as well) and 169 ns at 0.5 V.

Each net carries the wire of its D_NET total in the routed SPEF and the pins of the block that the
bench leaves out, as Liberty capacitances of tt_027C_0v30.

| net (SPEF) | wire, fF | pins left out |
|---|---|---|
| `clk` | 14.10 | 7 `nb_icg_1` CLK |
| `clk_n` | 48.00 | 14 `nb_latch_1` GATE |
| `gated_clock[0]` | 1.02 | none |
| `word_gate[0]` | 57.17 | 14 `nb_latch_1` GATE |
| `master[4]`, on both master Q nets | 3.88 | 7 `nb_latch_1` D |

The bench prints two figures:

- `margin_us` is the time from the word GATE falling through 50 % to the master Q crossing 50 %
  toward its new value, the smaller of the two directions. It is positive when the word has closed
  first. It leaves out the word latch's hold time, which is negative in the Liberty, so it is the
  hold slack less that hold time.
- `kept` is 1 when both word latches hold their old value within 10 % of the rail at the falling
  clk edge and 13 FO4 after it.

The spec rows `hold_race_margin` (at least 0 us) and `hold_race_kept` (at least 1) run at
tt_027C_0v30 and tt_027C_0v50 with 10 mismatch samples, which `signoff` runs with seeds 1 to 10.

### Figures

From `signoff sim signoff/nudgebody.toml hold_race --corner CORNER --samples N`, pinned to cores
6 and 7, on the poly.7 landing's bench and routed block, with N = 0 for nominal and 10 for
mismatch. Margins are in us.

| corner | nominal, Q rising | nominal, Q falling | least of 10 samples | samples under 0 | `kept` |
|---|---|---|---|---|---|
| tt_027C_0v30 | 8.51 | 7.25 | 0.641 (sample 4, Q falling) | 0 | 1 in every run |
| tt_027C_0v50 | 0.848 | 0.571 | 0.288 (sample 4, Q falling) | 0 | 1 in every run |
| ss_027C_0v30 | 36.22 | 30.85 | not run | not run | 1 |

The spread is wide at 0.3 V, from 0.641 to 12.565 us over the ten samples, and 0.288 to 1.016 us
at 0.5 V. A run of 20 samples at both supplies on the same landing found the same least margin in
sample 4 at each.

`signoff run signoff/nudgebody.toml --only spec`, run on the same landing, therefore passes
`hold_race_margin` with 0.641 us at tt_027C_0v30 (sample 4) and `hold_race_kept` with 1 in every
sample. The falling master Q gives the smaller margin in every sample at 0.5 V and in seven of the
ten at 0.3 V.

### Comparison with OpenSTA

The margin of OpenSTA's race path is the `nb_inv_4` delay plus the master's GATE to Q delay, less
the `nb_icg_1` and `nb_buf_8` delays, for each edge of the master Q (`report_checks -path_delay min`
from `master[4]` to `words[0].bits[4]`, on the inputs of `make timing`, against the nominal runs
above, both on the poly.7 landing). Margins are in us.

| corner | Q rising, OpenSTA | Q rising, ngspice | Q falling, OpenSTA | Q falling, ngspice |
|---|---|---|---|---|
| tt_027C_0v30 | 8.01 | 8.51 (+6.2 %) | 6.83 | 7.25 (+6.1 %) |
| ss_027C_0v30 | 34.24 | 36.22 (+5.8 %) | 28.66 | 30.85 (+7.6 %) |
| tt_027C_0v50 | 0.817 | 0.848 (+3.9 %) | 0.552 | 0.571 (+3.6 %) |

Both agree that the falling Q is the tighter edge at every corner. The bench is 3 to 8 % above
OpenSTA for three reasons:

- The Liberty pin capacitances load the nets more than the latches themselves do. On an earlier
  landing's block a variant of the run deck with the 42 latches in place of their pin capacitances,
  run once with ngspice and not committed, came within 2.0 % of OpenSTA at tt_027C_0v30.
- The simulated clk slew is 2 to 4 % faster than OpenSTA's at the port.
- OpenSTA interpolates delays in the Liberty tables at its 20 to 80 % slews, where the bench
  simulates whole waveforms.

The wire resistance is left out, because it is far below every figure here. Of the bench's nets,
`clk_n` has the most in the poly.7 landing's SPEF, 606 ohm over all its segments, which gives under
0.1 ns against its 127 fF.

### Run time

On two cores (`taskset -c 6,7`). The first four rows are from the poly.7 landing, where each
`signoff sim` run also extracts its netlists and the spec rows include `hold_rise`. The last three
are from the landing that brought this bench, before `hold_rise`, and were not run again.

| run | landing | wall, s | CPU, s |
|---|---|---|---|
| `hold_race`, 10 samples at tt_027C_0v30 | poly.7 | 8.6 | 13.6 |
| `hold_race`, 10 samples at tt_027C_0v50 | poly.7 | 11.1 | 17.1 |
| `hold_race`, 20 samples, both corners | poly.7 | 26.1 | 47.5 |
| `signoff run --only spec` | poly.7 | 143.3 | 280.7 |
| `signoff run --only spec` with `hold_race`, first run | the bench's | 124.5 | 241.9 |
| `signoff run --only spec` with `hold_race`, second run | the bench's | 142.7 | 254.7 |
| `signoff run --only spec` without `hold_race` | the bench's | 104.1 | 201.9 |

On the bench's landing the bench added 40 to 53 s of CPU to signoff, and twenty samples would have
about doubled that, so the rows keep ten. On the poly.7 landing twenty samples at both supplies
took 47.5 s of CPU against 30.7 s for the two runs of ten.

## Hold race at the rising clk edge

At the rising clk edge `nb_inv_4` closes the master row, and the word written at that edge takes
the master's value, so every master latch must keep the sum of the cycle before. The inputs change
at the same edge (input delay 0), so a new `x` reaches the master D through its port driver, the
two hold delays of its slice and one GLBB adder while clk_n is falling. The testbench
`benches/hold_rise.sp` is the signoff bench `hold_rise`, and it simulates that path for bit 15.

The bench has eight cases, every state of A (the operand) and CIN with `x[15]` rising and with it
falling. Where A equals CIN the sum follows `x[15]`, otherwise it is its inverse. Each case has its
own `x[15]` port driver, the three loads of `x[15]` as cells (`hold_delay_first`, the `nb_fa_zbb_1`
B and `twin_b_driver`), the two hold delays into the GLBB adder's B, its own `sum[15]` net and its
own master latch. The cases share the clock cells, as the bits of the block do:

- an `nb_buf_8` drives clk and another drives each case's `x[15]`, all from one edge of FO4 / 20;
- `nb_inv_4` drives clk_n into the eight master GATEs;
- one `nb_icg_1` has its enable low, as every clock gate has here, so no gated clock switches.

A and CIN are ideal sources and never change. The run starts from the operating point, which is
the settled state of every input and the fastest history that the GLBB adder can have, and holds it
for H (400 us) before the edge. The master Q is judged 12 FO4 after the edge, long after clk_n and
every sum have settled. FO4 is 13.7 us at 0.3 V and 169 ns at 0.5 V, as in the falling-edge race,
and the time step is capped at H / 50, the characteriser's cap.

Each net carries the wire of its D_NET total in the routed SPEF and the pins of the block that the
bench leaves out, as Liberty capacitances of tt_027C_0v30.

| net (SPEF) | wire, fF | pins left out |
|---|---|---|
| `clk` | 14.10 | 7 `nb_icg_1` CLK |
| `clk_n` | 48.00 | 8 `nb_latch_1` GATE |
| `gated_clock[0]` | 1.02 | `nb_buf_8` A |
| `x[15]` | 6.61 | none |
| `slices[15].late_n` and `slices[15].late` | 0.76 and 1.44 | none |
| `sum[15]` | 10.62 | none |
| `cout` | 3.60 | none |
| `sum_unit[15]` and `cout_unit` | 1.12 and 1.36 | none |
| `slices[15].twin_b` | 1.83 | `nb_fa_zbb_6` B |
| `master[15]` | 13.88 | 8 `nb_latch_1` D |

The bench prints these figures:

- `margin_CASE_us` (for example `margin_rise_a0_cin0_us`) is the time from clk_n falling through
  50 % to the sum crossing 50 % toward its new value. It is negative when the sum comes first, and
  it leaves out the latch's hold time, which is negative in the Liberty. `margin_us` is the least
  of the eight.
- `kept` is 1 when, 12 FO4 after the edge, every case's sum is at its new value and its master Q at
  its old one, each within 10 % of the rail. `kept_CASE` gives each case.
- `clk_n_us` is the time from the clk source at 50 % to clk_n at 50 %.

The spec row `hold_rise_kept` (at least 1) runs at the three corners, and `hold_rise_kept_mismatch`
at tt_027C_0v30 with 10 mismatch samples (seeds 1 to 10).

### Figures

From `signoff sim signoff/nudgebody.toml hold_rise --corner CORNER --samples N`, pinned to cores
6 and 7, on the poly.7 landing, with N = 0 for nominal and 10 for mismatch at each corner. The case
rows are nominal. The spec rows take mismatch at tt_027C_0v30 only, so the sample runs at the other
two corners go beyond them. Margins are in us, and every case keeps its old value in every run and
sample.

| case | tt_027C_0v30 | ss_027C_0v30 | tt_027C_0v50 |
|---|---|---|---|
| `x[15]` rising, A = 0, CIN = 0 | 3.699 | 15.514 | 0.394 |
| `x[15]` rising, A = 0, CIN = 1 | 7.290 | 31.566 | 0.597 |
| `x[15]` rising, A = 1, CIN = 0 | 6.602 | 28.384 | 0.538 |
| `x[15]` rising, A = 1, CIN = 1 | 4.126 | 16.820 | 0.400 |
| `x[15]` falling, A = 0, CIN = 0 | 4.332 | 20.914 | 0.433 |
| `x[15]` falling, A = 0, CIN = 1 | 6.627 | 30.108 | 0.496 |
| `x[15]` falling, A = 1, CIN = 0 | 6.138 | 27.625 | 0.462 |
| `x[15]` falling, A = 1, CIN = 1 | 3.507 | 16.637 | 0.351 |
| clk_n after clk, us | 11.545 | 48.701 | 0.378 |
| least `margin_us` of 10 samples | -0.352 (sample 4) | -0.658 (sample 4) | 0.221 (sample 5) |
| `kept` | 1 in every run | 1 in every run | 1 in every run |

The cases with A equal to CIN have the fastest sum. In sample 4 the margin is negative at both 0.3 V
corners, in the case with `x[15]` falling and A and CIN at 1. The sum crosses 50 % 0.352 us before
clk_n does at tt_027C_0v30, and 0.658 us before it at ss_027C_0v30. The master still keeps its old
value in that sample at both corners, and the rows pass, because they judge the value kept and not
the margin. In that sample clk_n falls 13.35 us after clk at TT (9.11 to 13.35 us over the ten) and
56.72 us at SS (37.73 to 56.72 us), the latest of the ten at both, and the sum comes about 2.1 us
(TT) and 9.3 us (SS) earlier than at nominal. The Liberty gives `master[15]` a hold time of
-4350 ns for a falling D at TT 0.3 V and -19657 ns at SS (OpenSTA, `report_checks -path_delay min
-fall_to` on its D), so a sum that comes 0.35 or 0.66 us ahead of clk_n lies well inside the
latch's own hold time. The bench does not measure how much earlier the sum could come before the
master takes it.

Beside these, OpenSTA gives the path from `x[15]` to `master[15]` a hold slack of 5106.3 ns at
tt_027C_0v30, 19529.4 ns at ss_027C_0v30 and 271.1 ns at tt_027C_0v50 (section Setup and hold
gives the least of the sixteen bits), which includes the latch's hold time, so both find that bit
15 keeps its value at every corner. OpenSTA's slack plus that hold time, which is negative, is the
D arrival less the GATE arrival, the counterpart of the bench's margin. The table gives it for the edge of SUM on OpenSTA's worst path
(`report_checks -path_delay min -from x[15]` on the inputs of `make timing`), against the least
nominal margin of the bench's cases with the same SUM edge, both on the poly.7 landing:

| corner | SUM edge | OpenSTA D less GATE, us | bench, us | OpenSTA less bench |
|---|---|---|---|---|
| tt_027C_0v30 | rising | 3.403 | 3.699 | -8 % |
| ss_027C_0v30 | rising | 14.049 | 15.514 | -9 % |
| tt_027C_0v50 | falling | 0.181 | 0.351 | -48 % |

OpenSTA gives the sum earlier at every corner, which is the safe side for hold against the nominal
bench. The gap at 0.5 V, about half of the bench's margin, was not traced. OpenSTA has no mismatch,
so it does not see the negative margin of sample 4 at 0.3 V.

## Grid test

The grid test fails when a pin of the routed block has a slew or a load outside its cell's Liberty
index (`lib/grid.toml`):

- every input pin's slews, the latest and the earliest of rise and fall, against the corner's slew
  index, both its top and its bottom;
- every output's load, the net's pin and wire capacitance, against the top of that output's load
  index, which is its `max_capacitance`;
- each input port's load against the index of its `nb_buf_8` driver.

Pins held by `nb_tie_1` are not judged, because a tie has no timing arc and their slew of zero is
that of a net that never switches. The run of section Setup and hold found 21 pins outside the
index at tt_027C_0v30, 21 at ss_027C_0v30 and 121 at tt_027C_0v50. No slew lies over the top of its
index.

| outside the index | tt_027C_0v30 | ss_027C_0v30 | tt_027C_0v50 | top |
|---|---|---|---|---|
| gated-clock `nb_buf_8` X load, fF | 6 pins, up to 142.2 | 6, up to 140.6 | 7, up to 144.5 | 120 |
| read-select `nb_buf_8` X load, fF | 3, up to 127.5 | 3, up to 126.3 | 4, up to 130.9 | 120 |
| `nb_inv_4` Y load, fF | 126.7 | 125.1 | 129.0 | 120 |
| read-select `nb_aoi22_glbb_1` Y load, fF | 7, up to 43.7 | 7, up to 43.8 | 7, up to 43.7 | 30 |
| read-merge `nb_nand2_1` Y load, fF | 36.6 | 36.5 | 36.7 | 30 |
| `nb_fa_glbb_1` SUM load, fF | 2, up to 41.3 | 2, up to 41.4 | 2, up to 41.2 | 30 |
| word `nb_latch_1` Q load, fF | 63.6 | 63.6 | 63.6 | 60 |
| input slew under the index, ns | none | none | 98 pins, 12.5 to 42.73 | 43 (bottom) |

The loads come from wire. `slices[6].pairs[0].read_select_gate` drives one `nb_nand2_1` input of
about 2 fF and about 42 fF of routed wire to that gate, which the placer puts outside the column.
`words[1].bits[8]` drives 60 fF of routed wire to the B1 pin of its read select in the column. The
gated-clock drivers over the top at tt_027C_0v30 carry their 16 latch GATEs, 78.6 fF, and 45 to 64
fF of routed word line. At tt_027C_0v50 the inputs of the read merge, the decoders, the select
drivers, the second hold delay of each bit, two gated-clock `nb_buf_8` and the enables of two clock
gates switch in 13 to 43 ns, faster than the index's 43 ns (0.25 FO4), because the NMOS at 0.5 V is
much the stronger device and most of these gates drive a few fF. Both are listed under
`views:grid_check` in `signoff/pending`, and the index is left as it is.

## Checks of the run

`tests/test_timing.py` holds the cases of the grid test (a slew just over the top and just under
the bottom, a load just over the top, each with a case just inside, and the worst edge picked from
either order), the worst slack picked from either order, and a missing or garbled netlist, SPEF,
Liberty, grid and report. Two cases check the figures against hand values at tt_027C_0v30:

- The race slack of the table above, from the Liberty tables by bilinear interpolation at the
  slews and loads that OpenSTA gives, is 10235.4 ns against 10187.2 ns (0.5 %), and the GATE overlap
  6317.1 ns against 6318.0 ns, on the poly.7 landing's block. The test allows 2 %.
- The load on `slices[4].pairs[0].read_select_gate/Y` equals the SPEF's total capacitance of the net
  plus the Liberty capacitance of the `nb_nand2_1` A pin within 2 %.

The delays from ngspice on the routed paths and the GLBB derate come from the timing study below,
and the race under mismatch from the bench of section Hold race.

## Timing agreement

`make agreement` runs `python -m nudgebody.studies.agreement`, which takes three paths from the
routed acc16 and simulates each in ngspice against OpenSTA's delay for the same path and edges:

| path | from | to | through |
|---|---|---|---|
| glbb | `x[0]` | `cout` | the 16 `nb_fa_glbb_1`, B then CIN to COUT |
| zbb | `x[0]` | `cout_zbb` | `twin_b_driver` and the 16 `nb_fa_zbb_6` |
| unit | `x[0]` | `cout_unit` | the 16 `nb_fa_zbb_1` |
| read | `raddr[0]` | `sum[0]` | the decoder, `read_port[1].select_driver`, the AOI22 of words 0 and 1, the read merge and the adder's A to SUM |

OpenSTA reads the same netlist, SPEF and Liberty as `make timing`, with no derate. Its path is the
worst one with the case's edges at the start and end, through the pins in the table. Every
instance with a pin on a net of that path is simulated from its extracted netlist (the GLBB cells'
annotated ones), so the side loads are real gates. The path nets carry every resistor and capacitor
of their SPEF entry, with coupling capacitors taken to ground as OpenSTA takes them. The other inputs
of those instances are ideal sources at the levels that the case gives their nets, and their other
outputs carry the net's load from OpenSTA.

The input port takes the Liberty's waveform, a straight ramp of the corner's first index slew
(750 ns and 3300 ns from 20 to 80 %) with the characteriser's breakpoints, and OpenSTA is given
the same slew with `set_input_transition`. This replaces the `nb_buf_8` port driver of `make timing`,
because OpenSTA counts only the load-dependent part of a driving cell's delay (1323 ns of the
4.7 us that the buffer takes at TT 0.3 V). Delays are measured at 50 % of VDD. The DC point is at
the second vector, the first is applied one ramp later and held for the history H (400 us) and then
the second is launched, as the characteriser holds every arc. The time step is capped at H / 50, the
characteriser's cap. A cap ten times smaller moved the rising GLBB ripple at TT by 0.01 %.

Each adder case is the word read plus `x`:

| case | first vector | second vector |
|---|---|---|
| rising | 0x0000 + 0x0000 | 0xFFFF + 0x0001 |
| rising_swapped | 0x0000 + 0x0000 | 0x0001 + 0xFFFF |
| falling | 0xFFFF + 0x0001 | 0xFFFF + 0x0000 |
| falling_swapped | 0x0001 + 0xFFFF | 0x0001 + 0xFFFE |
| reverse | 0xFFFF + 0x0001 | 0x0000 + 0x0000 |
| review_rising, from the A pin of bit 1 | 0x5555 + 0x5555 | 0xFFFF + 0x0001 |

The rising ripple switches every A (or B) at the launch as well as `x[0]`. Its literal reverse drops
every A at once, so each carry falls from its own stage and nothing ripples. The falling ripple
therefore keeps the word and drops `x[0]` alone. The swapped cases put the ones in `x`, which gives
every stage A 0 and B 1, the side state of the Liberty's slowest carry arcs, whose tables OpenSTA's
max-delay analysis takes. The review case holds `x[0]` at 1, so it is launched at
`slices[1].adder_glbb/A` with the slew that OpenSTA gives that pin. The read path reads word 0
(bit 0 at 0) and then word 1 (bit 0 at 1) with `x` at 0 (rising), and the reverse (falling).

### Figures

From `make agreement` (six workers pinned to cores 2 to 7, 12.8 minutes) on the timing study's
landing, and the one-leg chain's cases from a run of those alone (`--case unit_rising` and the
other three, two workers pinned to cores 2 and 3) once that chain was added. Delays are in ns. These
runs were made on the routed block and the Liberty of that landing, before the GLBB adders took `x`
through their hold delays and before the Liberty's side-state groups, and the study was not run
again on the present block.

| path | case | corner | OpenSTA | ngspice | difference |
|---|---|---|---|---|---|
| glbb | rising | tt_027C_0v30 | 90751.7 | 85680.2 | -5.6 % |
| glbb | rising_swapped | tt_027C_0v30 | 90751.7 | 85318.1 | -6.0 % |
| glbb | falling | tt_027C_0v30 | 98260.3 | 96015.6 | -2.3 % |
| glbb | falling_swapped | tt_027C_0v30 | 98260.3 | 99081.9 | +0.8 % |
| glbb | reverse | tt_027C_0v30 | 98260.3 | 4848.6 | -95.1 % |
| glbb | review_rising | tt_027C_0v30 | 89683.3 | 102452.5 | +14.2 % |
| zbb | rising | tt_027C_0v30 | 124602.1 | 115461.6 | -7.3 % |
| zbb | rising_swapped | tt_027C_0v30 | 124602.1 | 121121.9 | -2.8 % |
| zbb | falling | tt_027C_0v30 | 136932.3 | 129839.0 | -5.2 % |
| zbb | falling_swapped | tt_027C_0v30 | 136932.3 | 136204.1 | -0.5 % |
| zbb | reverse | tt_027C_0v30 | 136932.3 | 6321.5 | -95.4 % |
| unit | rising | tt_027C_0v30 | 128237.6 | 118810.5 | -7.4 % |
| unit | rising_swapped | tt_027C_0v30 | 128237.6 | 124656.8 | -2.8 % |
| unit | falling | tt_027C_0v30 | 140370.3 | 132836.3 | -5.4 % |
| unit | falling_swapped | tt_027C_0v30 | 140370.3 | 139312.9 | -0.8 % |
| read | rising | tt_027C_0v30 | 43091.8 | 42397.1 | -1.6 % |
| read | falling | tt_027C_0v30 | 44823.0 | 40406.6 | -9.9 % |
| glbb | rising | ss_027C_0v30 | 424478.3 | 397278.5 | -6.4 % |
| glbb | rising_swapped | ss_027C_0v30 | 424478.3 | 398964.3 | -6.0 % |
| glbb | falling | ss_027C_0v30 | 493503.7 | 476564.9 | -3.4 % |
| glbb | falling_swapped | ss_027C_0v30 | 493503.7 | 492703.5 | -0.2 % |
| glbb | reverse | ss_027C_0v30 | 493503.7 | 28300.3 | -94.3 % |
| glbb | review_rising | ss_027C_0v30 | 416925.6 | 422052.8 | +1.2 % |
| zbb | rising | ss_027C_0v30 | 508030.5 | 468335.4 | -7.8 % |
| zbb | rising_swapped | ss_027C_0v30 | 508030.5 | 494053.4 | -2.8 % |
| zbb | falling | ss_027C_0v30 | 588042.2 | 556057.3 | -5.4 % |
| zbb | falling_swapped | ss_027C_0v30 | 588042.2 | 583457.3 | -0.8 % |
| zbb | reverse | ss_027C_0v30 | 588042.2 | does not switch | |
| unit | rising | ss_027C_0v30 | 531204.7 | 490750.7 | -7.6 % |
| unit | rising_swapped | ss_027C_0v30 | 531204.7 | 517423.1 | -2.6 % |
| unit | falling | ss_027C_0v30 | 621864.2 | 585912.7 | -5.8 % |
| unit | falling_swapped | ss_027C_0v30 | 621864.2 | 615062.0 | -1.1 % |
| read | rising | ss_027C_0v30 | 191290.6 | 182438.1 | -4.6 % |
| read | falling | ss_027C_0v30 | 196361.1 | 184935.8 | -5.8 % |

Fifteen of the 34 cases lie within 5 %, and every one of the 19 outside is listed in
`signoff/pending` under `study:timing`. What the figures show:

- With every stage in the side state of the slowest carry arcs and only `x[0]` switching (falling_swapped), the
  three chains agree within 1.1 % at both corners.
- OpenSTA is slower than ngspice wherever a stage sits in a faster side state than the slowest,
  which its max-delay analysis takes. That gives 2.3 to 5.8 % on the falling ripples of the word-0xFFFF cases and 1.6 to
  9.9 % on the read path, whose bit-0 carry-in is tied low, so the Liberty's slowest A to SUM side
  state (CIN at 1) never occurs there.
- Every rising ripple is 5.6 to 7.8 % faster than OpenSTA, except the ZBB chains' swapped ones at 2.6
  to 2.8 %. In
  these cases every A or B rises at the launch, a stage delay before its carry arrives, where the
  Liberty holds the side inputs for H.
- The reverse case is no ripple (-94 to -95 %). At SS the twin's chain takes 508 us to ripple the
  first vector's carries, longer than H, so `cout_zbb` had not yet risen when the launch dropped
  every carry, and it never switches.
- The review case is a short-history case. Its odd carries fall and rise again within one stage
  delay, and it is 14.2 % slower than OpenSTA at TT and 1.2 % at SS.

At SS a chain takes longer than H (424 to 588 us by OpenSTA), so the carries of the first vector are
still rippling at the launch. Each stage still gets about H between its two edges, because both
ripples pass it with about the same delay. The study then times the last edge of the end net, and
fails a case whose end net does not end at its new level or ends by the other edge.

## GLBB derate

The same run simulates three more cases of the GLBB chain. They measure how much slower a stage
is when its output switched shortly before:

- alternating_falling, 0xAAAA + 0xAAAA, then 0xFFFF + 0x0000, with rising glitches on the even
  carries before every carry falls;
- review_rising from the table above, whose odd carries fall and rise again;
- period_rising and period_falling, the rising and falling ripples with the first vector held for
  one clock period of 80 FO4 in place of H.

A stage delay is the time from the last crossing of its CIN to the last crossing of its COUT where
both end by the same edge. Each is compared with the same stage and edge of the rising or falling
ripple after H, and the largest excess of a stage over all four cases sets the derate of the corner
as one plus that excess. A case that makes no stage slower gives no derate under 1.0. The same
cases were run at tt_027C_0v50 on their own (two workers pinned to cores 0 and 1, 4.7 minutes).

| corner | alternating_falling | review_rising | period_rising | period_falling | GLBB derate |
|---|---|---|---|---|---|
| tt_027C_0v30 | +192.5 % (stage 4) | +51.5 % (stage 2) | +6.5 % (stage 1) | +6.3 % (stage 1) | 2.925 |
| ss_027C_0v30 | +14.4 % (stage 2) | +19.9 % (stage 2) | -7.3 % (stage 15) | -9.7 % (stage 15) | 1.199 |
| tt_027C_0v50 | +49.5 % (stage 4) | +54.0 % (stage 14) | +26.8 % (stage 1) | +26.1 % (stage 1) | 1.540 |

The derate at TT 0.3 V is set by one event. In alternating_falling the carry out of bit 4 rises
through 50 % 5.60 us after the launch, because its A rises while its carry-in is still high, and
its carry-in falls 1.27 us later. The carry out then takes 17.9 us to fall, where the falling ripple
after H takes 6.1 us. Its body nets still hold the state of the long low output, which slows the
PMOS that must now pull the inverted carry up. The other stages whose carry out glitched are 22 to
41 % slower, and the rest 4 to 11 %. `python -m nudgebody.studies.history carry` measures
the same arc on one adder (CIN falling with A at 1 and B at 0, 750 ns, 16.5 fF) against the time
since its COUT last switched:

| corner | 2 us | 5 us | 10 us | 20 us | 50 us | 100 us | 400 us | 2 ms |
|---|---|---|---|---|---|---|---|---|
| tt_027C_0v30 | 8.79 | 8.61 | 8.29 | 7.84 | 7.07 | 6.44 | 5.33 | 4.87 |

Against its 5.33 us at H that is +65 % at 2 us, +47 % at 20 us and +33 % at 50 us, the range of
the other glitched stages. No single-cell point reaches the 1.27 us of bit 4, where the output had not
finished its rise. The derate goes into the SDC of `make timing` and is never folded into the
agreement figures. At SS the one-period cases are faster than after H, because 80 FO4 (1.1 ms) is
longer than H.

### GLBB early derate

A hold check needs the fastest delay of a GLBB cell. Every Liberty arc holds its inputs for H before
its edge, and an arc whose inputs have been held longer is faster, because the body nets keep moving
for milliseconds. `python -m nudgebody.studies.history settled` measures that speed-up. At every
corner it runs each candidate edge of `nb_fa_glbb_1` and `nb_aoi22_glbb_1` that the characteriser
searches (every side state and direction that moves an output) at the five search points of the grid,
after H and after a settled history S of 20 ms. The centre point is also run after 80 ms (S2). The
window after the edge stays at H and the time step cap at H / 50 for every history, so only the
history differs. The early derate of a corner is the least ratio of the delay after S to the delay
after H over both cells, every candidate and every point, rounded down to three decimals. A run that
fails, or a delay that is missing or not positive, fails the corner, and the study exits with 1.

The figures are from `python -m nudgebody.studies.history settled -j 6` pinned to cores 0 to 5 on
the hold-repair landing (180 sessions, 109 s), whose runs after H space the two edges as the
characteriser does. The S to S2 column is the largest change of a centre delay.

| corner | cell | least S/H | at | largest S/H | at | S to S2 |
|---|---|---|---|---|---|---|
| tt_027C_0v30 | nb_fa_glbb_1 | 0.7773 | CINf_A1B1_SUM, 32000 ns, 0.5 fF | 0.9615 | CINr_A1B0_COUT, 32000 ns, 30 fF | -0.013 % (Ar_B1CIN1_SUM) |
| tt_027C_0v30 | nb_aoi22_glbb_1 | fails | | | | |
| ss_027C_0v30 | nb_fa_glbb_1 | 0.7845 | Bf_A1CIN0_COUT, 3300 ns, 30 fF | 0.9244 | CINr_A1B0_SUM, 133000 ns, 0.5 fF | -0.033 % (CINr_A0B0_SUM) |
| ss_027C_0v30 | nb_aoi22_glbb_1 | 0.5362 | A1f_A21B10B20_Y, 133000 ns, 0.5 fF | 0.9490 | B2r_A10A21B11_Y, 133000 ns, 30 fF | -0.005 % (B1f_A11A20B21_Y) |
| tt_027C_0v50 | nb_fa_glbb_1 | 0.9991 | Ar_B0CIN1_SUM, 43 ns, 0.5 fF | 1.0006 | CINr_A0B1_SUM, 280 ns, 5 fF | +0.007 % (Ar_B1CIN0_SUM) |
| tt_027C_0v50 | nb_aoi22_glbb_1 | 0.9966 | B2r_A10A20B11_Y, 43 ns, 30 fF | 1.0023 | B1f_A10A21B21_Y, 43 ns, 30 fF | -0.010 % (B1r_A11A20B21_Y) |

The least ratio of both cells at each search point:

| corner | centre | first slew, first load | first slew, top load | top slew, first load | top slew, top load |
|---|---|---|---|---|---|
| tt_027C_0v30 | 0.884 | 0.867 | 0.856 | fails | 0.809 |
| ss_027C_0v30 | 0.835 | 0.786 | 0.761 | 0.536 | 0.809 |
| tt_027C_0v50 | 0.999 | 0.998 | 0.997 | 0.999 | 1.000 |

| corner | early derate |
|---|---|
| tt_027C_0v30 | none, the study fails |
| ss_027C_0v30 | 0.536 |
| tt_027C_0v50 | 0.996 |

What the figures show:

- S has settled, since S2 moves no centre delay by more than 0.04 %.
- The carry arc of the history study (CIN falling with A 1 and B 0, 750 ns, 16.5 fF) runs in the
  same session. It takes 5.339 us after H and 4.874 us after S, against 5.33 us after 400 us and
  4.87 us after 2 ms in the table above. The study fails when either is more than 3 % off.
- The least ratios lie at the top slew and the first load. The settled bodies move the input level at
  which the output switches, which shifts the delay by a time that grows with the input ramp and not
  with the delay. For the AOI22 with A1 falling, A2 at 1 and B1 and B2 at 0, the shift is 1.80 us on
  the 53 us ramp of the 32 us slew at TT 0.3 V, and 11.5 us on the 222 us ramp of the 133 us slew at
  SS. Where the delay after H is short against the ramp, the ratio falls far, to 0.536 at SS.
- At TT 0.3 V, 32 us and 0.5 fF, nine of the twelve AOI22 edges with a falling input have a negative
  delay after S (-1226 to -127 ns, from 41 ns to 1.71 us after H), because Y crosses 50 % before the
  input does. The other three keep 53 to 744 ns, ratios of 0.044 to 0.389. On the landing before,
  a deck written by hand with the kit's models, a straight ramp and a 0.5 us step cap gave -1220 ns
  after S for the first edge above, against -1226.3 ns from the study. No factor on the cell delay
  covers a delay that changes sign, so this corner gets none. The adder alone would give 0.777.
- At TT 0.5 V every ratio lies between 0.996 and 1.003.

One factor on every cell delay fits this effect badly. At SS it takes half of every GLBB delay because
of one corner of the grid, where the least ratio at the centre is 0.828. The block's timing
therefore takes no early derate, and reads the settled library of each corner as its min library
(`read_liberty -min`), which carries the effect point by point and keeps the sign of a negative
delay. Histories between H and S, and histories shorter than H, were not run.

`tests/test_studies.py` checks the pick of the least and largest ratio from either order, the
rounding on either side of a thousandth, a missing, garbled, zero or negative delay, a failed run and
the carry check's 3 % on either side. It also runs the study's job for the carry arc at 5 us and 5 fF
after S against `tests/cases/glbb_carry_settled.sp`, a deck written by hand with the kit's models,
which gives 5688.4 ns against the study's 5691.6 ns. The test allows 2 %, and the study's delay after
H (6096.0 ns on the hold-repair landing) lies outside it.

## Checks of the study

`tests/test_agreement.py` holds:

- a three-stage GLBB chain (`tests/cases/agreement/chain3.v` and a SPEF written by hand) run by the
  study at tt_027C_0v50 and by `tests/cases/agreement/chain3.sp`, a deck written by hand with the
  same nets. The study gives 537.6 ns from `x[0]` to `cout` and the hand deck 536.7 ns (0.2 %);
  the test allows 2 %, so a factor of two or a swapped edge fails it;
- a missing and a garbled SPEF, and SPEF lines that break its units, totals and name map;
- a case whose path does not switch, which fails with its levels, and an end net that ends by the
  other edge;
- the slowest stage and the larger excess picked from either order.

