XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
JOBS ?= $(shell nproc)

SCHEMATICS := $(wildcard analog/*.sch)
NETLISTS := $(patsubst analog/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all setup netlist test signoff parameters logic flow loop-full jitter-checks crossings outbuf-cold plots clean

all: netlist

netlist: $(NETLISTS)

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@for tool in xschem ngspice magic netgen signoff; do command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "missing kit under PDK_ROOT ($(PDK_ROOT))"; exit 1; }

# xschem can exit 1 without a netlist when HOME has no .xschem
build/netlist/%.spice: analog/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@

test:
	PYTHONPATH=model $(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/ring.toml -j 2
	signoff run signoff/karvel.toml -j $(JOBS)

# Committed typical parameters, from the model bench's characterisation at tt
parameters: netlist layout
	signoff sim signoff/karvel.toml model --corner tt
	$(PYTHON) benches/characterise.py write build/signoff/karvel.sim.model/spec/model/tt/parameters.json model/karvel/data/tt.json

logic:
	$(PYTHON) benches/logic.py

# karvel_control through the stock OpenROAD flow, with its slack, route and power figures
flow:
	signoff sim signoff/karvel.toml flow

# Recorded runs outside CI: the whole core on transistors for 4.5 us from a 2.2 ns start, and the jitter
# bench's check kicks at ss and ff
CORNER ?= tt
loop-full: netlist layout
	signoff sim benches/records.toml loop_full --corner $(CORNER)

# The jitter bench's sign and symmetry kicks at the corners where CI skips them
CHECK_CORNER ?= ss,ff
jitter-checks: netlist layout
	signoff sim benches/records.toml jitter_checks --corner $(CHECK_CORNER)

# Each block's shortest bench once at the crossings of the supply and temperature ranges that the
# locked corners leave out (benches/crossings.toml). The ring is run through bench ring, with v_to_i
# and bias, and pump_charge runs one sample without mismatch.
CROSSING ?= slow_cold,fast_hot_low,slow_passives_low,fast_passives_high
CROSSING_JOBS ?= 2
CROSSING_BENCHES := bias pfd pump pump_charge modulation modulation_charge c1_leakage filter_buffer clock_buffer outbuf divider ring
crossings: netlist layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING) --samples 0 -j $(CROSSING_JOBS) --out build/signoff/crossings.$(CROSSING)

# The output duty cycle under mismatch at slow and cold, the crossing where the old buffer ran lowest
outbuf-cold: netlist layout
	signoff sim benches/crossings.toml outbuf --corner slow_cold --samples 30 -j $(CROSSING_JOBS) --out build/signoff/outbuf.slow_cold

# The plots in doc/ are generated from the last whole sign-off run and committed with these rules
RUN ?= build/signoff/karvel/spec
RUN_NAME ?= make signoff
JITTER_CORNER ?= tt
plots:
	$(PYTHON) benches/ring.py plot doc/tuning.png $(RUN)/ring/tt/tuning.csv $(RUN)/ring/ss/tuning.csv $(RUN)/ring/ff/tuning.csv --title "Ring tuning over the usable control range, extracted ring, bench ring, $(RUN_NAME)"
	for corner in tt ss ff; do \
	  $(PYTHON) benches/plots.py lock $(RUN)/loop/$$corner doc/lock_$$corner.png --title "Loop bench at $$corner and model, settling N = 16, steps N = 8, $(RUN_NAME)" || exit 1; \
	done
	$(PYTHON) benches/plots.py spectrum $(RUN)/model/tt/n16_deep.npz doc/spectrum_tt.png --title "Spread spectrum, +-0.5% at 800 MHz, model at tt, bench model, $(RUN_NAME)"
	$(PYTHON) benches/jitter.py plot $(RUN)/jitter/$(JITTER_CORNER) doc/phase_noise.png --title "Phase noise in lock by source at $(JITTER_CORNER), extracted ring, bench jitter (estimate), $(RUN_NAME)"

# The ring's layout, drawn by layout/ring.tcl; Magic reads stdin after a script error, so give it none
.PHONY: layout layout-png
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl < /dev/null
	@test -s build/layout/ring.gds

# KLayout's Python ($(PYTHON_EXE)) renders the committed picture from the GDS just built
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/ring.gds doc/ring_layout.png --title "Karvel ring oscillator, drawn in Magic, make layout-png"

clean:
	rm -rf build
