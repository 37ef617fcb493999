* nb_tie_1 levels, each output loaded by 10 G to the other rail

* The kit's models give a gate no static current, so the load stands for the leakage of the wiring
* and junctions that a tie output reaches, with margin: 30 pA at 0.3 V.
vpwr vpwr 0 {vdd}
xtie hi lo vpwr 0 vpwr 0 nb_tie_1
rhi hi 0 10g
rlo lo vpwr 10g

.tran 1u 20u

* FIGURES
.meas tran hi_v find v(hi) at=20u
.meas tran lo_v find v(lo) at=20u
.meas tran hi_pct param='100 * hi_v / vdd'
.meas tran lo_pct param='100 * lo_v / vdd'
.end
