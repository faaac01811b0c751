# vildualref: simulation and sign-off entry points
CONFIG := signoff/vildualref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= vref
CORNER ?= tt

.PHONY: typical sim layout rules model test pytest signoff mismatch sigma300 startup30 grid crossings clean

# whole circuit at typical: VREF and AVDD current in both ranges
typical:
	signoff sim $(CONFIG) vref --corner tt --samples 0

# one bench at one corner, for example: make sim BENCH=psrr CORNER=slow
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# core layout, drawn with the kit's PCells
layout:
	$(PYTHON_EXE) layout/vildualref_core.py build/gds/vildualref_core.gds

# latch-up tie distance and wide-metal spacing, measured on the drawn core
rules:
	$(PYTHON_EXE) -m measure.rules build/gds/vildualref_core.gds --top vildualref_core

# Verilog-A model, compiled by OpenVAF for ngspice
model: build/model/vildualref.osdi

build/model/vildualref.osdi: model/vildualref.va
	mkdir -p build/model
	openvaf model/vildualref.va -o $@

test: pytest layout rules model signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# long runs, recorded in doc/long_runs.md and not run in CI
mismatch:
	python3 benches/mismatch_split.py all mos hbt res

sigma300:
	signoff sim $(CONFIG) vref --corner tt --samples 300 -j 8 --out build/signoff/sigma300

startup30:
	signoff run sweeps/vildualref_startup30.toml -j 8 --out build/signoff/startup30
	signoff run sweeps/vildualref_startup30_fast.toml -j 8 --out build/signoff/startup30_fast

# VREF over supply and temperature from the tt model card, three points on transistors
grid:
	python3 benches/model_grid.py

crossings:
	signoff run sweeps/vildualref_crossings.toml -j 8 --out build/signoff/crossings

clean:
	rm -rf build spec
