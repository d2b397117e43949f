# Design failures

Each entry is a failure met while building the channel, with its cause and the fix that was kept.
Figures are from the schematic at the corner named, except the offset readings of the tolerance
check, which come from the extracted core (mismatch run at tt, sample 3).

## Core

- **No bias reached the OTA.** The bias cell had a separate NMOS gate port that was never tied to
  the ibias diode. The tail gate now runs on the ibias line itself.
- **Folding sources in triode (Vsd 0.07 V at tt).** The diode that sets the PMOS cascode gate was
  too wide, so vcp sat too high. It was narrowed until the sources kept their saturation margin.
- **Gain at vout = 1.2 V fell to 54 to 56 dB at ss_hot.** With a plain diode for vcp, the drop
  across the folding sources grew from 0.26 V at tt to 0.31 V at ss_hot and squeezed the
  cascode. A triode PMOS in series with a diode at cascode current density now sets vcp, which
  holds the drop at 0.18 to 0.23 V at every corner. The gain at 1.2 V is 62.8 dB at ss_hot (ota
  bench), still short of the plan's 66 dB, and a wider cascode that reached 65.4 dB cost 8 degrees
  of phase margin, so it was not kept.
- **Wide cascodes cost phase margin (64 to 65 degrees).** The mirror sinks were shortened from
  L = 1 um to 0.5 um, which moved the mirror pole up and restored 69 to 77 degrees.

- **The trim step followed 1/gm (0.406 mV at ss_cold, 0.530 mV at ss_hot).** The DAC units ran from a
  fixed current. The unit current now comes from cunis_trim_ref, a 1/4 replica of the OTA front end
  whose gates sit vref/30 apart, which holds the step within 1.2 to 1.4% between -40 and 85 C.
- **A narrow replica finger drifted by 3.5%.** A 2.35 um finger's gm per width moved 1.7% against the
  OTA's 5 um fingers between -40 and 85 C (narrow-width effect). The replica now uses one full
  5 um finger a side.
- **Unequal replica cascodes drifted by 2.0%.** With unequal branch currents the two replica drains
  sat 9 to 24 mV apart, and output conductance turned that into drift. The cascodes are now sized to
  the same current density on each side.
- **The replica pair's own offset spread the step by 16% sigma.** One 5 um x 0.5 um finger a
  side has an offset of roughly 4.5 mV sigma against the 30 mV between its gates (vref/30), and a
  1/2 copy still gave 12.9%. A full copy of the OTA front end (four such fingers a side) brought
  the spread to 8.8% on the schematic (run trim4_tt, 3/4 copy 10.3% in run trim3_tt) but drew
  520 uA in the extracted channel at tt against 550 uA (run main2_tt). The replica now keeps the quarter copy's
  currents and has four fingers a side of 5 um x 2 um, each at the OTA finger's current per
  square, so gm per current still tracks the OTA's. On the schematic at tt the step spreads by
  4.2% sigma (run varb4_tt; one 10 um x 1 um finger a side gave 8.9%, run varb_tt), and the
  nominal drift between -40 and 85 C falls to 0.71 to 1.05% at the five corners (run varb4_corners).
- **Contacts snapped to the wrong size in the compact core (ct.1_b, ct.2, li.5).** Fingers of
  5.675 um put the contact centres 2.5 nm off the 5 nm grid. The bias row now uses 11.35 um
  fingers, whose half-width is on the grid.
- **DAC units too far from a substrate tap (Magic LU.2).** In the column-pair unit block the 40 um
  shared-source strips had taps only in the outer ring, more than 15 um away. A tap strip now runs
  down the middle of each pair of columns, with the sources contacted on both sides, and its
  implant is extended to merge with the ring's (psdm.1).
- **Column wells 1.14 um apart (nwell.2a).** Narrowing the trim reference's sink row brought the
  left column's PMOS wells too close to the middle column's, so the columns are placed 0.2 um
  further apart.
- **DAC units had 0.04 to 0.07 V above saturation at -40 C.** The common cascode had 1 um a unit.
  It now has 4 um a unit, which gives about 0.1 V and cuts the systematic step error from 0.02 to
  0.005 steps.
- **Mismatch was drawn once for all copies of a kit MOSFET with m=.** The kit scales its mismatch
  by 1/sqrt(l w mult) and mult stays 1. Every such device in the core is now repeated instances,
  and the blocks that stay schematic give mult equal to m. The pre-trim sigma at tt fell from
  4.93 mV to 2.93 mV at the input.
- **The holding phase had 58 degrees of margin at tt.** Its unity-gain frequency was 109 MHz with
  C2 alone in feedback. Two MIM units (0.67 pF) now load out to vss, which gives 66 degrees or more
  on the schematic at every corner for about 8 ns more settling at ss_cold.

## Switch network, clock generator and comparator

- **Comparator offset followed the last decision (over 100 uV at tt).** The NAND SR latch loaded
  the two StrongARM outputs unequally, depending on the state it held. Identical inverters now
  sit between the latch and the NAND gates.
- **Glitch on outp at ss_cold.** Both StrongARM outputs sag together before they split, and
  buffers that switch near mid-supply fired on both sides. The buffers are now low-threshold
  (strong NMOS, weak PMOS).
- **Clock generator spread over corners.** Inverter delays change by about 2.15 times between
  ff_cold and ss, so the non-overlap is 1.28 ns at ff_cold (1.5 ns was the target) and the delayed
  phase lags by 2.17 ns at ss_hot (2 ns target). phi2 stays 45.1 ns wide at ss. This is open.

- **fs_hot read -1.54 mV after calibration.** The sum-side PMOS halves held several times the NMOS
  channel charge, and with their overlap they left 29 fC on sum through every phi1. The per-cycle
  figure q_sum_fc nets that out to zero, so the clock generator bench now also prints q_hold_fc.
  Half-size dummies of each type on sum, switched on the opposite edge, and gates of half the
  width bring fs_hot to 0.07 mV.

- **The drawn clock generator slowed the delayed phases (settling 46.8 ns at ss_cold).** The
  wiring put about 10 fF on each delay node against the schematic's 2 fF estimate, which doubled
  the bottom-plate delay and the non-overlap (phi2d 5.9 ns after phi2 at ss_cold against 2.6 ns)
  and took 3.5 ns from the settling (clean-clone CI of 83b529f). The delay inverters are now
  0.5 um and 0.55 um long instead of 1.1 um and 1.25 um, which gives the schematic's delays back.
- **The drawn clock generator left 0.87 mV at ff_cold that calibration cannot see.** phib rose
  59 ps before phi fell at ff_cold (4 ps on the schematic), so the charges of the sum-side gates
  no longer cancelled, and offset_unseen read 0.67 mV against 0.45 mV (same CI run). A weaker phib
  driver (8 um, 6 um and 5 um PMOS) moved the offset only from 0.80 to 0.70 and 0.58 mV. The
  always-on pass gate of the phib path is now 0.42/0.84 um instead of 0.65/1.3 um, which brings
  the skew to -24 ps and the offset to 0.13 mV at ff_cold.
- **Drawn comparator offset -1.8 mV mean, 2.0 mV sigma, over its +/-6 mV line.** Two causes. The
  strobe trunk stood beside the mirror axis and coupled more into one side (+2.1 mV with the
  inputs driven alike), and the pair's channel charge kicked back onto the OTA side, which keeps
  it, while the reference side recovers (-5.5 mV on the schematic). The strobe now runs on the
  axis between the supplies, twin trunks and tracks are drawn over a common span, the pair is
  doubled to 48 um2 a side, and the lvt tail's width places the decision where the two parts of
  the kickback cancel at tt. A narrower, longer pair of the same area kicked back more (21.7 mV of
  droop against 12 mV), and charge-cancelling devices from the strobe onto both inputs arrived at
  the wrong time.
- **LVS short between outp and outn.** Twin nets were given one track height even where a net's
  stubs lay on the other half. Twins now share a height only when each net's stubs lie on its
  own trunk's side.
- **npc ran 0.015 um below the gate licons of every drawn block (kit rule licon.15, 0.1 um).**
  The npc of each poly head began 0.065 um above the head's foot, and the sign-off's DRC does not
  report licon.15 (signoff/pending). npc now starts 0.1 um below the licons, still 0.2 um
  above the gate, and tools/licon15.py checks the rule on each drawn block in `make test`.

## Logic and co-simulation

- **The co-simulation stopped on 'time reversal' at ff, 1.62 V, 85 C.** The Icarus shim flags a
  SPICE time more than one tick of the finest precision behind the logic's, and ngspice steps back
  after a rejected timestep. Both RTL files now use a 100 ps precision, and the same case runs clean
  with the same code and offset.
- **Icarus cannot restart its logic after a reset.** libvvp refuses a second simulation in one
  ngspice process, and the logic's outputs stayed at 0 in the second transient. The drift bench runs
  a Verilator build of the same RTL, which starts afresh with identical output timing.
- **A .if in the logic include broke the kit's parameters.** The drift deck puts its own model card
  for the logic before the fixture's instead, because ngspice keeps the first card of a name.

## Benches and measurements

- **The gain deck's high level depends on how it was reached (40 uV at tt).** The comparator's
  tail node floats while comp_clk is low, so after the input step it climbs toward its new level
  through subthreshold current alone (0.80 to 0.90 V in 15 periods, against 1.05 V settled). A
  deck that started the high level from its own operating point read dc_gain 1.0e-4 higher at tt
  than the kept deck. That deck was not kept. Because readings of the gain can't be compared more
  closely than this drift allows, the kept deck took xtrtol=7, which moved dc_gain by 1e-4 at most.
- **DC gain read 1% low (1.4853 at tt).** The gain bench first averaged vout over whole clock
  periods. That average includes the kick at the start of each integrating phase, whose area
  scales with the signal, so it showed up as a gain error. The gain bench now reads the settled
  output over the last quarter of each integrating phase, which gives 1.4987 at tt.
- **Every transient ran twice.** In batch mode ngspice ran the deck's .tran again after the control
  block that had already run it. The first channel run at tt was stopped at 8.7 CPU-minutes,
  part way into the repeat, where one run takes 5.4. The control blocks of the transient decks now end with `quit`.
- **Settling read as the whole phase (45.0 ns at ss_hot).** The settle bench first took the final
  value where phi2 falls through 90%, but the clock edge that ends the phase already moves the
  output by 0.5 mV there, against a 0.07 mV band. The phase is now taken to end 2% of its length
  before that crossing, which gives 27.3 ns at ss_hot and 29.7 ns at ss_cold.
- **Offset readings assumed an empty integrator.** Opening the tie switch leaves the output
  10.9 mV from vref at tt (release_step_mv), so y(n)/(1 - p^n) would read wrong. Each reading is
  now the final value of a first-order fit to twelve period means, which needs no starting value.
- **Trim figures lost after reset.** Vectors made with `let` disappear when `reset` and a new `op`
  make a new plot, so the trim deck reads them back by plot name.
- **Leakage pulled the loop bench off its operating point.** A 1 GOhm resistor as the DC path of the
  summing node let the open tie switch's leakage pull out to 0.848 V. A 1 GH inductor from out to
  sum now sets the DC point and adds no noise.
- **Charge on the summing node swung by 2 fC between switch sizes.** This was numerical noise at
  the default tolerances. The clock generator bench sets reltol = 1e-4, abstol = 1e-13,
  chgtol = 1e-16 and a 20 ps step, which brings the noise under 0.03 fC.
- **Comparator idle current read 340 nA.** The tail node was still charging through the input
  pair 40 ns after a strobe. The comparator bench now reads idle current a microsecond after the
  last strobe.
- **The offset post-processing failed at fs_hot.** The reset pulse that ends the search was read as
  an integration, because cal_en falls a few nanoseconds after out_rst there. An integration now
  counts only if cal_en is still high half a period after out_rst falls.
- **The drift reading failed on the restored code.** It reused the whole offset reading, which now
  also needs the search ramps, and a restored code has none. The drift bench now reads the offset
  alone.
- **DC sweeps of the core went through gmin stepping at every point.** Under ngbehavior=hsa ngspice
  solves every point of a DC sweep from scratch, and from scratch plain Newton never converges on
  the core. The trim bench first cut its sweeps to the 64 codes at -40 C and the end codes at 85 C.
  It now gives .nodeset guesses for the bias, folding and mirror nodes that follow the temperature,
  and every point converges directly. The bench runs at reltol = 1e-7 and vntol = 1e-10, because
  Newton from a guess stopped 0.2 uV short on out at the default tolerances. A trim run at tt fell
  from 210 to 14 s of CPU with every figure within 0.00001 mV (Run times in doc/verification.md).
- **Offset readings carried 0.07 mV of numerical error.** The worst sample of the mismatch run at tt
  (sample 3) read 0.676 mV at the default tolerances and 0.606 mV with reltol = 1e-4 and
  chgtol = 1e-16. chgtol alone gave 0.606 mV and reltol alone 0.616 mV. The offset, channel and drift
  benches now run at reltol = 1e-4, the cheaper of the two (1.7 times the CPU time against 2.1 times
  for chgtol and 3.7 times for both).
- **A gain deck of two joined transients read 0.0009 high at tt.** A second transient in one
  ngspice process needs the logic's Verilator build, which holds trim at 000000 until the first
  clock edge where Icarus resets it at time zero. The output was pulled 12 mV away from its
  initial value and did not settle at first order within the few readings of each level. The gain
  deck keeps one transient with Icarus and is shortened instead.
- **The shortened gain deck read 0.003 high at ff_cold.** At the default reltol the low level
  wandered by about 0.1 mV instead of settling at first order, and the fit over ten readings took
  the wander for a slow pole. The gain deck runs 26 periods at reltol = 1e-4, where both levels
  settle at first order from the first reading.
- **An offset run took 52,000 time points and 15 to 25 CPU-minutes.** With XSPICE devices in the
  circuit, ngspice cuts trtol from 7 to 1 for the whole circuit and says so in the log ("Reducing
  trtol to 1 for xspice 'A' devices"). The offset and channel decks now set xtrtol=7, which halves
  the time points and moves the offsets by 0.014 mV at tt and ss_cold. The drift deck keeps trtol at
  1, because 7 moved its reading at 85 C by 0.03 mV (Run times in doc/verification.md).
- **The first draft of the model records could not fail.** Its parser skipped unknown lines and
  took `nan`, no record was held to a rule, and the settling band was 0.1% of the absolute vout,
  about four times too wide. Its offset grid of quarter steps lined up with the search's decision
  points, and the residual was computed from the code rather than read from the model's output.
  tools/model_records.py now fails on a garbled or missing line, holds each record to its own
  rule, takes the band from the step, sweeps at 0.1 mV and reads the residual at the output.
- **The faster decks did not shorten CI.** One offset run fell from about 1260 to 431 s of CPU
  alone, but in the clean-clone CI of a20e74a, with eight runs at once, it took about 490 s, and
  the whole CI took 78 minutes against 57 for the previous landing. The drift run and the 20 trim
  samples are started last and form a tail of about 20 minutes. ci_time stayed in signoff/pending
  until the clean-clone CI of d70ccd3 took 28 minutes.
- **The offset deck could not be made cheaper by its solver settings.** A charge tolerance of
  1e-13 cut the time points of an offset run by 2.4 times and moved the offsets by up to 0.8 mV,
  and 2e-14 moved them by 0.04 mV for a fifth fewer points. Device bypass saved a fifth of the
  device evaluations and moved sample 3 by 0.037 mV. Gear integration and a looser abstol did not
  help. The offset deck keeps its settings, and the clean-clone CI of 52921eb took 62 minutes.
- **The datasheet's trim plot carried the calibration unit.** The 64-code sweep at the corner ran
  straight after the op with cal_en high, so every code read half a step low (-0.27 mV at the input
  at tt). The sweep now sets cal_en low first. No printed figure came from it.
- **The settling row could not fail.** The settle bench took the settled value at the end of the
  44 ns integrating phase itself, so the output could never be seen to leave its band after the
  phase ended: an exponential with a 1 us time constant read 44.0 ns and passed. The settle deck now
  holds clk low 450 ns longer after the step, with a clock source of its own between the two halves
  of the fixture, and takes the settled value as the mean of the last 10 ns of the 493 ns phase. A
  phase shorter than 200 ns fails. It reads 38.2 ns at ss_cold and 34.5 ns at ss_hot (runs
  settle_ss_cold and settle_hot_tt, extracted core), where the old reading gave 37.1 ns at ss_cold.
- **The gain was read in the tail of the integrating-phase kick (1.49583 at ss_cold).** The last
  quarter of phi2 still holds part of the kick, whose size scales with the signal. dc_gain is now
  read at the end of the phi1 hold, where vout is valid: 1.49862 at ss_cold (run gain_short,
  extracted core), and the gain deck stops at 2.3 us.
- **The offset reading counted the vref pin drop and the phi2 transient as offset.** The trim
  reference draws 2.6 to 3.6 uA from vref through the bench's 50 Ohm, so the pin sat up to 0.18 mV
  below vin, and the whole-period means took in the integrating-phase transient. At ss_cold these
  gave -0.138 and +0.086 mV. Each reading is now vout - vref less 1.5 (vin - vref) at the pins, both
  averaged at the end of the phi1 hold: 0.325 mV at ss_cold instead of 0.379 mV (run offset_ss_cold,
  extracted core). With the pin drop gone, offset.unseen_mv at ff_cold reads -0.505 mV against the
  0.45 mV line (run offset_ff_cold), where the old reading gave -0.344 mV.
- **The filter-mode charge on sum was not centred over the corners (-0.505 mV at ff_cold).** Read
  at the pins, offset.unseen_mv ran from -0.505 mV at ff_cold to +0.113 mV at ss_cold with the
  half-size NMOS dummies on sum (runs offset_ff_cold, offset_ss_cold, base_off_ss_hot,
  base_off_fs_hot). A run with 4 um NMOS dummies (runs n4_CORNER) moved every corner down, by
  0.42 mV at ff_cold and 0.21 mV at ss_cold, which showed the slope. The NMOS dummies are now
  2.4 um, 0.4 of the switch, and the row reads -0.252 mV at ff_cold to +0.237 mV at ss_cold (runs
  n24_CORNER, extracted core, schematic network). The offset after calibration at ss_cold rises
  from 0.325 to 0.450 mV, because every corner still calibrates to code 32, where the search's
  half step adds +0.16 to +0.21 mV.
- **The model's filter-mode offset missed the transistors' by 0.215 mV at tt.** The model held vin
  and vref ideal and its output flat through phi1. In the channel the trim reference's 3 uA drops
  the vref pin 0.15 mV across the bench's 50 Ohm and C1 samples that against vin, the network's
  kick through the 1 kOhm source moves the phi1 mean of vin by about 0.16 mV, and the opening phi2d
  gates put up to 30 fC on out (fs_hot), which the OTA takes a while to recover from. The model
  bench's clock deck now loads vref with the core's current and ties sum and out to copies of the
  vref pin, and the model's reading takes the phi1 pin mean and the kick on out. The error is
  -0.004 to +0.068 mV at four corners (runs final_CORNER, extracted core). ff_cold still misses
  the 0.1 mV row by 0.032 mV, because the charge that the opening gates leave on sum depends on
  the island's impedance during the edges, which the 100 Ohm ties of the clock deck do not carry.

- **The comparator bench found no decision on the drawn cell.** Its steps of +/-100 and +/-30 uV
  lay inside the extracted comparator's own offset (0.4 mV at tt with both inputs on like
  sources), so outp never rose and the delay measure failed (run main4_tt). The steps are now
  +/-10 and +/-2 mV, and the cell's offset has its own row in signoff/comparator.toml.

## Summing-node charge and the drawn network

- **The 0.4 NMOS dummy cut centred the wrong figure.** The NMOS dummies on sum were cut to 2.4 um
  to centre offset.unseen_mv at the five nominal corners (-0.25 to +0.24 mV), but the rows judge
  the offset after calibration. In the clean-clone CI of 7e74127, 18 of the 20 samples at tt read
  positive, with a mean of +0.31 mV and a worst of 0.77 mV, and ss_cold rose from 0.33 to 0.45 mV.
  The project row offset_centre now holds the mean of the signed offset over the mismatch run, and
  the dummies are sized on the extracted network against it (below).
- **What carries the unseen charge over the mismatch run.** The kit's MOSFETs use mult only in
  their mismatch terms (AGAUSS(0,1,1)/sqrt(l w mult)), so a scratch copy of a run's netlist with
  mult = 1e12 on one group removes that group's threshold mismatch while every other device keeps
  its own draw (checked with `show all : delvto` at seed 3: the group's eight devices fell by 1e6,
  the other 86 MOSFETs kept their values). Samples 3, 4 and 14 at tt were rerun with one group off
  at a time (extracted core, schematic network, runs attr_offset and off_s12). The nominal run
  reads 0.154 mV, so their random parts are 0.555, 0.364 and 0.356 mV.

  | Group off | Sample 3 | Sample 4 | Sample 14 |
  |---|---|---|---|
  | none | 0.709 | 0.518 | 0.510 |
  | sum-side gates and sum dummies | -0.212 | -0.017 | -0.138 |
  | ref-side top-plate gates | -0.096 | -0.197 | +0.021 |
  | clock generator | -0.274 | not run | not run |
  | bottom-plate gates, tie, output reset | +0.006 | not run | not run |
  | comparator | 0.000 | not run | not run |
  | all but the core | -0.582 | not run | not run |

  The groups add up (-0.576 against -0.582 mV all off together), and the core carries 0.03 mV. The
  four top-plate gates carry about half of the random part, as R39 estimated from the lvt PMOS
  threshold slope. The other half is the clock generator's, which R39 did not count. In sample 3 it
  goes with the rising edges of phi2b (+0.133 fC) and phi1b (+0.069 fC), where the lvt PMOS halves
  open skewed against their NMOS halves (run attr_proxy).
- **The clock generator bench gives the network other draws than the channel.** ngspice draws in
  the order in which it expands instances, and the channel has ten kit buffers ahead of the network
  where the bench has one, so no network MOSFET got the offset deck's draw at seed 3. A scratch copy
  with nine unused buffers ahead gives identical draws, and its q_sum_fc tracks unseen_mv over
  samples 1 to 4 and 14 with a correlation of -0.96 and a slope of -1.09 mV/fC. The committed bench
  is therefore a nominal-corner bench only.
- **An NMOS-led top-plate gate can't settle at ss.** At ss_cold and 1.62 V the 6 um lvt NMOS alone
  reads 26.9 kOhm at 0.9 V against 1.95 kOhm for the 12 um PMOS (run sw_probe), so the NMOS can't
  take over the conduction as R39 proposed. Halving the four top-plate PMOS to 6 um gave 48.4 ns of
  settling at ss_cold (run settle_p6_ss_cold). An 8 um sum-side PMOS against a 4 um ref-side PMOS
  settled in 41.2 ns but read 3.12 mV of unseen offset at tt (run off_b_tt), because unequal phi1 and
  phi2 gates no longer cancel their charge on the top plates. The kept cut takes all four top-plate
  PMOS to 8 um and the PMOS dummies to 4 um, and widens the dump and out PMOS to 36 um, whose charge
  goes to a floating bottom plate and never to sum. It settles in 41.2 ns at ss_cold and 35.3 ns at
  ss_hot, keeps 74.0 to 84.4 degrees (61.8 degrees in phi1 at ff_cold), and cuts the predicted spread
  of unseen_mv by about a fifth, from 0.24 to 0.19 mV sigma (aligned clock deck over 20 samples,
  runs cand_c_proxy, settle_c_ss_cold, settle_c_ss_hot, loop_c, schematic network).
- **Extraction moved the unseen charge negative.** With the sizes of 7e74127 the drawn network read
  offset.unseen_mv of -0.139 mV at tt and -0.736 mV at ff_cold, against +0.154 and -0.26 mV on the
  schematic with estimated loads, and the offset after calibration -0.54 mV at ff_cold (run
  ext0_offset, core and network extracted). Sum carries 125 fF of wiring in the drawn network
  against the 9 fF estimated, 50 fF of it to out and 22 fF to vref through the tie.
- **The offset after calibration holds for the benches' vref source only.** The filter-mode charge
  that the search cannot see divides between the network and the reference while the top-plate
  gates open, so it depends on the impedance at the vref pin during the edges. Every channel bench
  drives vref through 50 Ohm with nothing added at the pin, and the sum dummies were sized and
  every offset row judged with that source. A stiff reference, or 1 pF at the pin, raises the
  offset after calibration, and at ff, 1.98 V, 85 C, which no corner of the sign-off table covers,
  it fails the 1.5 mV limit in a mismatch sample. The datasheet had said only that a source
  impedance adds about 2.2 mV per kOhm (run offset_tt_rref1k, tt, only the core extracted, before
  the network was drawn and its sum dummies resized), which points a user to exactly that stiff
  source. That figure is withdrawn, and the datasheet's vref pin now asks for 50 Ohm with no
  capacitance added and states the failing case. The circuit is unchanged.
- **The datasheet gave no clock duty cycle.** The integrating phase is the low half of clk less the
  clock generator's delays, and at ss_cold the first phase after a full-scale step takes 43.3 ns to
  settle (clean-clone CI of d70ccd3, analog blocks extracted), so a low half shorter than the
  benches' 50 ns comes off that margin. The clk pin row now gives 50 % (clk low for 50 ns).

## Model

- **The model's summing-node charge came from a tied network (+0.166 mV at ff_cold).** The model
  bench read the charge a cycle from the clock generator and the network alone, with sum and out
  tied to the reference through 100 Ohm. The share of an opening gate's charge that stays on sum
  depends on the impedance on each side during the edge, and a tie to a stiff source is not the
  summing node of the channel, which a sub-nanosecond edge sees through its capacitors alone. The
  clock deck now simulates cunis_analog in filter mode at code 32 with the core closing the loop,
  and books the charges from node voltages in two phi1 holds around one integrating phase with the
  model's own equations. model_offset reads -0.021 to +0.003 mV at the five corners (run att2_final,
  extracted core, schematic network). The row now mostly checks the model's OTA, settling and pin
  readings, because a fault in the network's charge moves both sides alike. Such a fault still
  shows in offset.unseen_mv and the offset rows.
