# ORFS always runs clock tree synthesis. The clock cells and nets of the RTL are the circuit whose
# race at the falling clk edge is analysed, so they are kept out of its reach. The select and twin
# drivers are kept too, because the flow's remove_buffers would otherwise take them out, and so are
# the hold delays of the operand, which the resizer would otherwise size up.
set block [ord::get_db_block]

set kept 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] in {nb_inv_4 nb_icg_1 nb_buf_8}} {
        $inst setDoNotTouch 1
        incr kept
    }
}
if {$kept != 57} {
    error "keep_clocks.tcl: expected 57 kept cells (nb_inv_4, 8 nb_icg_1, 48 nb_buf_8), found $kept"
}

set kept 0
foreach inst [$block getInsts] {
    if {[string match *hold_delay_* [$inst getName]]} {
        $inst setDoNotTouch 1
        incr kept
    }
}
if {$kept != 32} {
    error "keep_clocks.tcl: expected 32 hold delays (two nb_inv_1 a bit), found $kept"
}

set kept 0
foreach net [$block getNets] {
    set name [$net getName]
    if {$name in {clk clk_n} || [string match gated_clock* $name] || [string match word_gate* $name]} {
        $net setDoNotTouch 1
        incr kept
    }
}
if {$kept != 18} {
    error "keep_clocks.tcl: expected 18 clock nets (clk, clk_n, 8 gated, 8 buffered), found $kept"
}
