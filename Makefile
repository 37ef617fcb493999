PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/nudgebody.toml
SETTLED_CONFIG := signoff/nudgebody_settled.toml
SETTLED_CHECKS := lock,drc,abutment,lvs,pex,lef,original,logic,liberty,arcs
CELLS := nb_inv_1 nb_tap_1 nb_fa_zbb_1 nb_fa_zbb_6 nb_fa_glbb_1 nb_latch_1 nb_icg_1 nb_aoi22_glbb_1 nb_inv_4 nb_buf_8 nb_tie_1 nb_fill_1 nb_nand2_1 nb_nor2_1
GLBB := nb_fa_glbb_1 nb_aoi22_glbb_1
CORNERS := tt_027C_0v30 ss_027C_0v30 tt_027C_0v50
TIMED := scripts/timed

GDS := $(CELLS:%=build/gds/%.gds)
RECORDS := $(GLBB:%=build/gds/%.wells.json)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
ANNOTATED := $(CELLS:%=build/annotated/%.spice)
LIBS := $(CORNERS:%=build/lib/nudgebody__%.lib)
SETTLED := $(CORNERS:%=build/lib/nudgebody__%_settled.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
SOURCES := $(wildcard nudgebody/layout/*.py) nudgebody/build.py nudgebody/schematic.py nudgebody/kit.py

.PHONY: all venv gds lef extract annotate characterise views sizing block timing agreement body_swing supply unit signoff feol test bench clean
.DELETE_ON_ERROR:

all: gds lef extract annotate characterise block

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(TIMED) install sh -c '$(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install -q --disable-pip-version-check -e ".[test]"'
	touch $@

# LAYOUT
gds: $(GDS)

$(GDS) $(RECORDS) &: $(foreach c,$(CELLS),cells/$(c)/layout.py cells/$(c)/$(c).spice) $(SOURCES) $(VENV)/installed
	$(TIMED) layout $(PY) -m nudgebody.build gds $(CELLS)

# LEF
lef: $(LEF)

$(LEF) &: $(GDS) $(foreach c,$(CELLS),cells/$(c)/$(c).v) scripts/write_lef.tcl
	$(TIMED) lef $(PY) -m nudgebody.build lef $(CELLS)

# EXTRACTION
KIT_ADDER := build/extracted/sky130_fd_sc_hd__fa_1.spice

extract: $(EXTRACTED) $(KIT_ADDER)

# GLBB cells sign off on their annotated netlists, so their Magic netlists are asked for with that unset
$(EXTRACTED) &: $(GDS) $(foreach c,$(CELLS),cells/$(c)/$(c).spice)
	$(TIMED) extract signoff extract -D annotated= $(CONFIG) $(CELLS)

# the kit's adder, for the supply sweep and its tests
$(KIT_ADDER): signoff/nudgebody.toml
	$(TIMED) extract signoff extract $(CONFIG) sky130_fd_sc_hd__fa_1

# WELL JUNCTIONS
annotate: $(ANNOTATED)

$(ANNOTATED) &: $(EXTRACTED) $(GDS) $(RECORDS) nudgebody/junctions.py
	$(TIMED) annotate $(PY) -m nudgebody.junctions $(CELLS)

# CHARACTERISATION
characterise: $(LIBS) $(SETTLED) $(VERILOG)

$(LIBS) $(SETTLED) $(VERILOG) &: $(ANNOTATED) $(wildcard nudgebody/characterise/*.py nudgebody/spice/*.py) lib/grid.toml signoff/nudgebody.toml $(foreach c,$(CELLS),cells/$(c)/$(c).v)
	$(TIMED) characterise $(PY) -m nudgebody.characterise

# copies the rebuilt views over the committed ones
views: lef characterise
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	cp $(LIBS) $(SETTLED) lib/

# BLOCK
# The flow reads only the committed LEF, Liberty and Verilog views and the built GDS, so it can run
# beside the characterisation
BLOCK_SOURCES := $(wildcard block/acc16/*.v block/acc16/*.sdc block/acc16/*.tcl block/acc16/*.mk platform/nudgebody/*)
BLOCK_VIEWS := $(foreach c,$(CELLS),cells/$(c)/$(c).lef) lib/nb_sites.lef lib/nudgebody__tt_027C_0v30.lib

block: build/block/results/6_final.gds

build/block/results/6_final.gds build/block/results/6_final.odb &: $(BLOCK_SOURCES) $(BLOCK_VIEWS) $(GDS) nudgebody/block.py $(VENV)/installed
	$(TIMED) block $(PY) -m nudgebody.block run

# BLOCK TIMING
timing: block
	$(TIMED) timing $(PY) -m nudgebody.timing

# the ngspice runs of the routed paths take about 15 minutes of eight cores, so CI leaves them out
agreement: block
	$(PY) -m nudgebody.studies.agreement -j $(shell nproc) --points

# BODY SWING STUDY
# the supply sweep of the BBG levels runs outside CI
body_swing: $(ANNOTATED) $(GDS) $(RECORDS)
	$(TIMED) body_swing $(PY) -m nudgebody.studies.body_swing -j $(shell nproc)

# SUPPLY SWEEP
# about half an hour of two cores, so CI leaves it out
supply: $(ANNOTATED) $(KIT_ADDER) $(VENV)/installed
	$(PY) -m nudgebody.studies.supply -j $(shell nproc)

# SIZING STUDY
sizing: build/sizing/table.md

build/sizing/table.md: $(ANNOTATED) nudgebody/sizing.py nudgebody/resize.py $(wildcard nudgebody/characterise/*.py nudgebody/spice/*.py) signoff/nudgebody.toml $(foreach c,$(CELLS),cells/$(c)/$(c).spice)
	$(TIMED) sizing $(PY) -m nudgebody.sizing

bench: all
	$(PY) benchmarks/session_speed.py

unit: all
	$(TIMED) unit $(PY) -m pytest -q

# the settled libraries sign off in a configuration of their own, whose routed check cannot pass
signoff: all
	$(TIMED) signoff signoff run $(CONFIG)
	$(TIMED) signoff signoff run $(SETTLED_CONFIG) --only $(SETTLED_CHECKS)

# the kit's front-end rules poly.7 and npc.4, which the deck that signoff runs does not code, on every
# cell and the routed block
feol: $(GDS) build/block/results/6_final.gds
	$(TIMED) feol $(PY) -m nudgebody.feol $(GDS) build/block/results/6_final.gds

# the sizing study reads only the extracted netlists, so it runs beside the characterisation, and
# the unit tests and signoff follow once the views are built, and the block's timing once it is routed
test: venv
	$(MAKE) -j3 unit sizing signoff timing feol
	@echo "--- sizing study (build/sizing/table.md)"
	@cat build/sizing/table.md
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
