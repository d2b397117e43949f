SIGNOFF_CONFIG := signoff/cunis.toml
JOBS ?= $(shell nproc)
PYTHON ?= python3
SIM_OUT := build/sim

.PHONY: all build plots datasheet sim drift mismatch crossings records record-plots sweeps test unit signoff clean

all: build

ANALOG_GDS := build/gds/cunis_core.gds build/gds/cunis_scnet.gds build/gds/cunis_clockgen.gds build/gds/cunis_comparator.gds

build: build/cosim/cunis_cal.vvp build/cosim/cunis_cal.so $(ANALOG_GDS)

build/cosim/cunis_cal.vvp: rtl/cunis_cal_cosim.sv rtl/cunis_cal.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ rtl/cunis_cal_cosim.sv rtl/cunis_cal.sv

build/gds/cunis_core.gds: layout/cunis_core.py layout/draw.py
	mkdir -p build/gds
	$(PYTHON) layout/cunis_core.py $@

build/gds/cunis_scnet.gds: layout/cunis_scnet.py layout/draw.py
	mkdir -p build/gds
	$(PYTHON) layout/cunis_scnet.py $@

build/gds/cunis_clockgen.gds: layout/cunis_clockgen.py layout/draw.py
	mkdir -p build/gds
	$(PYTHON) layout/cunis_clockgen.py $@

build/gds/cunis_comparator.gds: layout/cunis_comparator.py layout/draw.py
	mkdir -p build/gds
	$(PYTHON) layout/cunis_comparator.py $@

# Verilator build for decks that restart the logic after a reset. The port headers are what
# ngspice's vlnggen script would write.
SHIM_SOURCE ?= /usr/local/share/ngspice/scripts/src
VERILATED := build/cosim/verilated

build/cosim/cunis_cal.so: rtl/cunis_cal_cosim.sv rtl/cunis_cal.sv
	rm -rf $(VERILATED)
	mkdir -p $(VERILATED)
	verilator --Mdir $(VERILATED) --prefix Vlng --cc --top-module cunis_cal_cosim $^
	sed -nE 's/.*VL_IN([0-9]*)\(&([^,]*),([0-9]+),([0-9]+)\).*/VL_DATA(\1,\2,\3,\4)/p' $(VERILATED)/Vlng.h > $(VERILATED)/inputs.h
	sed -nE 's/.*VL_OUT([0-9]*)\(&([^,]*),([0-9]+),([0-9]+)\).*/VL_DATA(\1,\2,\3,\4)/p' $(VERILATED)/Vlng.h > $(VERILATED)/outputs.h
	: > $(VERILATED)/inouts.h
	verilator --Mdir $(VERILATED) --prefix Vlng -CFLAGS -fpic -CFLAGS -I$(SHIM_SOURCE) --cc --build --exe \
	  $(SHIM_SOURCE)/verilator_main.cpp $(SHIM_SOURCE)/verilator_shim.cpp --top-module cunis_cal_cosim $^
	g++ --shared $(VERILATED)/verilator_shim.o $(VERILATED)/verilated.o $(VERILATED)/verilated_threads.o \
	  $(VERILATED)/Vlng__ALL.a -pthread -o $@

FLOW_GDS := build/flow/results/sky130hd/cunis_cal/base/6_final.gds

$(FLOW_GDS): rtl/cunis_cal.sv $(wildcard flow/*)
	bash flow/run.sh

plots: $(ANALOG_GDS) $(FLOW_GDS)
	$(PYTHON) tools/plot_layout.py build/gds/cunis_core.gds doc/plots/core_layout.png
	$(PYTHON) tools/plot_layout.py build/gds/cunis_scnet.gds doc/plots/scnet_layout.png
	$(PYTHON) tools/plot_layout.py build/gds/cunis_clockgen.gds doc/plots/clockgen_layout.png
	$(PYTHON) tools/plot_layout.py build/gds/cunis_comparator.gds doc/plots/comparator_layout.png
	$(PYTHON) tools/plot_layout.py $(FLOW_GDS) doc/plots/cal_layout.png

# DATASHEET
# The electrical table and the curves come from a whole sign-off run of signoff/cunis.toml (RUN),
# named in the datasheet as RUN_NAME.
RUN ?= build/signoff/cunis
RUN_NAME ?= $(RUN)
RUN_LABEL = analog blocks extracted

datasheet:
	$(PYTHON) tools/datasheet_table.py $(RUN)/spec/values.csv --run "$(RUN_NAME)" --into doc/datasheet.md
	$(PYTHON) tools/plot_channel.py $(RUN)/spec/channel/tt/channel.dat doc/plots/channel.png \
	  --label "tt, $(RUN_LABEL), $(RUN_NAME)"
	$(PYTHON) tools/plot_offsets.py $(RUN)/spec/offset doc/plots/offsets.png \
	  --title "offset bench, $(RUN_LABEL), $(RUN_NAME)"
	$(PYTHON) tools/plot_trim.py $(RUN)/spec/trim/tt/trim_codes.dat doc/plots/trim_codes.png \
	  --title "trim bench at tt, core extracted, $(RUN_NAME)"

# A local run and its plot stay under build/; only the datasheet target writes doc/plots.
sim: build
	signoff sim $(SIGNOFF_CONFIG) channel --corner tt --out $(SIM_OUT)
	$(PYTHON) tools/plot_channel.py $$(find $(SIM_OUT) -name channel.dat | head -n 1) $(SIM_OUT)/channel.png \
	  --label "tt, $(SIM_OUT)"

# SWEEPS OUTSIDE CI
# Each writes its figures under build/sweeps. A missed row still leaves its figures, so every
# run of a sweep goes on after a miss.
SAMPLES ?= 20
SWEEPS := build/sweeps
CROSSINGS := ss_cold_high,ff_hot_low,sf_cold,sf_hot,fs_cold,ff_rc_high,ss_rc_low

drift: build
	mkdir -p $(SWEEPS)
	-signoff sim sweeps/drift.toml drift --corner tt --samples $(SAMPLES) -j $(JOBS) --out $(SWEEPS)/drift_cold_to_hot > $(SWEEPS)/drift_cold_to_hot.log
	-signoff sim sweeps/drift.toml drift --corner tt --samples $(SAMPLES) -j $(JOBS) --at reverse=1 --out $(SWEEPS)/drift_hot_to_cold > $(SWEEPS)/drift_hot_to_cold.log

mismatch: build
	mkdir -p $(SWEEPS)
	-signoff sim $(SIGNOFF_CONFIG) offset --corner tt --seed 2 --samples $(SAMPLES) -j $(JOBS) --out $(SWEEPS)/offset_tt_seed2 > $(SWEEPS)/offset_tt_seed2.log
	for corner in ss_hot ff_cold fs_hot; do \
	  signoff sim $(SIGNOFF_CONFIG) offset --corner $$corner --samples $(SAMPLES) -j $(JOBS) --out $(SWEEPS)/offset_$$corner > $(SWEEPS)/offset_$$corner.log; \
	done; true
	for corner in ss_cold_high ff_hot_low; do \
	  signoff sim sweeps/crossings.toml offset --corner $$corner --samples $(SAMPLES) -j $(JOBS) --out $(SWEEPS)/offset_$$corner > $(SWEEPS)/offset_$$corner.log; \
	done; true

crossings: build
	mkdir -p $(SWEEPS)
	-signoff sim sweeps/crossings.toml trim loop switches clockgen comparator cal_logic --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(SWEEPS)/crossings_blocks > $(SWEEPS)/crossings_blocks.log
	-signoff sim sweeps/crossings.toml offset --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(SWEEPS)/crossings_offset > $(SWEEPS)/crossings_offset.log

# The model's records take their parameters from the model bench's block simulations at each
# corner, without its transistor gain and offset decks.
RECORD_CORNERS ?= tt ss_cold ff_cold
PLOT_CORNER ?= tt

records: build
	mkdir -p $(SWEEPS)
	for corner in $(RECORD_CORNERS); do \
	  rm -rf $(SWEEPS)/records_$$corner; \
	  signoff sim sweeps/records.toml model_blocks --corner $$corner --samples 0 --out $(SWEEPS)/records_$$corner > $(SWEEPS)/records_$$corner.log; \
	  $(PYTHON) tools/model_records.py $(SWEEPS)/records_$$corner/spec/model_blocks/$$corner/parameters.txt $(SWEEPS)/records_$$corner/model; \
	done; true

record-plots:
	$(PYTHON) tools/plot_records.py $(SWEEPS)/records_$(PLOT_CORNER)/model doc/plots --corner $(PLOT_CORNER) --run records_$(PLOT_CORNER)

sweeps: drift mismatch crossings records

unit:
	$(PYTHON) -m pytest -q tests

# The kit's rule licon.15 (npc round poly licons), which the sign-off's DRC does not report.
licon15: build
	$(PYTHON) tools/licon15.py $(ANALOG_GDS)

signoff: build
	@echo "Open items, signoff/pending:"
	@cat signoff/pending
	signoff run signoff/core.toml -j $(JOBS)
	signoff run signoff/scnet.toml -j $(JOBS)
	signoff run signoff/clockgen.toml -j $(JOBS)
	signoff run signoff/comparator.toml -j $(JOBS)
	signoff run $(SIGNOFF_CONFIG) -j $(JOBS)

test: unit licon15 signoff

clean:
	rm -rf build
