* acc16 hold race at the falling clk edge: master row opening against the word GATE closing

* TIMING
* The timeline is counted in FO4 of nb_inv_1 (python -m nudgebody.studies.fo4) at the slower process
* of each supply (ss_027C_0v30 at 0.3 V, tt_027C_0v50 at 0.5 V), so one deck serves every corner.
.param fo4 = {vdd < 0.4 ? 13.7u : 169n}
.param edge = {fo4 / 20}            $ into the port driver, which OpenSTA's driving cell takes as a step
.param trise = {fo4}
.param tdata = {trise + 5 * fo4}    $ the next sum reaches the master D once the master is closed
.param tfall = {trise + 12 * fo4}
.param tend = {tfall + 13 * fo4}   $ the words are judged here, a FO4 before the run ends

vpwr vpwr 0 {vdd}
vclk port 0 pwl(0 0 {trise} 0 {trise + edge} {vdd} {tfall} {vdd} {tfall + edge} 0)

* CLOCKS
* The clk port is driven by nb_buf_8, as in the SDC of python -m nudgebody.timing, so its slew follows
* the corner without a figure per corner (signoff takes no params on the included corners).
xport port clk vpwr 0 vpwr 0 nb_buf_8
xmaster_clock clk clk_n vpwr 0 vpwr 0 nb_inv_4
xclock_gate clk vpwr gated_clock vpwr 0 vpwr 0 nb_icg_1
xclock_driver gated_clock word_gate vpwr 0 vpwr 0 nb_buf_8

* LOADS
* Wire from the D_NET totals of build/block/results/6_final.spef. The pins left out of the deck are
* their Liberty capacitances in lib/nudgebody__tt_027C_0v30.lib, because 42 more latches made the
* analysis 17 times longer.
cclk clk 0 {14.0950f + 7 * 5.50712f}          $ clk, seven more nb_icg_1 CLK
cclk_n clk_n 0 {48.0042f + 14 * 4.91487f}     $ clk_n, 14 more master GATEs
cgated_clock gated_clock 0 1.0205f            $ gated_clock[0]
cword_gate word_gate 0 {57.1667f + 14 * 4.91487f}  $ word_gate[0], 14 more word GATEs
cup qup 0 {3.8762f + 7 * 2.54748f}           $ master[4], seven more word D pins
cdown qdown 0 {3.8762f + 7 * 2.54748f}       $ master[4], the same figure

* RACE, Q FROM 0 TO 1
vdup dup 0 pwl(0 0 {tdata} 0 {tdata + edge} {vdd})
xmaster_up dup clk_n qup vpwr 0 vpwr 0 nb_latch_1
xword_up qup word_gate wup vpwr 0 vpwr 0 nb_latch_1

* RACE, Q FROM 1 TO 0
vddown ddown 0 pwl(0 {vdd} {tdata} {vdd} {tdata + edge} 0)
xmaster_down ddown clk_n qdown vpwr 0 vpwr 0 nb_latch_1
xword_down qdown word_gate wdown vpwr 0 vpwr 0 nb_latch_1

.tran {fo4 / 100} {tend + fo4} 0 {fo4 / 5}

* FIGURES
* Positive when the master Q reaches 50 % of its new value after the word GATE has fallen through 50 %
.meas tran clk_fall trig v(clk) val={0.8 * vdd} fall=1 td={tfall} targ v(clk) val={0.2 * vdd} fall=1 td={tfall}
.meas tran up_race trig v(word_gate) val={vdd / 2} fall=1 td={tfall} targ v(qup) val={vdd / 2} rise=1 td={tfall}
.meas tran down_race trig v(word_gate) val={vdd / 2} fall=1 td={tfall} targ v(qdown) val={vdd / 2} fall=1 td={tfall}
.meas tran up_open find v(wup) at={tfall}
.meas tran down_open find v(wdown) at={tfall}
.meas tran up_end find v(wup) at={tend}
.meas tran down_end find v(wdown) at={tend}
.meas tran clk_slew_ns param='clk_fall * 1e9'
.meas tran margin_up_us param='up_race * 1e6'
.meas tran margin_down_us param='down_race * 1e6'
.meas tran margin_us param='min(up_race, down_race) * 1e6'
.meas tran kept_up param='(up_open < 0.1 * vdd) * (up_end < 0.1 * vdd)'
.meas tran kept_down param='(down_open > 0.9 * vdd) * (down_end > 0.9 * vdd)'
.meas tran kept param='kept_up * kept_down'
.end
