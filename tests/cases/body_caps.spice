* capacitors of a body net, written for the test
.subckt cell A VPWR VGND
Cw0 vb_x VPWR 1.5e-15
Cw1 VGND vb_x 2e-16
Cw2 VPWR vb_x 5e-16
Cw3 A vb_x 9e-16
.ends cell
