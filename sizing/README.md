# Sizing

`python -m nudgebody.sizing` (`make sizing`, run by CI) sizes every logic cell at TT, 0.3 V and
27 C, with 500 ps input slews and 1.2 fF of load, and writes `build/sizing/table.md`. With `--write`
it rewrites the W values of the schematics. Without it the run fails when a committed schematic does
not carry the widths it finds, so CI holds the cells to the script. The layouts follow from the
generators. The figures below are from the run on the tree of the landing that drew `nb_fa_zbb_6`
(`python -m nudgebody.sizing` pinned to two cores, 656 s); CI prints the table again on every run.

## Method

- **k.** A test gate for each stack depth (one, two and three devices) has its NMOS and its PMOS in
  series stacks of that depth, all devices of a stack equal in width, driving 1.2 fF. k, the PMOS
  width over the NMOS width, is bisected in log k between 0.05 and 20 in 14 steps until rise and fall
  agree within 2 %. The narrower device sits at the width unit, so at k under one the PMOS is the unit
  and the NMOS is the unit over k. k is found again at every unit from 0.42 to 0.63 um in 0.01 um
  steps, because the kit's models are binned by width.
- **Widths.** Each network of a cell is sized as a stack of its own depth: the most devices in series
  on a path from an output or port, through nets that only join devices of one kind, to the rail. A
  device on no such path (a transmission gate) counts as one. The NMOS stops at the widest that the
  cell's plan draws, 1.83 um in the single-height plans and the GLBB plans and 1.53 um in
  `nb_icg_1`, whose pads on track 6 sit above its keeper stack. Widths are written to 0.01 um.
  `nb_tie_1`, `nb_tap_1` and `nb_fill_1` have no logic and keep their widths.
- **Equal leakage.** At equal widths the GLBB adder, on its annotated netlist with the well
  junctions, leaks about six times as much as the ZBB adder, averaged over the eight input states.
  The GLBB adder cannot shrink, since its PMOS are at the 0.42 um minimum, so the ZBB adder is
  widened. It is widened in legs: identical copies of the whole mirror adder in parallel, sharing
  inputs, outputs and the gate nets cob and sb. For every unit the script takes one leg's mean
  leakage from its schematic (leakage is a DC figure, so no extraction is needed), and every leg
  count from 1 to 12 is a candidate, with a leakage ratio of count times that leakage over the GLBB
  adder's. From two legs up the candidates leave no gap in total width. Of those within 2 % of equal
  leakage the script keeps the narrowest unit, so that the legs keep the other cells' unit where
  they can. The units are therefore measured from 0.42 um up, two at a time, and the search stops
  once every follower sizing below has a candidate within 2 %: no unit measured later could be
  narrower. The run below needed six units, 0.42 to 0.47 um.
- **Twin and one leg.** The equal-leakage legs are drawn as `nb_fa_zbb_6`. `nb_fa_zbb_1` is one leg
  at the library unit of 0.42 um, sized like every other logic cell, and is the equal-width
  adder.
- **Legs or width.** Legs are fingers of a drawn width: their currents scale exactly with the
  count, so k at the unit holds for the whole adder, and a leg fits the 6.12 um row where a device
  six times as wide does not. The script checks the other way too. As single devices as wide as the
  kept legs together, across the bins, the ZBB adder leaks 0.73 times as much (14.68 against 20.06 pW), and
  k at that width is 1.081, 0.847 and 0.746 for stacks of one, two and three, against 0.359, 0.269
  and 0.228 at the unit. The rise and fall
  balance therefore does not carry across bins, and the script uses legs.
- **BBG followers.** The four NMOS followers (`nfet_01v8_lvt`) and the four PMOS followers
  (`pfet_01v8`) are swept apart over single devices of 0.42, 0.84, 1.26 and 1.68 um on the annotated
  GLBB adder. For each of the 16 sizings the legs are matched again to the GLBB adder's leakage, and
  the sizing with the least GLBB over ZBB mean delay (A to SUM and CIN to COUT, both edges, after H,
  1.2 fF) is kept. In this sweep the ZBB adder is simulated from its schematic, without wiring, so
  its ratios rank the sizings but are not the comparison below. `nb_aoi22_glbb_1` takes the adder's
  follower widths; no sweep of its own is run.

## Results

k at the drawn unit, and the rise and fall of each test gate at the widths written (run of
`python -m nudgebody.sizing` on the sizing landing's tree):

| stack | k | paper's Table 1, ZBB, pull-up over pull-down | NMOS / PMOS written (um) | rise over fall as written |
|---|---|---|---|---|
| 1 | 0.360 | 1.5 | 1.17 / 0.42 | 1.005 |
| 2 | 0.270 | 1.8 | 1.55 / 0.42 | 0.997 |
| 3 | 0.230 | 1.83 | 1.83 / 0.42 | 1.002 |

The paper's ratios ("Ultra-Low-Voltage Self-Body Biasing Scheme and Its Application to Basic
Arithmetic Circuits", Section 3, Table 1) are for 45 nm devices and are context only. In SKY130 at
0.3 V a 0.42 um `pfet_01v8` carries as much current as a 1.26 um `nfet_01v8_lvt`, so the PMOS is the
narrower device, and unlike the paper's our k falls with the stack depth. `tests/test_sizing.py`
compares k of one device with the ratio of the extracted inverter's on currents per micron (within
25 %). Between units of 0.42 and 0.63 um, k of one device moves from 0.360 to 0.403 and k of three
from 0.230 to 0.252.

The written widths are the same in every single-height cell, `nb_fa_zbb_1` and both GLBB cells,
apart from the keeper stack of `nb_icg_1` at 1.53 um. The twin `nb_fa_zbb_6` is six legs at a unit
of 0.43 um (PMOS 0.43, NMOS 1.20, 1.60 and 1.83 um for stacks of one, two and three, the last held
to the row's limit), 23.46 x 12.24 um, three legs in each row and no tap inside.

Equal leakage at TT 0.3 V, from the drawn and extracted cells on the poly.7 landing:

| adder | widening | mean leakage (pW) | area (um2) |
|---|---|---|---|
| `nb_fa_zbb_6` | six legs at 0.43 um | 19.89 | 287.2 |
| `nb_fa_glbb_1` | BBG NMOS 1.26 um, PMOS 0.42 um | 19.85 | 388.5 |

At equal widths one leg leaks 3.14 pW, so the width ratio of the two adders at equal leakage is
6.1, six legs at a unit 2 % wider than the GLBB adder's. The drawn legs leak 19.89 pW against
20.06 pW for six times one leg's schematic, so the search from the schematic holds within 1 % after
extraction.

All 16 follower sizings are drawn clean by the GLBB plans. At equal leakage their GLBB over ZBB mean
delay in the sweep on the poly.7 landing runs from 1.516 (NMOS 1.26, PMOS 0.42) to 1.654 (0.84,
1.68). The drawn 1.26 and 0.42 um are the best of the sweep, so they are kept. The kept GLBB body nets swing between 44
and 60 mV low and 197 and 219 mV high.

Delays of the drawn adders at equal leakage, in ns, the twin as `nb_fa_zbb_6`, from
`python -m nudgebody.sizing` on the poly.7 landing; the last column gives the six-leg single-row
twin of the sizing landing (run of `python -m nudgebody.sizing` on
that landing's tree):

| case | arc | ZBB after H | ZBB after H/10 | GLBB after H | GLBB after H/10 | GLBB over ZBB after H | six-leg row after H |
|---|---|---|---|---|---|---|---|
| 1.2 fF | A to SUM fall | 7038 | 7033 | 4843 | 6652 | 0.688 | 7102 |
| 1.2 fF | A to SUM rise | 4184 | 4103 | 3243 | 4461 | 0.775 | 4212 |
| 1.2 fF | CIN to COUT fall | 4909 | 4909 | 3921 | 5445 | 0.799 | 4829 |
| 1.2 fF | CIN to COUT rise | 4026 | 4054 | 3482 | 4889 | 0.865 | 3966 |
| 5 fF | A to SUM fall | 7285 | 7285 | 5179 | 7104 | 0.711 | 7344 |
| 5 fF | A to SUM rise | 4372 | 4311 | 3553 | 4878 | 0.813 | 4414 |
| 5 fF | CIN to COUT fall | 5126 | 5126 | 4209 | 5846 | 0.821 | 5050 |
| 5 fF | CIN to COUT rise | 4258 | 4274 | 3780 | 5314 | 0.888 | 4201 |
| ripple stage | CIN to COUT fall | 6629 | 6632 | 4731 | 6598 | 0.714 | 6529 |
| ripple stage | CIN to COUT rise | 5753 | 5768 | 4283 | 6035 | 0.744 | 5670 |

In the ripple stage each adder's COUT drives the CIN of a second adder of its own kind, whose
carry propagates (A high, B low). The ZBB delays after H/10 are within 2 % of those after H. The
final rise over fall after H at 1.2 fF is 0.595 (A to SUM) and 0.820 (CIN to COUT) for the twin
and 0.670 and 0.888 for the GLBB adder. A to SUM falls through the three-device PMOS stack of the
sum gate (B and CIN low) and rises through a stack of two, which the per-stack k cannot balance.

The sweep's ZBB adder runs from its schematic at about half the delay of the drawn one (2552 against
5039 ns mean). The wiring of the shared nets is what the drawn twin adds: 24.1 fF on A, 24.0 on B,
17.0 on CIN, 18.4 on cob and 14.7 on sb (`cells/nb_fa_zbb_6/README.md`). Each of those nets still reaches
a gate in every leg, and two rows of three legs need as much met1 as one row of six plus a met2
join, so the double-height twin has as much wiring as the single row had (23.5 fF on A).

## Conclusion

At TT 0.3 V and equal leakage the GLBB adder is faster than its ZBB twin once its outputs have been
settled for H. Its mean delay over the four arcs at 1.2 fF is 0.77 times the twin's (3872 against
5039 ns), 0.79 times at 5 fF, and the ripple-carry stage is 26 to 29 % faster. Every arc is faster,
by 11 to 31 %. After H/10, the history a gate has when it switches every few tens of microseconds,
the advantage is gone: the GLBB mean is 1.06 times the twin's after H. The cost is area: the GLBB
adder is 388.5 um2 against 287.2 um2 for the twin, 1.35 times as much.

Drawing the twin compactly changed the comparison by little. Its mean delay at 1.2 fF is 0.2 %
longer than the six-leg row's (5039 against 5027 ns): the sum arcs are about 1 % faster and the
carry arcs about 2 % slower, and the ripple stage is 1.5 % slower. Its wiring did not shrink, so
the GLBB adder's lead stands as it was. What the compact twin changes is the block: at 23.46 um it
fits between taps, and it is tied by the library's tap cells.

## Not run

- A follower sweep of `nb_aoi22_glbb_1` itself. It takes the adder's widths.
- A k search on GLBB stacks with their BBG. The GLBB cells take the k of the plain stacks.
- Other corners and temperatures. Every figure here is at TT 0.3 V and 27 C.
