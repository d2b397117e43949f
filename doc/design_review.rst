Design review findings
======================

The plan was reviewed before any circuit was drawn, by reviewers who worked concrete
cases through it at the worst corners. Each finding below was fixed in the plan and
is carried by the circuit, the logic or a bench. The last column names the run that
covers it and says where that run does not meet its row yet. Figures quoted here come
from the schematic, at the corners named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A half-step cell present in both calibration and filtering leaves a sign-only
       search with a residual of 0 to 1 step (up to 1.42 mV at the input at ss_hot).
     - fatal
     - One DAC unit sinks from fold_n while cal_en is high only, so the search stops
       half a step early and the residual is centred once cal_en falls.
     - offset bench, rows offset and offset_mismatch (schematic; see status below)
   * - R2
     - The trim range was sized at the OTA input, so the step was 2.3 times larger
       than needed at the filter input.
     - serious
     - 63 units of about 0.26 uA, 16.3 mV at the filter input at ff_cold by hand.
     - trim bench, row trim_range at every corner
   * - R3
     - The comparison gain left out the tie switch, through which C2 lifts the summing
       node (A(T) falls from 114 to about 47 at ss_cold).
     - serious
     - Tie switch of 100 Ohm or less at ss_cold, 8 integrating cycles a bit.
     - switches bench (tie on-resistance), offset rows at ss_cold and ss_hot
   * - R4
     - C2 stayed charged after calibration and the reading windows were 5 time
       constants, worth 0.3 to 0.5 mV at the input.
     - serious
     - A last out_rst cycle with the tie closed empties C2. Offset readings are
       extrapolated from two period means that need no starting value.
     - offset bench; tests/test_measure.py for the extrapolation
   * - R5
     - Charge injected at the summing node is never seen by calibration (about 3 fC
       from a 6.5 um lvt NMOS at ff_cold against a 0.3 fC budget).
     - serious
     - Identical, matched top-plate switches on phi1 and phi2 with PMOS halves sized
       to cancel the NMOS charge at 0.9 V, and no switch wider than settling needs.
     - offset rows at every corner; the separate injection line is not printed yet
   * - R6
     - Transmission gates with pfet_01v8 have a dead zone at mid-swing at ss_cold and
       1.62 V.
     - serious
     - pfet_01v8_lvt in every gate, on-resistance swept over the whole passed range.
     - switches bench at ss_cold, row dc_gain at ss_cold
   * - R7
     - At 1.62 V the output cascodes sit at the triode edge with vout at 1.2 V, and the
       OTA gain falls near 35 dB.
     - serious
     - PMOS source and cascode at the output with 0.13 V or less of saturation voltage.
     - ota bench (gain at 0.6 and 1.2 V), row dc_gain at every corner
   * - R8
     - A DAC polarity fault read as a magnitude still passes, and the models
       configuration alone cannot show an extracted core.
     - serious
     - trim.range_mv is signed in the direction the search expects. The drawn core gets
       its layout key and a configuration of kind analog.
     - row trim_range; the core layout and its configuration are not built yet
   * - R9
     - The long benches take minutes each, and the mismatch rows run at tt alone.
     - serious
     - A short offset deck apart from the channel deck, with its CPU time recorded.
     - CPU and CI times in doc/verification.md
   * - R10
     - The DAC draws from the folding sources, leaving about 27 uA a cascode branch, so
       first-cycle settling is about 31 ns, not 22 ns.
     - minor
     - Folding sources of 125 uA carry half the tail, the DAC share and the branch.
     - settle bench, row settling at ss_hot and ss_cold

A second reading of the plan found two more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The trim is a fixed current, so it cancels I/gm, while the input pair's threshold
       mismatch is a nearly fixed voltage. A code found at -40 C over-corrects after the
       part warms to 85 C. The trim bench gave a step of 0.406 mV at ss_cold and
       0.530 mV at ss_hot, so a 6 mV pair offset trimmed cold left about 1.9 mV at
       the OTA, 3.1 mV at the input, when hot.
     - serious
     - The DAC unit current comes from cunis_trim_ref, a replica of the input pair whose
       gates sit vref/30 apart, so the step follows the pair's gm (R19, R20).
     - trim bench, rows trim_drift (every corner) and trim_range; drift bench, row drift
       (tt without mismatch, in CI) and row drift_samples (sweeps/drift.toml, make drift):
       worst of 20 samples 0.68 mV from -40 to 85 C and 0.74 mV from 85 to -40 C, at
       reltol 1e-4 on the extracted core (runs drift_cold_to_hot, drift_hot_to_cold)
   * - R12
     - Opening the tie switch leaves charge on C2, so y does not start from zero after
       calibration and the reading y(n)/(1 - p^n) is wrong. The offset bench shows the
       output 10.9 mV from vref in the first period after cal_done at tt
       (release_step_mv), against the 4 mV that the case assumed.
     - serious
     - Each offset reading is the final value of a first-order fit to twelve period
       means, which needs no starting value. The same holds for the pre-trim reading.
     - offset bench; tests/test_measure.py (offset from a non-zero start)

The first whole channel was then read and run at corners and conditions that CI does not
run, and the second revision of the plan was read once more. The findings below came from
that round. Figures in the last column come from ``signoff run signoff/cunis.toml`` on
the extracted core unless a run is named, and the README gives the full table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - A kit MOSFET given m= draws one mismatch sample for all its copies, so the
       folding sources counted as one 25 um2 device and the pre-trim sigma read 4.93 mV.
     - serious
     - Repeated instances in the core, mult equal to m in the blocks that stay schematic.
       The drawn core is extracted finger by finger.
     - offset_pretrim_mismatch and offset_mismatch (20 samples at tt)
   * - R14
     - The holding phase (C2 alone in feedback) had 56 to 58 degrees of margin.
     - serious
     - Two MIM units (0.67 pF) load out to vss, which slows phi1 more than it costs phi2.
     - loop bench, row phase_margin_phi1 at every corner
   * - R15
     - The search stopped up to 1.6 steps from the filter-mode optimum (tt, sample 6),
       because calibration never sees the charge the summing-node switches leave.
     - serious
     - Narrower, balanced sum-side gates with half-size dummies of each type; the offset
       bench prints the cal-mode null and the filter-mode offset at the kept code.
     - offset bench, rows offset_mismatch and offset_unseen
   * - R16
     - DAC units of 1 um x 4 um at 0.27 uA sat in weak inversion, about 0.4 step of MSB
       error at one sigma.
     - serious
     - Units of 0.5 um x 20 um about 0.28 V above threshold, under a common cascode.
     - trim bench, row trim_step_error (20 samples at tt)
   * - R17
     - No code could be held across a temperature change.
     - serious
     - trim_load and trim_in[5:0] restore a stored code and skip the search.
     - cal_logic bench; drift bench
   * - R18
     - rst_n released asynchronously could leave the sequencer's registers out of step.
     - minor
     - Two-stage reset synchroniser, asynchronous assert and synchronous release.
     - cal_logic bench (release 10 ns after, 5 ns before and 50 ns after a clock edge)
   * - R19
     - A replica fed straight into the vdac diode left saturation when warm.
     - fatal
     - The replica is a 1/4 copy of the OTA front end with folding sources and cascodes,
       so both drains sit at the folding-node voltage; a cascoded mirror feeds vdac.
     - trim bench (replica drain-gate margin 0.54 V at ss, -40 C and 0.87 V at ff, 85 C
       on the extracted core)
   * - R20
     - DAC units and their diode sat about 1 V apart in drain voltage.
     - serious
     - One common NMOS cascode a bit, and the same cascode over the 47-unit diode.
     - trim bench, rows trim_drift and trim_range
   * - R21
     - The offset budget did not close (1.74 to 1.90 mV).
     - serious
     - Range of about +/-16.5 mV at tt, step within 2% over temperature, every step
       within 0.5 step. The step's spread over the mismatch run is wider than the plan's
       +/-10% (sigma 16% of the 1/4 copy, 12.9% of a 1/2 copy), see signoff/pending.
     - offset_mismatch, drift, trim_step_error; the spread is open
   * - R22
     - The summing-node line was below its own measurement.
     - serious
     - As R15, cut at the source before the core was drawn.
     - offset bench, row offset_unseen at every corner
   * - R23
     - The holding-phase margin falls further once the core is drawn.
     - serious
     - As R14, aimed at 65 degrees on the schematic.
     - row phase_margin_phi1 on the extracted core at every corner
   * - R24
     - fs at 1.62 V and 85 C read -1.54 mV after calibration without mismatch.
     - fatal
     - Dummies of each device type on sum and narrower gates (R15); the locked table
       gained the corner fs_hot.
     - every row at fs_hot; the make targets mismatch (20 samples at fs_hot) and
       crossings
   * - R25
     - The co-simulation stopped on the shim's time check at ff, 1.62 V, 85 C, sample 15.
     - serious
     - 100 ps time precision in the co-simulated RTL.
     - The first channel's deck of that sample (seed 15) stopped with the 1 ps precision and
       ran clean with 100 ps, with the same code (36) and offset (-1.360 against -1.364 mV).
       The make target mismatch reran it on the drawn core at reltol 1e-4 (run
       offset_ff_hot_low, 16 samples): every sample ran to its end, sample 15 at code 33
       and -0.06 mV, worst 0.42 mV.

The drawn core, the model and the logic were then read once more, with the settling bench
rerun on the extracted core with its first integrating phase stretched, and the offset bench
run at conditions and seeds that CI does not run. This round found that some figures could
not fail or leaned one way, and that CI took twice its aim. Figures in the last column are
from the extracted core, with the run named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The settling row could not fail: the settled value was taken at the end of the
       44 ns phase itself, so an exponential with a 1 us time constant read 44.0 ns.
     - serious
     - The settle deck holds the first integrating phase after the step 450 ns longer
       with its own clock source and reads against the mean of the end of that phase.
     - row settling at ss_hot and ss_cold; tests/test_measure.py (tau ln(1000), a tail
       still outside the band at 45 ns, a short phase, swapped phases, a missing
       column); 38.2 ns at ss_cold (run settle_ss_cold)
   * - R27
     - The gain was read over the last quarter of phi2, which still holds part of the
       kick at ss, -40 C (-0.12% at 1.1 V in).
     - minor
     - dc_gain is read at the end of the phi1 hold, where vout is valid, in the gain
       deck and in the model bench's run of it.
     - rows dc_gain and model_gain at every corner; tests/test_measure.py (slow tail
       in phi2); 1.49583 read before and 1.49862 after at ss_cold (run gain_short)
   * - R28
     - The offset reading referred vout to the vref pin, which the trim reference's
       3 uA pulls 0.14 mV low through the bench's 50 Ohm, and averaged whole periods
       with the phi2 transient.
     - serious
     - Each reading is vout - vref less 1.5 (vin - vref), both at the pins and at the
       end of the phi1 hold. The datasheet gives the vref current and the drive that
       the offset figures hold for (R40).
     - rows offset, offset_mismatch, offset_unseen and drift; tests/test_measure.py
       (loaded vref pin, phi2 kick of either sign, missing vin); 0.379 mV read before
       and 0.325 mV after at ss_cold (run offset_ss_cold). offset_unseen at ff_cold
       then read -0.505 mV against its 0.45 mV line, and NMOS dummies on sum of 0.4 of
       the switch bring it to -0.252 mV (run n24_ff_cold)
   * - R29
     - The model's summing node was the OTA input alone (0.059 pF), its tie, swing and
       nonoverlap were typed in, and it had no term for the summing-node charge that
       calibration cannot see.
     - serious
     - The model bench measures the summing node with the core and the network in each
       phase, the swing, tie and nonoverlap at the corner, and the switch charge on sum a
       cycle, and compares the model's filter-mode offset at code 32 with the transistors'.
     - project row model_offset (0.1 mV) at every corner: -0.004 to +0.068 mV at four
       corners, +0.166 mV at ff_cold (run n24_model_ff_cold), listed in signoff/pending
       with what the model leaves out
   * - R30
     - A synchroniser whose first stage cleared only on the clock edge passed both logic
       benches, because every reset in them lasted several edges.
     - minor
     - The logic bench pulses rst_n low for less than a period between two edges, after
       a search and after a trim_load, and requires the release to take as many cycles
       as after a long reset.
     - row logic_bench; tests/test_logic_synchroniser.py applies
       tests/faults/sync_one_stage.patch to a copy, which fails 13 checks in that case
       and none in the others
   * - R31
     - CI took twice its aim: 69 minutes on 8 cores, 25 offset runs of about 52,000 time
       points each.
     - minor
     - Three recorded attempts: xtrtol, the trim deck's nodesets and starts from the
       operating point (62 minutes), then the offset, drift and channel decks cut to the
       periods their readings need with a 20 ns step limit, and a shorter gain deck
       (52 minutes). Every change moved the offsets by less than 0.03 mV against runs at
       reltol 1e-5. The 25 offset runs alone still fill the cores for about 25 minutes.
     - doc/verification.md (Run times): the clean-clone CI of e791a86 in 3097 s; the CI of
       d70ccd3, with the compact core and every analog block extracted, in 1688 s, which
       closes ci_time
   * - R32
     - The core's floor plan is mostly empty: 173.6 um x 427.6 um for 3,267 um2 of
       diffusion (4.4%), with long met3 trunks on the folding nodes and sum.
     - minor
     - Redrawn in three columns (trim reference, OTA, DAC with the bias PMOS) on 124.4 um x
       143.0 um, 17,787 um2 for 3,378 um2 of diffusion (5.3 times), with the folding-node rows
       adjacent and the DAC beside them.
     - the layout plot and the core's area in the datasheet; signoff/core.toml
   * - R33
     - The trim reference's own offset spreads the step by 16% sigma over the mismatch
       run, and the range falls to 11.8 mV in the worst of 20 samples.
     - serious
     - Attempt 4: a full copy of the OTA front end spread the step by 8.8% on the schematic
       but drew 520 uA at tt against 550 uA (run main2_tt). Kept: the quarter copy's currents with a pair of
       four 5 um x 2 um fingers a side in ABBA order at the OTA finger's current per square,
       4.2% on the schematic and 8.0% on the extracted core (signoff/core.toml), with the
       drift row at 0.71 to 1.05% on the schematic.
     - row trim_step_spread in signoff/core.toml (sigma/mean, 20 samples, at most 0.10)

The signed-off channel was then read again, with a clean clone's CI run, the offset waveforms
of that run, and the offset bench at five conditions and a seed that CI does not run. This
round found that the summing-node dummies centred the wrong figure and rested on an undrawn
network, that one figure of the supply row came from a calibration cycle, and that the CI time
had been taken beside other work. Figures in the last column are from the extracted core and
the extracted network unless the run is said to be schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - The NMOS dummies on sum were cut to 0.4 of the switch to centre offset.unseen_mv at
       the nominal corners, but the rows judge the offset after calibration: 18 of 20
       samples at tt read positive, mean +0.31 mV, worst 0.77 mV.
     - serious
     - The unseen charge was attributed over samples 3, 4 and 14 by removing one group's
       mismatch at a time (doc/failures.md): the top-plate gates carry about half of its
       random part and the clock generator's phi2b and phi1b edges the other half. The
       four top-plate PMOS went from 12 to 8 um, which cuts the predicted spread by a
       fifth, and the NMOS dummies were sized on the drawn network to 2.6 um, between
       runs at 2.4 um (corner mean +0.12 mV) and 3.0 um (-0.06 mV).
     - project row offset_centre (mean of the signed offset over the 20 samples, within
       0.15 mV); the make target mismatch and the crossing runs at 20 samples
   * - R35
     - The dummy sizes, the centring and the model's charge term rested on a network with
       estimated bottom-plate and wire loads (5 fF on sum).
     - serious
     - layout/cunis_scnet.py draws the network: the MIM array in common centroid with a
       ring of dummy units, top plates on the summing side, sum on met4 and kept apart from
       the clock trunks. signoff/cunis.toml simulates it extracted in every bench. The drawn
       sum carries 122 fF, and with the old sizes the unseen offset moved from -0.26 to
       -0.74 mV at ff_cold (run ext0_offset).
     - signoff/scnet.toml (DRC, LVS, extraction, the C1/C3 ratio row and the top-plate
       fault); every row of signoff/cunis.toml
   * - R36
     - The supply-current window opened at 7.15 us, one period before cal_done (7.25 us).
     - minor
     - The channel deck averages whole clock periods from the first rising edge after
       cal_done to the last one before the step (12 periods).
     - row supply_current: 334.71 uA at tt over 12 periods (run r36_channel, core
       extracted, network schematic), against 334.85 uA before
   * - R37
     - The CI time in the pending list (3097 s) was taken with other runs beside it; the
       same work alone took 1435 s.
     - minor
     - Time CI with nothing else running and record the ngspice CPU time beside the wall
       time.
     - doc/verification.md (Run times)
   * - R38
     - `make sim` overwrote doc/plots/channel.png with a local run.
     - minor
     - make sim writes its run and its plot under build/sim. Only make datasheet writes the
       committed plots of runs, and make plots the layout plots.
     - the Makefile
   * - R39
     - The random part of the unseen charge was put on the lvt PMOS halves of the four
       top-plate gates alone.
     - serious
     - Confirmed for half of it. An NMOS-led gate can't settle at ss and 1.62 V (27 kOhm for
       the 6 um lvt NMOS alone), so the PMOS halves were narrowed to 8 um within the
       settling row. The clock generator's share is not cut here.
     - offset_mismatch and offset_centre; signoff/pending offset_unseen_samples
   * - R40
     - A stiff or decoupled vref lifts the calibrated offset of a mismatch sample past
       1.5 mV at ff, 1.98 V, 85 C.
     - serious
     - The datasheet asks for 50 Ohm, no added capacitance.
     - no row, listed in signoff/pending as vref_stiff_source
