PDK_ROOT ?= /opt/pdk
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := ac noise function standby gm3 noise_check s11_check

.PHONY: all seq typical test unit signoff plots clean

all: seq

seq: build/seq/kisbal_seq.spice

build/seq/kisbal_seq.v: rtl/kisbal_seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/seq.log -c scripts/synth_seq.tcl

build/seq/kisbal_seq.spice: build/seq/kisbal_seq.v scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< --cells $(CELLS) -o $@

# every bench at the typical corner, for design work
typical: seq
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim signoff/kisbal.toml $$bench --corner tt || exit 1; \
	done

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: seq
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done

# datasheet curves from the last full sign-off run
plots:
	$(PYTHON) scripts/plot_ac.py build/signoff/kisbal/spec/ac doc/plots/ac_corners.png \
		--label "ac bench, schematic with estimated wire loads, signoff run of the first complete circuit"

clean:
	rm -rf build
