# teal-vernier build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
HOME ?= /tmp
# A piped recipe fails when any command of its pipe does
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := rtl/tdc_sync.sv rtl/tdc_lap.sv rtl/tdc_code.sv rtl/tdc_band.sv rtl/tdc_ctl.sv rtl/tdc_ctl_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all cells rtl test unit signoff convert review review-r2 review-r3 review-r5 review-r6 review-r8 crossed clean

all: cells rtl build/vernier_core.spice

# Netlist every leaf cell from its xschem schematic
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) | build/cells
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

build/cells:
	mkdir -p $@

# Vernier core with its leaf cells, the schematic of its own configuration
CORE_CELLS := coarse_element vernier_slow_element tap_buffer start_pulse
build/vernier_core.spice: $(CORE_CELLS:%=build/cells/%.spice) netlist/vernier_core.spice
	cat $^ > $@

# Conversion control for d_cosim
rtl: build/ctl.vvp

build/ctl.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

# Measurement code
unit:
	python3 -m pytest -q tests

# Every configuration, whole
signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: all unit signoff

# Review targets at tt, results kept in doc/review
STEP ?= 5

review: review-r2 review-r3 review-r5 review-r6 review-r8

review-r2: all
	@mkdir -p doc/review
	STEP=$(STEP) signoff sim signoff/tdc.toml review_r2 --corner tt | tee doc/review/r2_tt_step$(STEP)ps.txt
	grep -v '^running\|took' build/signoff/tdc.sim.review_r2/spec/review_r2/*/command.log >> doc/review/r2_tt_step$(STEP)ps.txt

review-r3: all
	@mkdir -p doc/review
	signoff sim signoff/tdc.toml review_r3 --corner tt | tee doc/review/r3_tt.txt
	grep -v '^running\|took' build/signoff/tdc.sim.review_r3/spec/review_r3/*/command.log >> doc/review/r3_tt.txt

review-r5: all
	@mkdir -p doc/review
	signoff sim signoff/tdc.toml review_r5 --corner tt | tee doc/review/r5_tt.txt
	grep -v '^running\|took' build/signoff/tdc.sim.review_r5/spec/review_r5/*/command.log >> doc/review/r5_tt.txt

review-r6: all
	@mkdir -p doc/review
	signoff sim signoff/tdc.toml pump --corner tt | tee doc/review/r6_tt.txt

review-r8: all
	@mkdir -p doc/review
	signoff sim signoff/tdc.toml review_r8 --corner tt | tee doc/review/r8_tt.txt
	cat build/signoff/tdc.sim.review_r8/spec/review_r8/*/command.log >> doc/review/r8_tt.txt

# One conversion at typical, followed as it runs, with its plot
convert: all
	python3 benches/convert.py

clean:
	rm -rf build

# Each block's shortest bench at the crossed corners, by hand outside CI, results kept in doc/review
CROSSED_BENCHES ?= stop_gate replica_laps ring_start tspc sampler lead_stage bias_start
CROSSED_CORNERS := ss_cold ff_hot_low ss_hot_bcs ff_cold_wcs

crossed: all
	@mkdir -p doc/review
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  signoff sim benches/crossed_corners.toml $$bench --corner $$corner --out build/crossed/$$bench.$$corner \
	    | grep -v '^Not a sign-off' | tee -a doc/review/crossed.txt \
	    || echo "$$bench $$corner: the run failed or left a figure out (above)" | tee -a doc/review/crossed.txt; \
	done; done
