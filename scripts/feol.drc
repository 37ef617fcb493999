# KLayout DRC: two front-end rules of the kit's own deck (sky130A.lydrc, its FEOL section) that
# sky130A_mr.drc, the deck that signoff runs, does not code. Layers are the kit's diff.drawing
# (65/20), poly.drawing (66/20) and npc.drawing (95/20), and a gate is diffusion under poly, as there.
#   klayout -b -rd input=CELL.gds -rd top_cell=CELL -rd report=OUT.lyrdb -r scripts/feol.drc
source($input, $top_cell)
report("feol", $report)
deep

diff = input(65, 20)
poly = input(66, 20)
npc = input(95, 20)
gate = diff & poly

# poly.7: diffusion reaches at least 0.25 um past a gate on its source and drain sides, measured
# between facing parallel edges, so a step in a diffusion's width beside a gate counts
diff.enclosing(gate, 0.25, projection).polygons.without_area(0).output("poly.7", "min. extension of diffusion beyond a gate: 0.25 um")

# npc.4: NPC keeps 0.09 um from every gate, corners included
npc.separation(gate, 0.09, euclidian).output("npc.4", "min. npc spacing to gate: 0.09 um")
