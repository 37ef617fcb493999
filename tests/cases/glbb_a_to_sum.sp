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

* SUM rises in four states: A rising with B = CIN, H after A has finished falling, and A falling
* with B and CIN apart, H after A has finished rising
va a 0 pwl(0 {vdd} {ramp} {vdd} {2 * ramp} 0 {2 * ramp + hist} 0 {3 * ramp + hist} {vdd})
vna na 0 pwl(0 0 {ramp} 0 {2 * ramp} {vdd} {2 * ramp + hist} {vdd} {3 * ramp + hist} 0)
vlow low 0 0
vhigh high 0 {vdd}

xlow a low low cout_low sum_low vpwr 0 nb_fa_glbb_1
xhigh a high high cout_high sum_high vpwr 0 nb_fa_glbb_1
xbc na low high cout_bc sum_bc vpwr 0 nb_fa_glbb_1
xcb na high low cout_cb sum_cb vpwr 0 nb_fa_glbb_1
csum_low sum_low 0 {load}
csum_high sum_high 0 {load}
csum_bc sum_bc 0 {load}
csum_cb sum_cb 0 {load}
ccout_low cout_low 0 0.5f
ccout_high cout_high 0 0.5f
ccout_bc cout_bc 0 0.5f
ccout_cb cout_cb 0 0.5f

.control
set num_threads=1
tran 20n 1.2m 0 8u
meas tran delay_low trig v(a) val=0.15 rise=1 targ v(sum_low) val=0.15 rise=1 td=400u
meas tran delay_high trig v(a) val=0.15 rise=1 targ v(sum_high) val=0.15 rise=1 td=400u
meas tran delay_bc trig v(na) val=0.15 fall=1 targ v(sum_bc) val=0.15 rise=1 td=400u
meas tran delay_cb trig v(na) val=0.15 fall=1 targ v(sum_cb) val=0.15 rise=1 td=400u
echo "delay_low = $&delay_low"
echo "delay_high = $&delay_high"
echo "delay_bc = $&delay_bc"
echo "delay_cb = $&delay_cb"
.endc
.end
