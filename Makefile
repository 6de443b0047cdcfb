# leoquietpad: build, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/leoquietpad.toml
REPORT := build/signoff/leoquietpad

.PHONY: all setup rtl layout stimuli test seq_sim seq_flow signoff check demo model-plot datasheet crossings clean

all: rtl

# TOOLS AND PACKAGES
setup:
	@for tool in ngspice iverilog vvp magic openroad yosys klayout signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# WAKE-UP SEQUENCER FOR D_COSIM
rtl: build/rtl/wake_seq build/rtl/wake_seq_worst

build/rtl/wake_seq: rtl/wake_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# WAKE-UP SEQUENCER: SELF-CHECKING BENCH AND OPENROAD FLOW
seq_sim:
	bash tb/seq_sim.sh

seq_flow:
	bash flow/seq_flow.sh

# power_events: the flops come back from a lost core in their worst state (bench-only wrapper)
build/rtl/wake_seq_worst: rtl/wake_seq.sv benches/wake_seq_worst.sv
	mkdir -p build/rtl
	iverilog -g2012 -s wake_seq_worst -o $@ $^

# DRAWN CELLS: one Magic script a cell, each writing build/layout/CELL.gds and printing "CELL: W x H um"
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := pdslice pullup bias
# the datasheet takes the drawn cells in its own order (leoquietpad/datasheet.py, DRAWN)
LAYOUT_CELLS_DS := pdslice bias pullup
# always redrawn (seconds): the GDS is never committed and follows the script
layout:
	mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 || { cat build/layout/$$cell.log; exit 1; }; \
	  test -s build/layout/$$cell.gds || { cat build/layout/$$cell.log; exit 1; }; \
	  grep "^$$cell:" build/layout/$$cell.log || exit 1; \
	done

# GENERATED STIMULI
stimuli:
	$(PYTHON) -m leoquietpad.prbs > benches/prbs7_stimulus.spice

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	for cell in $(LAYOUT_CELLS); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run $(CONFIG)

check: setup
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory rtl || status=1; \
	$(MAKE) --no-print-directory layout || status=1; \
	$(MAKE) --no-print-directory test || status=1; \
	mkdir -p build; for cell in $(LAYOUT_CELLS); do \
	  signoff run signoff/$$cell.toml | tee build/signoff_$$cell.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	signoff run $(CONFIG) | tee build/signoff.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	echo; echo "== spec table"; cat $(REPORT)/spec/table.md 2>/dev/null || { echo "no spec table"; status=1; }; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	echo; echo "make check wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

demo: setup rtl layout
	signoff sim $(CONFIG) prbs --corner tt
	$(PYTHON) -m leoquietpad.plot build/signoff/leoquietpad.sim.prbs/spec/prbs/tt/prbs.txt doc/prbs_tt.png

# DATASHEET FROM THE LAST SIGN-OFF RUN: make datasheet RUN="the CI run of commit ..."
datasheet:
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN=..."; exit 1; }
	$(PYTHON) -m leoquietpad.figures $(REPORT)/spec doc "$(RUN)"
	$(PYTHON) -m leoquietpad.datasheet $(REPORT)/spec $(foreach cell,$(LAYOUT_CELLS_DS),build/signoff/$(cell)/spec) "$(RUN)" > build/datasheet.md
	mv build/datasheet.md doc/datasheet.md

model-plot: setup layout
	signoff sim $(CONFIG) model --corner ff_cold --samples 0
	$(PYTHON) -m leoquietpad.plot_model build/signoff/leoquietpad.sim.model/spec/model/ff_cold doc/bounce_model_ff_cold.png

# CROSSINGS, OUTSIDE CI: each block's shortest bench once at each crossing corner
CROSSING_CORNERS := x_ss_cold_low x_ff_hot_low x_ss_cold_high x_ff_rc_high x_ss_rc_low
CROSSING_BENCHES := ls_tb supply_ok_tb ls_3v3_1v8_tb bias_tb slice switching

crossings: setup rtl layout
	mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	  grep "^$$bench $$corner" build/crossings/$$bench.$$corner.log || { echo "no figures"; status=1; }; \
	done; done; exit $$status

clean:
	rm -rf build
