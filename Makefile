SIGNOFF_CONFIG := signoff/cunis.toml
JOBS ?= $(shell nproc)
PYTHON ?= python3
SIM_OUT := build/sim

.PHONY: all build sim test unit signoff clean

all: build

build: build/cosim/cunis_cal.vvp build/gds/cunis_core.gds

build/cosim/cunis_cal.vvp: rtl/cunis_cal_cosim.sv rtl/cunis_cal.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ rtl/cunis_cal_cosim.sv rtl/cunis_cal.sv

build/gds/cunis_core.gds: layout/cunis_core.py
	mkdir -p build/gds
	$(PYTHON) layout/cunis_core.py $@

sim: build
	signoff sim $(SIGNOFF_CONFIG) channel --corner tt --out $(SIM_OUT)
	$(PYTHON) tools/plot_channel.py $$(find $(SIM_OUT) -name channel.dat | head -n 1) doc/plots/channel.png

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/core.toml -j $(JOBS)
	signoff run $(SIGNOFF_CONFIG) -j $(JOBS)

test: unit signoff

clean:
	rm -rf build
