# Sizing

`python -m nudgebody.sizing` (`make sizing`, run by CI) sizes the adders at TT, 0.3 V and 27 C,
with 500 ps input slews and 1.2 fF of load, and writes `build/sizing/table.md`. The figures below
are from its run on the sizing landing's tree; CI prints the table again on every run.

## Method

- **k.** A test gate for each stack depth (one, two and three devices) has its NMOS and its PMOS in
  series stacks of that depth, all devices of a stack equal in width, driving 1.2 fF. k, the PMOS
  width over the NMOS width, is bisected in log k between 0.05 and 20 in 14 steps, all depths in
  lockstep, until rise and fall delay agree within 2 %. The narrower device never goes below the
  kit's 0.42 um, so for k under 1/3 the NMOS is widened instead.
- **Equal leakage.** The GLBB adder, on its annotated netlist with the well junctions, leaks 6.3
  times as much as its ZBB twin at equal width, averaged over the eight input states. The GLBB
  adder cannot shrink, since its PMOS are at the 0.42 um minimum, so the ZBB adder is widened. The
  finger multiplier of every ZBB device is bisected in 16 steps between 1 and 32 until the mean
  leakages agree within 2 %.
- **Fingers or width.** The script widens by fingers of the drawn devices. Their currents and
  leakage scale exactly with the count, so k found at the drawn width holds at every width step, and
  a finger fits the 6.12 um row where a 9.7 um device does not. The script checks the other way
  too. As single devices 6.30 times as wide, across the kit's width bins, the ZBB adder leaks 0.73
  times as much as with 6.30 fingers, and at the kept 7.67 times the drawn width k found on single
  devices is 2.73 for one device against 0.36 with fingers.
- **BBG followers.** The four NMOS followers (`nfet_01v8_lvt`) and the four PMOS followers
  (`pfet_01v8`) are swept apart over 1, 2, 4 and 8 fingers of the drawn 0.42 um devices. For each
  of the 16 sizings the ZBB adder is matched again to the GLBB adder's leakage, and the sizing with
  the least mean delay (A to SUM and CIN to COUT, both edges, after H, 1.2 fF) is kept.

## Results

| stack | k | paper's Table 1, ZBB, pull-up over pull-down |
|---|---|---|
| 1 | 0.359 | 1.5 |
| 2 | 0.270 | 1.8 |
| 3 | 0.230 | 1.83 |

The paper's ratios ("Ultra-Low-Voltage Self-Body Biasing Scheme and Its Application to Basic
Arithmetic Circuits", Section 3, Table 1) are for 45 nm devices and are context only. In SKY130 at
0.3 V a 0.42 um `pfet_01v8` carries as much current as a 1.26 um `nfet_01v8_lvt` (0.93 and 0.94 nA
with the drain at half the supply, in the extracted `nb_inv_1`), so the PMOS is the narrower
device. From those on currents k is 0.337 by hand against 0.359 from the search
(`tests/test_sizing.py` allows 25 %). Unlike the paper's, our k falls with the stack depth.

| BBG fingers (NMOS, PMOS) | GLBB leakage (pW) | ZBB fingers at equal leakage | GLBB over ZBB, mean delay after H |
|---|---|---|---|
| 1, 1 (drawn) | 18.62 | 6.30 | 1.202 |
| 2, 2 | 20.54 | 6.95 | 1.146 |
| 4, 4 (kept) | 22.67 | 7.67 | 1.137 |
| 8, 8 | 25.13 | 8.50 | 1.214 |

At the kept sizing, equal leakage (22.67 pW), delays in ns:

| case | arc | ZBB after H | GLBB after H | GLBB after H/10 | GLBB over ZBB after H |
|---|---|---|---|---|---|
| 1.2 fF | A to SUM fall | 4397 | 4236 | 5928 | 0.964 |
| 1.2 fF | A to SUM rise | 3536 | 4063 | 5700 | 1.149 |
| 1.2 fF | CIN to COUT fall | 3214 | 3773 | 5222 | 1.174 |
| 1.2 fF | CIN to COUT rise | 3525 | 4615 | 6543 | 1.309 |
| 5 fF | A to SUM fall | 4552 | 4493 | 6283 | 0.987 |
| 5 fF | A to SUM rise | 3697 | 4372 | 6094 | 1.182 |
| 5 fF | CIN to COUT fall | 3358 | 4020 | 5564 | 1.197 |
| 5 fF | CIN to COUT rise | 3710 | 4968 | 7026 | 1.339 |
| ripple stage | CIN to COUT fall | 4090 | 4440 | 6162 | 1.086 |
| ripple stage | CIN to COUT rise | 4618 | 5511 | 7787 | 1.193 |

In the ripple stage each adder's COUT drives the CIN of a second adder of its own kind, whose
carry propagates (A high, B low). The ZBB delays after H/10 are within 2 % of those after H. The
kept GLBB body nets swing between 26 and 42 mV low and 202 and 215 mV high.

## Conclusion

At TT 0.3 V and equal leakage the GLBB adder is not faster than its ZBB twin. Its mean delay over
the four arcs after H is 1.14 times the ZBB adder's at the best BBG sizing, and only A to SUM
falling is faster, by 3.6 % at 1.2 fF and 1.3 % at 5 fF. In the ripple stage the carry is 9 and 19 %
slower. After H/10, the history a gate has when it switches every few microseconds, the GLBB adder
is 35 to 89 % slower than the ZBB adder after H. The cost in area is about equal: the ZBB adder with 7.67
fingers is estimated at 389 um2 (the drawn 50.7 um2 times the finger count, not drawn), against
383 um2 for the GLBB adder.

## Not done

The script does not rewrite the schematics yet, so the cells keep their drawn widths and nothing
downstream is re-sized. The widened ZBB adder needs 7.67 fingers of every device, which the row
generator does not draw, and k was searched on ZBB stack gates only, not on GLBB gates with their
BBG. These stand in `signoff/pending` under `study:sizing`.
