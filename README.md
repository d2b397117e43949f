# CUNIS

CUNIS is a self-calibrating switched-capacitor averaging filter on SKY130 (sky130A). It low-pass
filters the RSSI voltage of an optical receiver (0.7 to 1.1 V) with a gain of 1.50 about the
0.9 V reference and a 200 kHz corner at a 10 MHz clock, and drives 0.6 to 1.2 V into 1 pF. At
every reset release a successive-approximation search trims the OTA offset through a 6-bit
current DAC at the folding nodes, so that the offset referred to the input stays within the
specification's 1.5 mV, with vref driven through 50 Ohm and no capacitance added at the pin. A
stiffer reference raises that offset, and at ff, 1.98 V, 85 C it then fails the limit in a
mismatch sample (the [datasheet](doc/datasheet.md#pins) gives the drive of vref and clk). The
DAC's unit current comes from a replica of the OTA's input pair, so a code found at one
temperature still holds at the other end of the range.

```
                 +------------------------------- cunis_analog ------------------------------+
  vin (1k, 2p) ->| cunis_scnet: C1, C2, C3 and transmission gates  <-- phases --+             |
  vref --------->|      | sum                ^ out                          |             |
                 |      v                    |              cunis_clockgen <-+-------------+<- clk
  ibias -------->| cunis_core: bias, trim reference, OTA, trim DAC --+ out --+-------------+-> vout (1 pF)
                 |      ^ trim[5:0], cal_en                         v                      |
                 |      |                  cunis_comparator (out vs vref)                  |
                 +------+-----------------------------|------------------------------------+
                        |                             | comp_out
  rst_n, trim_load, --> cunis_cal (SAR sequencer, sky130_fd_sc_hd) --> trim[5:0], cal_en, out_rst,
  trim_in[5:0]                                                          comp_clk, cal_done
```

## Results

Every figure below comes from the clean-clone CI run of commit d70ccd3 (`bash .ci/run`, which
runs `signoff run` on each configuration, folder build/signoff/cunis of the clone) at the five
corners of the locked table: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C),
ff_cold (1.98 V, -40 C) and fs_hot (fs, 1.62 V, 85 C). All four analog blocks (cunis_core,
cunis_scnet, cunis_clockgen and cunis_comparator) were simulated from their extracted layouts
(Magic, capacitance only), so every row ran on extracted netlists. The kit's buffers come from
the kit's netlists, and the nets between blocks keep wire-load estimates, because the blocks are
not yet placed together. The worst corner or sample is named, and the
[datasheet](doc/datasheet.md) gives the least, typical and greatest value of each row.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| channel_typical, corner from the step | 180 to 220 kHz | 199.0 kHz | tt | met |
| channel, corner from the step | 180 to 220 kHz | 199.0 to 199.2 kHz | every corner | met |
| offset after calibration | 1.5 mV or less | 0.30 mV | fs_hot | met |
| offset_mismatch, 20 samples | 1.5 mV or less | 0.54 mV | tt, sample 6 | met |
| offset_pretrim | reported | 0.12 to 0.30 mV | every corner | stretch |
| offset_pretrim_mismatch, sigma | reported | 3.97 mV | tt, 20 samples | stretch |
| dc_gain | 1.485 to 1.515 | 1.4977 | ss_cold | met |
| settling, 0.1% of the first phase step, against the settled value | 45 ns or less | 43.3 ns | ss_cold | met |
| phase_margin, integrating phase | 60 deg or more | 75.8 deg | ff_cold | met |
| cal_done | 100 cycles or less | 65.9 cycles | every corner | met |
| trim_range | 15 mV or more | 16.45 mV | tt | met |
| supply_current | 550 uA or less | 343 uA | tt | met |
| noise, estimate from .noise | 300 uV or less | 74.2 uV | ff_cold | stretch, met |
| model_gain, model against transistors | 0.5% or less | 0.083% | ss_cold | met |
| logic_bench, failures | 0 | 0 | Icarus | met |
| logic_reset, unknown outputs | 0 | 0 | Icarus | met |
| flow_slack, setup and hold at ss and ff with 5% derate | 0 ns or more | 0.123 ns (hold, ff) | flow | met |

Rows of the project's own, from the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| phase_margin_phi1, holding phase | 60 deg or more | 65.1 deg | ff_cold | met |
| offset_unseen, filter-mode offset the search cannot see | +/-0.45 mV | +0.13 mV | fs_hot | met |
| offset_centre, mean of the signed offset after calibration | +/-0.15 mV | -0.056 mV | tt, 20 samples | met |
| model_offset, model's filter-mode offset at code 32 against the transistors' | +/-0.1 mV | -0.035 mV | tt | met |
| trim_drift, step change from -40 to 85 C | 2% or less | 1.03% | ff_cold | met |
| trim_step_error, worst code transition, 20 samples | 0.5 step or less | 0.20 step | tt, sample 19 | met |
| trim_step_spread (signoff/core.toml), sigma over mean of the step | 0.10 or less | 0.080 | tt, 20 samples | met |
| comparator_offset (signoff/comparator.toml), mean +/- 3 sigma | +/-6.0 mV | +3.33 mV | tt, 20 samples | met |
| nonoverlap_12 and nonoverlap_21 (signoff/clockgen.toml) | 0.5 ns or more | 1.37 ns | ff_cold | met |
| ratio_c1_c3 (signoff/scnet.toml) | 1.4925 to 1.5075 | 1.4970 | ss_hot | met |

The run ends SIGNOFF PASS, as do signoff/core.toml, signoff/scnet.toml, signoff/clockgen.toml and
signoff/comparator.toml. The planted faults are caught: dac_polarity (the DAC steering to the
wrong folding nodes) turns trim_range to -17.2 mV, c3_three_units (C3 drawn with three units)
turns dc_gain to 0.9990, sar_sign (the search keeping a bit on the wrong comparator sign) fails
1071 logic checks, and the layout slips of the core and the network are caught by LVS. What is
not met yet is listed with its reason in signoff/pending, which `make test` prints first.

![Channel bench at tt](doc/plots/channel.png)

The channel bench at tt from the same run: start from the operating point with rst_n low,
calibration, then a 0.7 to 1.1 V input step.

## Layout

Every analog block is drawn by a short klayout.db script of its own, with the primitives they
share in layout/draw.py, and the calibration logic is placed and routed by the stock OpenROAD
flow. The sizes and plots are in the [datasheet](doc/datasheet.md#layout), and the floor plans in
[doc/design.md](doc/design.md#layout).

| Block | Script | Configuration | Area |
|---|---|---|---|
| cunis_core | layout/cunis_core.py | signoff/core.toml | 17,787 um2 |
| cunis_scnet | layout/cunis_scnet.py | signoff/scnet.toml | 15,310 um2 |
| cunis_clockgen | layout/cunis_clockgen.py | signoff/clockgen.toml | 2,191 um2 |
| cunis_comparator | layout/cunis_comparator.py | signoff/comparator.toml | 1,201 um2 |
| cunis_cal | flow/run.sh | signoff/cunis.toml (flow bench) | 68.8 um x 68.8 um die, 4,733 um2 |
| all blocks, not yet placed together | | | 41,221 um2 |

## Use

| Command | What it does |
|---|---|
| `make build` | compiles the calibration logic for co-simulation (Icarus and Verilator) and draws every analog block into build/gds |
| `make test` | runs the unit tests and tools/licon15.py on every drawn block, then `signoff run` on every configuration in signoff/ (the CI's test command) |
| `make sim` | runs the channel bench at typical into build/sim and plots it there |
| `make plots` | writes the layout plot of every block under doc/plots, running the OpenROAD flow first if build/flow holds no layout |
| `make datasheet RUN=... RUN_NAME=...` | writes the electrical table of doc/datasheet.md and its curves from a whole sign-off run (default build/signoff/cunis) |
| `make mismatch`, `make crossings`, `make drift` | the longer sweeps outside CI: offset samples at other corners and conditions, the crossings of the specification's ranges, the drift row over samples |
| `make records`, `make record-plots` | the model's long records (calibration over the trim range, steps, linearity) and their plots |
| `bash flow/run.sh` | takes cunis_cal through the OpenROAD flow into build/flow and prints its worst slack and routing violations |

One bench at one corner, while designing: `signoff sim signoff/cunis.toml BENCH --corner tt`.

`make test` on a clean clone (`bash .ci/run`, d70ccd3) took 28 minutes of wall time on 8 cores
with nothing else running, and 168 minutes of user CPU, so a machine with fewer cores takes
longer in proportion. The run-time history is in [doc/verification.md](doc/verification.md#run-times).

## Views

| View | Files |
|---|---|
| Netlists | spice/cunis_*.spice, one block a file, hand-written subcircuits on the sky130A kit; cunis_analog is the channel |
| Layouts | layout/cunis_*.py (klayout.db scripts) and layout/draw.py; `make build` writes the GDS |
| Logic | rtl/cunis_cal.sv (calibration sequencer, synthesisable SystemVerilog) and rtl/cunis_cal_cosim.sv (its d_cosim wrapper) |
| Logic layout | flow/ (OpenROAD flow configuration, constraints and corner checks) |
| Model | model/cunis_filter.sv, the channel as its charge equations, with its gain and records benches |
| Benches | benches/*.sp (ngspice decks), tb/ (logic benches in Icarus), sweeps/ (make targets outside CI) |
| Sign-off | signoff/cunis.toml with the locked limits signoff/cunis.limits.toml, one configuration a drawn block, signoff/pending |
| Datasheet | [doc/datasheet.md](doc/datasheet.md): pins, electrical characteristics, calibration, curves and layout |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog with libvvp, Verilator and
g++ (the drift bench runs the logic's Verilator build, because Icarus cannot restart inside one
ngspice run), the klayout Python module, the sky130A PDK under `$PDK_ROOT`, OpenROAD-flow-scripts
under `$FLOW_HOME` for the logic's layout, and `signoff`, the sign-off command installed on the
design machines. `signoff` runs every bench at the corners of the locked table and holds each
figure to its row, and for the drawn blocks also runs DRC, LVS and extraction. Only a run that
ends in SIGNOFF PASS is signed off. Its DRC does not report the kit's rule licon.15 (npc 0.1 um
round every poly licon), which tools/licon15.py checks in `make test` (signoff/pending). .ci/run
installs the packages and runs `make test`.

## Documents

- [doc/design.md](doc/design.md): the cells, the filter and calibration, the trim reference and the floor plans.
- [doc/datasheet.md](doc/datasheet.md): what a user of the IP needs.
- [doc/verification.md](doc/verification.md): bench methods, block benches, runs outside CI and the run times.
- [doc/failures.md](doc/failures.md): design failures with their causes and fixes.
- [doc/design_review.rst](doc/design_review.rst): the review findings and the runs that cover them.
- [doc/crossings.md](doc/crossings.md): the runs at the crossings of the specification's ranges.
