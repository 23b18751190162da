XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
JOBS ?= $(shell nproc)

SCHEMATICS := $(wildcard analog/*.sch)
NETLISTS := $(patsubst analog/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all setup netlist test signoff plots clean

all: netlist

netlist: $(NETLISTS)

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@for tool in xschem ngspice signoff; do command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "missing kit under PDK_ROOT ($(PDK_ROOT))"; exit 1; }

# xschem can exit 1 without a netlist when HOME has no .xschem
build/netlist/%.spice: analog/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@

test:
	PYTHONPATH=model $(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/karvel.toml -j $(JOBS)

# The plots in doc/ are generated from bench runs at tt and committed with these rules
LOOP_RUN ?= $(firstword $(wildcard build/signoff/karvel/spec/loop/tt*/loop.npz))
RING_RUN ?= $(firstword $(wildcard build/signoff/karvel.sim.ring_tuning/spec/ring_tuning/tt*/run.log))
plots:
	@test -n "$(LOOP_RUN)" || { echo "no loop run at tt: run make signoff first, or give LOOP_RUN"; exit 1; }
	@test -n "$(RING_RUN)" || { echo "no ring_tuning run at tt: run signoff sim signoff/karvel.toml ring_tuning --corner tt, or give RING_RUN"; exit 1; }
	$(PYTHON) benches/plots.py tuning $(RING_RUN) doc/tuning_tt.png --title "Ring tuning, schematic, tt"
	$(PYTHON) benches/plots.py lock $(LOOP_RUN) doc/lock_tt.png --title "Closed loop on transistors, schematic, tt, N = 16"

clean:
	rm -rf build
