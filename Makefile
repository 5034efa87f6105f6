ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Debian's interpreter, where the python3-pytest package installs.
PYTHON := /usr/bin/python3
CONFIGS := cabrel flash5
SHELL := /bin/bash

.PHONY: all cells config sizing study converter converter-faults check-rings signoff test test-layout clean

all: check-rings signoff

# LAYOUTS AND NETLISTS
cells: build/cabrel/sweep.done build/cells/cells.done

build/cabrel/sweep.done: $(wildcard cabrel/*.tcl)
	mkdir -p build/cabrel
	$(MAGIC) cabrel/make_sweep.tcl > build/cabrel/sweep.log 2>&1 || { tail -20 build/cabrel/sweep.log; exit 1; }
	touch $@

build/cells/cells.done: $(wildcard cabrel/*.tcl cells/*.tcl)
	mkdir -p build/cells
	$(MAGIC) cells/make_cells.tcl > build/cells/make.log 2>&1 || { tail -20 build/cells/make.log; exit 1; }
	touch $@

# Regenerates the committed configuration after a change to the sweep or
# to a leaf cell's ports.
config:
	tclsh cabrel/write_config.tcl > signoff/cabrel.toml

# Regenerates flash5/sizing.param and doc/sizing.rst after a change to the
# sizing script or to the kit.
sizing:
	$(PYTHON) flash5/sizing.py

# Regenerates doc/offset_study.rst, offset against tap voltage at every point
# of the offset row. It runs 2,400 slice simulations, about 15 minutes on 8 cores.
study:
	$(PYTHON) flash5/offset_study.py

# Runs the benches of signoff/converter.toml on the flash5 schematic, outside
# CI: ramp, speed, pdmode, trip, kickback and bank at the 12 points of their rows,
# the whole-converter power-on at the three corners, and the kickback bench
# at tt, 27 C, 3.3 V, the one corner of its locked row not among the 12, and
# the encoder's settling at ss, -40 C, 3.0 V. It takes about a core-day on the default solver, and each run holds about
# 1.8 GB, so CORES sets how many run at once. converter-faults plants the
# two power-down faults.
CORES ?= $(shell nproc)
converter: cells
	mkdir -p build/converter build/converter_power_on build/converter_kickback
	signoff sim signoff/converter.toml ramp speed pdmode trip kickback bank --schematic -j $(CORES) --out build/converter \
		--at temp=-40,125 --at vdd=3.0,3.6 2>&1 | tee build/converter/sim.out
	signoff sim signoff/converter.toml converter_power_on --schematic -j $(CORES) --out build/converter_power_on \
		--at ramp=1e-6,1e-3 2>&1 | tee build/converter_power_on/sim.out
	signoff sim signoff/converter.toml kickback --schematic --out build/converter_kickback \
		--corner tt --at temp=27 --at vdd=3.3 2>&1 | tee build/converter_kickback/sim.out
	mkdir -p build/converter_encoder
	signoff sim signoff/converter.toml encoder_settle --schematic --out build/converter_encoder \
		--corner ss --at temp=-40 --at vdd=3.0 2>&1 | tee build/converter_encoder/sim.out

converter-faults: cells
	mkdir -p build/signoff
	signoff run signoff/converter.toml --only faults 2>&1 | tee build/signoff/converter_faults.out

# GUARD RINGS
check-rings: cells
	mkdir -p build/rings
	RING_LIST=cabrel/sweep.rings RING_LAYOUTS=build/cabrel RING_SCRATCH=build/rings RING_SWEEP=1 \
		$(MAGIC) cabrel/check_rings.tcl > build/rings/check.log 2>&1; status=$$?; \
	grep -E '^(ok|fail|rings:|cabrel:) ' build/rings/check.log; exit $$status

# SIGNOFF
# Both configurations run whole, and either verdict FAIL or ERROR fails the target.
signoff: cells
	@status=0; \
	for config in $(CONFIGS); do \
		mkdir -p build/signoff; \
		signoff run signoff/$$config.toml 2>&1 | tee build/signoff/$$config.out; \
		[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	exit $$status

test: cells
	mkdir -p build
	$(MAGIC) tests/run.tcl > build/test.log 2>&1; status=$$?; \
	grep -E '^(==== |---- )|passed, .* failed$$' build/test.log; \
	$(PYTHON) -m pytest -q -p no:cacheprovider tests || status=1; \
	exit $$status

# The Magic suite alone, for the layout faults.
test-layout: cells
	mkdir -p build
	$(MAGIC) tests/run.tcl > build/test.log 2>&1; status=$$?; \
	grep -E '^(==== |---- )|passed, .* failed$$' build/test.log; \
	exit $$status

clean:
	rm -rf build
