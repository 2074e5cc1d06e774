# Howcap build, main job and tests

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEM_RC = cells/xschemrc
LEAVES = ota cmfb bias switches caparray
LAYOUTS = ota cmfb
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
NETLISTS = $(foreach cell,$(LEAVES) core howcap,build/cells/$(cell).spice)
CONFIG = signoff/howcap.toml

.PHONY: all netlists clkgen clkgen-bench clkgen-flow layout pictures plots main model source-sweep check test ci clean

all: netlists clkgen layout main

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

# Draw the layouts with Magic's device generators
layout: $(foreach cell,$(LAYOUTS),build/layout/$(cell).gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 \
	  || { tail -n 20 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no layout for $*"; tail -n 20 build/layout/$*.log; exit 1; }

# Render the layout pictures committed in doc/
pictures: $(foreach cell,$(LAYOUTS),doc/$(cell)-layout.png)

doc/%-layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_KLAYOUT) scripts/layout_png.py $< $@

# Datasheet plots from runs at tt
PLOT_CONFIG = signoff/plots/plots.toml
PLOT_RUNS = build/work/plots
PLOT_PYTHON = build/plots-venv/bin/python
PLOTS = transfer settle loop noise
PLOT_BENCH_transfer = plot_transfer
PLOT_BENCH_settle = plot_settle
PLOT_BENCH_loop = plot_loop_dm
PLOT_BENCH_noise = noise
PLOT_AT_noise = --at temp=125

plots: $(addprefix plot-,$(PLOTS))

.PHONY: $(addprefix plot-,$(PLOTS))
$(addprefix plot-,$(PLOTS)): plot-%: netlists clkgen layout $(PLOT_PYTHON)
	signoff sim $(PLOT_CONFIG) $(PLOT_BENCH_$*) --corner tt $(PLOT_AT_$*) --out $(PLOT_RUNS)/$*
	$(PLOT_PYTHON) scripts/plot_figures.py $* $(PLOT_RUNS)/$*/spec/$(PLOT_BENCH_$*)/tt* doc/plot-$*.png

$(PLOT_PYTHON):
	$(PYTHON) -m venv build/plots-venv
	build/plots-venv/bin/pip install -q matplotlib==3.11.2

# Synthesise the clock generator onto kit cells
clkgen: build/clkgen/clkgen.spice

build/clkgen/clkgen.spice: rtl/clkgen.sv rtl/synth.ys scripts/gates_to_spice.py
	@mkdir -p build/clkgen
	TMPDIR=/tmp yosys -q -s rtl/synth.ys -l build/clkgen/yosys.log
	$(PYTHON) scripts/gates_to_spice.py build/clkgen/clkgen.json > $@.tmp
	mv $@.tmp $@

# Check the clock generator's logic and route it with the stock flow
clkgen-bench: clkgen
	bash scripts/clkgen_bench.sh

clkgen-flow:
	bash scripts/clkgen_flow.sh

# Main job: the sine bench at the typical corner
# signoff prints nothing until the run ends, so follow the deck's progress lines in its run.log.
main: netlists clkgen layout
	@out=build/work/main; start=$$(date +%s); rm -rf $$out; \
	echo "main: signoff sim $(CONFIG) sine --corner tt --out $$out"; \
	signoff sim $(CONFIG) sine --corner tt --out $$out & sim=$$!; \
	tail -n +1 -F --pid=$$sim $$out/spec/sine/tt/run.log 2>/dev/null | grep --line-buffered '^progress:' | \
	  while read -r line; do echo "main: $$line, $$(( $$(date +%s) - start )) s"; done; \
	wait $$sim; status=$$?; \
	echo "main: finished in $$(( $$(date +%s) - start )) s with status $$status"; \
	exit $$status

# Fit the behavioural model at the typical corner and compare it with the transistors
model: netlists clkgen layout
	signoff sim $(CONFIG) model --corner tt

# Sweep the source resistance at each gain's worst corner, outside CI
SWEEP_OUT ?= build/source-sweep
SWEEP_JOBS ?= 1

source-sweep: netlists clkgen layout
	$(PYTHON) scripts/source_sweep.py --out $(SWEEP_OUT) --jobs $(SWEEP_JOBS) \
	  --record doc/source-sweep.md --datasheet doc/datasheet.md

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

ci: netlists clkgen layout check
	bash scripts/ci_signoff.sh

clean:
	rm -rf build
