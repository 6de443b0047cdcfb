# leoquietpad: build, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/leoquietpad.toml
REPORT := build/signoff/leoquietpad

.PHONY: all setup rtl stimuli test signoff check demo crossings clean

all: rtl

# TOOLS AND PACKAGES
setup:
	@for tool in ngspice iverilog signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# WAKE-UP SEQUENCER FOR D_COSIM
rtl: build/rtl/wake_seq

build/rtl/wake_seq: rtl/wake_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# GENERATED STIMULI
stimuli:
	$(PYTHON) -m leoquietpad.prbs > benches/prbs7_stimulus.spice

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

check: setup
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory rtl || status=1; \
	$(MAKE) --no-print-directory test || status=1; \
	mkdir -p build; signoff run $(CONFIG) | tee build/signoff.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	echo; echo "== spec table"; cat $(REPORT)/spec/table.md 2>/dev/null || { echo "no spec table"; status=1; }; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	echo; echo "make check wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

demo: setup rtl
	signoff sim $(CONFIG) prbs --corner tt
	$(PYTHON) -m leoquietpad.plot build/signoff/leoquietpad.sim.prbs/spec/prbs/tt/prbs.txt doc/prbs_tt.png

# CROSSINGS, OUTSIDE CI: each block's shortest bench once at each crossing corner
CROSSING_CORNERS := x_ss_cold_low x_ff_hot_low x_ss_cold_high x_ff_rc_high x_ss_rc_low
CROSSING_BENCHES := ls_tb bias_tb slice_tb switching

crossings: setup rtl
	mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	  grep "^$$bench $$corner" build/crossings/$$bench.$$corner.log || { echo "no figures"; status=1; }; \
	done; done; exit $$status

clean:
	rm -rf build
