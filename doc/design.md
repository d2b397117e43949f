# Design

The filter is a parasitic-insensitive lossy integrator. Charge conservation on the summing node
gives (C2 + C3) y(n) = C2 y(n-1) + C1 u(n), with u = vin - vref and y = vout - vref, so the DC
gain is C1/C3 = 1.5 and the pole is C2/(C2 + C3) = 15/17, a -3 dB corner of 199 kHz at 10 MHz.
An OTA offset Vos appears at the input as (1 + C3/C1) Vos.

| Cell | File | Contents |
|---|---|---|
| cunis_analog | spice/cunis_analog.spice | the blocks below, kit buffers on every logic line, estimated wire loads |
| cunis_core | spice/cunis_core.spice | cunis_bias, cunis_trim_ref, cunis_ota and cunis_trim_dac, drawn in layout/cunis_core.py |
| cunis_bias | spice/cunis_bias.spice | every bias from the 10 uA input |
| cunis_trim_ref | spice/cunis_trim_ref.spice | quarter replica of the OTA front end with its gates vref/30 apart, which sets the DAC unit current |
| cunis_ota | spice/cunis_ota.spice | folded cascode, nfet_01v8_lvt input pair, single-ended output |
| cunis_trim_dac | spice/cunis_trim_dac.spice | 63 binary-weighted units of 0.5 um x 20 um under common cascodes, steered between the folding nodes, and the calibration unit |
| cunis_scnet | spice/cunis_scnet.spice | C1 = 3, C3 = 2 and C2 = 15 units of cap_mim_m3_1, transmission gates with dummies on sum (half-size PMOS, 2.6 um NMOS), tie and output-reset switches, 0.67 pF of MIM load on out, drawn in layout/cunis_scnet.py |
| cunis_clockgen | spice/cunis_clockgen.spice | non-overlapping phases and their delayed versions, phi2 held low during calibration |
| cunis_comparator | spice/cunis_comparator.spice | StrongARM latch with a NAND SR latch |
| cunis_cal | rtl/cunis_cal.sv | calibration sequencer with reset synchroniser and trim_load, co-simulated in ngspice through d_cosim |

## Calibration

rst_n is released through a two-stage synchroniser. With trim_load low at release, the tie switch
holds the summing node at vref, phi2 is held low, and the OTA integrates its own offset into C2
and the load. For each bit from the MSB the sequencer sets the trial bit, resets the output for
one cycle, integrates for 8 cycles and strobes the comparator. The bit is kept when vout stays
below vref. One extra DAC unit on fold_n during the search makes the residual lie within half a
step once it is removed. cal_done rises 65.9 cycles after the rst_n pin is released.

With trim_load high at release, the sequencer loads trim_in[5:0], skips the search and raises
cal_done 3.5 cycles after release (cal_logic bench, schematic of the buffers, tt). Firmware can
store a code found once and restore it later.

The pins, the electrical characteristics and the calibration timing are given in the
[datasheet](datasheet.md).

## Trim reference

The trim must cancel a threshold mismatch, which is a nearly fixed voltage, so the step referred
to the OTA input is made proportional to 1/gm of the input pair times a fixed voltage.
cunis_trim_ref is a quarter of the OTA front end: a quarter of the tail, and folding sources and
cascodes at the OTA's current densities, so both replica drains sit at the folding-node voltage.
Its pair has four fingers a side of 5 um x 2 um in ABBA order, each at the OTA finger's current per
square, so its gm per current tracks the OTA's while 40 um2 a side keeps the pair's own offset
small against the step. Its gates sit at vref and vref - vref/30, taken from 30 equal
res_high_po units. A mirror takes the difference of the two branches, gm times vref/30, into a
47-unit diode under the DAC's cascode, which sets the unit gate vdac. The step at the OTA input is
0.318 mV at tt (0.53 mV at the filter input) and changes by 0.70 to 1.03% between -40 and 85 C at
every corner, and it spreads by 8.0% sigma over the 20 mismatch samples at tt (clean-clone CI of
d70ccd3, extracted core). The replica devices keep their drains above their gates by 0.50 V at the
least (ss, 1.62 V, 85 C) and 0.90 V at the most (ff, 1.98 V, -40 C), which is a conservative bound
for saturation.

## Layout

npc runs at least 0.1 um past every poly licon (the kit's rule licon.15): past the gate contacts,
which sit on poly heads above the fingers with their npc 0.2 um clear of the gate, and past the
resistors' contact slots. layout/draw.py's gate_npc draws it for every gate contact, and
tools/licon15.py checks it on each drawn block (doc/verification.md).

### Core

layout/cunis_core.py draws cunis_core with klayout.db (`make build` writes
build/gds/cunis_core.gds). `signoff run signoff/core.toml` ends SIGNOFF PASS: KLayout's and
Magic's DRC are clean, LVS matches the schematic, and the capacitance is extracted. Its rows run on
the extracted core alone. In the clean-clone CI of d70ccd3 the trim range reads 16.45 to 16.57 mV
at tt, ss_hot and ff_cold, and the trim step spreads by 8.0% sigma over the 20 mismatch samples at
tt, against 10%. The planted
fault core_pair_gate (one unit of the input pair with its gate on vref) is caught by LVS. The cell
is 124.4 um x 143.0 um (17,787 um2), 5.3 times its 3,378 um2 of diffusion.

The core stands in three columns, each a stack of rows with its own met3 trunks, and nets shared
between columns meet on met2 tracks above the tallest one, where the ports leave on the top edge:

- left, the trim reference: its divider of 30 resistors in one ring, joined end to end, then its
  tail, pair, mirror, sources and cascodes,
- middle, the OTA, whose steering pairs, PMOS cascodes, two rows of folding sources and input
  pair lie in adjacent rows, so fold_p and fold_n stay short, with the input pair near the top
  pins of sum and vref,
- right, beside the folding-node rows, the DAC units with their cascodes above them, then the
  PMOS of the steering inverters and the bias PMOS.

Every row sits inside its own tap ring, with a channel of met2 tracks below it for sources and
drains and one above it for gates. Matching follows the schematic's finger groups:

- the OTA input pair in ABBA units of two fingers with a dummy at each end,
- the folding sources in ABBA units over two rows, the mirror sinks in ABBA order,
- the 111 DAC units (63 bits, the calibration unit and the 47-unit vdac diode) and one dummy
  unit in one ringed block on a 56 x 2 grid, every group point-symmetric about its centre, with a
  substrate tap between the two columns,
- the trim reference's pair of four fingers a side in ABBA order between dummies, its folding
  sources over two rows with each side's centroid between them, and its mirror sinks interleaved.

![Core layout](plots/core_layout.png)

The plot is written by `make plots`.

### SC network

layout/cunis_scnet.py draws cunis_scnet with klayout.db (`make build` writes
build/gds/cunis_scnet.gds), with the drawing primitives it shares with the core in layout/draw.py.
The 22 MIM units sit in a 7 x 7 array of 12.76 um units placed by translation, with 27 dummy
units (the outer ring and three inside) whose plates are both on vss. C1 takes three units in a
row through the centre and C3 the units above and below its middle one, so both share the array's
centre, and the two load units sit on a diagonal about it. C2 surrounds them. Each top plate rises
to met4 on a 0.6 um strip and each bottom plate leaves on a met3 finger, and the C2 tops are joined
on met4, where sum stays until it reaches the switches. In the channels between rows the top-plate
tracks lie next to vss tracks, away from the bottom plates, and their trunks stand apart from the
clock trunks. The sum-side gates and their dummies are mirrored pairs in one PMOS and one NMOS row.
The cell is 129.6 um x 118.2 um (15,310 um2).

Magic takes the first MIM terminal (c0) as the top plate, the capm with via3 up to met4, which is
the schematic's convention (checked on a single unit, whose LVS fails with the plates swapped).
In the extracted network (run build/signoff/scnet of the CI, 697.5 fF of wiring in all) sum carries
122 fF (50 fF to out, in parallel with C2, 22 fF to vss and 22 fF to vref, mostly the tie's
diffusion), c1_top 42 fF and c3_top 51 fF, and no clock line couples more than 1 fF to sum. The top plates' parasitics to their own bottom plates are 0.77%
of C1 and of C3 alike, so they cancel in the gain.

`signoff run signoff/scnet.toml` ends SIGNOFF PASS: DRC and LVS are clean and the capacitance is
extracted. Its own row, C1/C3 as a held summing node sees it (benches/scnet_ratio.sp, the charge that
a step on vin and a step on out bring in the integrating phase, each less a run with no step), reads
1.4970 to 1.4979 at tt, ss_hot and ff_cold against 1.4925 to 1.5075, half of the specification's 1%
gain budget. The planted fault scnet_top_plate (one C1 unit's top plate on c3_top) is caught by LVS.
With C3 drawn as three units the row reads 0.9998.

![Network layout](plots/scnet_layout.png)

### Clock generator

layout/cunis_clockgen.py draws cunis_clockgen with the same primitives. One phase's half (clock
inverter, NOR latch input, the phase and delayed-phase drivers and their complements, and the two
inverters of the feedback delay) is drawn once and placed twice, so the latch and the delay chain
are the same for both phases. The cross-links from each delayed phase into the other half's
feedback delay run on met4 just under the phase pins, which leave on the top edge, the side that
faces the network. Phase 1 takes vss on its third NOR input and phase 2 takes cal_en. The cell is
63.1 um x 34.7 um (2,191 um2).

The drawn wiring puts about 10 fF on each delay node, five times the schematic's first estimate,
so the delay inverters are 0.5 um and 0.55 um long, which keeps the bottom-plate delay and the
non-overlap of the schematic. The always-on pass gate in the phib path is narrower than the
inverter it stands for, so that phib still meets phi at the sum-side gates (doc/failures.md).

`signoff run signoff/clockgen.toml` ends SIGNOFF PASS: DRC and LVS are clean and the capacitance
is extracted. Its rows drive the extracted network and read the non-overlap at half supply, phi1d
falling to phi2 rising and phi2d falling to phi1 rising. Both are at least 0.5 ns. In the
clean-clone CI of d70ccd3 they read 1.40 ns and 1.37 ns at ff_cold, 2.01 ns and 1.97 ns at tt,
and 2.93 ns and 2.88 ns at ss_hot.

![Clock generator layout](plots/clockgen_layout.png)

### Comparator

layout/cunis_comparator.py draws cunis_comparator as two halves mirrored about one vertical axis.
The input pair (eight 12 um x 0.5 um lvt fingers a side) sits in one row with the lvt tail on the
axis, the cross-coupled pairs, precharge devices and output inverters are mirrored twins in the
rows above, and the set-reset latch sits beside them in the same rows. The strobe trunk runs on
the axis between the supply trunks, and each twin pair of trunks and channel tracks is drawn over
a common span, so the strobe and the supplies couple alike into both sides (within 0.01 fF on the
inputs in the extraction). The cell is 22.9 um x 52.4 um (1,201 um2).

`signoff run signoff/comparator.toml` ends SIGNOFF PASS: DRC and LVS are clean and the capacitance
is extracted. Its row is the input offset over the 20 mismatch samples at tt, driven as in the
channel (inp as the OTA output, 2 MOhm into 6.7 pF, inn as the reference, 50 Ohm into 1 pF), with
mean +/- 3 sigma within +/-6.0 mV, the plan's 0.10 mV at the filter input times A(T) = 100 over
1.67. The extracted cell reads -2.56 to +3.33 mV (clean-clone CI of d70ccd3).

Most of the offset's mean is kickback. When the tail falls, the pair's channel forms and takes
about 100 fC from each gate. The reference side recovers within 0.2 ns and the OTA side keeps its
share, so a decision taken during the reference's dip favours inp and one taken after it favours
inn. The tail's width places the decision where the two cancel at tt. The balance moves with the
corner, and the nominal offset of the extracted cell is +0.38 mV at tt, +4.41 mV at ss_hot and
-4.38 mV at ff_cold (runs cmpc_tt, cmpc_ss and cmpc_ff of d70ccd3),
which the row, judged on the mismatch run at tt, does not see. Referred to the filter input through
A(T) of about 130 and the gain of 1.67, that is about 57 uV, and it shows in the channel's offset
rows at those corners.

![Comparator layout](plots/comparator_layout.png)

### Calibration logic

flow/run.sh takes rtl/cunis_cal.sv through the stock OpenROAD flow (ORFS, platform sky130hd) to
a routed design in build/flow, or in the run folder when signoff starts it, and prints the two
figures of the flow bench. The flow times the logic at two Liberty corners, ss at 1.60 V and
-40 C and ff at 1.95 V and -40 C, with the 5% derate of flow/constraint.sdc. At 1.60 V the cells
are slower cold than hot, so the slow corner is the cold one. Port delays count from the
registers' mean clock arrival, so timing repair runs once the clock tree is built
(flow/post_cts.tcl).

`signoff sim signoff/cunis.toml flow --corner tt` with two cores took 98 s and met both rows:

| Check | slow | fast |
|---|---|---|
| setup | 9.990 ns | 9.981 ns |
| hold | 0.490 ns | 0.123 ns |

The detailed router left no DRC violation. The worst setup slack is that of the 10 ns bound from
rst_n to its synchroniser, and register paths have more than 40 ns to spare. The block has 194
cells on a die of 68.8 um by 68.8 um, and the KLayout DRC deck of ORFS finds nothing in its GDS.
The CI runs of a20e74a and 52921eb gave the same hold slacks (0.4903 ns slow, 0.1233 ns fast) and
no routing violation.
