PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := ac noise function standby model noise_check s11_check logic reset flow

.PHONY: all seq typical test unit signoff plots clean

all: seq layout

seq: build/seq/kisbal_seq.spice

build/seq/kisbal_seq.spice: build/flow/figures.txt
	mkdir -p build/seq
	cp build/flow/kisbal_seq.spice $@

# sequencer through the stock OpenROAD flow on sky130hd, two threads
FLOW_SOURCES := rtl/kisbal_seq.sv scripts/flow.sh scripts/flow_figures.py $(wildcard scripts/flow/*)

.PHONY: flow

flow: build/flow/figures.txt

build/flow/figures.txt: $(FLOW_SOURCES)
	mkdir -p build/flow
	PDK_ROOT=$(PDK_ROOT) NUM_CORES=2 scripts/flow.sh build/flow > $@.part
	mv $@.part $@
	cat $@

# drawn core, with klayout.db
PYTHON_EXE ?= /opt/eda/bin/python3
.PHONY: layout layout-units layout-plot

layout: build/layout/kisbal_core.gds build/layout/kisbal_core_merged.spice

build/layout/kisbal_core.gds: layout/kisbal_core.py
	$(PYTHON_EXE) layout/kisbal_core.py -o $@

# Magic's extraction (capacitance only) with each set of parallel fingers as one instance of the
# finger, for the transient benches of signoff/kisbal.toml; the core's own configurations keep Magic's
build/layout/kisbal_core_merged.spice: build/layout/kisbal_core.gds circuits/kisbal_core.spice scripts/merge_fingers.py
	signoff extract signoff/kisbal_core.toml kisbal_core -j 1 --out build/layout/extract/log --to build/layout/extract
	$(PYTHON) scripts/merge_fingers.py build/layout/extract/kisbal_core.spice -o $@

# unit devices alone: drc, lvs and extraction, no simulation
layout-units: layout/kisbal_core.py layout/units/units.spice layout/units/units.toml
	$(PYTHON_EXE) layout/kisbal_core.py --units build/layout/units
	signoff run layout/units/units.toml --only drc,lvs,pex

layout-plot: build/layout/kisbal_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< doc/plots/kisbal_core_layout.png

# every bench at the typical corner, for design work
typical: seq layout
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim signoff/kisbal.toml $$bench --corner tt || exit 1; \
	done

# the measurement tests take one core beside the sign-off runs; the sign-off runs leave make's job
# server behind, because the flow bench starts make in the OpenROAD flow, which races under it
test:
	$(MAKE) -j2 unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration is judged, and the target fails at the end if any failed
signoff: seq layout
	@failed=""; \
	for config in $(CONFIGS); do \
		MAKEFLAGS= MFLAGS= signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

# datasheet curves from the last full sign-off run
plots:
	$(PYTHON) scripts/plot_ac.py build/signoff/kisbal/spec/ac doc/plots/ac_corners.png \
		--label "ac bench, extracted core, signoff run of .ci/run on 2026-12-24"

clean:
	rm -rf build

# transistor two-tone runs of IIP3 against trim code on the extracted core, outside CI, three runs
# at a time; every run gets its own --out, because signoff refuses a second run in a bench's default
# folder. A run takes about 4 minutes on the extraction with its fingers merged
# (TWOTONE_VIEW=--schematic runs the schematic).
TWOTONE_CONFIG := signoff/records/kisbal_records.toml
TWOTONE_VIEW :=
TWOTONE_CORNERS := ss_cold ss_hot ff_cold ff_hot
TWOTONE_CODES := 0 2 4 6
TWOTONE_RUNS := $(addprefix tt_code,0 1 2 3 4 5 6 7) \
	$(foreach corner,$(TWOTONE_CORNERS),$(addprefix $(corner)_code,$(TWOTONE_CODES)))

.PHONY: twotone

twotone: seq layout
	mkdir -p build/twotone
	rm -f $(TWOTONE_RUNS:%=build/twotone/%.seconds)
	-$(MAKE) -j3 -k $(TWOTONE_RUNS:%=build/twotone/%.seconds)
	$(PYTHON) scripts/iip3.py --table build/twotone/iip3_codes.csv --runs-in build/twotone $(TWOTONE_RUNS)

build/twotone/%.seconds:
	@mkdir -p build/twotone
	@start=$$(date +%s); \
	signoff sim $(TWOTONE_CONFIG) twotone -j 1 $(TWOTONE_VIEW) --corner $(firstword $(subst _code, ,$*)) \
		--at code=$(lastword $(subst _code, ,$*)) --out build/twotone/$* > build/twotone/$*.log 2>&1; \
	status=$$?; \
	echo $$(($$(date +%s) - start)) > $@; \
	echo "$* done in $$(cat $@) s with status $$status"; \
	exit $$status

# transistor two-tone runs at each corner's datasheet code and with M3 off, outside CI, three corners
# at a time: the datasheet-code run is copied, its cells get M3's gates on vss (scripts/m3_off.py), and
# ngspice runs the copy with the run's own init. The extracted core is the default, as for make
# twotone (M3_OFF_VIEW=--schematic runs the schematic).
M3_OFF_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
M3_OFF_VIEW := $(TWOTONE_VIEW)
M3_OFF_DIR := build/records/m3_off

.PHONY: m3-off

m3-off: seq layout
	rm -rf $(M3_OFF_DIR) $(M3_OFF_DIR).txt $(M3_OFF_DIR).csv
	mkdir -p $(M3_OFF_DIR)
	-$(MAKE) -j3 -k $(M3_OFF_CORNERS:%=$(M3_OFF_DIR)/%.done)
	$(PYTHON) scripts/m3_off.py table --runs-in $(M3_OFF_DIR) --table $(M3_OFF_DIR).csv $(M3_OFF_CORNERS) \
		> $(M3_OFF_DIR).txt; status=$$?; cat $(M3_OFF_DIR).txt; exit $$status

$(M3_OFF_DIR)/%.done:
	signoff sim $(TWOTONE_CONFIG) twotone -j 1 $(M3_OFF_VIEW) --corner $* --out $(M3_OFF_DIR)/$* \
		> $(M3_OFF_DIR)/$*.log 2>&1 || { tail -3 $(M3_OFF_DIR)/$*.log; exit 1; }
	rm -rf $(M3_OFF_DIR)/$*_m3off
	cp -r $(M3_OFF_DIR)/$* $(M3_OFF_DIR)/$*_m3off
	run=$(M3_OFF_DIR)/$*_m3off/spec/twotone/$*; \
	test -f $$run/run.sp || { echo "no two-tone deck in $$run"; exit 1; }; \
	rm -f $$run/twotone_*.dat $$run/twotone.marks $$run/post.log && \
	$(PYTHON) scripts/m3_off.py netlist $$run/cells.spice $$run/cells_m3off.spice && \
	mv $$run/cells_m3off.spice $$run/cells.spice && \
	$(call run_ngspice,$(M3_OFF_DIR)/$*_m3off,$$run,run.sp,run.log) && \
	$(PYTHON) scripts/iip3.py --dir $$run > $$run/post.log 2>&1 || { tail -3 $$run/post.log; exit 1; }
	touch $@

# ngspice on a deck of a signoff run, in its folder $(2), with the init that signoff wrote for the run
# $(1). ngspice 45 reads a .spiceinit in the working folder ahead of SPICE_USERINIT_DIR, so the folder
# must hold none.
run_ngspice = { test -f $(1)/spice/.spiceinit || { echo "no ngspice init in $(1)/spice"; false; }; } && \
	{ test ! -e $(2)/.spiceinit || { echo "$(2)/.spiceinit would replace the init of the run"; false; }; } && \
	(init=$$(cd $(1)/spice && pwd) && cd $(2) && SPICE_USERINIT_DIR=$$init ngspice -b $(3) > $(4) 2>&1)

# noise figure with an estimate of the gate resistance, outside CI: the schematic noise deck of
# each corner is run again with a series resistor at the gate of each device below. It stays on the
# schematic, because the resistors are placed by the schematic's device names.
NOISE_GATE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot ss_rlow_hot_lv ss_rlow_hot_hv ff_hot_lv tt_hot
NOISE_GATE_DEVICES := --device xm1=7.5 --device xm1c=7.5 --device xm2=2 --device xmc=2 \
	--device xm3=3.5 --device xmfp=2.5 --device xmfn=2.5

.PHONY: noise-gate

noise-gate: seq layout
	rm -rf build/records/noise_gate build/records/noise_gate.txt
	mkdir -p build/records/noise_gate
	@for corner in $(NOISE_GATE_CORNERS); do \
		out=build/records/noise_gate/$$corner; \
		signoff sim signoff/records/kisbal_records.toml noise --corner $$corner --schematic \
			--samples 0 -j 1 --out $$out > $$out.log 2>&1 || { cat $$out.log; exit 1; }; \
		run=$$out/spec/noise/$$corner; \
		$(PYTHON) scripts/gate_resistance.py $$run/cells.spice --subckt kisbal_core \
			$(NOISE_GATE_DEVICES) -o $$run/cells_gate.spice || exit 1; \
		sed 's/^\.include cells\.spice$$/.include cells_gate.spice/' $$run/run.sp > $$run/gate.sp; \
		grep -q '^\.include cells_gate\.spice$$' $$run/gate.sp || { echo "no cells include in $$run/run.sp"; exit 1; }; \
		$(call run_ngspice,$$out,$$run,gate.sp,gate.log) || { echo "ngspice failed in $$run"; exit 1; }; \
		plain=$$(sed -n 's/^nf_db = //p' $$run/run.log); gated=$$(sed -n 's/^nf_db = //p' $$run/gate.log); \
		[ -n "$$plain" ] && [ -n "$$gated" ] || { echo "no nf_db in $$run"; exit 1; }; \
		echo "$$corner $$plain $$gated" >> build/records/noise_gate.txt; \
	done
	@echo "corner, noise figure without and with the gate resistance (dB)"
	@cat build/records/noise_gate.txt

# crossings of the specification's ranges, outside CI: the shortest bench of each block at the
# corners of signoff/records/kisbal_records.toml, four runs at a time
CROSSING_CORNERS := ss_rlow_cold_lv ss_rlow_cold_hv ss_rlow_hot_lv ss_rlow_hot_hv \
	ff_rhigh_cold_lv ff_rhigh_cold_hv ff_rhigh_hot_lv ff_rhigh_hot_hv ff_hot_lv ss_cold_hv tt_cold tt_hot
CROSSING_BENCHES := ac noise standby function
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(addprefix $(bench)__,$(CROSSING_CORNERS)))

.PHONY: crossings

crossings: seq layout
	rm -rf build/records/crossings
	mkdir -p build/records/crossings
	-$(MAKE) -j4 -k $(CROSSING_RUNS:%=build/records/crossings/%.txt)
	@for run in $(CROSSING_RUNS); do \
		cat build/records/crossings/$$run.txt 2>/dev/null || echo "$$run: no result"; \
	done | tee build/records/crossings.txt
	@! grep -q "no result" build/records/crossings.txt

build/records/crossings/%.txt:
	@bench=$(firstword $(subst __, ,$*)); corner=$(lastword $(subst __, ,$*)); \
	signoff sim signoff/records/kisbal_records.toml $$bench --corner $$corner --samples 0 -j 1 \
		--out build/records/crossings/$* > build/records/crossings/$*.log 2>&1; \
	grep "^$$bench $$corner: [a-z0-9_]*=" build/records/crossings/$*.log > $@.part && mv $@.part $@

# share of each device in the output noise at the worst corner, outside CI. It stays on the
# schematic, because the groups below are the schematic's device names.
BREAKDOWN_CORNER := ff_hot
BREAKDOWN_GROUPS := --group "M2=xcore\.xm2$$" --group "R1=xcore\.xr1[a-z]$$" --group "R2=xcore\.xr2[a-z]$$" \
	--group "followers=xcore\.xmf[pn]$$" --group "follower tails=xcore\.xmt[pn]$$" --group "M3=xcore\.xm3$$" \
	--group "M1 and M1C=xcore\.xm1c?$$" --group "MC=xcore\.xmc$$" --group "board choke=^xchoke" \
	--group "bias and trim=xdut\.x(bias|trim)\." --group "output loads=xload"

.PHONY: noise-breakdown

noise-breakdown: seq layout
	rm -rf build/records/noise_breakdown
	mkdir -p build/records/noise_breakdown
	signoff sim signoff/kisbal.toml noise --corner $(BREAKDOWN_CORNER) --schematic -j 1 \
		--out build/records/noise_breakdown > build/records/noise_breakdown.log 2>&1
	cd build/records/noise_breakdown/spec/noise/$(BREAKDOWN_CORNER) && \
		sed 's/^noise v(outp,outn) vsrc lin 1 1e9 1e9$$/noise v(outp,outn) vsrc lin 1 1e9 1e9 1\nsetplot noise1\nprint all > densities.txt/' \
			run.sp > breakdown.sp && \
		grep -q "^print all > densities.txt" breakdown.sp
	$(call run_ngspice,build/records/noise_breakdown,build/records/noise_breakdown/spec/noise/$(BREAKDOWN_CORNER),breakdown.sp,breakdown.log)
	$(PYTHON) scripts/noise_breakdown.py build/records/noise_breakdown/spec/noise/$(BREAKDOWN_CORNER)/densities.txt \
		$(BREAKDOWN_GROUPS) > build/records/noise_breakdown.txt
	cat build/records/noise_breakdown.txt

# noise budget of the core extracted with wire resistance at the worst crossing, outside CI: the
# densities of every device and wire of signoff/kisbal_core_rc.toml's noise run, grouped by the nets
# of the extracted devices (Magic may write a MOS with its source first); the noise row may be missed
# there, which the record shows
BUDGET_CORNER := ss_rlow_hot_lv
BUDGET_GROUPS := --group "M2=g=g2 " --group "M3=g=g3 " --group "MC=g=vcas s=dn|d=dn g=vcas" \
	--group "M1=g=vg1 " --group "M1C=g=vcas " --group "R1=res \S+ dp|res dp" --group "R2=res \S+ dn|res dn" \
	--group "follower P=g=dp " --group "follower N=g=dn " --group "follower tails=g=vbf " \
	--group "switches and clamps=g=pd " --group "wiring=xcore\.rw[0-9]+ " --group "board choke=^xchoke" \
	--group "bias and trim=xdut\.x(bias|trim)\." --group "output loads=xload"

.PHONY: noise-budget

noise-budget: seq layout
	rm -rf build/records/noise_budget build/records/noise_budget.txt
	mkdir -p build/records
	-signoff sim signoff/kisbal_core_rc.toml noise --corner $(BUDGET_CORNER) -j 1 --out build/records/noise_budget \
		> build/records/noise_budget.log 2>&1
	@grep -q "^noise $(BUDGET_CORNER): nf_db=" build/records/noise_budget.log || { cat build/records/noise_budget.log; exit 1; }
	cd build/records/noise_budget/spec/noise/$(BUDGET_CORNER) && \
		sed 's/^noise v(outp,outn) vsrc lin 1 1e9 1e9$$/noise v(outp,outn) vsrc lin 1 1e9 1e9 1\nsetplot noise1\nprint all > densities.txt/' \
			run.sp > breakdown.sp && \
		grep -q "^print all > densities.txt" breakdown.sp
	$(call run_ngspice,build/records/noise_budget,build/records/noise_budget/spec/noise/$(BUDGET_CORNER),breakdown.sp,breakdown.log)
	run=build/records/noise_budget/spec/noise/$(BUDGET_CORNER); \
	nf=$$(sed -n 's/^nf_db = //p' $$run/run.log); [ -n "$$nf" ] || { echo "no nf_db in $$run/run.log"; exit 1; }; \
	$(PYTHON) scripts/noise_breakdown.py $$run/densities.txt --netlist $$run/cells.spice --nf-db $$nf \
		$(BUDGET_GROUPS) > build/records/noise_budget.txt
	cat build/records/noise_budget.txt

# summed gm3 of the common-source pair against the M3 gate bias, extracted core, outside CI
# (GM3_VIEW=--schematic runs the schematic). A corner whose summed gm3 crosses zero nowhere over the
# swept bias is recorded with the range it ran over; any other run without a result fails the target.
GM3_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
GM3_VIEW :=

.PHONY: gm3

gm3: seq layout
	rm -rf build/records/gm3 build/records/gm3.txt
	mkdir -p build/records/gm3
	@for corner in $(GM3_CORNERS); do \
		signoff sim signoff/records/kisbal_records.toml gm3 --corner $$corner $(GM3_VIEW) -j 1 \
			--out build/records/gm3/$$corner > build/records/gm3/$$corner.log 2>&1; \
		if grep -q "^gm3 $$corner: gm3_sum_ma_v3=" build/records/gm3/$$corner.log; then \
			grep "^gm3 $$corner:\|^row" build/records/gm3/$$corner.log >> build/records/gm3.txt; \
		elif grep -q "^gm3 $$corner: .*the summed gm3 does not cross zero" build/records/gm3/$$corner.log; then \
			grep "^gm3 $$corner: .*the summed gm3 does not cross zero" build/records/gm3/$$corner.log \
				| sed 's/; see .*//' >> build/records/gm3.txt; \
		else \
			echo "gm3 $$corner: no result, see build/records/gm3/$$corner.log" >> build/records/gm3.txt; \
		fi; \
	done
	cat build/records/gm3.txt
	@! grep -q "no result" build/records/gm3.txt

# datasheet curves from their own runs on the extracted core, outside CI: the noise figure
# over the band at five corners, and the wake-up waveform of the function bench at tt
NOISE_BAND_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: noise-band wake-up

noise-band: seq layout
	rm -rf build/records/noise_band build/records/noise_band.txt
	mkdir -p build/records
	signoff sim signoff/records/kisbal_records.toml noise_band --corner $$(echo $(NOISE_BAND_CORNERS) | tr ' ' ,) \
		-j 1 --out build/records/noise_band > build/records/noise_band.log 2>&1 \
		|| { cat build/records/noise_band.log; exit 1; }
	$(PYTHON) scripts/plot_noise.py build/records/noise_band/spec/noise_band doc/plots/nf_corners.png \
		--corners $(NOISE_BAND_CORNERS) \
		--label "noise_band bench, extracted core, datasheet trim code, run on $$(date +%Y-%m-%d)" \
		> build/records/noise_band.txt
	cat build/records/noise_band.txt

wake-up: seq layout
	rm -rf build/records/wake_up build/records/wake_up.txt
	mkdir -p build/records
	signoff sim signoff/kisbal.toml function --corner tt -j 2 --out build/records/wake_up \
		> build/records/wake_up.log 2>&1 || { cat build/records/wake_up.log; exit 1; }
	$(PYTHON) scripts/plot_wake_up.py build/records/wake_up/spec/function/tt doc/plots/wake_up.png \
		--label "function bench at tt, extracted core, run on $$(date +%Y-%m-%d)" > build/records/wake_up.txt
	cat build/records/wake_up.txt

# fit of the real-number model at tt for the logic bench: the model bench's fit file, committed
.PHONY: model-fit

model-fit: seq layout
	rm -rf build/records/model_fit
	mkdir -p build/records
	signoff sim signoff/kisbal.toml model --corner tt -j 1 --out build/records/model_fit \
		> build/records/model_fit.log 2>&1 || { cat build/records/model_fit.log; exit 1; }
	{ echo "# generated by make model-fit from the model bench at tt (scripts/model_bench.py, extracted core); do not edit"; \
		cat build/records/model_fit/spec/model/tt/kisbal_fit.txt; } > model/kisbal_fit_tt.txt
	cat build/records/model_fit.log

# IIP3 of the model against trim code at every corner, outside CI, MODEL_CODES_JOBS runs at a
# time (each fits from the transistor two-tone at the fit level alone, as every run with the choke
# given does), with the transistor two-tone table of make twotone, the M3-off table of make m3-off
# and the gm3 record of make gm3 beside it. The extracted core is the default, as for make twotone
# (MODEL_CODES_VIEW=--schematic fits the schematic).
# MODEL_CODES_DCR sets the choke's dc resistance; it is always given, because without it the
# low-resistance row of the model bench would add a second run to every code. Another value than
# the deck's 19.6 ohm writes its own folder and plot (make model-codes MODEL_CODES_DCR=1).
MODEL_CODES_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
MODEL_CODES_JOBS := 3
MODEL_CODES_VIEW :=
MODEL_CODES_DCR := 19.6
MODEL_CODES_SUFFIX := $(if $(filter-out 19.6,$(MODEL_CODES_DCR)),_dcr$(MODEL_CODES_DCR))
MODEL_CODES_DIR := build/model_codes$(MODEL_CODES_SUFFIX)
MODEL_CODES_RUNS := $(foreach corner,$(MODEL_CODES_CORNERS),$(addprefix $(corner)_code,0 1 2 3 4 5 6 7))

.PHONY: model-codes

model-codes: seq layout
	rm -rf $(MODEL_CODES_DIR)
	mkdir -p $(MODEL_CODES_DIR)
	-$(MAKE) -j$(MODEL_CODES_JOBS) -k $(MODEL_CODES_RUNS:%=$(MODEL_CODES_DIR)/%.log)
	$(PYTHON) scripts/iip3_codes.py --runs-in $(MODEL_CODES_DIR) --transistor build/twotone/iip3_codes.csv \
		--gm3 build/records/gm3.txt --m3-off $(M3_OFF_DIR).csv --table $(MODEL_CODES_DIR)/iip3_codes.csv \
		--plot doc/plots/iip3_codes$(MODEL_CODES_SUFFIX).png \
		--label "model bench against trim code, $(if $(MODEL_CODES_VIEW),schematic,extracted) core, choke of $(MODEL_CODES_DCR) ohm at dc, run on $$(date +%Y-%m-%d)" \
		$(MODEL_CODES_RUNS) | tee $(MODEL_CODES_DIR)/peaks.txt

# signoff sim exits non-zero for these runs, because the row fit_im3_slope needs the check level
# that a run with the choke given leaves out; a run counts when it prints its figures, and
# iip3_codes.py reads and checks each run's figures
$(MODEL_CODES_DIR)/%.log:
	signoff sim signoff/records/kisbal_records.toml model -j 1 $(MODEL_CODES_VIEW) \
		--corner $(firstword $(subst _code, ,$*)) --at code=$(lastword $(subst _code, ,$*)) \
		--at dcr=$(MODEL_CODES_DCR) --out $(MODEL_CODES_DIR)/$* > $@.part 2>&1; \
	grep -q "^model $(firstword $(subst _code, ,$*)) .*: code=.*iip3_dbm=" $@.part || { tail -3 $@.part; exit 1; }
	mv $@.part $@
