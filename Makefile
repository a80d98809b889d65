# Build every layout and netlist from source, sign it off, test it
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RINGS := ring_n_vin:VIN ring_p_gnd:GND
BENCHES := regulation trim iq dropout release loop

.PHONY: all layout ldo floorplan schematic benches signoff rings areas study-droop study-loop study-crossings test deps clean

all: layout ldo schematic benches

layout:
	$(PYTHON) -m wadrel.layout --out build

# The regulator's top cell, from xschem/ldo.spice and the primitives just built
ldo: layout
	$(PYTHON) -m wadrel.layout.ldo --out build

# Floorplan picture of doc/regulator_layout.rst, drawn by KLayout's Python module from the built ldo
PYTHON_EXE ?= python3
floorplan: ldo
	$(PYTHON_EXE) -m wadrel.layout.picture build/gds/ldo.gds build/layout/ldo/floorplan.csv doc/regulator_layout.png

# The regulator's schematic, netlisted by xschem and compared with the netlist it was drawn from.
# After xschem/ldo.spice changes, redraw it with:
#   python3 -m wadrel.schematic xschem/ldo.spice ldo xschem --cells build/spice/*.spice
schematic: layout
	@mkdir -p build/xschem
	$(PYTHON) -m wadrel.schematic netlist xschem/ldo.sch build/xschem/ldo.spice --against xschem/ldo.spice

# The regulator's testbenches xschem/tb_NAME.sch, netlisted by xschem into the decks build/benches/NAME.sp
# that signoff and the loop bench run. Every testbench is netlisted even when one fails.
benches:
	@mkdir -p build/benches
	@status=0; for bench in $(BENCHES); do \
	  $(PYTHON) -m wadrel.schematic netlist --bench xschem/tb_$$bench.sch build/benches/$$bench.sp || status=1; \
	done; exit $$status

# Every configuration runs even when one fails; the target fails if any did. The regulator's rows are
# judged on its schematic, and its layout's DRC, LVS and extraction in a run of their own.
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	signoff run signoff/ldo.toml -D layout=build/gds/ldo.gds --only drc,lvs,pex || status=1; \
	$(MAKE) --no-print-directory rings || status=1; exit $$status

# Stand-in for signoff's analog LVS, which fails the rings alone: one port, no device
# and one connected piece of tap, contacts and metal (see signoff/pending)
rings: layout
	@status=0; for ring in $(RINGS); do \
	  cell=$${ring%%:*}; net=$${ring##*:}; \
	  $(PYTHON) -m wadrel.layout.ringcheck build/gds/$$cell.gds $$cell $$net || status=1; \
	done; exit $$status

# Area table of doc/primitives.rst, after make signoff
areas:
	$(PYTHON) -m wadrel.layout.areas build/signoff/primitives/report.json doc/primitives.rst

# Droop tracking study on the schematic netlist, outside CI and make test. It refreshes
# doc/droop_tracking.csv and the generated tables of doc/droop_tracking.rst.
study-droop: schematic benches
	$(PYTHON) -m wadrel.study.droop

# Loop cross-checks at tt, 20 mA, 1 uF and 5 mOhm on the schematic netlist, with Xff and without it,
# outside CI and make test. It refreshes the generated tables of doc/regulator.rst.
study-loop: schematic benches
	$(PYTHON) -m wadrel.study.loopcheck

# Crossing study, outside CI and make test: the shortest benches of the regulator's schematic and of the
# extracted primitives at the corners that the specification's ranges allow. It refreshes
# doc/crossings.csv and the generated tables of doc/crossings.rst.
study-crossings: schematic benches
	$(PYTHON) -m wadrel.study.crossings

deps:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q pytest
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q klayout

test: deps benches
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
