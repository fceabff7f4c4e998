# ==============================================================================
# Makefile -- GODET build, benches and tests
# ==============================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG     := signoff/godet.toml
CONFIGS    := signoff/godet.toml signoff/godet_band.toml
PYTHON     ?= python3

CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist rtl logic bank test pytest signoff pending clean \
        recalibration overdrive vptat_sweep crossings mismatch responses band-plot centres-plot \
        model_thd model_spread

all: netlist rtl layout

# ------------------------------------------------------------------------------
# Schematics to SPICE
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem needs a writable ~/.xschem, and memory undo when several run at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* failed, see $@.log"; exit 1; }

# ------------------------------------------------------------------------------
# Calibration logic
# ------------------------------------------------------------------------------

rtl: build/rtl/godet_cal_cosim.vvp

build/rtl/godet_cal_cosim.vvp: rtl/godet_cal.sv rtl/godet_cal_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s godet_cal_cosim -o $@ $^

# cocotb cases against the bank model and the reset test, both in Icarus
logic:
	signoff sim $(CONFIG) logic --corner tt

# ------------------------------------------------------------------------------
# Sweeps outside CI, recorded in doc/sweeps.rst
# ------------------------------------------------------------------------------

SWEEPS    := sweeps/godet_sweeps.toml
CROSSINGS := ss_cold_hv,ff_hot_lv,ff_hot_rc_high,ss_cold_rc_low
CROSSING_BENCHES := band c4_loop rgc_loop tia_loop ref_loop startup trim thd

# 20 fixed-seed mismatch samples of the trim at both extreme corners
mismatch: all
	@mkdir -p build/sweeps
	signoff sim $(SWEEPS) trim --corner ss_cold,ff_hot --samples 20 | tee build/sweeps/mismatch.log

recalibration: all
	@mkdir -p build/sweeps
	signoff sim $(SWEEPS) recal --corner tt | tee build/sweeps/recalibration.log

overdrive: all
	@mkdir -p build/sweeps
	signoff sim $(SWEEPS) overdrive --corner ss_cold,ff_hot | tee build/sweeps/overdrive.log

# weight patterns: the model's responses beside a whole-bank .ac on transistors at tt
responses: all
	@mkdir -p build/sweeps
	signoff sim $(SWEEPS) responses --corner tt | tee build/sweeps/responses.log
	$(PYTHON) -m godet.plot_responses build/signoff/godet_sweeps.sim.responses/spec/responses/tt \
	  doc/img/weight_responses.png "Weight patterns at tt, model (solid) and transistors (dashed, extracted band)"

# trimmed band responses at the three corners, from the model bench's transistor runs
band-plot: all
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot | tee build/model.log
	$(PYTHON) -m godet.plot_bands build/signoff/godet.sim.model/spec/model doc/img/band_responses.png \
	  "Trimmed C4 outputs: tt solid, ss_cold dashed, ff_hot dotted (extracted band)"

# trimmed centres over corners and samples, from the values of the last make test
centres-plot:
	$(PYTHON) -m godet.plot_centres build/signoff/godet/spec/values.csv doc/img/trimmed_centres.png \
	  "Trimmed centres, extracted band"

vptat_sweep: all
	@mkdir -p build/sweeps
	signoff sim $(SWEEPS) vptat_sweep --corner ss_cold,ff_hot | tee build/sweeps/vptat_sweep.log

# every block's shortest bench at the crossings of the supply, temperature and passive ranges
crossings: all
	@mkdir -p build/sweeps
	set -o pipefail; ( status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(SWEEPS) $$bench --corner $(CROSSINGS) --samples 0 || status=1; \
	done; exit $$status ) | tee build/sweeps/crossings.log

# ------------------------------------------------------------------------------
# Model records outside CI, recorded in doc/model_records.rst
# ------------------------------------------------------------------------------

MODEL_RUN    := build/signoff/godet.sim.model/spec/model
MODEL_INPUTS := godet/characterise.py godet/model_bench.py $(CONFIG) \
                build/extracted/godet_band_merged.spice $(NETLISTS)
MODEL_TT     := build/model/tt/model_parameters.json
MODEL_CPU    ?= 0

$(MODEL_TT): $(MODEL_INPUTS)
	@mkdir -p $(@D)
	set -o pipefail; signoff sim $(CONFIG) model --corner tt | tee build/model/tt.log
	cp $(MODEL_RUN)/tt/model_parameters.json $@

# signoff runs as many samples at once as it has CPUs, so taskset holds it to
# one, and the run takes about 50 minutes
build/model/samples/done: $(MODEL_TT)
	rm -rf $(@D)
	@mkdir -p $(@D)
	set -o pipefail; nice -n 10 taskset -c $(MODEL_CPU) \
	  signoff sim $(CONFIG) model --corner tt --samples 20 | tee build/model/samples.log
	for folder in $(MODEL_RUN)/tt_sample_*; do \
	  cp $$folder/model_parameters.json $(@D)/sample_$${folder##*_}.json || exit 1; \
	done
	touch $@

model_thd: $(MODEL_TT)
	set -o pipefail; $(PYTHON) -m godet.model_thd $< | tee build/model/thd.log

model_spread: $(MODEL_TT) build/model/samples/done
	set -o pipefail; $(PYTHON) -m godet.model_spread $(MODEL_TT) build/model/samples \
	  | tee build/model/spread.log

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

bank: all
	signoff sim $(CONFIG) bank --corner tt | tee build/bank.log
	$(PYTHON) -m godet.plot_bank build/signoff/godet.sim.bank/spec/bank/tt doc/img/bank_tt.png

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so that the band's benches use the cores
# that the long bank runs leave free. Each log is printed once every run has
# ended, and the target fails if any of them failed.
signoff: all
	@mkdir -p build/logs
	pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: all pytest signoff pending

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Drawn band
# ------------------------------------------------------------------------------

MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BAND_LEAVES := build/xschem/godet_c4.spice build/xschem/godet_trim_dac.spice \
               build/xschem/godet_replica.spice

.PHONY: layout layout-png

layout: build/layout/godet_band.gds build/band/godet_band.spice build/extracted/godet_band_merged.spice

# Magic exits with 0 after a script error, so the GDS itself is the test
build/layout/godet_band.gds: layout/godet_band.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/godet_band.log 2>&1
	@test -s $@ || { grep -A5 -i error build/layout/godet_band.log; exit 1; }

# Generated file: the band and its leaves without the CW wire-load capacitors,
# which are ideal elements and have no drawn counterpart
build/band/godet_band.spice: spice/godet_band.spice $(BAND_LEAVES)
	@mkdir -p $(@D)
	grep -hv '^C' $^ > $@

# Generated file: Magic's extraction through sign-off, with the fingers of each
# group merged back into one device, which is the netlist that the benches simulate.
# A layout that does not match its schematic gets no merged netlist but still
# builds, so that sign-off's LVS is the check that refuses it.
build/extracted/godet_band_merged.spice: build/layout/godet_band.gds build/band/godet_band.spice layout/merge_fingers.tcl
	@rm -f $@
	@if signoff extract layout/extract.toml godet_band > build/layout/extract.log 2>&1; then \
	  tclsh layout/merge_fingers.tcl build/extracted/godet_band.spice $@; \
	elif grep 'does not match the schematic' build/layout/extract.log; then \
	  echo "no merged netlist until the layout matches"; \
	else \
	  tail -20 build/layout/extract.log; exit 1; \
	fi

layout-png: doc/img/godet_band_layout.png

doc/img/godet_band_layout.png: layout/layout_png.py build/layout/godet_band.gds
	klayout -zz -r $< -rd gds=build/layout/godet_band.gds -rd png=$@ -rd size=900x1400

# ------------------------------------------------------------------------------
# Calibration logic, placed and routed
# ------------------------------------------------------------------------------

FLOW_GDS := build/flow/results/sky130hd/godet_cal/base/6_final.gds

.PHONY: flow flow-png

flow:
	tclsh flow/godet_cal.tcl

$(FLOW_GDS): rtl/godet_cal.sv $(wildcard flow/*)
	tclsh flow/godet_cal.tcl

flow-png: doc/img/godet_cal_routed.png

# metal 1 to 5 and the block outline
doc/img/godet_cal_routed.png: layout/layout_png.py $(FLOW_GDS)
	klayout -zz -r $< -rd gds=$(FLOW_GDS) -rd png=$@ -rd size=800x800 \
	  -rd layers=68/20,69/20,70/20,71/20,72/20,235/4
