* nb_fa_glbb_1 A to SUM rising at one grid point, after a history H, on the netlist with well junctions
.lib "MODELS" tt
.include "NETLIST"
.temp 27
.option gmin=1e-18 abstol=1e-15 chgtol=1e-19 trtol=1

.param vdd = 0.3
.param slew = 5u
.param ramp = {slew / 0.6}
.param hist = 400u
.param load = 5f

vpwr vpwr 0 {vdd}

* A falls, waits H, then rises; the side inputs are the two states in which SUM follows A
va a 0 pwl(0 {vdd} {ramp} {vdd} {2 * ramp} 0 {ramp + hist} 0 {2 * ramp + hist} {vdd})
vlow low 0 0
vhigh high 0 {vdd}

xlow a low low cout_low sum_low vpwr 0 nb_fa_glbb_1
xhigh a high high cout_high sum_high vpwr 0 nb_fa_glbb_1
csum_low sum_low 0 {load}
csum_high sum_high 0 {load}
ccout_low cout_low 0 0.5f
ccout_high cout_high 0 0.5f

.control
set num_threads=1
tran 20n 1.2m 0 8u
meas tran delay_low trig v(a) val=0.15 rise=1 targ v(sum_low) val=0.15 rise=1 td=400u
meas tran delay_high trig v(a) val=0.15 rise=1 targ v(sum_high) val=0.15 rise=1 td=400u
echo "delay_low = $&delay_low"
echo "delay_high = $&delay_high"
.endc
.end
