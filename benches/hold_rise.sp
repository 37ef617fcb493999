* acc16 hold race at the rising clk edge: the GLBB sum of x[15] against the master row closing

* TIMING
* FO4 of nb_inv_1 at the slower process of each supply, as in the falling-edge race
.param fo4 = {vdd < 0.4 ? 13.7u : 169n}
.param edge = {fo4 / 20}            $ into the port drivers
.param history = 400u               $ step_ns of signoff/nudgebody.toml
.param tedge = {history + fo4}      $ x and clk change together
.param tjudge = {tedge + 12 * fo4}
.param tend = {tjudge + fo4}

* The operating point is the settled state of every input, the longest history that the adder can
* have and its fastest, and every input is then held for H more before the edge. After a history of
* exactly H, as in the Liberty, the sum comes later (characterisation note, section Settled library).
vpwr vpwr 0 {vdd}
vclk port 0 pwl(0 0 {tedge} 0 {tedge + edge} {vdd})

* CLOCKS
* The clk port is driven by nb_buf_8, as in the SDC of python -m nudgebody.timing. Every enable is
* low, so no gated clock switches.
xport port clk vpwr 0 vpwr 0 nb_buf_8
xmaster_clock clk clk_n vpwr 0 vpwr 0 nb_inv_4
xclock_gate clk 0 gated_clock vpwr 0 vpwr 0 nb_icg_1

* Wire from the D_NET totals of build/block/results/6_final.spef, and the pins left out of the deck
* as their Liberty capacitances in lib/nudgebody__tt_027C_0v30.lib
cclk clk 0 {14.0950f + 7 * 5.50712f}          $ clk, seven more nb_icg_1 CLK
cclk_n clk_n 0 {48.0042f + 8 * 4.91487f}      $ clk_n, eight more master GATEs
cgated_clock gated_clock 0 {1.0205f + 5.2044f}  $ gated_clock[0], clock_driver A

* BIT 15
* The operand and the carry-in are held, and x[15] has its own port driver. The GLBB adder takes
* x[15] through the two hold delays of its slice. Every net takes the figures of bit 15 in the SPEF.
.subckt bit15 clk_n sum q vpwr operand=0 carry=0 before=0
vx port 0 pwl(0 {before * vdd} {tedge} {before * vdd} {tedge + edge} {(1 - before) * vdd})
va a 0 {operand * vdd}
vcin cin 0 {carry * vdd}
xport port x vpwr 0 vpwr 0 nb_buf_8
xhold_delay_first x late_n vpwr 0 vpwr 0 nb_inv_1
xhold_delay_second late_n late vpwr 0 vpwr 0 nb_inv_1
xadder_glbb a late cin cout sum vpwr 0 nb_fa_glbb_1
xadder_unit a x cin cout_unit sum_unit vpwr 0 vpwr 0 nb_fa_zbb_1
xtwin_b_driver x twin_b vpwr 0 vpwr 0 nb_buf_8
xmaster sum clk_n q vpwr 0 vpwr 0 nb_latch_1
cx x 0 6.6105f                                $ x[15]
clate_n late_n 0 0.7602f                      $ slices[15].late_n
clate late 0 1.4366f                          $ slices[15].late
csum sum 0 10.6156f                           $ sum[15]
ccout cout 0 3.5957f                          $ cout
csum_unit sum_unit 0 1.1178f                  $ sum_unit[15]
ccout_unit cout_unit 0 1.3645f                $ cout_unit
ctwin_b twin_b 0 {1.8348f + 67.4795f}         $ slices[15].twin_b, adder_zbb B
cq q 0 {13.8795f + 8 * 2.54748f}              $ master[15], eight word D pins
.ends

* CASES
* With A equal to CIN the sum follows x[15], otherwise it is its inverse
xrise_a0_cin0 clk_n sum_rise_a0_cin0 q_rise_a0_cin0 vpwr bit15 operand=0 carry=0 before=0
xrise_a0_cin1 clk_n sum_rise_a0_cin1 q_rise_a0_cin1 vpwr bit15 operand=0 carry=1 before=0
xrise_a1_cin0 clk_n sum_rise_a1_cin0 q_rise_a1_cin0 vpwr bit15 operand=1 carry=0 before=0
xrise_a1_cin1 clk_n sum_rise_a1_cin1 q_rise_a1_cin1 vpwr bit15 operand=1 carry=1 before=0
xfall_a0_cin0 clk_n sum_fall_a0_cin0 q_fall_a0_cin0 vpwr bit15 operand=0 carry=0 before=1
xfall_a0_cin1 clk_n sum_fall_a0_cin1 q_fall_a0_cin1 vpwr bit15 operand=0 carry=1 before=1
xfall_a1_cin0 clk_n sum_fall_a1_cin0 q_fall_a1_cin0 vpwr bit15 operand=1 carry=0 before=1
xfall_a1_cin1 clk_n sum_fall_a1_cin1 q_fall_a1_cin1 vpwr bit15 operand=1 carry=1 before=1

* The step cap is the characteriser's, H / 50. FO4 / 5 made the hold of H about nine times longer to
* simulate at 0.5 V and moved no margin by more than 0.4 ns.
.tran {fo4 / 100} {tend} 0 {history / 50}

* FIGURES
* Times from the clk port source at 50 %. A margin is positive when the sum reaches 50 % of its new
* value after clk_n has fallen through 50 %.
.meas tran clk_n_fall trig v(port) val={vdd / 2} rise=1 td={tedge} targ v(clk_n) val={vdd / 2} fall=1 td={tedge}
.meas tran clk_n_us param='clk_n_fall * 1e6'

.meas tran race_rise_a0_cin0 trig v(clk_n) val={vdd / 2} fall=1 td={tedge} targ v(sum_rise_a0_cin0) val={vdd / 2} rise=1 td={tedge}
.meas tran race_rise_a0_cin1 trig v(clk_n) val={vdd / 2} fall=1 td={tedge} targ v(sum_rise_a0_cin1) val={vdd / 2} fall=1 td={tedge}
.meas tran race_rise_a1_cin0 trig v(clk_n) val={vdd / 2} fall=1 td={tedge} targ v(sum_rise_a1_cin0) val={vdd / 2} fall=1 td={tedge}
.meas tran race_rise_a1_cin1 trig v(clk_n) val={vdd / 2} fall=1 td={tedge} targ v(sum_rise_a1_cin1) val={vdd / 2} rise=1 td={tedge}
.meas tran race_fall_a0_cin0 trig v(clk_n) val={vdd / 2} fall=1 td={tedge} targ v(sum_fall_a0_cin0) val={vdd / 2} fall=1 td={tedge}
.meas tran race_fall_a0_cin1 trig v(clk_n) val={vdd / 2} fall=1 td={tedge} targ v(sum_fall_a0_cin1) val={vdd / 2} rise=1 td={tedge}
.meas tran race_fall_a1_cin0 trig v(clk_n) val={vdd / 2} fall=1 td={tedge} targ v(sum_fall_a1_cin0) val={vdd / 2} rise=1 td={tedge}
.meas tran race_fall_a1_cin1 trig v(clk_n) val={vdd / 2} fall=1 td={tedge} targ v(sum_fall_a1_cin1) val={vdd / 2} fall=1 td={tedge}
.meas tran margin_rise_a0_cin0_us param='race_rise_a0_cin0 * 1e6'
.meas tran margin_rise_a0_cin1_us param='race_rise_a0_cin1 * 1e6'
.meas tran margin_rise_a1_cin0_us param='race_rise_a1_cin0 * 1e6'
.meas tran margin_rise_a1_cin1_us param='race_rise_a1_cin1 * 1e6'
.meas tran margin_fall_a0_cin0_us param='race_fall_a0_cin0 * 1e6'
.meas tran margin_fall_a0_cin1_us param='race_fall_a0_cin1 * 1e6'
.meas tran margin_fall_a1_cin0_us param='race_fall_a1_cin0 * 1e6'
.meas tran margin_fall_a1_cin1_us param='race_fall_a1_cin1 * 1e6'
.meas tran margin_rise_us param='min(min(race_rise_a0_cin0, race_rise_a0_cin1), min(race_rise_a1_cin0, race_rise_a1_cin1)) * 1e6'
.meas tran margin_fall_us param='min(min(race_fall_a0_cin0, race_fall_a0_cin1), min(race_fall_a1_cin0, race_fall_a1_cin1)) * 1e6'
.meas tran margin_us param='min(margin_rise_us, margin_fall_us)'

* Each sum has reached its new value, and the master holds the old one: 0 where A equals CIN and
* x[15] rises, or A differs and it falls
.meas tran sum_end_rise_a0_cin0 find v(sum_rise_a0_cin0) at={tjudge}
.meas tran sum_end_rise_a0_cin1 find v(sum_rise_a0_cin1) at={tjudge}
.meas tran sum_end_rise_a1_cin0 find v(sum_rise_a1_cin0) at={tjudge}
.meas tran sum_end_rise_a1_cin1 find v(sum_rise_a1_cin1) at={tjudge}
.meas tran sum_end_fall_a0_cin0 find v(sum_fall_a0_cin0) at={tjudge}
.meas tran sum_end_fall_a0_cin1 find v(sum_fall_a0_cin1) at={tjudge}
.meas tran sum_end_fall_a1_cin0 find v(sum_fall_a1_cin0) at={tjudge}
.meas tran sum_end_fall_a1_cin1 find v(sum_fall_a1_cin1) at={tjudge}
.meas tran q_end_rise_a0_cin0 find v(q_rise_a0_cin0) at={tjudge}
.meas tran q_end_rise_a0_cin1 find v(q_rise_a0_cin1) at={tjudge}
.meas tran q_end_rise_a1_cin0 find v(q_rise_a1_cin0) at={tjudge}
.meas tran q_end_rise_a1_cin1 find v(q_rise_a1_cin1) at={tjudge}
.meas tran q_end_fall_a0_cin0 find v(q_fall_a0_cin0) at={tjudge}
.meas tran q_end_fall_a0_cin1 find v(q_fall_a0_cin1) at={tjudge}
.meas tran q_end_fall_a1_cin0 find v(q_fall_a1_cin0) at={tjudge}
.meas tran q_end_fall_a1_cin1 find v(q_fall_a1_cin1) at={tjudge}
.meas tran kept_rise_a0_cin0 param='(sum_end_rise_a0_cin0 > 0.9 * vdd) * (q_end_rise_a0_cin0 < 0.1 * vdd)'
.meas tran kept_rise_a0_cin1 param='(sum_end_rise_a0_cin1 < 0.1 * vdd) * (q_end_rise_a0_cin1 > 0.9 * vdd)'
.meas tran kept_rise_a1_cin0 param='(sum_end_rise_a1_cin0 < 0.1 * vdd) * (q_end_rise_a1_cin0 > 0.9 * vdd)'
.meas tran kept_rise_a1_cin1 param='(sum_end_rise_a1_cin1 > 0.9 * vdd) * (q_end_rise_a1_cin1 < 0.1 * vdd)'
.meas tran kept_fall_a0_cin0 param='(sum_end_fall_a0_cin0 < 0.1 * vdd) * (q_end_fall_a0_cin0 > 0.9 * vdd)'
.meas tran kept_fall_a0_cin1 param='(sum_end_fall_a0_cin1 > 0.9 * vdd) * (q_end_fall_a0_cin1 < 0.1 * vdd)'
.meas tran kept_fall_a1_cin0 param='(sum_end_fall_a1_cin0 > 0.9 * vdd) * (q_end_fall_a1_cin0 < 0.1 * vdd)'
.meas tran kept_fall_a1_cin1 param='(sum_end_fall_a1_cin1 < 0.1 * vdd) * (q_end_fall_a1_cin1 > 0.9 * vdd)'
.meas tran kept param='kept_rise_a0_cin0 * kept_rise_a0_cin1 * kept_rise_a1_cin0 * kept_rise_a1_cin1 * kept_fall_a0_cin0 * kept_fall_a0_cin1 * kept_fall_a1_cin0 * kept_fall_a1_cin1'
.end
