# acc16

acc16 is the accumulator that proves the library in a placed and routed block. Each cycle it reads one word of an 8 by 16 latch register file, adds the sample `x` to it in three 16-bit ripple-carry chains, and writes the GLBB chain's sum back into the word `waddr` when `we` is asserted. OpenROAD-flow-scripts places and routes it on our own platform, `platform/nudgebody/`, with the Liberty of `tt_027C_0v30`.

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | write clock; the word is written while clk is high |
| we | in | 1 | write enable |
| waddr | in | 3 | word written |
| raddr | in | 3 | word read |
| x | in | 16 | sample added to the word read |
| sum, cout | out | 16, 1 | rf[raddr] + x through the `nb_fa_glbb_1` chain |
| sum_zbb, cout_zbb | out | 16, 1 | the same sum through the `nb_fa_zbb_6` twin chain |
| sum_unit, cout_unit | out | 16, 1 | the same sum through the `nb_fa_zbb_1` chain |

## Operation

A master row of 16 `nb_latch_1` holds the GLBB sum while clk is low, its GATE driven by `nb_inv_4` from clk. Each word has an `nb_icg_1` whose enable is `we` and the decoded `waddr`, and an `nb_buf_8` that drives the 16 latch GATEs of the word, so the word takes the master row's value while clk is high. A word that is read and written in the same cycle therefore never closes a loop through an open latch. The sum of the inputs applied after one rising edge is written at the next.

Each bit's GLBB adder takes `x` through two `nb_inv_1` in series (`hold_delay_first` and
`hold_delay_second`). A new `x` arrives at the rising clk edge, and the two inverters hold its sum
back until `nb_inv_4` has closed the master row, so the written word takes the sum of the cycle
before (Block timing, section Hold race at the rising clk edge). The twin and the one-leg adder
take `x` directly, since they feed only ports.

The read path is one `nb_aoi22_glbb_1` for each pair of words and bit, selected by eight `nb_buf_8` drivers of the decoded `raddr`. Two `nb_nand2_1`, one `nb_nor2_1` and one `nb_inv_1` merge the four pairs into the bit. The twin's A and B inputs have their own `nb_buf_8`, so every load lies inside its driver's Liberty index. One `nb_tie_1` gives the carry-in of all three chains. The adders, read selects, clock gates, buffers and the read merge are instantiated by name; Yosys maps the latches through the platform's latch map and the decoders through ABC.

## Floorplan and flow

The core is 230 um by 208.08 um (500 sites by 34 rows). `floorplan.tcl` places every double-height cell as a bit-sliced column at the left edge of the core before the tap step: one double row a bit, bit 0 at the bottom, holding the bit's four read selects, its GLBB adder, a tap pair, its `nb_fa_zbb_6` and a second tap pair. The column is 129.72 um wide, which leaves 100.28 um of every row beside it. `tapcell -distance 14` then puts `nb_tap_1` into the rows beside the column.

The flow needed these settings, each explained where it is set:

- The clock cells and nets of the RTL are marked do-not-touch after synthesis, and clock tree synthesis is told to skip the 18 clock nets, because it would otherwise rebuild the clock that the hold race is analysed on. The PDN script lifts the mark while the supplies are connected, since `global_connect` passes over do-not-touch instances.
- The select and twin drivers and the hold delays are do-not-touch too, ports are not buffered, and timing-driven placement is off. Without these the flow removed 40 of the RTL's buffers and added 74 port buffers, and timing-driven placement buffered two operand nets that carry 41 fF against the 60 fF that `nb_inv_1` may drive.
- While the block is routed, `nb_fa_glbb_1` and `nb_fa_zbb_6` are treated as blocks. Their pins carry up to 82 shapes each, and the router's pin access for standard cells had not finished on them after 13 minutes. They are placed and fixed before then, and are CORE again after detailed routing.
- The cell LEFs carry no mcon shapes, so the router put its own mcon 0.06 um from a contact inside `nb_fa_glbb_1` and `nb_aoi22_glbb_1` (18 mcon.2 errors in Magic, 9 ct.2 in KLayout). Every mcon of the built GDS is therefore an obstruction while the block is routed, and the obstructions are removed after detailed routing.

`make block` runs every stage from synthesis to the final report into `build/block/`, from the committed LEF, Liberty and Verilog views and the built GDS, so it can run beside the characterisation. Bad inputs (a missing or garbled cell LEF or GDS, a Liberty without one of the cells, or an RTL that instantiates a cell outside the library) stop it with the file's name before anything is written.

## Figures

From `make block` on the poly.7 landing, as its flow reports them.

| figure | value |
|---|---|
| die area | 250.24 um x 232.56 um, 58,195.8 um2 |
| core area | 230.00 um x 208.08 um, 47,858.4 um2 |
| utilisation after clock tree synthesis (cells and taps, before fill) | 74.7 % |
| detailed-route wire length | 40,066 um |
| router DRC violations after the last iteration | 0 |
| antenna violations reported by the flow | 3 nets after global routing, 2 after detailed routing (side-area ratio 433 on met3 of `word[1][7]` and 545 on met4 of `word[1][8]`, against 400) |

| cell | instances |
|---|---|
| `nb_latch_1` | 144 |
| `nb_aoi22_glbb_1` | 64 |
| `nb_inv_1` | 56 |
| `nb_buf_8` | 48 |
| `nb_nand2_1` | 42 |
| `nb_nor2_1` | 32 |
| `nb_fa_glbb_1` | 16 |
| `nb_fa_zbb_6` | 16 |
| `nb_fa_zbb_1` | 16 |
| `nb_icg_1` | 8 |
| `nb_inv_4` | 1 |
| `nb_tie_1` | 1 |
| `nb_tap_1` | 204 |
| `nb_fill_1` | 4,293 |

The stage times of the poly.7 landing's run were taken on four cores. The run on two cores is the
hold-repair landing's, pinned to cores 6 and 7 beside ngspice runs on other cores, and was not
repeated.

| stage | 4 cores, poly.7 landing (s) | 2 cores, hold-repair landing (s) |
|---|---|---|
| synthesis | 4.8 | 4.0 |
| floorplan | 7.2 | 5.5 |
| placement | 8.6 | 7.5 |
| clock tree | 3.0 | 2.7 |
| routing | 75.8 | 52.0 |
| finish | 10.2 | 8.7 |
| total | 109.6 | 80.4 |

The library has no antenna diode, so the flow could not repair the two antenna nets that detailed routing left, and `signoff` does not judge antennas. The two nets are listed in `signoff/pending` as `block:antennas`.

## Verification

`signoff run signoff/nudgebody.toml --only routed`, pinned to cores 6 and 7, passes on the poly.7 landing's block: the block uses every row cell as drawn, Magic and KLayout find no DRC violation, and LVS matches 7,572 devices.

`tests/test_block.py` compares the routed block's count of `nb_inv_4` (1), `nb_icg_1` (8) and `nb_buf_8` (48) with the RTL's, and simulates both the synthesised netlist and the final routed netlist in iverilog with the cells' Verilog models and their typical delays. The testbench `acc16_tb.v` loads each word from seed 19, applies 400 vectors of writes, reads and sums at a 256 us clock, and compares all three sums and carries with a cycle model of the RTL before each rising edge. One vector in five reads and writes the same word. On the poly.7 landing's block both netlists match on every vector (320 writes, 116 of them to the word read).

`make timing` times the routed block in OpenSTA at the three corners, with the hold race at the falling clk edge, the hold of every master latch against its bit of `x`, and the grid test of loads and slews (`doc/timing.md`).
