# Howcap build, main job and tests

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEM_RC = cells/xschemrc
LEAVES = ota cmfb bias switches caparray
NETLISTS = $(foreach cell,$(LEAVES) core howcap,build/cells/$(cell).spice)
CONFIG = signoff/howcap.toml

.PHONY: all netlists clkgen main check test ci clean

all: netlists clkgen main

netlists: $(NETLISTS)

# Netlist one schematic
# xschem can exit 1 with no netlist when HOME has no .xschem, so make it first.
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/cells/core.spice: $(foreach cell,$(LEAVES),cells/$(cell).sch cells/$(cell).sym)
build/cells/howcap.spice: cells/core.sch cells/core.sym $(foreach cell,$(LEAVES),cells/$(cell).sch cells/$(cell).sym) cells/clkgen.sym

# Synthesise the clock generator onto kit cells
clkgen: build/clkgen/clkgen.spice

build/clkgen/clkgen.spice: rtl/clkgen.sv rtl/synth.ys scripts/gates_to_spice.py
	@mkdir -p build/clkgen
	TMPDIR=/tmp yosys -q -s rtl/synth.ys -l build/clkgen/yosys.log
	$(PYTHON) scripts/gates_to_spice.py build/clkgen/clkgen.json > $@.tmp
	mv $@.tmp $@

# Main job: the sine bench at the typical corner
main: netlists clkgen
	signoff sim $(CONFIG) sine --corner tt

# Unit tests of the measurement scripts
check:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# .ci/run installs what the tests use and then comes back here with HOWCAP_CI=1.
test:
ifeq ($(HOWCAP_CI),1)
	$(MAKE) ci
else
	bash .ci/run
endif

ci: netlists clkgen check
	bash scripts/ci_signoff.sh

clean:
	rm -rf build
