# nb_latch_1

The register-file latch bit is transparent while GATE is high. A local inverter makes gb from
GATE. The input transmission gate passes D to the storage node m, the forward inverter drives qb
from m, and the output inverter drives Q from qb. The feedback inverter drives m from qb through
a clock device on each side, so that it is off while GATE is high and the input never fights it.
The cell is 5.52 by 6.12 um, one row. Its NPC band over the gate pads steps up from y = 2.025 to
2.04 um over the gates of XNK1 and XNK2, so that it keeps the 0.09 um of the kit's npc.4 from
their tops at 1.95 um.

| devices | job | gate | NMOS W (um) | PMOS W (um) |
|---|---|---|---|---|
| XNG, XPG | GATE inverter, out gb | GATE | 1.17 | 0.42 |
| XNT, XPT | input transmission gate, D to m | GATE, gb | 1.17 | 0.42 |
| XNF, XPF | forward inverter, m to qb | m | 1.17 | 0.42 |
| XNK2, XPK2 | feedback data devices, qb to m | qb | 1.55 | 0.42 |
| XNK1, XPK1 | feedback clock devices, on the VGND and VPWR side | gb, GATE | 1.55 | 0.42 |
| XNO, XPO | output inverter, qb to Q | qb | 1.17 | 0.42 |

Every device has L = 0.15 um. The NMOS are `nfet_01v8_lvt` and the PMOS `pfet_01v8`.

## Margins at SS

We take the hold margin as the static noise margin of the storing loop with GATE low and D at the
level opposite to the stored value. The loop is cut at the gates of the forward and feedback data
devices of the extracted cell, each half is swept at DC with its real load, and the largest square
in the stored value's lobe of the butterfly is the margin. Both stored values are run on one
instance of the cell, D low and then high, and the smaller counts, so a mismatch sample is one
latch. The row asks for 10 % of the supply.

The write deck holds the old value for 5 ms with GATE low, sets D to the new value half way
through, and gives one GATE pulse of 532 us, the high phase of the 80 FO4 clock at SS 0.3 V. D
returns to the old value a quarter period after GATE falls. Q drives four `nb_inv_1`, and GATE and
D move as 25 us ramps. The write time runs from GATE rising through 50 % to Q at 90 % of its
swing. The bit counts as written when Q is within 10 % of its new rail as GATE falls and still
2 ms later.

| supply (V) | hold, stored 1 / 0 (mV) | hold (% of supply) | write 0 to 1 (us) | write 1 to 0 (us) |
|---|---|---|---|---|
| 0.50 | 197.6 / 208.8 | 39.5 | 7.6 | 7.1 |
| 0.30 | 103.4 / 113.2 | 34.5 | 47.7 | 45.1 |
| 0.20 | 54.9 / 63.3 | 27.5 | 281.4 | 300.4 |

All figures are from `.venv/bin/python -m nudgebody.studies.latch_margins` on the netlist of
`signoff extract`, at 27 C, on the sizing landing's cell. Before that landing, with every NMOS at
1.26 um, the hold bench and the write deck under `signoff sim` printed the same figures as the
study; `signoff` runs them as its rows on every landing.

As a second method, `tests/test_latch_margins.py` puts two noise sources in series with the loop's
gate inputs, in opposite senses, and sweeps them until the state flips. At SS 0.3 V the flips came
at 103.35 and 113.13 mV against 103.37 and 113.15 mV from the butterfly (stored 1 and 0). At SS
0.2 V the two methods gave 54.94 and 63.26 mV against 54.94 and 63.27 mV.

## Mismatch

The `latch_hold_mismatch` row runs the same hold measurement on 20 mismatch samples at SS 0.2 V,
and every sample must hold 10 % of the supply. Signoff gives each sample a fixed seed. A sample
takes about 7 s on one core, so the row costs about 2.5 minutes.

| corner | nominal (% of supply) | least of 20 samples, stored 1 / 0 (mV) | least hold (% of supply) | sigma (% of supply) |
|---|---|---|---|---|
| SS | 27.5 | 37.1 / 45.8 | 18.6 | 3.6 |
| TT | 24.0 | 29.1 / 30.4 | 14.6 | 4.0 |

The SS figures are from `signoff run signoff/nudgebody.toml --only spec,faults` on the sizing
landing's cell. TT is not a row. Its figures are from `signoff sim signoff/nudgebody.toml
latch_hold --corner tt_027C_0v30 --samples 20 --at vdd=0.2` on the same cell. The least stored 1
and stored 0 come from different samples. The stored 1 is the weaker value in most samples, as
it is at nominal. Note that TT keeps less margin than SS under mismatch too.

## Lowest supply

The study steps the supply down from 0.5 V by 10 mV until the write or the hold fails.

| process | lowest supply (V) | hold there (% of supply) | slower write there (us) | what fails 10 mV lower |
|---|---|---|---|---|
| SS | 0.18 | 25.0 | 452.2 | write, 1 to 0 takes 558.7 us, longer than the 532 us pulse |
| TT | 0.14 | 12.7 | 236.5 | hold, 8.9 % of the supply |

At SS the write limits the supply, since the hold still has a quarter of the supply there. At TT
the hold margin is lower than at SS at every supply we ran (96.8 against 103.4 mV at 0.3 V, 48.1
against 54.9 mV at 0.2 V), so the hold row covers `tt_027C_0v30` at the same three supplies as
well as SS.

## Why the clocked feedback

We compared the cell with an unclocked variant for this study only, in
`tests/cases/nb_latch_unclocked.spice`. It keeps the same transmission gate, forward and output
inverters, and holds with an always-on feedback inverter of minimum size (0.42 um NMOS and PMOS).
Both run from their schematics, without parasitics, through the same hold measurement and write
deck (`.venv/bin/python -m nudgebody.studies.latch_margins compare`). The comparison was run before
the sizing landing, with every NMOS of both at 1.26 um, and not again.

| latch at SS | supply (V) | hold, stored 1 / 0 (mV) | write 0 to 1 (us) | write 1 to 0 (us) |
|---|---|---|---|---|
| clocked feedback | 0.30 | 107.7 / 107.5 | 29.6 | 27.6 |
| unclocked feedback | 0.30 | 119.2 / 79.0 | 26.2 | 39.1 |
| clocked feedback | 0.20 | 58.9 / 56.9 | 145.2 | 158.9 |
| unclocked feedback | 0.20 | 68.7 / 27.4 | 119.5 | 308.7 |

- The unclocked latch loses a quarter of the hold margin at 0.3 V and half of it at 0.2 V. Its
  keeper has equal NMOS and PMOS widths against the three to one of the forward inverter, so its
  butterfly is lopsided and the stored 0 suffers.
- Its 1 to 0 write fights the keeper's PMOS and is 1.4 times slower at 0.3 V and 1.9 times at
  0.2 V. Its 0 to 1 write is 11 to 18 % faster.
- It has two devices fewer.

The clocked feedback wins on the hold margin and on the slower write direction, which are the
figures the rows judge. A keeper with longer channels was not tried.

## Faults

| fault | patch | caught by |
|---|---|---|
| D and GATE pin labels exchanged in the layout only | `tests/faults/latch_d_gate_swap_layout.patch` | lvs |
| D and GATE exchanged in the schematic, the layout following | `tests/faults/latch_d_gate_swap.patch` | logic, with lvs passing |
| XNK1 and XNK2 cut to 0.42 um | `tests/faults/latch_feedback_cut.patch` | hold row at SS 0.2 V only, by 0.07 mV |
| the same cut, under mismatch | `tests/faults/latch_feedback_cut.patch` | mismatch hold row at SS 0.2 V, 9 of 20 samples under 10 % |

We measured the cut latch on the sizing landing's cell with the patch applied in a scratch copy
of the project. Its layout and netlist were rebuilt with `.venv/bin/python -m nudgebody.build gds
nb_latch_1` and `signoff extract signoff/nudgebody.toml nb_latch_1`, and the margins come from
`signoff sim signoff/nudgebody.toml latch_hold --corner CORNER --at vdd=0.5,0.3,0.2` at
`ss_027C_0v30` and `tt_027C_0v30`. The study's own header gave the same figures to 0.01 mV.

| supply (V) | SS, stored 1 / 0 (mV) | SS (% of supply) | TT, stored 1 / 0 (mV) | TT (% of supply) |
|---|---|---|---|---|
| 0.50 | 216.5 / 176.9 | 35.38 | 207.3 / 180.1 | 36.02 |
| 0.30 | 117.3 / 77.8 | 25.92 | 105.3 / 79.5 | 26.51 |
| 0.20 | 66.9 / 19.93 | 9.96 | 54.4 / 21.5 | 10.74 |

Only the stored 0 at SS 0.2 V falls under 10 %, with 19.93 mV against 20 mV. The nominal row
catches the fault by 0.07 mV, so a small shift of the cell, its extraction or the models can let
it through. On the same copy the noise sources of `tests/test_latch_margins.py` flipped the state
at 66.90 / 19.93 mV at SS 0.2 V and 117.27 / 77.78 mV at SS 0.3 V (stored 1 / 0), as the
butterfly did.

Mismatch makes the cut plain at SS 0.2 V. In the copy that `signoff run signoff/nudgebody.toml`
patched on this landing, 9 of the 20 samples fell under 10 % and sample 7 held 0 %. In one sample
the feedback half leaves m between 0.145 and 0.171 V whatever qb does, so that latch cannot hold a
0. The hold measurement first stopped there with "does not switch", and `signoff` counts a sample
without a value as an error, so the fault was not caught. A half that moves but never reaches across
the supply now closes its lobe, which counts 0 mV, and only a half that moves less than 5 % of the
supply across its sweep stops the run as a dead deck. A clean latch cannot pass the row with a closed
lobe, so the change eases nothing.

## Not run

- Mismatch beyond SS 0.2 V. The `latch_hold_mismatch` row covers that point only. The TT
  figures above are a single `signoff sim` run, and 0.3 and 0.5 V and the write deck are from the
  nominal models only.
- Temperatures other than 27 C, and the FF and skewed corners.
- GATE and D edges from real drivers. The deck uses 25 us ramps at every supply and corner.
