# KLayout DRC: the kit's front-end rule poly.7, which sky130A_mr.drc, the deck that signoff runs,
# does not code. Diffusion reaches at least 0.25 um past a gate on its source and drain sides,
# measured between facing parallel edges, so a step in a diffusion's width beside a gate counts.
# Layers are the kit's diff.drawing (65/20) and poly.drawing (66/20).
#   klayout -b -rd input=CELL.gds -rd top_cell=CELL -rd report=OUT.lyrdb -r scripts/poly7.drc
source($input, $top_cell)
report("poly.7", $report)
deep

diff = input(65, 20)
poly = input(66, 20)
gate = diff & poly
diff.enclosing(gate, 0.25, projection).polygons.without_area(0).output("poly.7", "min. extension of diffusion beyond a gate: 0.25 um")
