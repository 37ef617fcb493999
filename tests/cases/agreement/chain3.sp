* Three-stage GLBB carry chain of chain3.v and chain3.spef at tt_027C_0v50: a rising ripple from x[0] to cout after a 400 us hold

.lib "build/models/sky130_tt.lib.spice" tt
.temp 27
.option gmin=1e-18 abstol=1e-15 chgtol=1e-19 trtol=1
.param vdd = 0.5
.include "build/annotated/nb_fa_glbb_1.spice"

* TIMING
.param ramp = 71.667n             $ 0 to 100 % of the first slew of the index, 43 ns from 20 to 80 %
.param t1 = ramp
.param t2 = {t1 + 400u}           $ the history H
.param tend = {t2 + 20u}

vvdd vdd 0 {vdd}

* INPUTS: a 0 and x 0 before the launch, a 7 and x 1 after it, and the DC point at the latter
vx0 x0 0 pwl(0 {vdd} {t1} {vdd} {t1 + ramp} 0 {t2} 0 {t2 + ramp} {vdd})
va0 a0 0 pwl(0 {vdd} {t1} {vdd} {t1 + ramp} 0 {t2} 0 {t2 + ramp} {vdd})
va1 a1 0 pwl(0 {vdd} {t1} {vdd} {t1 + ramp} 0 {t2} 0 {t2 + ramp} {vdd})
va2 a2 0 pwl(0 {vdd} {t1} {vdd} {t1 + ramp} 0 {t2} 0 {t2 + ramp} {vdd})
vx1 x1 0 0
vx2 x2 0 0
vcin cin 0 0

* NET x[0]: 1 fF at the port, 2 fF and a 1 fF coupling at bit0 B, 50 ohm between
cx0 x0 0 1f
rx0 x0 b0 50
cb0 b0 0 3f

* NET carry1
cc1d c1d 0 2f
rc1a c1d c1m 40
cc1m c1m 0 1f
rc1b c1m c1 60
cc1 c1 0 2f

* NET carry2
cc2d c2d 0 2f
rc2a c2d c2m 30
cc2m c2m 0 2f
rc2b c2m c2 70
cc2 c2 0 2f

* NET cout
cc3d c3d 0 2f
rcout c3d cout 20
ccout cout 0 1f

* SUM OUTPUTS: 2 fF of wire each
cs0 s0 0 2f
cs1 s1 0 2f
cs2 s2 0 2f

xbit0 a0 b0 cin c1d s0 vdd 0 nb_fa_glbb_1
xbit1 a1 x1 c1 c2d s1 vdd 0 nb_fa_glbb_1
xbit2 a2 x2 c2 c3d s2 vdd 0 nb_fa_glbb_1

.tran 1n {tend} 0 8u

* FIGURES
.meas tran delay trig v(x0) val={vdd / 2} rise=1 td={t2} targ v(cout) val={vdd / 2} rise=1 td={t2}
.meas tran stage1 trig v(c1) val={vdd / 2} rise=1 td={t2} targ v(c2d) val={vdd / 2} rise=1 td={t2}
.end
