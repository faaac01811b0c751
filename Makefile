# vildualref: simulation and sign-off entry points
CONFIG := signoff/vildualref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= vref
CORNER ?= tt

.PHONY: typical sim npn test pytest signoff clean

# whole circuit at typical: VREF and AVDD current in both ranges
typical:
	signoff sim $(CONFIG) vref --corner tt --samples 0

# one bench at one corner, for example: make sim BENCH=psrr CORNER=slow
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# one group of eight npn13G2 at the PTAT current, VBE against temperature
npn:
	cd benches/block && SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 \
		ngspice -b npn_group.sp

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build spec
