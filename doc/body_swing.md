# BBG body swing

Every gate of a GLBB cell has its own body net, which carries the p-well island of its NMOS and the
body n-well of its PMOS. A body-bias generator (BBG) drives that net from the gate's output through
two followers, an `nfet_01v8_lvt` with its drain on VPWR and a `pfet_01v8` with its drain on VGND,
both with their gates on the output and their sources on the body net. With the output high the
body rises and forward-biases the NMOS of the gate, which will pull down next, and with it low the
body falls and forward-biases the PMOS.

| cell | body net | driven by | transistors with their bulk on it |
|---|---|---|---|
| `nb_fa_glbb_1` | `vb_carry` | `cob`, the carry gate's output | 10 (carry gate) |
| `nb_fa_glbb_1` | `vb_sum` | `sb`, the sum gate's output | 14 (sum gate) |
| `nb_fa_glbb_1` | `vb_cout` | `COUT` | 2 (COUT inverter) |
| `nb_fa_glbb_1` | `vb_sout` | `SUM` | 2 (SUM inverter) |
| `nb_aoi22_glbb_1` | `vb_y` | `Y` | 8 |

The followers run in subthreshold, so a body net never reaches the rails. Its level is where the
follower's current meets the current of the source and drain junctions of the transistors on that
net, which are forward-biased by the body itself.

## Method

`python -m nudgebody.studies.body_swing` (`make body_swing`, outside CI) runs both cells on their
annotated netlists, with the well junctions as capacitors, from 0.2 V to 0.5 V in 50 mV steps at TT
and SS, 27 C. Every output carries 5 fF. At each point:

- The FO4 of `nb_inv_1` is measured with `nudgebody.studies.fo4`, and the period is 80 FO4. The input
  edges have the 20 to 80 % slew of the FO4 chain's own input.
- DC: an operating point at every input state. Every output must meet the cell's truth table
  within 10 % of the supply, or the cell is reported as "does not switch" with its levels. Each
  driver is taken as high or low against half the supply, and a driver farther than 10 % of the
  supply from its rail is listed. The high level of a body net is the least level over the states
  with its driver high, and the low level the greatest over the states with its driver low, so the
  swing given is the smallest.
- After one period: every single-input edge on which a driver switches is run from the operating
  point of the state before it, so the body starts settled at its opposite level. The body is
  sampled 80 FO4 after its driver crosses half the supply. The high level is the least over the
  rising edges and the low level the greatest over the falling ones. The time step is capped at a
  two-hundredth of the period (a cap of an eight-hundredth moved no level by more than 4 uV at
  tt_027C_0v50).
- Every operating point, the transients' own included, fails the run when a node lies more than
  50 mV outside the rails.

The runs are written under `build/study/body_swing/CORNER/`, and the figures to
`build/study/body_swing/results.json`. Points run in a process pool (`-j`), one ngspice process with
one thread a run.

## Levels

The levels below come from the run named at the end of this note. Each entry is the high level
over the low level, in V.

| corner | FO4 (us) | 80 FO4 (us) | input slew (us) |
|---|---|---|---|
| tt_027C_0v20 | 19.78 | 1583 | 19.25 |
| tt_027C_0v25 | 7.821 | 625.7 | 6.403 |
| tt_027C_0v30 | 3.204 | 256.3 | 2.361 |
| tt_027C_0v35 | 1.404 | 112.3 | 0.9837 |
| tt_027C_0v40 | 0.662 | 52.96 | 0.4593 |
| tt_027C_0v45 | 0.3296 | 26.37 | 0.2324 |
| tt_027C_0v50 | 0.169 | 13.52 | 0.122 |
| ss_027C_0v20 | 97.34 | 7787 | 82.01 |
| ss_027C_0v25 | 36.1 | 2888 | 27.29 |
| ss_027C_0v30 | 13.7 | 1096 | 9.672 |
| ss_027C_0v35 | 5.52 | 441.6 | 3.752 |
| ss_027C_0v40 | 2.41 | 192.8 | 1.625 |
| ss_027C_0v45 | 1.133 | 90.63 | 0.7728 |
| ss_027C_0v50 | 0.5608 | 44.86 | 0.3907 |

The FO4 at tt_027C_0v30, ss_027C_0v30 and tt_027C_0v50 (3204, 13700 and 169 ns) are those of the
block timing note, section Run.

`nb_fa_glbb_1` at DC:

| process | body net | 0.20 V | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V | 0.50 V |
|---|---|---|---|---|---|---|---|---|
| tt | vb_carry | 0.141 / 0.028 | 0.170 / 0.040 | 0.195 / 0.062 | 0.218 / 0.088 | 0.241 / 0.116 | 0.264 / 0.143 | 0.287 / 0.172 |
| tt | vb_cout | 0.150 / 0.020 | 0.188 / 0.028 | 0.219 / 0.044 | 0.244 / 0.067 | 0.267 / 0.094 | 0.290 / 0.121 | 0.313 / 0.149 |
| tt | vb_sout | 0.150 / 0.020 | 0.188 / 0.028 | 0.219 / 0.044 | 0.244 / 0.067 | 0.267 / 0.094 | 0.290 / 0.121 | 0.313 / 0.149 |
| tt | vb_sum | 0.137 / 0.033 | 0.165 / 0.043 | 0.189 / 0.066 | 0.213 / 0.093 | 0.235 / 0.120 | 0.258 / 0.148 | 0.281 / 0.176 |
| ss | vb_carry | 0.125 / 0.047 | 0.149 / 0.069 | 0.171 / 0.095 | 0.194 / 0.122 | 0.216 / 0.148 | 0.239 / 0.175 | 0.262 / 0.202 |
| ss | vb_cout | 0.146 / 0.034 | 0.173 / 0.052 | 0.197 / 0.076 | 0.219 / 0.103 | 0.242 / 0.130 | 0.265 / 0.157 | 0.287 / 0.184 |
| ss | vb_sout | 0.146 / 0.034 | 0.173 / 0.052 | 0.197 / 0.076 | 0.219 / 0.103 | 0.242 / 0.130 | 0.265 / 0.157 | 0.287 / 0.184 |
| ss | vb_sum | 0.120 / 0.049 | 0.143 / 0.073 | 0.166 / 0.099 | 0.189 / 0.125 | 0.211 / 0.152 | 0.234 / 0.178 | 0.256 / 0.205 |

`nb_fa_glbb_1` one 80 FO4 period after the driver switched:

| process | body net | 0.20 V | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V | 0.50 V |
|---|---|---|---|---|---|---|---|---|
| tt | vb_carry | 0.135 / 0.033 | 0.155 / 0.058 | 0.173 / 0.091 | 0.191 / 0.125 | 0.212 / 0.158 | 0.234 / 0.190 | 0.257 / 0.222 |
| tt | vb_cout | 0.148 / 0.021 | 0.174 / 0.040 | 0.193 / 0.071 | 0.212 / 0.105 | 0.232 / 0.138 | 0.255 / 0.170 | 0.278 / 0.202 |
| tt | vb_sout | 0.148 / 0.021 | 0.174 / 0.040 | 0.193 / 0.072 | 0.211 / 0.106 | 0.232 / 0.140 | 0.254 / 0.173 | 0.277 / 0.206 |
| tt | vb_sum | 0.130 / 0.040 | 0.150 / 0.063 | 0.167 / 0.096 | 0.186 / 0.129 | 0.207 / 0.161 | 0.230 / 0.192 | 0.253 / 0.222 |
| ss | vb_carry | 0.124 / 0.050 | 0.145 / 0.079 | 0.163 / 0.111 | 0.182 / 0.143 | 0.202 / 0.172 | 0.223 / 0.199 | 0.246 / 0.225 |
| ss | vb_cout | 0.144 / 0.036 | 0.166 / 0.063 | 0.184 / 0.096 | 0.202 / 0.129 | 0.222 / 0.160 | 0.244 / 0.189 | 0.267 / 0.216 |
| ss | vb_sout | 0.144 / 0.036 | 0.166 / 0.063 | 0.184 / 0.097 | 0.201 / 0.131 | 0.220 / 0.163 | 0.241 / 0.194 | 0.263 / 0.223 |
| ss | vb_sum | 0.119 / 0.053 | 0.140 / 0.082 | 0.159 / 0.112 | 0.178 / 0.142 | 0.199 / 0.170 | 0.222 / 0.197 | 0.246 / 0.223 |

`nb_aoi22_glbb_1` at DC:

| process | body net | 0.20 V | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V | 0.50 V |
|---|---|---|---|---|---|---|---|---|
| tt | vb_y | 0.142 / 0.025 | 0.173 / 0.033 | 0.198 / 0.052 | 0.221 / 0.077 | 0.244 / 0.104 | 0.267 / 0.131 | 0.290 / 0.159 |
| ss | vb_y | 0.128 / 0.039 | 0.151 / 0.059 | 0.174 / 0.084 | 0.197 / 0.111 | 0.219 / 0.137 | 0.242 / 0.164 | 0.265 / 0.191 |

`nb_aoi22_glbb_1` one 80 FO4 period after the driver switched:

| process | body net | 0.20 V | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V | 0.50 V |
|---|---|---|---|---|---|---|---|---|
| tt | vb_y | 0.138 / 0.029 | 0.160 / 0.051 | 0.179 / 0.083 | 0.198 / 0.117 | 0.218 / 0.149 | 0.241 / 0.179 | 0.265 / 0.208 |
| ss | vb_y | 0.127 / 0.044 | 0.148 / 0.072 | 0.168 / 0.103 | 0.187 / 0.134 | 0.208 / 0.162 | 0.230 / 0.188 | 0.254 / 0.212 |

Both cells switch at every point. The body nets never come near the rails. The high level is 0.51 to
0.75 times the supply and the low level 0.10 to 0.41 times. The DC swing is 52 to 65 % of the supply
at tt_027C_0v20 and falls to 21 to 33 % at tt_027C_0v50, and to 10 to 21 % at ss_027C_0v50. The
bare BBG's swing shrinks far less (below, its ratio to the in-cell swing grows from 1.04 to 1.19 at
tt_027C_0v20 to 2.38 to 3.74 at tt_027C_0v50), so it is the body network, whose junctions the body
forward-biases, that holds the level back as the supply rises. `vb_cout` and `vb_sout`, which carry
only the two transistors of an output inverter, swing the most, and `vb_carry` and `vb_sum`, with 10
and 14 transistors, the least.

One 80 FO4 period keeps 86 to 97 % of the DC swing at 0.2 V, 58 to 73 % at 0.3 V and 30 to 57 % at
0.5 V. The period shrinks with the supply faster than the body's time to follow does, so at 0.5 V the
body has covered less of its swing when the next edge can come. A single exponential with the
characterisation's slowest body time constant (312 us for `vb_y` at tt_027C_0v30, in the characterisation
note, section Internal energy) would give 56 % after 256 us, where the period runs show 79 to 87 % for
`vb_y`. The follower is strongly on just after the edge and slows as the body closes in, so the early
part of the swing is fast. The study's period job, run once more for `vb_y` after A1 falls from
A1 = A2 = 1 at tt_027C_0v30, read 24 % of the swing 2 us after the output switched, 60 % after 50 us,
87 % after 256 us and 97 % after 600 us.

At tt_027C_0v20 the internal node `sb` of the adder sits at 25.6 mV with A = B = CIN = 1, 12.8 % of the
supply from VGND, where every other driver lies within 10 % of its rail. SUM still meets its truth
table within 10 %, so the adder is counted as switching there, and the study lists the weak driver
under its table. A cell whose outputs miss their truth table by more than 10 % of the supply is
reported as "does not switch" with its levels instead of a row of figures.

## Cross-check

The in-cell levels are checked against a DC operating point of the BBG alone, loaded by its own
extracted body network: both followers and every transistor whose bulk is that body net, copied
from the annotated netlist. Every other net of those transistors (the driver, the inputs, the
internal stack nodes and the outputs) is pinned by a source at its level in the whole cell's
operating point, and the rails are ideal. The capacitors on the body net carry no current at DC and
are left out. The same deck is also run with the followers alone, as a bare BBG.

| corner | loaded BBG against the whole cell, greatest difference (mV) | bare BBG level over the whole cell's | bare BBG swing over the whole cell's |
|---|---|---|---|
| tt_027C_0v20 | 0.001 | 0.72 to 1.11 | 1.04 to 1.19 |
| tt_027C_0v25 | 0.001 | 0.48 to 1.20 | 1.12 to 1.46 |
| tt_027C_0v30 | 0.001 | 0.35 to 1.29 | 1.27 to 1.80 |
| tt_027C_0v35 | 0.001 | 0.29 to 1.37 | 1.50 to 2.21 |
| tt_027C_0v40 | 0.001 | 0.25 to 1.43 | 1.77 to 2.66 |
| tt_027C_0v45 | 0.001 | 0.23 to 1.49 | 2.07 to 3.17 |
| tt_027C_0v50 | 0.000 | 0.22 to 1.53 | 2.38 to 3.74 |
| ss_027C_0v20 | 0.002 | 0.51 to 1.36 | 1.24 to 1.95 |
| ss_027C_0v25 | 0.002 | 0.39 to 1.46 | 1.51 to 2.57 |
| ss_027C_0v30 | 0.001 | 0.33 to 1.54 | 1.86 to 3.31 |
| ss_027C_0v35 | 0.001 | 0.30 to 1.60 | 2.28 to 4.18 |
| ss_027C_0v40 | 0.001 | 0.27 to 1.65 | 2.73 to 5.16 |
| ss_027C_0v45 | 0.001 | 0.26 to 1.69 | 3.23 to 6.28 |
| ss_027C_0v50 | 0.001 | 0.25 to 1.72 | 3.77 to 7.56 |

The loaded BBG meets the whole cell within 2 uV, the resolution of the levels that ngspice prints,
at every point, body net and input state, because at DC nothing else reaches the body net. A
difference would point to a body net read at the wrong node or in the wrong state, or to a current
path that the netlist hides. The check does not test the transistor models, since both sides use
the same ones. The study fails when the two differ by more than 0.5 % of the supply (1.5 mV at
0.3 V), which a level off by a factor of two exceeds at every point. The bare BBG misses by far more,
which is why it is no check: at tt_027C_0v30 its levels are 0.35 to 1.29 times the in-cell ones and
its swing 1.27 to 1.80 times the in-cell swing, and at ss_027C_0v50 its swing reaches 7.56 times.

## Well junctions at 0.5 V

The annotated netlist carries the well junctions as linear capacitors, which pass no DC current. At
0.5 V the study therefore writes a second netlist from the one that `signoff extract` writes, with
the junctions as the kit's diode cards `diode_pw2dn` and `diode_pd2nw` under our own names and
without their series resistance (`nudgebody.junctions`, diode form), and runs the operating point
of every input state on it.

| corner | cell | body net | island to deep n-well (fA), hand | n-well to substrate (fA), hand | level change from the capacitors (mV) | followers (pA) |
|---|---|---|---|---|---|---|
| tt_027C_0v50 | nb_fa_glbb_1 | vb_carry | 0.209, 0.211 | 0.035, 0.035 | 0.001 | 36.26 |
| tt_027C_0v50 | nb_fa_glbb_1 | vb_cout | 0.116, 0.117 | 0.019, 0.020 | 0.001 | 15.63 |
| tt_027C_0v50 | nb_fa_glbb_1 | vb_sout | 0.116, 0.117 | 0.019, 0.020 | 0.001 | 15.63 |
| tt_027C_0v50 | nb_fa_glbb_1 | vb_sum | 0.234, 0.237 | 0.042, 0.043 | 0.001 | 43.37 |
| tt_027C_0v50 | nb_aoi22_glbb_1 | vb_y | 0.189, 0.191 | 0.031, 0.031 | 0.001 | 32.98 |
| ss_027C_0v50 | nb_fa_glbb_1 | vb_carry | 0.209, 0.211 | 0.035, 0.035 | 0.001 | 15.65 |
| ss_027C_0v50 | nb_fa_glbb_1 | vb_cout | 0.116, 0.117 | 0.019, 0.020 | 0.001 | 6.88 |
| ss_027C_0v50 | nb_fa_glbb_1 | vb_sout | 0.116, 0.117 | 0.019, 0.020 | 0.001 | 6.88 |
| ss_027C_0v50 | nb_fa_glbb_1 | vb_sum | 0.234, 0.237 | 0.042, 0.043 | 0.001 | 18.54 |
| ss_027C_0v50 | nb_aoi22_glbb_1 | vb_y | 0.189, 0.191 | 0.031, 0.031 | 0.001 | 14.32 |

Both junctions stay reverse-biased, because every body net lies between the rails, so each passes
its saturation current. By hand, the island of `vb_sum` (16.75 um2, 16.52 um) gives
js A + jsw P = 0.37 fA at the card's reference of 30 C, or 0.24 fA at 27 C with the card's eg, xti
and n, against 0.234 fA simulated. The study computes this hand value at the state of the greatest
current and fails when the two are more than 10 % apart. The cards' js and jsw do not change with
the process corner and both junctions are saturated, so SS gives the same currents as TT to three
digits. Moving from the capacitors to the diodes shifts no body level by more than 1 uV.

The last column is the current that the followers of the loaded BBG (section Cross-check) drive
into the body network, the greatest over the input states, read from a zero-volt source between the
followers and the body net. It flows into the body with the driver high and out of it with the
driver low, and at 7 to 43 pA it is about five orders of magnitude above the well junctions'. The
current that holds the body back therefore flows into the transistors on the body net, which the
extracted netlist already carries, and not into the well junctions. This current has no check of
its own beyond its sign, which the tests hold, and the level it sets, which the cross-check holds.

## Run

All figures in this note come from one run of the study on this branch at commit 8b199cc, pinned
to two cores:

```
taskset -c 6,7 .venv/bin/python -m nudgebody.studies.body_swing -j 2
```

It used the extracted and annotated netlists, GDS and well records that were in `build/` at the
time, copied from the main tree, since no `make` ran in this clone. The 14 points took 20 to 30 s
each, 170 s of wall time and 309 CPU s in all. `make body_swing` runs the same study with one
worker per core, after rebuilding any view that is out of date.

## Tests

`tests/test_body_swing.py` runs three simulations at tt_027C_0v50:

- The cross-check, where the loaded BBG of every body net of `nb_fa_glbb_1` must meet the whole cell
  within 0.5 % of the supply in every input state, the bare BBG must miss that limit on every body
  net, and the followers' current must flow into the body with the driver high and out of it with
  the driver low.
- The adder's junction currents in the diode form against the hand value.
- One edge (A rising from A = B = CIN = 0), after which `vb_sout` and `vb_sum` must have moved 30 to
  95 % of their DC swing in 13.5 us.

The other cases cover a level just past each limit (the truth table, the cross-check, the junction
current and the FO4 guess), the pick of each high and low level and of each greatest difference in
both orders, and a missing or garbled netlist, which must fail naming the file. The file takes about
5 to 6 CPU s on cores 6 and 7, about 1 s of it pytest's own start.
