* nb_fa_glbb_1 CIN to COUT falling with A 1 and B 0 after CIN was held high for 20 ms, at 5 us and 5 fF, tt_027C_0v30
.lib "MODELS" tt
.include "NETLIST"
.temp 27
.option gmin=1e-18 abstol=1e-15 chgtol=1e-19 trtol=1

.param vdd = 0.3
.param slew = 5u
.param ramp = {slew / 0.6}
.param hist = 20m

vpwr vpwr 0 {vdd}

* CIN starts low, where the DC point is taken, rises one ramp later and falls after the history
vcin cin 0 pwl(0 0 {ramp} 0 {2 * ramp} {vdd} {ramp + hist} {vdd} {2 * ramp + hist} 0)
va a 0 {vdd}
vb b 0 0

x1 a b cin cout sum vpwr 0 nb_fa_glbb_1
ccout cout 0 5f
csum sum 0 0.5f

.control
set num_threads=1
tran 0.1u 20.5m 0 0.5u
meas tran delay trig v(cin) val=0.15 fall=1 td=20m targ v(cout) val=0.15 fall=1 td=20m
echo "delay = $&delay"
.endc
.end
