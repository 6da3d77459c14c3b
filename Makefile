# fraction-tick build, benches and tests
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := $(wildcard logic/*.sv)

.PHONY: all deps netlist logic loop osc divider modulator duty duty-sweep test pytest signoff plots clean

all: netlist logic

include mk/netlist.mk

deps: build/.deps
build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: build/netlist/pll_core.spice

# logic compiles and synthesises
logic: build/logic/modulator.json
build/logic/modulator.json: $(LOGIC)
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/modulator.vvp logic/modulator.sv
	TMPDIR=/tmp yosys -q -p "read_slang logic/modulator.sv; synth -top modulator; write_json $@"

# main job: typical-corner closed loop and its lock-transient plot
loop: deps all
	signoff sim signoff/fraction_tick.toml loop --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/fraction_tick.sim.loop/spec/loop/tt doc/plots/lock_transient_tt.png

osc divider modulator duty: deps all
	signoff sim signoff/fraction_tick.toml $@ --corner $(or $(CORNER),tt)

# open-loop trim sweep of the corrector, outside CI
duty-sweep: deps all
	signoff sim signoff/fraction_tick.toml duty_sweep --corner $(or $(CORNER),tt)

plots: deps
	$(PYTHON) scripts/plot_tuning.py doc/plots/tuning_tt.png

pytest: deps all
	$(PYTHON) -m pytest -q tests

# every configuration, then the open items
signoff: deps all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
