# nb_icg_1

The write clock gate passes CLK to GCLK while the enable latched during CLK low is high. One is
placed for each word of the register file, and `nb_buf_8` drives its GCLK to the word's sixteen
latches. The enable latch is the circuit of `nb_latch_1` with the clock phases the other way round:
it is transparent while CLK is low, and its clocked feedback holds while CLK is high. GCLK is a NOR
of the inverted clock and the inverted enable, so the inverter that makes cb serves both the latch
and the gate. The cell is 6.44 by 6.12 um, one row.

| devices | job | gate | NMOS W (um) | PMOS W (um) |
|---|---|---|---|---|
| XNC, XPC | CLK inverter, out cb | CLK | 1.17 | 0.42 |
| XNT, XPT | input transmission gate, GATE to m | cb, CLK | 1.17 | 0.42 |
| XNF, XPF | forward inverter, m to eb | m | 1.17 | 0.42 |
| XNK2, XPK2 | feedback data devices, eb to m | eb | 1.53 | 0.42 |
| XNK1, XPK1 | feedback clock devices, on the VGND and VPWR side | CLK, cb | 1.53 | 0.42 |
| XNA, XNE, XPA, XPE | GCLK = !(cb or eb), PMOS in series | cb, eb | 1.17 | 0.42 |

The Liberty marks the cell `clock_gating_integrated_cell : "latch_posedge"`, with CLK as the clock
gate's clock pin, GATE as its enable pin and GCLK as its output, whose `state_function` is
CLK and the latched enable. GATE has setup and hold against the rising edge of CLK, found by the
characteriser's bisection (`doc/characterisation.md`), and CLK to GCLK is a positive-unate arc
measured with the enable held high. With slow clock edges the constraints swing widely: at
`ss_027C_0v30` the setup of a falling GATE runs from 3.7 us with both edges at 3.3 us to -16.2 us
with a 133 us clock and a 3.3 us GATE.
