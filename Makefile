XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
JOBS ?= $(shell nproc)

SCHEMATICS := $(wildcard analog/*.sch)
NETLISTS := $(patsubst analog/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all setup netlist test signoff clean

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

clean:
	rm -rf build
