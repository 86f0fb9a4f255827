SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS   := ptat_bias const_bias startup ring_stage ring_bias level_buffer
NETLIST := build/netlist
CONFIG  := signoff/anotherm.toml
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists logic package test signoff convert review blocks plots clean

all: netlists layout logic package

include mk/logic.mk
include mk/layout.mk
include mk/sweeps.mk
include mk/model.mk

netlists: $(CELLS:%=$(NETLIST)/%.spice)

# xschem exits 1 with no netlist where HOME has no .xschem folder
$(NETLIST)/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subckt in $@"; rm -f $@; exit 1; }

logic: $(LOGIC_BUILD)/anotherm_ctrl_n4.vvp

package:
	python3 -m pip install -q --disable-pip-version-check -e ".[test]"

# datasheet plots from the records in doc/results, and the layout
plots: layout-png
	python3 -m pip install -q --disable-pip-version-check -e ".[test,plots]"
	python3 doc/plots/curves.py doc/plots

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	python3 -m pytest -q
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# one whole-circuit conversion at typical, printing the code and the ratio
convert: all
	signoff sim $(CONFIG) conversion --corner typical

REVIEW := benches/schematic.toml

review: all
	@mkdir -p doc/results
	signoff sim $(REVIEW) review_core_supply --corner typical | tee doc/results/core_supply_typical.txt
	@# the summary line is cut after a few figures, so the record takes every figure from the log
	for corner in typical slow fast; do \
	  out=build/sim_review/ptat_temp_$$corner; \
	  signoff sim $(REVIEW) review_ptat_temp --corner $$corner --schematic --out $$out || exit 1; \
	  { echo "review_ptat_temp at $$corner, schematic, written by make review"; \
	    grep -h -E '^[a-z_0-9]+ = ' $$out/spec/review_ptat_temp/*/run.log; } > doc/results/ptat_temp_$$corner.txt; done
	signoff sim $(REVIEW) review_off_leakage --corner fast | tee doc/results/off_leakage_fast.txt
	signoff sim $(REVIEW) review_ptat_op --corner typical | tee doc/results/ptat_op_typical.txt

# block benches of the rings and buffer, used while sizing and by no row
BLOCKS := $(wildcard benches/block/*.sp)

blocks: netlists
	@mkdir -p build/blocks
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/blocks/
	set -o pipefail; for deck in $(BLOCKS); do \
	  (cd build/blocks && ngspice -b $(CURDIR)/$$deck) | grep -E '^(result|error)' || exit 1; done

clean:
	rm -rf build
