# fraction-tick build, benches and tests
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := $(wildcard logic/*.sv)

.PHONY: all deps netlist logic layout layout-plots osc-views loop osc divider divider_rail modulator duty duty-sweep flow test pytest signoff plots phase-noise clean blocks

all: netlist logic layout

include mk/netlist.mk

deps: build/.deps
build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: build/netlist/pll_core.spice

# logic compiles and synthesises
logic: build/logic/modulator.json build/logic/synth_control.json
build/logic/modulator.json: logic/modulator.sv
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/modulator.vvp logic/modulator.sv
	TMPDIR=/tmp yosys -q -p "read_slang logic/modulator.sv; synth -top modulator; write_json $@"
build/logic/synth_control.json: $(LOGIC)
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/synth_control.vvp $(LOGIC)
	TMPDIR=/tmp yosys -q -p "read_slang $(LOGIC) --top synth_control; synth -top synth_control; check -assert; write_json $@"

# drawn cells, each written by its own Magic script
# The script runs in build/layout and must exit non-zero on any error; the old .mag is
# removed first, so a script that stops early leaves no stale layout behind.
LAYOUT := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(LAYOUT:%=build/layout/%.mag)
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -n 20 $*.log; exit 1; }
	@test -f $@ || { echo "layout/$*.tcl wrote no $@" >&2; tail -n 20 build/layout/$*.log; exit 1; }

# pictures of the drawn cells, from the GDS that signoff extract writes beside the netlist
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-plots: $(LAYOUT:%=doc/plots/layout_%.png)
doc/plots/layout_%.png: build/layout/%.mag scripts/plot_layout.py
	signoff extract signoff/fraction_tick_layout.toml $*
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/extracted/$*.gds $@

# main job: typical-corner closed loop and its lock-transient plot
# The bench's own log is followed while it runs. signoff sim fails on any unmet or
# missing row, so its status does not stop the plot; a run without figures does.
LOOP_RUN := build/signoff/fraction_tick.sim.loop/spec/loop/tt
loop: deps all
	@rm -f $(LOOP_RUN)/command.log
	@signoff sim signoff/fraction_tick.toml loop --corner tt > build/loop_tt.log 2>&1 & pid=$$!; \
	  until [ -f $(LOOP_RUN)/command.log ] || ! kill -0 $$pid 2>/dev/null; do sleep 2; done; \
	  tail -n +1 -F --pid=$$pid $(LOOP_RUN)/command.log 2>/dev/null; \
	  wait $$pid; echo "== signoff sim (exit $$?)"; cat build/loop_tt.log
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN) doc/plots/lock_transient_tt.png
	@grep -q "every run gave its figures" $(LOOP_RUN)/command.log || \
	  { echo "loop bench: a run gave no figures, see $(LOOP_RUN)" >&2; exit 1; }

osc divider divider_rail modulator duty: deps all
	signoff sim signoff/fraction_tick.toml $@ --corner $(or $(CORNER),tt)

# synth_control through the stock OpenROAD flow, run in build/
flow: deps all
	$(PYTHON) benches/flow.py

# open-loop trim sweep of the corrector, outside CI
duty-sweep: deps all
	signoff sim signoff/fraction_tick.toml duty_sweep --corner $(or $(CORNER),tt)

# osc bench on both views at the three corners, outside CI: the extracted-to-schematic ratio
# table and the tuning plot (schematic beside extracted at tt). signoff sim exits non-zero on
# any unmet row, so only a run without figures stops the target.
OSC_RUN := build/signoff/fraction_tick.sim.osc/spec/osc
VIEW_CORNERS := tt slow fast
osc-views: deps all
	@rm -rf build/osc_views
	@for corner in $(VIEW_CORNERS); do for view in extracted schematic; do \
	  flag=$$([ $$view = schematic ] && echo --schematic); \
	  signoff sim signoff/fraction_tick.toml osc --corner $$corner $$flag > build/osc_$$view.log 2>&1; \
	  grep -q "^f_high_ghz = " $(OSC_RUN)/$$corner/command.log || { echo "osc $$view $$corner: no figures" >&2; exit 1; }; \
	  mkdir -p build/osc_views/$$view && cp -r $(OSC_RUN)/$$corner build/osc_views/$$view/$$corner; \
	done; done
	$(PYTHON) scripts/osc_views.py build/osc_views $(VIEW_CORNERS) | tee build/osc_views/ratio.md
	$(PYTHON) scripts/plot_tuning.py build/osc_views/schematic/tt build/osc_views/extracted/tt --output doc/plots/tuning_tt.png

plots: osc-views

# model bench at tt, whose noise budget leaves budget.json for the phase-noise plot
phase-noise: deps all
	signoff sim signoff/fraction_tick.toml model --corner tt
	$(PYTHON) scripts/plot_phase_noise.py build/signoff/fraction_tick.sim.model/spec/model/tt/noise/budget.json doc/plots/phase_noise_tt.png

pytest: deps all
	$(PYTHON) -m pytest -q tests

# every configuration, then the open items
signoff: deps all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build

# typical corner's block figures for the logic bench, from the model bench's characterisation,
# which are written whether or not the model bench's rows are met
blocks: deps all
	-signoff sim signoff/fraction_tick.toml model --corner tt
	cp build/signoff/fraction_tick.sim.model/spec/model/tt/blocks.json tests/cases/blocks_tt.json
