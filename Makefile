SIGNOFF_CONFIG := signoff/cunis.toml
JOBS ?= $(shell nproc)
PYTHON ?= python3
SIM_OUT := build/sim

.PHONY: all build sim drift test unit signoff clean

all: build

build: build/cosim/cunis_cal.vvp build/cosim/cunis_cal.so build/gds/cunis_core.gds

build/cosim/cunis_cal.vvp: rtl/cunis_cal_cosim.sv rtl/cunis_cal.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ rtl/cunis_cal_cosim.sv rtl/cunis_cal.sv

build/gds/cunis_core.gds: layout/cunis_core.py
	mkdir -p build/gds
	$(PYTHON) layout/cunis_core.py $@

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

sim: build
	signoff sim $(SIGNOFF_CONFIG) channel --corner tt --out $(SIM_OUT)
	$(PYTHON) tools/plot_channel.py $$(find $(SIM_OUT) -name channel.dat | head -n 1) doc/plots/channel.png

# Both directions of the drift bench over the mismatch run, outside CI. A missed row still
# leaves its figures, so both directions always run.
DRIFT_SAMPLES ?= 20

drift: build
	mkdir -p build/drift
	-signoff sim $(SIGNOFF_CONFIG) drift --corner tt --samples $(DRIFT_SAMPLES) -j 2 --out build/drift/cold_to_hot > build/drift/cold_to_hot.log
	-signoff sim $(SIGNOFF_CONFIG) drift --corner tt --samples $(DRIFT_SAMPLES) -j 2 --at reverse=1 --out build/drift/hot_to_cold > build/drift/hot_to_cold.log
	cat build/drift/cold_to_hot/spec/table.md build/drift/hot_to_cold/spec/table.md > build/drift/figures.md

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/core.toml -j $(JOBS)
	signoff run $(SIGNOFF_CONFIG) -j $(JOBS)

test: unit signoff

clean:
	rm -rf build
