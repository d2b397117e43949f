# Verification

Benches are plain ngspice decks under benches/. Those in which the logic acts include
benches/fixture.spice, which holds rst_n low and runs cunis_cal through d_cosim. The offset, channel
and drift decks start it from the operating point at full supply, and the others ramp the supply.
tools/measure.py reads the waveforms that the decks write and prints the figures that need a fit
or an average over whole clock periods. Its tests are in tests/.

| Bench | Figures | Method |
|---|---|---|
| channel | corner_khz, cal_cycles, supply_ua | calibration from the operating point, 0.7 to 1.1 V step; first-order fit of period means after the step |
| offset | offset_mv, offset_pretrim_mv, cal_null_code, unseen_mv | input at vref; each offset is the final value of a first-order fit to twelve readings of vout - vref less 1.5 (vin - vref), both at the pins and averaged over the end of the phi1 hold, where vout is valid; the search ramps give the code at which calibration sees zero, and unseen_mv is the filter-mode offset at the kept code less what that code predicts |
| gain | dc_gain | logic held in reset, settled output at 0.7 and 1.1 V, read at the end of the phi1 hold |
| settle | settle_ns | the first integrating phase after a full-scale step is held 450 ns longer by the deck's own clock; the time from the start of phi2 at which vout last leaves 0.1% of its phase step, against the mean of the last 10 ns of the long phase |
| loop | pm_deg, pm_phi1_deg | OTA loop with the switch network, in the integrating and the holding phase |
| trim | range_mv, step_drift_pct, step_error_steps | signed trim range at the filter input; the 64 codes at -40 C and the end codes at 85 C in one run |
| drift | offset_mv | calibrates at -40 C, restores the code with trim_load at 85 C in the same mismatch draw and reads the offset (`reverse=1` swaps the temperatures) |
| noise | noise_uv | integrated output noise referred to the input, an estimate from .noise |
| model | gain_error_pct, gain, channel_gain, offset_error_mv, offset_mv, channel_offset_mv | command tools/model_bench.py: capacitor units read from the netlist; the OTA's transfer, gm, output current and swing, pre-trim offset, trim step, calibration unit, vref current, tie resistance and the summing-node capacitance in each phase (core with the network, tie, dummies and switch gates) from benches/model_blocks.sp; the nonoverlap time, the switch charge on sum a cycle and in the hold, the kick on out and the phi1 mean of vin - vref from benches/model_clock.sp, which runs cunis_analog in filter mode at code 32 with the core closing the loop and books the charges from the summing node's voltages in two phi1 holds; the model's filter-mode offset at code 32 and its gain from model/gain_tb.sv; the transistors' gain from a run of the gain deck and their offset at code 32 from benches/model_offset.sp (logic in reset, vout - vref over 1.5 less vin - vref through each phi1 half), at the same corner |
| logic | failures, unknowns | command tb/run.sh: tb/cunis_cal_tb.sv (cunis_cal with the model over 963 calibrations, trim_load, resets inside the search, releases at eight points of the clock period, and resets shorter than a period, whose release must take as many cycles as after a long reset) and tb/cunis_cal_reset_tb.sv (unknown outputs after reset), in Icarus |
| flow | slack_ns, violations | command flow/run.sh: cunis_cal through the stock OpenROAD flow for sky130hd, timed at ss 1.60 V, -40 C and ff 1.95 V, -40 C with a 5% derate |

The offset was first read against the vref pin over whole clock periods. The trim reference
draws 2.6 to 3.6 uA from vref through the bench's 50 Ohm, so that reading counted the pin drop as
offset, and the whole-period mean took in the integrating-phase transient. On the same waveforms
(extracted core, the SC network of that revision), the reading at the pins in the phi1 hold moves
the offset after calibration from 0.379 to 0.325 mV at ss_cold (run offset_ss_cold: -0.138 mV from
the pins, +0.086 mV from the window) and from +0.610 to +0.579 mV in sample 3 at tt (run
offset_tt_sample_3: -0.151 and +0.119 mV).

The drift bench prints a bench diode's voltage in each transient (0.726 V at -40 C, 0.480 V at
85 C), which shows that the temperature change took effect, and fails unless cal_done is low at
the second reset release and the restored code is on the trim pins at the end.

tools/licon15.py checks the kit's rule licon.15, npc 0.1 um or more round every poly licon, on each
drawn block in `make test`, because the sign-off's DRC does not report it (signoff/pending). Its
tests (tests/test_licon15.py) draw a poly licon with npc exactly 0.1 um round it, which must pass,
with 0.095 or 0.05 um on one side, which must fail at that side, and with no npc, which must fail; a
licon on diffusion needs no npc, and a missing or garbled GDS and a cell with no poly licon fail. On
the layouts of 2cd2cb1 it reported 314, 85, 64 and 46 short enclosures in cunis_core, cunis_scnet,
cunis_clockgen and cunis_comparator, the counts that the kit's sky130A.lydrc gives with its FEOL
rules switched on (run by hand on a copy outside the project). That deck gives no licon.15 item on
the present layouts; its items under other rules (licon.7, licon.12, m3.3ab) are the same on both.

One more planted case runs with the unit tests rather than in signoff. tests/test_logic_synchroniser.py
applies tests/faults/sync_one_stage.patch (a reset synchroniser whose first stage samples rst_n on
the clock edge instead of clearing as rst_n falls) to a copy and runs the logic bench on it. The
copy fails 13 checks, all in the case of resets shorter than a period, where its release reaches
cal_done one cycle early, and passes every other case.

## Block benches

These benches have no row of their own and are run by hand with `signoff sim signoff/cunis.toml
BENCH --corner CORNER`. The figures are from the first channel's schematic at tt unless a corner
is named, and have not been rerun since, except where the row says so.

| Bench | Figures |
|---|---|
| ota | open-loop gain 68.65 dB at vout = 0.6 V and 68.26 dB at 1.2 V, gm 1.093 mS, folding pole 333 MHz, 336 uA with the DAC, bias and trim reference (`--schematic`, this revision) |
| ota, corners | gain at vout = 1.2 V: 62.4 dB at ss_hot and 61.8 dB at fs_hot, below the plan's 66 dB; 67.1 dB at ss_cold and 69.3 dB at ff_cold (`--schematic`, this revision). dc_gain is still met at every corner |
| switches, ss_cold | tie 229 Ohm (this revision); vref and sum gates 948 to 981 Ohm, vin and out gates 1267 Ohm at most over their ranges, out_rst 326 Ohm (first channel) |
| clockgen | non-overlap 1.88 ns, phi2 46.6 ns wide, phi1d 1.47 ns after phi1, phi2 held at 1.5 mV during calibration, 12 uA |
| comparator | +/-2 mV and +/-10 mV resolved, 1.57 ns at +2 mV, idle current 6.3 nA, kickback 14.4 mV on a 50 Ohm, 1 pF source (extracted comparator, run cmpbench_tt of this revision). The schematic comparator of the first channel resolved +/-30 uV in 1.11 ns; the drawn cell's offset is larger than that, and its own row is in signoff/comparator.toml |
| cal_logic | 65.9 cycles to cal_done with release 10 ns after an edge and 65.1 with release 5 ns before one; code 22 restored 3.5 cycles after release (this revision) |

## Runs outside CI

The sizes of the summing-node devices were chosen at the five corners and checked at the two
crossings that the choice did not see, with the offset bench over 20 samples each (`make mismatch`,
its last two runs, on commit 1c2d398 with the core and the network extracted and reltol 1e-4,
two `signoff sim` commands side by side with four cores each). Both were stopped after 19
samples, so sample 20 of each was not run.

| Run | What | Result |
|---|---|---|
| offset_ss_cold_high | offset, nominal and 19 samples at ss, 1.98 V, -40 C | nominal +0.18 mV after calibration; samples from -0.42 mV (sample 11) to +0.40 mV, mean -0.003 mV, none beyond 0.5 mV; unseen_mv from -0.23 to +0.16 mV; pre-trim sigma 3.58 mV |
| offset_ff_hot_low | offset, nominal and 19 samples at ff, 1.62 V, 85 C | nominal +0.09 mV; samples from -0.35 mV (sample 2) to +0.23 mV, mean -0.106 mV, none beyond 0.5 mV; unseen_mv from -0.42 to +0.15 mV; pre-trim sigma 3.53 mV |

The other runs of `make mismatch` (tt with seed 2, ss_hot, ff_cold and fs_hot) and the runs of
`make drift`, `make crossings` and `make records` below were not rerun with the drawn network and
the new sizes.


These make targets run outside CI, and their results are recorded here with their run folders
under build/sweeps. The crossings, mismatch and drift runs ran on the extracted core and
schematics of commit e56337c, with the default seeds unless named, before the offset, channel and
drift decks took KLU, the 5 ns step limit, xtrtol and the start from the operating point (Run
times), and they were not repeated with the new decks. They also precede the offset reading at
the pins in the phi1 hold and the 2.4 um NMOS dummies on sum, both of which moved the offsets
(above, and doc/failures.md). The records runs ran on commit 5170226. crossings and the offset runs at ss_hot, ff_cold and fs_hot ran with the
default ngspice tolerances that the benches had until the tolerance check below (so each offset
can be off by about 0.07 mV); offset_tt_seed2, offset_ff_hot_low and both drift runs ran at
reltol 1e-4, by the make targets' `signoff sim` commands with three or four cores each, side by
side.

| Run | What | Result |
|---|---|---|
| crossings_blocks, crossings_offset | block benches and offset at seven crossings | every row met, see crossings.md |
| offset_fs_hot | offset, 20 samples at fs_hot | worst 0.45 mV after calibration (sample 4), pre-trim sigma 3.50 mV |
| offset_ss_hot | offset, 20 samples at ss_hot | worst 0.61 mV (sample 15), pre-trim sigma 3.49 mV |
| offset_ff_cold | offset, 20 samples at ff_cold | worst 0.88 mV (sample 3), pre-trim sigma 3.57 mV |
| offset_tt_seed2 | offset, 20 samples at tt with seed 2, reltol 1e-4 | worst 0.68 mV after calibration (sample 20006), pre-trim sigma 3.51 mV and pre-trim offsets from -14.06 to +9.61 mV; unseen_mv from -0.29 to +0.68 mV |
| offset_ff_hot_low | offset, 16 samples at ff, 1.62 V, 85 C, reltol 1e-4, which reruns the co-simulation case of R25 on the drawn core | every sample ran to its end with no time-reversal stop; worst 0.42 mV after calibration (sample 3), sample 15 at code 33 and -0.06 mV, pre-trim sigma 3.25 mV |
| drift_cold_to_hot | drift row, calibrated at -40 C and read at 85 C, nominal and 20 samples at tt, reltol 1e-4 | nominal 0.13 mV, worst sample 0.68 mV (sample 15), codes 16 to 52 |
| drift_hot_to_cold | the same with `reverse=1`, calibrated at 85 C and read at -40 C | nominal 0.27 mV, worst sample 0.74 mV (sample 3), codes 16 to 51 |
| records_tt | model, parameters from the model bench's block simulations at tt on the extracted core | all three records pass. Worst residual +0.264 mV at -0.80 mV pre-trim (allowed 0.267 mV), 11 points on an end code (code 63 from -17.0 to -16.3 mV, code 0 from +16.8 to +17.0 mV), slowest cal_done 65.75 cycles. Settled to 0.1% 5.6 us after cal_done and after either step. Gain 1.49898, worst deviation -6.4 uV at the output (1.1 V) |
| records_ss_cold | model, parameters from the model bench's block simulations at ss_cold on the extracted core | all three records pass. Worst residual +0.263 mV at -16.10 mV pre-trim (code 63, allowed 0.264 mV), 14 points on an end code (code 63 from -17.0 to -16.1 mV, code 0 from +16.7 to +17.0 mV), slowest cal_done 65.75 cycles. Settled to 0.1% 5.6 us after cal_done and after either step. Gain 1.49904, worst deviation -14.7 uV at the output (1.1 V) |
| records_ff_cold | model, parameters from the model bench's block simulations at ff_cold on the extracted core | all three records pass. Worst residual -0.264 mV at -8.20 mV pre-trim (allowed 0.265 mV), 13 points on an end code (code 63 from -17.0 to -16.2 mV, code 0 from +16.7 to +17.0 mV), slowest cal_done 65.75 cycles. Settled to 0.1% 5.6 us after cal_done and after either step. Gain 1.49907, worst deviation +1.6 uV at the output (0.7 V) |

The figure unseen_mv spread more over the mismatch samples than at the corners before the
network was drawn and its sizes cut: from -0.29 to +0.71 mV over the 20 samples at tt in the
clean-clone CI of e791a86, and up to -1.02 mV at ff_cold in the sweeps above. In the clean-clone
CI of efdf9d0 (network extracted, 8 um top-plate PMOS, 2.6 um NMOS dummies) it runs from -0.45 to
+0.14 mV over the same samples, with a mean of -0.17 mV and a sigma of 0.15 mV. About half of what
is left comes from the clock generator's own mismatch, which signoff/pending lists
(unseen_clock_skew).

The records runs simulate the model (model/cunis_filter.sv) with rtl/cunis_cal.sv acting, in Icarus.
At each corner `make records` runs the model bench without its transistor gain deck (bench
model_blocks in sweeps/records.toml, about a minute), and tools/model_records.py runs the three
records on the parameters.txt that it leaves. The CSV files and summary.txt are written to
build/sweeps/records_<corner>/model, and the script exits non-zero when a record fails or cannot be
read. We hold each record to its own rule:

- Calibration. 341 channels start from pre-trim offsets of -17 to +17 mV at the input, 0.1 mV
  apart, and calibrate once. The offset after calibration is read at the output once C2 has
  settled and is referred to the input by C1/C3. Inside the trim range it must stay within half a
  step plus the calibration unit's departure from half a step, which is the only step error that
  the model's evenly spaced codes have. Points beyond the range must end on code 0 or 63, and
  cal_done must rise within 100 cycles. Points that end on code 0 or 63 are counted and listed.
- Step. The channel calibrates with vin at 1.1 V and then holds 1.1, 0.7 and 1.1 V for 120 cycles
  each. Settling runs from cal_done or from the input step to the clock edge after which vout stays
  within 0.1% of that step. It must take 5.0 to 6.1 us, which is ln(1000) time constants of a
  corner within the channel row's 180 to 220 kHz.
- Linearity. 41 levels from 0.7 to 1.1 V are held for 120 cycles each. The least-squares gain must
  lie within the dc_gain row and the worst deviation from the line within 0.6 mV at the output
  (0.1% of the 0.6 V swing).

The model has evenly spaced codes, no comparator offset and no summing-node charge that calibration
cannot see (offset.unseen_mv), so its residual is the quantisation alone, up to half a step
(0.26 mV), against 0.37 mV on transistors (offset row, ss_cold). Its settling is set by the
network's pole of 15/17 a cycle (56 cycles to 0.1%) at every corner, because the model's OTA
settles each phase well inside the period. The plots show the records at tt (records_tt), drawn by
`make record-plots`.

![Model calibration at tt](plots/model_calibration.png)

![Model linearity at tt](plots/model_linearity.png)

The worst offset sample of the mismatch run at tt (sample 3, default tolerances) was rerun by hand
with tighter tolerances from its run folder:

| Tolerances | offset_mv | CPU time |
|---|---|---|
| default (reltol 1e-3, chgtol 1e-14) | 0.676 | 361 s |
| reltol 1e-4 | 0.616 | 620 s |
| chgtol 1e-16 | 0.606 | 750 s |
| reltol 1e-4 and chgtol 1e-16 | 0.606 | 1352 s |

The figure moved by 0.07 mV, more than 0.05 mV, so the offset, channel and drift benches now run
at reltol 1e-4, which lands within 0.01 mV of the tightest run for 1.7 times the CPU time.
In the sign-off runs the offset runs then took about 15 CPU-minutes each, 2.5 times as long as
before, and a drift run about as long. Ten drift samples of two transients each would have added
about 25 minutes to a CI of 61, so CI runs the drift row at tt without mismatch
(signoff/cunis.toml), and its samples, 20 each way, run in sweeps/drift.toml (row drift_samples)
and `make drift`. The locked rows keep their samples in CI.

## Run times

CI runs `bash .ci/run` on a clean clone with an empty HOME and no standard input, on an 8-core
machine. Its aim is 30 minutes, which the CI of d70ccd3, with every analog block extracted, met:

| Commit | Date | Wall time | signoff/cunis.toml rows | Faults | signoff/core.toml |
|---|---|---|---|---|---|
| a20e74a | 2026-12-23 | 4689 s (78 min) | 3759 s | 729 s | about 4 min |
| 52921eb | 2026-12-23 | 3704 s (62 min) | 3164 s | 499 s | 25 s |
| e791a86 | 2026-12-23 | 3097 s (52 min), beside other runs | 2665 s | 366 s | 25 s |
| 7e74127 | 2026-12-23 | 1435 s (24 min), nothing else running | 1200 s | 177 s | |
| efdf9d0 | 2026-12-23 | 4116 s (69 min), nothing else running | 3473 s | 526 s | 28 s, and 18 s for signoff/scnet.toml |
| 83b529f | 2026-12-24 | 1531 s (26 min), nothing else running, ended SIGNOFF FAIL (settling, offset_unseen) | 1155 s | 215 s | |
| d70ccd3 | 2026-12-24 | 1688 s (28 min), nothing else running | 1257 s | 270 s | 38 s, 23 s for scnet, 66 s for clockgen and 34 s for comparator |
| ce2698f | 2026-12-24 | 1451 s (24 min), nothing else running, 8,874 s of user CPU; documents only on top of d70ccd3, with the same figures | 1097 s | 174 s | |
| 27625ed | 2026-12-24 | 1314 s (22 min), nothing else running, 7,692 s of user CPU; documents and the Makefile's print of signoff/pending only | | | |
| ed35c41 | 2026-12-24 | 1735 s (29 min), nothing else running, 10,223 s of user CPU; one failure note and a run time on top of 27625ed | | | |
| dbf71aa | 2026-12-24 | 1802 s (30 min), nothing else running, 10,510 s of user CPU; documents only, with the same figures as d70ccd3 | 1328 s | 298 s | 31 s |
| 2cd2cb1 | 2026-12-24 | 1755 s (29 min), nothing else running, 9,675 s of user CPU; documents and signoff/pending only | | | |
| 7fe2468 | 2026-12-25 | 1143 s (19 min), nothing else running, 6,755 s of user CPU; npc round the gate licons and tools/licon15.py, with a datasheet table equal to that of d70ccd3 | 841 s | 153 s | 28 s |
| eddb6da | 2026-12-25 | 1178 s (20 min), nothing else running, 6,943 s of user CPU; the npc of 7fe2468 drawn by one primitive, the same GDS, with a datasheet table equal to that of d70ccd3 | 866 s | 168 s | 28 s |

The CI of d70ccd3 took 10,071 s of user CPU (168 minutes) by /usr/bin/time and 1688 s of wall
time, so a 2-core machine would need well over an hour. Its offset runs took 208 s each on average
against 622 s in efdf9d0, with 22,949 time points at tt against about 25,500, and the decks'
ngspice analysis time in the rows of signoff/cunis.toml summed to 8,464 s for the benches that
print it (offset 5,206 s, channel 1,518 s, model 765 s, gain 393 s, settle 373 s, drift 209 s).
Between the two runs the core was redrawn compact and the clock generator and the comparator
became extracted. Why each point costs about half as much was not profiled.

Of the earlier runs, the first three were timed with other runs on the machine, so only the later ones compare. From
7e74127 to efdf9d0 the SC network became extracted (signoff/scnet.toml), and the CI time rose by
2.9 times. Its ngspice analysis time, summed from every deck's rusage line in the rows of
signoff/cunis.toml, is 24,963 s (416 CPU-minutes), and the whole `.ci/run` took 26,331 s of user
CPU (439 minutes) by /usr/bin/time. By bench, in seconds of analysis:

| Bench | Runs | efdf9d0 |
|---|---|---|
| offset | 25 | 15,551, 622 a run |
| channel | 5 | 3,666 |
| model | 5 (20 decks) | 2,216 |
| gain | 5 | 1,127 |
| settle | 2 | 1,019 |
| drift | 1 | 517 |
| trim, loop, noise and the rest | | 867 |

An offset run at tt takes the same 25,500 time points with the schematic network and the drawn one
(runs off_s12 and ext0_offset), but each point costs more with the network's extracted
capacitance: 398 s against 494 s at tt, both with other runs on the machine, and 602 s in the CI
with eight runs at once. In efdf9d0 the offset runs alone filled the 8 cores for about 33 minutes,
and ci_time stood in signoff/pending until the CI of d70ccd3 met the aim.

An earlier whole `signoff run signoff/cunis.toml -j 6`, at the default tolerances and before the model, logic and flow benches were built, took 38 minutes of wall time
and 223 CPU-minutes on an 8-core design machine, with two cores busy elsewhere.

A whole `bash .ci/run` on a clean clone of the final configuration (reltol 1e-4, no drift row)
took 61 minutes of wall time on the same 8-core machine, above the 30-minute aim, and ended
SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/cunis.toml with only the five
unbuilt rows open. Its figures at reltol 1e-4 matched the figures of that revision within 0.06 mV: offset
0.37 mV worst (ss_cold), offset_mismatch 0.62 mV (tt, sample 3), offset_unseen -0.34 mV
(ff_cold), and the other rows as above.

The clean-clone `bash .ci/run` of the revision that put the drift row back in CI at tt (commit
eefd51b) exited 0 in 72 minutes, its first 25 minutes beside the four runs of offset_ff_hot_low:
SIGNOFF PASS for signoff/core.toml, SIGNOFF OPEN for signoff/cunis.toml with 15 of 20 rows met and
the five unbuilt rows open, fault dac_polarity caught. Its figures: offset 0.37 mV (ss_cold),
offset_mismatch 0.62 mV (tt, sample 3), offset_unseen -0.34 mV (ff_cold), drift 0.13 mV (tt).

### Gain deck

A CI runs the gain deck 15 times: five times for dc_gain, five times inside the model bench and
five more for the planted fault c3_three_units, which reruns dc_gain at every corner. Most of its
time points fall in the first 10 ns after each clock edge (about 225 of the 305 in a period at the
default tolerances), so its cost follows the number of clock periods it simulates. The deck now
simulates 26 periods instead of 75, with KLU and reltol 1e-4:

- the step comes at 1.02 us instead of 2.02 us, which leaves seven period readings on the low
  level after the two that measure.gain skips,
- the run stops at 2.6 us instead of 7.5 us, which leaves eleven readings on the high level after
  the four that it skips,
- `.options klu reltol=1e-4`.

The tighter reltol is needed by the shorter levels. At the default reltol the low level at
ff_cold wanders by about 0.1 mV over the first 20 periods instead of settling at first order, and
the fit over ten readings turned that into a gain 0.003 too high (gain_short_ff_cold). At
reltol 1e-4 both levels settle at first order from the first reading, and cutting the readings of
gain_short_r4_ff_cold to five on the low level and ten on the high one moves the gain by 0.00003.
tests/test_measure.py holds the deck's step and stop times to the periods that measure.gain needs.

The runs are single `signoff sim signoff/cunis.toml BENCH --corner CORNER --samples 0` runs of
this revision (extracted core, schematic network) on the shared 8-core machine. CPU is that of the
ngspice process. The machine's load was about 15 during the first two runs and 5 to 8 afterwards,
so the time points compare the decks better than the CPU times do.

| Deck | Run | Time points | CPU | dc_gain |
|---|---|---|---|---|
| 75 periods, step at 2.02 us, sparse solver, default reltol | gain_base_tt | 22,892 | 738 s | 1.49881 |
| the same | gain_base_ss_cold | 22,256 | 737 s | 1.49580 |
| the same | gain_base_ff_cold | 23,965 | 575 s | 1.49894 |
| the same with KLU and reltol 1e-4, reference | gain_long_r4_ff_cold | 46,748 | 913 s | 1.49894 |
| two runs of 8 and 10 periods joined in one record, not kept | gain_split_tt | 5,357 | 155 s | 1.49969 |
| 33 periods, step at 1.32 us, KLU, not kept | gain_short_tt | 10,078 | 242 s | 1.49870 |
| the same | gain_short_ss_cold | 9,722 | 208 s | 1.49578 |
| the same | gain_short_ff_cold | 10,526 | 221 s | 1.50195 |
| 33 periods, KLU and reltol 1e-4 | gain_short_r4_ff_cold | 20,480 | 410 s | 1.49898 |
| 26 periods, step at 1.02 us, KLU and reltol 1e-4, kept | gain_r4_tt | 15,573 | 316 s | 1.49881 |
| the same | gain_r4_ss_cold | 16,071 | 295 s | 1.49577 |
| the same | gain_r4_ff_cold | 16,095 | 307 s | 1.49900 |
| the same, C3 patched to three units (c3_three_units) | gain_r4_c3_tt | 15,580 | 275 s | 0.99941, missed as it should be |

The kept deck moves dc_gain by +0.000004 at tt, -0.00003 at ss_cold and +0.00006 at ff_cold,
with a third fewer time points. At ff_cold, where the two runs met similar loads, it took 47% less
CPU. The model bench at tt (model_r4_tt) took 330 s of CPU, 41 s of it in
benches/model_blocks.sp and 288 s in its run of the gain deck. It gave gain_error_pct = 0.0099%
(model gain 1.498961, channel_gain 1.498812). The old deck's 1.498808 at tt would give 0.0102%
against the same model gain; the model bench was not run with the old deck.

The trim bench at tt (trim_tt), which the fault dac_polarity reruns at every corner after the
core is drawn and extracted again, took 122 s. Most of it goes in dynamic gmin stepping, which
every one of its 71 operating points needs. Larger Newton limits (itl1 = itl2 = 400) did not avoid
it in a trial of two of its operating points. The logic bench (logic_tt), which the fault sar_sign
reruns once, took 22 s of CPU including signoff's own setup. The faults dac_polarity and sar_sign
were not rerun.

The deck with two runs was dropped. Each level started from its own initial output and the second
run's time was shifted to follow the first, which halved the periods again, but it read 0.0009
higher than the old deck at tt. A second transient in one ngspice process needs the logic's
Verilator build, and that build holds trim at 000000 until the first clock edge, where Icarus
applies the reset at time zero. The 50 ns at code 0 pull the output 12 mV away from its initial
value, and the residue that is left does not settle at first order within the few readings of
each level.

The time steps of the kept deck were then tried against the 2e-5 that dc_gain may move. Every
run below is the extracted core with the other blocks from their schematics. The gain_ref runs are
`signoff sim` runs of the kept deck, and the others were run by hand from copies of their run
folders with one change each. A period of the kept deck takes about 600 time points, 520 of them
in the first 10 ns after the two clock edges, and the deck rejects about one step in four
(gain_base_tt: 15,573 accepted, 5,727 rejected, 71,221 Newton iterations, 77% of its 314 s in
device evaluation, 2 s in the operating point).

| Run | Change | Time points | CPU | dc_gain | Against the kept deck |
|---|---|---|---|---|---|
| gain_ref_tt | none | 15,573 | 386 s | 1.498812 | |
| gain_ref_ss_cold | none | 16,071 | 411 s | 1.495774 | |
| gain_ref_ff_cold | none | 16,095 | 384 s | 1.498999 | |
| gain_base_tt | none, by hand | 15,573 | 314 s | 1.498812 | 0 |
| gx_tt | `set xtrtol=7` | 8,822 | 217 s | 1.498887 | +7.5e-5 |
| gx3_tt | `set xtrtol=3` | 11,213 | 235 s | 1.498815 | +3.5e-6 |
| gx3_ss_cold | the same | 11,315 | 237 s | 1.495789 | +1.5e-5 |
| gx3_ff_cold | the same | 11,677 | 264 s | 1.498873 | -1.3e-4 |
| gx3t5_tt | `set xtrtol=3` and a 5 ns step limit | 9,791 | 234 s | 1.498834 | +2.2e-5 |
| gt5_ff_cold | a 5 ns step limit | 14,610 | 334 s | 1.499024 | +2.6e-5 |

No change stayed within 2e-5 at every corner, so the deck keeps trtol at 1 and the 1 ns limit,
and now only prints its time points. Its `signoff sim` run gain_rusage_tt read the same 15,573
time points and the same dc_gain to the last digit. The high level is still far from settled
at the end of the run, and the first-order fit extrapolates both levels, so a few microvolts of
difference in the readings become some 1e-5 in the gain. At ff_cold the low level settles to a
value that follows the time steps. With xtrtol at 3 it ended 61 uV higher than the kept deck.
The model bench and the fault c3_three_units were not rerun, because the deck computes the same
figures. The CPU times are those of the ngspice process (signoff's whole run for gain_ref), with
four to eight other runs on the 8-core machine, so the time points compare the runs better.

A deck that simulates each input level on its own was tried next and not kept. The logic was
replaced by its reset levels as plain sources (trim 100000, cal_en, out_rst and comp_clk low, as a
short run of the kept deck showed on its trim and control pins), so the circuit held no XSPICE
device. Each level started from its ideal output, 1.5 x (vin - vref) from vref, and ran 16 periods
in a transient of its own, the second after `alterparam` and `reset`. The gain was read from
first-order fits over 14 periods of each level. All runs below are `signoff sim` runs of that
deck (extracted core, schematic network). Time points are those of both transients together, and
CPU is that of the ngspice process, with four to seven other runs on the machine.

| Run | Deck | Time points | CPU | dc_gain |
|---|---|---|---|---|
| g2_present_tt | kept deck | 15,573 | 261 s of analysis | 1.498812 |
| g2_dev_tt | two levels, trtol 7 | 10,792 | 184 s | 1.49886 from measure.gain as it stands, see below |
| g2_t1_tt | two levels, trtol 1 | 19,007 | 341 s | 1.498914 |
| g2_t1_ss_cold | the same | 19,644 | 360 s | 1.495761 |
| g2_t1_ff_cold | the same | 19,542 | 359 s | 1.498928 |

At trtol 7 the period readings scattered by about 2 uV and the low level crept 8 to 14 uV above
the readings at trtol 1 within ten periods, so fits over different windows of the same run
differed by up to 50 uV. At trtol 1 a period costs about 600 time points, as in the kept deck, so
the deck saves time only through fewer periods. At ss_cold and ff_cold the gain lies within
1.3e-5 of the 75-period runs, but at tt it reads 1.0e-4 above both gain_base_tt and the kept deck.
The low levels agree within 1 uV. The high level does not: it settles 40 uV higher when it starts
from its own initial condition than after the step from the low level.

The cause is the comparator's tail node, which floats while comp_clk is low. In the kept deck it
follows the step in vout only through the subthreshold current of the input pair. A run of the
kept deck with that node saved (g2_tail, by hand) shows it at 0.799 V on the low level and rising
from 0.804 to 0.901 V over the high level, still 3 to 4 mV a period at the end, while its
operating point on the high level is 1.051 V. The kept deck and the 75-period runs therefore read
the high level while the comparator still loads vout with a slow drift. The separate-level deck
starts that node settled, which is closer to a chip whose input has been held, and its gain at
tt (1.498914) lies nearer the model's 1.498961 (model_r4_tt). It misses the rule that a new gain
deck must land within 3e-5 of the references at tt, so the kept deck was not changed. The model
bench and the fault c3_three_units were not run with the separate-level deck.

The gain deck therefore cannot be compared with its references more closely than about 1e-4,
which is 40 uV at the output over the 0.4 V input span, or 0.027 mV at the input. It now sets
xtrtol=7 after all, which moves dc_gain by at most 1.0e-4 against the previous deck and by at
most 7.7e-5 against the 75-period runs, and takes 45% fewer time points. The runs are `signoff
sim` runs of this deck (gx7_ss_cold, gx7_ff_cold) and gx_tt above, all with the core extracted and
the other blocks from their schematics.

| Corner | Previous deck | 75-period run | xtrtol=7 | Time points |
|---|---|---|---|---|
| tt | 1.498812 | 1.49881 (gain_base_tt) | 1.498887 (gx_tt) | 8,822 |
| ss_cold | 1.495774 | 1.49580 (gain_base_ss_cold) | 1.495833 | 9,089, 141 s of analysis |
| ff_cold | 1.498999 | 1.49894 (gain_long_r4_ff_cold) | 1.498897 | 8,787, 139 s of analysis |

### Settle deck

The settle deck reads the settling time from its own time points, so its 0.05 ns step limit binds
at 25,253 of its 26,541 time points (settle_base_ss_cold), 20,832 of them before the input step.
It now takes `.options klu` and `set xtrtol=7`. Runs at ss_cold, extracted core:

| Run | Change | Time points | CPU | settle_ns |
|---|---|---|---|---|
| settle_ref_ss_cold | none, `signoff sim` | 26,541 | 380 s | 37.120 |
| settle_base_ss_cold | none, by hand | 26,541 | 353 s | 37.120 |
| settle_kx_ss_cold | KLU and xtrtol 7, by hand | 26,166 | 307 s | 37.105 |
| settle_kxt1_ss_cold | and a 0.1 ns step limit, not kept | 13,244 | 159 s | 36.976 |
| settle_kx_final | KLU and xtrtol 7, `signoff sim` of the committed deck | 26,166 | 301 s | 37.105 |

KLU and xtrtol move settle_ns by 0.015 ns and take about a fifth less CPU (301 s against 380 s
for the whole `signoff sim` run). Almost all of the saving is KLU, because xtrtol changes only
the few steps that the limit does not set. The 0.1 ns limit halves the time points but moves
settle_ns by 0.14 ns, so it was dropped. The row is also judged at ss_hot, which was not run with
the new deck.

### Offset, channel and drift decks

An offset run at tt took 51,821 time points, about 600 a clock period while the filter runs and
400 during the search, where phi2 is held low. Four points in five fall within 8 ns of a clock
edge, at steps of 6 to 100 ps, and the quiet rest of each period runs at the 1 ns step limit. The
main cause is ngspice itself. With XSPICE devices in the circuit (the logic's bridges and
d_cosim) it cuts trtol from 7 to 1 for the whole circuit, which tightens the truncation error
seven times at every edge. The control variable xtrtol puts the default back.

The decks were changed one step at a time, and each step was run by hand from a copy of the
signoff run folder's deck (build/dev/hand), except the channel and drift runs, which are
`signoff sim` runs. Every run below is the extracted core with the other blocks from their
schematics. The base runs are the decks of the previous revision.

| Run | Change | Time points (tt) | CPU of one offset run |
|---|---|---|---|
| base_tt, base_ss_cold | none | 51,821 | 1500 s at tt, 1260 s at ss_cold |
| h2_klu_tmax5 | `.options klu`, step limit 5 ns | 44,929 | 908 s |
| h1_klu_op | `.options klu`, start from the operating point at full supply, release at 1.66 us, stop at 9.8 us | 45,718 | 860 s |
| c_s3, c_ss_cold | both of the above | 39,356 (sample 3) | 790 s at sample 3, 774 s at ss_cold |
| x_tt, x_s3, x_ss_cold | and `set xtrtol=7` (this revision) | 20,813 | 487 s, 450 s at sample 3, 431 s at ss_cold |

Offset figures in mV, each against the base run of the same corner or sample:

| Run | tt offset, pre-trim, unseen | ss_cold offset, pre-trim, unseen | tt sample 3 offset, pre-trim, unseen |
|---|---|---|---|
| base | 0.194, 0.190, 0.008 | 0.365, 0.365, 0.153 | 0.616, -1.282, 0.555 |
| h2_klu_tmax5 | 0.192, 0.191, 0.006 | | |
| h1_klu_op | 0.194, 0.192, 0.008 | | |
| c_s3, c_ss_cold | | 0.364, 0.364, 0.152 | 0.611, -1.287, 0.551 |
| x_tt, x_s3, x_ss_cold | 0.208, 0.203, 0.022 | 0.379, 0.370, 0.167 | 0.610, -1.290, 0.550 |

The trim code stayed at 32 at tt and ss_cold and at 35 in sample 3 in every run. The largest
shift is that of xtrtol, 0.014 mV at tt and ss_cold. Sample 3 reads 0.610 mV, 0.004 mV from
the run at reltol 1e-4 and chgtol 1e-16 above, so every offset stays within 0.05 mV of the
tightest run. KLU was not run alone here. The tools notes give 465 s of CPU against 583 s for it
on this deck with the same time points.

Starting from the operating point leaves only the integrator to settle before release. The
base run shows why the ramp needed 3.06 us: read from its own waveform, the pre-trim offset
moves by less than 0.005 mV for a release down to 2.86 us, but by 0.02 mV at 2.56 us and by
millivolts at 2.16 us (tt and sample 3). The operating point converged in every run that starts from it, after
dynamic gmin stepping in the `signoff sim` runs, and the hand run x_tt and the `signoff sim` run
final_tt of the committed deck start from the same solution node for node. The stop time was already 50 ns past the last period that the
post-calibration reading needs, and the saved nodes are only those that the measurements read,
so neither was changed. The fixture's source edges were not tried.

The channel deck took the same changes except the start, because its supply_ua window and its
step sit at fixed times. At tt, base_channel took 69,583 time points and about 1550 s of CPU (read
from the process list), cand_channel (KLU, 5 ns limit) 61,412 points and 1011 s of analysis time,
and x_channel (and xtrtol) 31,972 points and 570 s. corner_khz read 199.524, 199.524 and
199.522 kHz, cal_cycles 65.904 in all three, and supply_ua 334.78, 334.80 and 334.90 uA. The
drift deck took KLU and the 5 ns limit but not xtrtol. By hand from the x_drift run folder,
drift_base (the previous deck) read 0.134 mV at tt in 1030 s of CPU, drift_c (KLU, 5 ns limit)
0.128 mV in 842 s, and x_drift (and xtrtol) 0.158 mV in about 600 s. The offset read at 85 C moves
by 0.024 mV with xtrtol, twice as much as at tt and ss_cold, for 4 CPU-minutes of a single CI run.
The offsets at ss_hot and fs_hot may move as much, which still keeps them within 0.05 mV, but
they were not compared with the previous deck.

The committed offset deck was then run through `signoff sim`. final_tt reads the same figures as
x_tt to the last digit (0.208 mV after calibration) in 354 s of analysis time with fewer runs
beside it. final_corners ran ff_cold and fs_hot to their ends with no co-simulation error: 0.145
and 0.113 mV after calibration, 0.150 and 0.112 mV before, unseen_mv -0.344 and -0.052 mV, code
32 at both, in 431 and 380 s. ss_hot and the mismatch samples other than sample 3 were not run
with the new decks.

The CPU times come from hand runs under /usr/bin/time, four of ours at once beside two to three
runs of other work on the 8-core machine, except base_tt, which ran while twelve runs shared the
8 cores, and base_ss_cold, whose time is read from the process list. The decks now print their
analysis time and time points in each run's log (rusage).

An offset run now takes about a third of its CPU time (431 s against 1260 s at ss_cold under the
same load) and a channel run about 0.37 of it. Scaled from the last clean-clone CI, whose 429
CPU-minutes were mostly its 25 offset runs of about 15 CPU-minutes each, the offset runs would take
about 130 CPU-minutes and CI about 160 in all, some 25 minutes of wall time at the six to seven
cores that CI kept busy. This is an estimate from single runs, because no whole `signoff run` has
been made with these decks.

### The clean-clone CI with the faster decks

The clean-clone `bash .ci/run` of commit a20e74a (CI=true, empty HOME, no standard input, nothing
else running on the 8-core machine) exited 0 in 4689 s (78 minutes), against 3407 s for the
previous landing with the old decks, so the cuts above did not show in the wall time. The
signoff/cunis.toml rows took 3759 s and its faults 729 s, and signoff/core.toml about 4 minutes.
From the run folders' times:

- The 25 offset runs and the 5 channel runs shared the 8 cores for the first 37 minutes. Under
  that load an offset run took about 490 s and a channel run 750 to 860 s of wall time, more than
  the single runs above.
- The rows of the project's own are started last. The drift run (two transients, reltol 1e-4, no
  xtrtol) started 43 minutes in and ran about 19 minutes, with the 20 trim samples (about 250 s
  each under load) beside it.
- The faults reran the trim bench and the gain deck at five corners each, 12 minutes in all.

CI stays above its 30-minute aim, and signoff/pending keeps ci_time with this run.

The faults start when the last row has finished, and signoff shares the 8 cores among the three,
so each ran two corners at a time. c3_three_units reran the gain deck in three rounds of about
270 s, and dac_polarity the trim bench in three rounds of about 180 s.

### Where an offset run spends its time

The 25 offset runs are most of a CI. We profiled copies of the offset/tt run folder of that CI
(extracted core, other blocks from their schematics), stopped at 3 us (1.34 us of search), with
`rusage all`, one thread and signoff's .spiceinit (prof_v0). The circuit has 3414 equations and about 640 MOSFETs, 447 of them in the extracted
core.

- Device evaluation takes 79% of the analysis time (142 of 181 s), factorisation 8%, the
  truncation-error checks 3% and the solves 2%.
- Each attempted time point takes four Newton iterations, and 29% of the attempted points are
  rejected.
- Before release the run takes 275 accepted points a clock period and during the search about
  200. Four in five fall within 8 ns of one of the two clock edges.

Solver settings were then tried on the same 3 us copy, two to four runs at a time beside other
work on the 8-core machine, so the iterations compare the runs better than the CPU times.

| Run | Change | Attempted points | Accepted points | Iterations | CPU |
|---|---|---|---|---|---|
| prof_v0 | none | 10,165 | 7,254 | 40,761 | 182 s |
| prof_v1 | method=gear | 14,277 | 10,144 | 53,518 | 249 s |
| prof_v2 | abstol=1e-10 | 10,158 | 7,261 | 40,361 | 170 s |
| prof_v3 | abstol=1e-9 | 10,292 | 7,278 | 40,703 | 179 s |
| prof_v4 | chgtol=1e-13 | 3,913 | 2,966 | 18,582 | 85 s |
| prof_v5 | bypass=1 | 10,185 | 7,269 | 40,855 | 141 s |

The charge tolerance sets the time points, so the promising settings were run to the end at tt,
ss_cold and tt sample 3 and read against the CI's figures (0.208, 0.379 and 0.610 mV after
calibration; sample 3 is within 0.004 mV of the run at chgtol = 1e-16).

| Runs | Change | Attempted points (tt) | CPU (tt) | Offset after calibration, tt, ss_cold, sample 3 |
|---|---|---|---|---|
| f13 | chgtol=1e-13 | 11,595 | 276 s | 0.860, 0.406, 1.432 mV |
| c2 | chgtol=2e-14 | 22,889 | 409 s | 0.169, not run, 0.623 mV |
| r3 | reltol=1e-3, chgtol=1e-15, trtol 1 | 44,162 | 687 s | 0.179, not run, 0.608 mV |
| by | bypass=1 | 28,804 | 372 s | 0.194, 0.385, 0.647 mV |

None was kept. A looser charge tolerance moves the offsets by up to 0.8 mV at 1e-13 and by 0.04 mV
at 2e-14 for a fifth fewer points. Bypass saves about a fifth of the device evaluations but moves
sample 3 by 0.037 mV, most of the 0.05 mV that a change may take. The offset deck therefore keeps
its numerics: about 29,000 attempted points of four iterations each, 430 to 490 s a run. Shorter
readings would take fewer periods, but eight period means instead of twelve, read from the same
CI's 25 waveforms with release and stop four periods earlier, moved the offset after calibration
by up to 0.044 mV (ff_cold) and the pre-trim offset by up to 0.043 mV (sample 6), so the readings
stay at twelve. The 25
offset runs alone then need 22 to 26 minutes of the 8 cores, and with the 5 channel runs about
27, before any other bench or fault runs.

### Trim deck

A trim run made 135 operating points (five ops, the 64 codes at the corner and at -40 C and the
two end codes at 85 C), and every one of them went through dynamic gmin stepping. There are two
causes, both found on copies of `signoff sim` run folders:

- signoff's .spiceinit sets ngbehavior=hsa, and in HSPICE mode ngspice starts every point of a DC
  sweep from scratch like an op, so no point starts from its neighbour. The same sweep without hsa
  fell back to gmin stepping only at its first point.
- From scratch, plain Newton never converges on the core. It still failed after 1000 iterations,
  at reltol = 1e-2 and with the floor() sources replaced by fixed ones. On the schematic it failed
  on the bias with the OTA alone and on the bias with the trim reference alone, even after 5000
  iterations, while the bias alone converged. Gmin stepping then took 400 to 750 iterations an op.

The deck now gives .nodeset guesses for the bias gates vbp and vcp, the four folding nodes, the
two mirror gates, vdac, vcn, ibias and out. They are the tt solution with a linear slope in
temperature, vbp, vcp and the folding nodes taken from vdd, and `alterparam` with a `reset` sets
them for each temperature the deck runs at. Every op then converges directly in about 20
iterations. At tt, ss and ff, at -40, 27 and 85 C, guesses made for a temperature 20 C off still
converged directly. Smaller sets of guesses, and guesses that do not follow temperature, fell back
to gmin stepping at some of these.

Newton from a guess can stop one iteration early. At the default tolerances the op at tt read out
0.19 uV from the gmin solution, and a first trial with guesses on the folding nodes alone at
reltol = 1e-6 (trim_ns_ff_cold, not kept) read step_error_steps = 0.0058 at ff_cold against 0.0047.
The deck therefore runs at reltol = 1e-7 and vntol = 1e-10, which costs about one iteration an op.
A quasi-static transient through the 64 codes was also tried and took 38 s of CPU for one sweep
at tt, so it was not kept.

Each row below is one `signoff sim ... trim --samples 0` run of this revision (trim_guess_tt,
trim_guess_ss_cold, trim_guess_ff_cold) or a mismatch sample of trim_guess_mc (`--samples 2`),
with the core extracted. Each run folder was copied and run by hand with ngspice under
/usr/bin/time, once with its own deck and once with the previous deck, two runs at a time on the
shared 8-core machine at a load of about 5. The differences are the largest over the figures of
each kind and over the 64 rows of trim_codes.dat.

| Run | CPU before | CPU after | gmin fallbacks before, after | mV figures | volt figures | step_drift_pct | step_error_steps | trim_codes.dat |
|---|---|---|---|---|---|---|---|---|
| tt | 210 s | 14 s | 135, 0 | 1e-8 mV | 3e-10 V | 7e-8 | 8e-9 | 1e-8 mV |
| ss_cold | 168 s | 20 s | 135, 0 | 2e-7 mV | 5e-8 V | 5e-5 | 2e-9 | 9e-9 mV |
| ff_cold | 247 s | 16 s | 135, 0 | 8e-6 mV | 4e-10 V | 4e-5 | 5e-7 | 8e-6 mV |
| tt, sample 1 | 197 s | 20 s | 135, 0 | 1e-9 mV | 3e-11 V | 4e-8 | 9e-10 | 6e-9 mV |
| tt, sample 2 | 226 s | 18 s | 135, 0 | 1e-8 mV | 3e-11 V | 4e-8 | 1e-8 | 1e-8 mV |

The figures themselves, before and after to the digits shown:

| Run | range_mv | step_mv | vos_100000_mv | step_cold_mv | step_drift_pct | step_error_steps |
|---|---|---|---|---|---|---|
| tt | 16.49243 | 0.31905 | 0.11172 | 0.31713 | 1.2689 | 0.004874 |
| ss_cold | 16.34816 | 0.31626 | 0.12641 | 0.31671 | 1.3237 | 0.005151 |
| ff_cold | 16.38957 before, 16.38956 after | 0.31694 | 0.11844 | 0.31742 | 1.2539 | 0.004745 |
| tt, sample 1 | 15.58165 | 0.30721 | 0.93243 | 0.29903 | 1.7831 | 0.070678 |
| tt, sample 2 | 17.40231 | 0.33542 | 3.68740 | 0.33350 | 1.6474 | 0.066134 |

With the new deck alone, `signoff sim` at ss_hot and fs_hot (trim_guess_hot) and at tt with all 20
samples (trim_guess_mc20) fell back to gmin stepping nowhere. trim_guess_mc20 took 374 s of CPU
for its 21 runs and gave trim_step_error = 0.267 step at sample 12, as in the table at the top.
The planted fault dac_polarity, applied to a scratch copy with this deck, still reads
range_mv = -17.02 mV at tt (trim_fault_tt, 23 s including signoff's setup). It was not rerun at
the other four corners.

In both decks above, the sweep at the corner ran with cal_en still high from the op before it, so
trim_codes.dat included the calibration unit's half step (-0.27 mV at the input at tt). The sweep
now sets cal_en low first. At tt (trim_m, core extracted) code 32 then reads 0.1862 mV, 1.667 times vos_100000_mv,
and the printed figures are unchanged, because none of them comes from that sweep.

### Drift and channel decks from the operating point

The drift and channel decks now start from the operating point at full supply with the logic in
reset, as the offset deck does (supply_start at vdd, bias_start at 10 uA, and .ic on vout and the
summing node at vref). The calibration search empties the integrator before every trial, so a run
that only calibrates needs no settled output at release. The changes are:

- drift, calibrating run: release at 0.66 us instead of 2.06 us, stop at 7.5 us instead of 8.9 us,
- drift, read run: release at 1.66 us instead of 3.06 us, stop at 3.7 us instead of 5.1 us, which
  keeps the 1.66 us that the pre-trim reading needs and the same 2.04 us after release,
- drift, both runs: `set xtrtol=7`,
- channel: release at 0.66 us, supply_ua window from 7.15 to 8.55 us, step at 8.62 us and stop at
  12.6 us, each 1.4 us earlier, so the window and the step keep their place relative to release
  and cal_done.

All runs are at tt unless named, with the extracted core and the other blocks from their
schematics. drift_final_rev ran with `--at reverse=1`. drift_ref is the previous deck at reltol
1e-5, and drift_v1 and drift_v3 are variants, all three run by hand from copies of the drift_base
run folder. drift_v1 and drift_v3
also wrote the calibrating run's waveform. The other runs are `signoff sim` runs. Time points are
accepted ones. CPU is the user time of the ngspice process (/usr/bin/time for the hand runs, the
run folder's file times for the `signoff sim` runs, whose processes were CPU bound). The machine
carried 6 to 9 busy processes during drift_base, drift_ref and drift_v1 and 4 to 6 afterwards,
so the time points compare the decks better than the CPU times do.

| Run | Deck | Points, calibrating run | Points, read run | CPU | offset_mv | offset_pretrim_mv |
|---|---|---|---|---|---|---|
| drift_base | previous | 33,173 | 24,559 | about 1415 s | 0.1279 | 0.1289 |
| drift_ref | previous at reltol 1e-5, reference | 68,133 | 51,349 | 2219 s | 0.1299 | 0.1298 |
| drift_v1 | operating point, release 1.66 us in both runs, no xtrtol | 33,483 | 19,151 | 994 s | 0.1283 | 0.1308 |
| drift_v3 | operating point, calibrating run released at 0.66 us, xtrtol in both runs | 14,634 | 9,996 | 566 s | 0.1650 | 0.1645 |
| drift_final_tt | the committed deck | 14,634 | 9,996 | about 480 s | 0.1650 | 0.1645 |
| drift_final_rev | the committed deck with reverse=1 (calibrates at 85 C, reads at -40 C) | 14,289 | 10,203 | about 420 s | 0.2832 | 0.2869 |
| drift_rev_t1 | the same with trtol 1 in the read run, by hand from a copy of its run folder | 14,289 | 20,317 | 510 s | 0.2699 | 0.2685 |

Every cold-to-hot run kept code 32 with cal_cycles 65.908 to 65.909 and load_cycles 3.903, and
cal_done was 8 nV at the read run's release, so the logic restarted. The search ramps that
drift_v1 and drift_v3 wrote agree to five digits (-5765.5 V/s at code 32, null code 32.1094), so
neither the earlier release nor xtrtol reaches the code. The start from the operating point moves
the reading by 0.002 mV. xtrtol in the read run moves it by 0.035 mV from the reference (0.165
against 0.130 mV). That is the largest change here and stays within 0.05 mV of the tightest run,
so it was kept. The committed deck read the same figures as drift_v3 to the last digit,
in 327 s and 147 s of analysis time for its two runs against 565 s for the read run of drift_base
alone.

The reverse runs also kept code 32 (cal_cycles 65.909), with cal_done at 4 nV at the read run's
release. Read at -40 C, xtrtol moves the offset by 0.013 mV against the same run at trtol 1, and
the older drift_hot_to_cold run read 0.27 mV nominal (Runs outside CI). No reference at
reltol 1e-5 was run for reverse=1.

The channel runs compare the previous deck (base) with the committed one (op):

| Run | Points | Analysis time | corner_khz | cal_cycles | supply_ua |
|---|---|---|---|---|---|
| channel_base_tt | 31,972 | 666 s | 199.5218 | 65.9039 | 334.902 |
| channel_op_tt | 29,062 | 530 s | 199.5250 | 65.9039 | 334.862 |
| channel_base_ss_cold | 32,462 | 653 s | 199.6555 | 65.9054 | 319.197 |
| channel_op_ss_cold | 29,841 | 629 s | 199.6550 | 65.9054 | 319.172 |

corner_khz moved by 0.003 kHz at tt and 0.0005 kHz at ss_cold, cal_cycles did not move, and
supply_ua moved by 0.040 and 0.025 uA. The channel saves about a tenth of its time points, in
proportion to the 1.4 us of simulated time that it no longer needs. The power-up itself was cheap
(drift_v1's calibrating run took as many points as drift_base's, with 0.4 us less to simulate).
The other corners, the mismatch samples of sweeps/drift.toml and a whole `signoff run` were not
run with these decks.

### The clean-clone CI of 52921eb

The clean-clone `bash .ci/run` of commit 52921eb exited 0 in 3704 s (62 minutes), against 4689 s
for a20e74a. Both configurations ended SIGNOFF PASS, and the three faults were caught as before
(dac_polarity -17.1 mV at fs_hot, c3_three_units 0.9969 at ss_cold, sar_sign 1047 failures). The
offset figures equal those of a20e74a to the last digit, since the offset deck did not change.

Machine time by bench, the sum over each bench's runs of their wall times under CI's load, read
from the run folders:

| Bench | Runs | a20e74a | 52921eb | Change |
|---|---|---|---|---|
| offset | 25 | 12,363 s, 494 s a run | 14,519 s, 580 s a run | none |
| channel | 5 | 3,980 s | 3,514 s | starts from the operating point |
| model | 5 | 2,028 s | 1,409 s | its gain deck |
| gain | 5 | 1,683 s | 1,196 s | xtrtol=7 |
| drift | 1 | 1,171 s | 571 s | starts from the operating point, xtrtol=7 |
| settle | 2 | 823 s | 655 s | KLU, xtrtol=7 |
| trim | 25 | 6,259 s | 485 s | nodesets |
| loop, noise, logic, flow | 12 | 328 s | 383 s | none |
| all | | 28,635 s | 22,732 s | |

The offset deck is the same in both, and yet its runs took 17% longer in the second CI. Nothing
else ran on the machine either time, so the shared host itself varies by that much, and single
wall times compare only to within about a sixth.

- For the first 32 minutes the 25 offset runs and the 5 channel runs filled the 8 cores, and the
  last offset run ended 42 minutes in.
- The gain, settle, loop, trim, noise, model, logic and flow rows and the 20 trim samples followed
  and were done 47 minutes in.
- The drift run, the first row of the project's own that needs a new run, started 43 minutes in,
  once the last locked row had started, and ran alone for the last 6 of its 9.5 minutes.
- The faults took 8.3 minutes, all of them c3_three_units, whose five gain runs went two at a
  time in three rounds of about 170 s. dac_polarity took 50 s and sar_sign under a minute.

Beyond the offset runs, the drift tail and the gain deck's three fault rounds cost about 14
minutes between them. signoff starts the project's rows after the locked ones and gives each fault
its share of the cores, so the tail shrinks only with the drift deck and the fault rounds only
with the gain deck.

### Third attempt: profile and shorter decks

tools/timepoints.py reads a deck's waveform and counts the accepted points and the cut steps (a step
shorter than 0.9 of the one before, which marks a rejected point) in each clock period, before
release, during the search and after cal_done. From the run logs of the clean-clone CI of 52921eb:

| Bench | Runs | Analysis time | Accepted / rejected points a run |
|---|---|---|---|
| offset | 25 | 14,437 s | 20,775 / 7,945 |
| channel | 5 | 3,499 s | 29,106 / 10,944 |
| gain | 5 | 1,179 s | 8,766 / 2,886 |
| model, its gain-deck run | 5 | 1,102 s | about 8,770 / 2,880 |
| settle | 2 | 650 s | 26,166 / 13 |
| drift | 1 | 566 s | 24,630 / 9,474 |

The offset run at tt takes 275 points a period before release, 183 during the search and 270 after
cal_done. 90% of them fall between 1 ns before and 8 ns after a clock crossing (82% at ss_cold).
About half of the cut steps sit in the first 1.1 ns of a clock edge, and most of the rest from 1.7
to 3.1 ns after it, where the non-overlapping phases switch. Half periods in which the logic's
outputs change took 104.6 points against 103.8 for the others, so the logic's edges cost nothing
extra. Two ways of helping the solver through the clock edges gave nothing, on 3 us runs at tt: a
clock source with 0.2 ns edges (10,148 points against 10,165) and a breakpoint 1.7 ns after every
clock edge (10,158). signoff starts runs in the order of the [[spec]] rows, locked rows first, and
not in the order of the [[bench]] entries, so reordering signoff/cunis.toml changes nothing.

What was cut, each against hand runs of the CI's offset folders at reltol 1e-5 (ref5_tt,
ref5_ss_cold, ref5_tt_sample_3: 0.1937, 0.3644 and 0.6124 mV after calibration), extracted core:

| Deck | Largest move of offset, pre-trim or unseen (tt, ss_cold, sample 3) | Points (tt, ss_cold, sample 3) |
|---|---|---|
| offset, CI deck | +0.0141, +0.0148, -0.0068 mV | 28,916, 29,773, 28,902 |
| offset, release at 1.26 us and stop at 9.4 us (relA) | +0.0141, +0.0122, -0.0075 mV | 27,355, 28,232, 27,329 |
| offset, and a 20 ns step limit (relB, kept) | +0.0136, +0.0114, -0.0074 mV | 26,378, 27,492, 26,672 |

- The offset deck's release at 1.26 us leaves exactly the thirteen clock edges of the pre-trim
  reading, and its stop fourteen whole periods after cal_done. tests/test_deck_times.py fails
  either deck with one period less on either side.
- The drift deck's calibrating run stops 0.1 us after cal_done, and its read run is released and
  stopped as the offset deck is, with the 20 ns step limit. Against a read run at reltol 1e-5 and
  trtol 1 (dref_tt, 0.1290 mV) it reads 0.1577 mV (drift_t20), where the CI deck read 0.1650 mV,
  in 10% fewer points.
- The channel deck stops 19 periods after the step (the fit reads the last 17), with the 20 ns
  step limit: corner_khz 199.518 kHz at tt against 199.525 in CI, cal_cycles unchanged and
  supply_ua within 0.01 uA, in 22% fewer points (channel_t20).
- The gain deck stops at 2.3 us, 11% fewer points, which moved dc_gain by 4.2e-5 at most
  (ff_cold) against full-length readings of the CI's waveforms with the phi1-hold reading.

These runs used the offset reading of the CI revision. The settle deck grew by a quarter
(26,179 to 32,569 points at ss_cold) when its integrating phase was stretched. Replaying the CI's
80 row runs through 8 first-in-first-out slots in their start order gives the CI's 3,160 s row
phase exactly, and with the offset, channel and drift runs scaled by their points it ends at
2,922 s, so about 58 minutes in all. The 25 offset runs alone still fill the 8 cores for about 28
minutes.

### The clean-clone CI of e791a86

The clean-clone `bash .ci/run` of commit e791a86, with the decks above, the phi1-hold readings and
the stretched settle deck, exited 0 in 3097 s (52 minutes) on 2026-12-23. signoff/core.toml ended
SIGNOFF PASS and signoff/cunis.toml SIGNOFF OPEN, with model_offset open as listed. Machine time by
bench, read from the run folders' file times as before:

| Bench | Runs | 52921eb | e791a86 |
|---|---|---|---|
| offset | 25 | 14,519 s, 580 s a run | 11,917 s, 477 s a run |
| channel | 5 | 3,514 s | 2,849 s |
| model | 5 | 1,409 s | 1,625 s, with its offset and clock decks |
| gain | 5 | 1,196 s | 957 s |
| settle | 2 | 655 s | 718 s |
| drift | 1 | 571 s | 418 s |
| trim | 25 | 485 s | 451 s |
| loop, noise, logic, flow | 12 | 383 s | 300 s |
| all | | 22,732 s | 19,235 s |

- The offset and channel runs filled the 8 cores first, and the last offset run ended 33 minutes
  in.
- The drift run started 37 minutes in and ended the rows at 44 minutes, alone for about 5 of
  them.
- The faults took 6.1 minutes, most of it c3_three_units with the shorter gain deck.

The offset runs took 18% less than in the previous CI, of which the deck accounts for about 8%
by its time points. The rest is the host, which varies by about a sixth between runs. The 25
offset runs alone still need about 25 minutes of the 8 cores. With three attempts recorded,
ci_time stays in signoff/pending at 3097 s.

Design failures met on the way, with their causes and fixes, are in failures.md. The review
findings of the plan and the runs that cover them are in design_review.rst, and the runs at
the crossings of the specification's ranges are in crossings.md.
