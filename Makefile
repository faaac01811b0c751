# vildualref: simulation and sign-off entry points
CONFIG := signoff/vildualref.toml
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
BLOCKS := $(patsubst layout/%.py,%,$(wildcard layout/vildualref_*.py))
GDS := $(BLOCKS:%=build/gds/%.gds)
PYTHON_EXE ?= python3
BENCH ?= vref
CORNER ?= tt

.PHONY: typical sim layout rules model test pytest signoff mismatch sigma300 startup30 grid crossings clean

# whole circuit at typical: VREF and AVDD current in both ranges
typical: $(GDS)
	signoff sim $(CONFIG) vref --corner tt --samples 0

# one bench at one corner, for example: make sim BENCH=psrr CORNER=slow
sim: $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# every drawn block, with the kit's PCells; `make layout` always redraws them,
# because the planted layout faults patch the scripts in place
layout:
	@for block in $(BLOCKS); do $(PYTHON_EXE) layout/$$block.py build/gds/$$block.gds || exit 1; done

build/gds/%.gds: layout/%.py layout/primitives.py
	$(PYTHON_EXE) $< $@

# latch-up tie distance and wide-metal spacing, measured on every drawn block
rules: $(GDS)
	@for block in $(BLOCKS); do $(PYTHON_EXE) -m measure.rules build/gds/$$block.gds --top $$block || exit 1; done

# Verilog-A model, compiled by OpenVAF for ngspice
model: build/model/vildualref.osdi

build/model/vildualref.osdi: model/vildualref.va
	mkdir -p build/model
	openvaf model/vildualref.va -o $@

# the blocks and the model first, then the tests, the rule script and the sign-off side by side
test: $(GDS) build/model/vildualref.osdi
	$(MAKE) --no-print-directory -j 3 -O pytest rules signoff

pytest:
	python3 -m pytest -q tests

# The drawn blocks' own configurations run one after another beside the main one, on two
# cores and at a lower priority, so that they take the cores that the main run's faults
# leave idle rather than slow its rows. Their reports are printed after the main one's.
signoff: $(GDS) build/model/vildualref.osdi
	@mkdir -p build/logs
	@( status=0; for config in $(BLOCK_CONFIGS); do \
	     nice -n 10 signoff run -j 2 $$config > build/logs/$$(basename $$config .toml).log 2>&1 || status=1; done; \
	   exit $$status ) & blocks=$$!; \
	 status=0; signoff run $(CONFIG) || status=1; \
	 wait $$blocks || status=1; \
	 for config in $(BLOCK_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	 exit $$status

# long runs, recorded in doc/long_runs.md and not run in CI
mismatch: $(GDS)
	python3 benches/mismatch_split.py all mos hbt res

sigma300: $(GDS)
	signoff sim $(CONFIG) vref --corner tt --samples 300 -j 8 --out build/signoff/sigma300

startup30: $(GDS)
	signoff run sweeps/vildualref_startup30.toml -j 8 --out build/signoff/startup30
	signoff run sweeps/vildualref_startup30_fast.toml -j 8 --out build/signoff/startup30_fast

# VREF over supply and temperature from the tt model card, three points on transistors
grid: $(GDS)
	python3 benches/model_grid.py

crossings: $(GDS)
	signoff run sweeps/vildualref_crossings.toml -j 8 --out build/signoff/crossings

clean:
	rm -rf build spec
