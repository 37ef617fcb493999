# Adder comparison

The library's central question is whether the GLBB mirror full adder `nb_fa_glbb_1` beats a
zero-body-bias adder in SKY130 at 0.3 to 0.5 V. We compare it with three others, each after
extraction:

| adder | what it is | area (um2) |
|---|---|---|
| `nb_fa_glbb_1` | the GLBB mirror adder with four BBGs, double height | 31.74 x 12.24 = 388.5 |
| `nb_fa_zbb_6` | its ZBB twin in six parallel legs, at the GLBB adder's leakage (the sizing study) | 23.46 x 12.24 = 287.2 |
| `nb_fa_zbb_1` | one leg of the twin, the equal-width ZBB adder | 8.74 x 6.12 = 53.5 |
| `sky130_fd_sc_hd__fa_1` | the kit's full adder, on the netlist that `signoff extract` writes | 7.36 x 2.72 = 20.0 |

The areas are the LEF sizes (`cells/*/*.lef` and the kit's `sky130_fd_sc_hd.lef`). The ratios below
are always GLBB over the other adder, so a ratio under 1 favours GLBB in delay, leakage, energy and
area alike.

## Single cells

From the supply sweep (Supply sweep note, run at the sweep's commit on two cores), on the extracted
netlists, the GLBB adder's with its well junctions. Delay is the mean of A to SUM and CIN to COUT,
rising and falling, at 500 ps and 1.2 fF after the history H. Leakage is the mean over the eight
input states. Energy per operation is taken over 100 random vectors of seed 21 at activity 0.2, one
vector per period of 80 FO4, with 1.2 fF on each output. The kit's adder does not settle within H at
0.3 V, so its delay there is taken from a settled start, and its energy at a period that covers its
slowest edge.

| corner | figure | GLBB | ZBB six legs | ZBB one leg | `fa_1` | GLBB / six legs | GLBB / one leg | GLBB / `fa_1` |
|---|---|---|---|---|---|---|---|---|
| tt_027C_0v30 | delay (us) | 3.91 | 5.04 | 5.26 | 430 (after 3.2 ms) | 0.78 | 0.74 | 0.0091 |
| tt_027C_0v30 | leakage (pW) | 19.9 | 19.9 | 3.11 | 0.0105 | 1.00 | 6.4 | 1900 |
| tt_027C_0v30 | energy per operation (fJ) | 5.75 | 8.16 | 1.32 | 0.338 (at 8 x 80 FO4) | 0.70 | 4.4 | 17 |
| ss_027C_0v30 | delay (us) | 19.0 | 21.4 | 22.9 | 6730 (after 13.6 ms) | 0.89 | 0.83 | 0.0028 |
| ss_027C_0v30 | leakage (pW) | 2.70 | 2.57 | 0.390 | 0.00283 | 1.05 | 6.9 | 950 |
| ss_027C_0v30 | energy per operation (fJ) | 4.01 | 5.95 | 0.959 | 0.419 (at 32 x 80 FO4) | 0.67 | 4.2 | 9.6 |
| tt_027C_0v50 | delay (us) | 0.161 | 0.292 | 0.300 | 3.48 | 0.55 | 0.54 | 0.046 |
| tt_027C_0v50 | leakage (pW) | 123 | 43.0 | 6.66 | 0.0242 | 2.9 | 18 | 5100 |
| tt_027C_0v50 | energy per operation (fJ) | 4.77 | 9.26 | 1.56 | 0.861 | 0.52 | 3.1 | 5.5 |
| all | area (um2) | 388.5 | 287.2 | 53.5 | 20.0 | 1.35 | 7.3 | 19 |

At the leakage of its twin the GLBB adder is 11 to 45 % faster and spends 30 to 48 % less energy
per operation, for 1.35 times the area. At 0.5 V it leaks 2.9 times its twin, because its body
nets forward-bias the leaking devices harder as the supply rises (Body swing note). Against the
equal-width one leg it is faster by 17 to 46 %, but leaks six to eighteen times as much and spends
3.1 to 4.4 times the energy, because over an 80 FO4 period most of the energy is leakage (4.28 of
the GLBB adder's 5.38 fJ at activity 0.1 at TT 0.3 V). The kit's `fa_1` leaks three orders of
magnitude less than any of ours and is 22 to 357 times slower, so it cannot run at an 80 FO4 clock
at 0.3 V.

Across the sweep (Supply sweep note, section Delay) the GLBB adder is faster than its twin from
0.25 V up at TT and from 0.3 V up at SS, and the slowest of our three adders at 0.2 V. After one
80 FO4 period of history it is slower than after H where that period is shorter than H (from
0.3 V up at TT and from 0.4 V up at SS), and faster where the period is longer, since its body nets
then settle further than after H.

## 16-bit chains in the routed block

The routed acc16 holds 16-bit ripple-carry chains of the first three adders. The timing study
(Block timing, section Timing agreement) simulates each chain in ngspice from `x[0]` to its carry
out, with the cells' extracted netlists and the routed parasitics, after every input was held for
the history H (400 us). The rising ripple is 0x0000 + 0x0000, then 0xFFFF + 0x0001 and the falling
ripple 0xFFFF + 0x0001, then 0xFFFF + 0x0000. Delays are in us, from `make agreement` on the timing
study's landing, and at tt_027C_0v50 from runs of these cases alone.

| corner | ripple | GLBB | ZBB six legs | ZBB one leg | GLBB / six legs | GLBB / one leg |
|---|---|---|---|---|---|---|
| tt_027C_0v30 | rising | 85.68 | 115.46 | 118.81 | 0.74 | 0.72 |
| tt_027C_0v30 | falling | 96.02 | 129.84 | 132.84 | 0.74 | 0.72 |
| ss_027C_0v30 | rising | 397.28 | 468.34 | 490.75 | 0.85 | 0.81 |
| ss_027C_0v30 | falling | 476.56 | 556.06 | 585.91 | 0.86 | 0.81 |
| tt_027C_0v50 | rising | 3.093 | 5.302 | 5.741 | 0.58 | 0.54 |
| tt_027C_0v50 | falling | 4.489 | 8.412 | 8.282 | 0.53 | 0.54 |

After H the GLBB chain is 14 to 47 % faster than either ZBB chain. The six-leg twin gains little on
the one leg in the chain, because each of its stages drives the next twin's six-fold carry-in.
A GLBB chain that last switched one clock period (80 FO4) before is slower where that period is
shorter than H, and faster where it is longer (same runs, GLBB only):

| corner | 80 FO4 | rising after one period | falling after one period | against after H |
|---|---|---|---|---|
| tt_027C_0v30 | 256.3 us | 90.33 | 101.78 | +5.4 %, +6.0 % |
| ss_027C_0v30 | 1096 us | 357.54 | 424.53 | -10.0 %, -10.9 % |
| tt_027C_0v50 | 13.52 us | 3.841 | 5.599 | +24.2 %, +24.7 % |

Even after one period the GLBB chain stays 22 to 33 % ahead of the twin at both TT supplies. Shorter histories
cost more: the derate of the timing study (2.925 at TT 0.3 V) comes from one stage whose carry
reverses 1.3 us after its previous edge, and it forces the block's clock to 120 FO4 at that corner.

## The paper

"Ultra-Low-Voltage Self-Body Biasing Scheme and Its Application to Basic Arithmetic Circuits",
Section 3, Table 2, compares a ZBB and a GLBB mirror adder after layout in a 45 nm triple-well
process at TT, 0.3 V and 27 C. Its figures stand here as context only, never as pass marks.

| figure | ZBB | GLBB | GLBB / ZBB |
|---|---|---|---|
| area (um2) | 20.7 | 60.5 | 2.92 |
| delay (us) | 0.70 | 0.59 | 0.84 |
| leakage current (nA) | 0.20 | 0.21 | 1.05 |
| energy per operation, 80 FO4, activity 0.2 (fJ) | 0.75 | 0.57 | 0.76 |
