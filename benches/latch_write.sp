* nb_latch_1 write: one GATE pulse after a long hold of the opposite value, in both directions

* TIMING
.param ramp = 25u               $ GATE and D edges, 0 to 100 %
.param pulse = 532u             $ GATE high from 50 % to 50 %, the high phase of the 80 FO4 clock at SS 0.3 V
.param hold = 5m                $ the old value is held this long before the write
.param tclose = 50u             $ GATE falls and the old value is held from here
.param tdata = {tclose + hold / 2}
.param topen = {tclose + hold}
.param tshut = {topen + pulse}
.param tback = {tshut + 266u}   $ D returns to the old value a quarter period after GATE falls
.param tend = {tshut + 2m}

vpwr vpwr 0 {vdd}
vgate gate 0 pwl(0 {vdd} {tclose - ramp / 2} {vdd} {tclose + ramp / 2} 0
+ {topen - ramp / 2} 0 {topen + ramp / 2} {vdd} {tshut - ramp / 2} {vdd} {tshut + ramp / 2} 0)

* Q FROM 0 TO 1
vdup dup 0 pwl(0 0 {tdata} 0 {tdata + ramp} {vdd} {tback} {vdd} {tback + ramp} 0)
xup dup gate qup vpwr 0 vpwr 0 nb_latch_1
xup0 qup up0 vpwr 0 vpwr 0 nb_inv_1
xup1 qup up1 vpwr 0 vpwr 0 nb_inv_1
xup2 qup up2 vpwr 0 vpwr 0 nb_inv_1
xup3 qup up3 vpwr 0 vpwr 0 nb_inv_1

* Q FROM 1 TO 0
vddown ddown 0 pwl(0 {vdd} {tdata} {vdd} {tdata + ramp} 0 {tback} 0 {tback + ramp} {vdd})
xdown ddown gate qdown vpwr 0 vpwr 0 nb_latch_1
xdown0 qdown down0 vpwr 0 vpwr 0 nb_inv_1
xdown1 qdown down1 vpwr 0 vpwr 0 nb_inv_1
xdown2 qdown down2 vpwr 0 vpwr 0 nb_inv_1
xdown3 qdown down3 vpwr 0 vpwr 0 nb_inv_1

.tran 1u {tend} 0 2u

* FIGURES
.meas tran up_time trig v(gate) val={vdd / 2} rise=1 td={topen - ramp} targ v(qup) val={0.9 * vdd} rise=1 td={topen - ramp}
.meas tran down_time trig v(gate) val={vdd / 2} rise=1 td={topen - ramp} targ v(qdown) val={0.1 * vdd} fall=1 td={topen - ramp}
.meas tran up_shut find v(qup) at={tshut}
.meas tran down_shut find v(qdown) at={tshut}
.meas tran up_end find v(qup) at={tend}
.meas tran down_end find v(qdown) at={tend}
.meas tran write_up_us param='up_time * 1e6'
.meas tran write_down_us param='down_time * 1e6'
.meas tran write_us param='max(up_time, down_time) * 1e6'
.meas tran written_up param='(up_shut > 0.9 * vdd) * (up_end > 0.9 * vdd)'
.meas tran written_down param='(down_shut < 0.1 * vdd) * (down_end < 0.1 * vdd)'
.meas tran written param='written_up * written_down'
.end
