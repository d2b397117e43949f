# CUNIS datasheet

CUNIS is a switched-capacitor averaging filter for the receive-power monitor of an optical
transceiver, on SKY130 (sky130A). It takes the RSSI voltage (0.7 to 1.1 V), filters it with a
gain of 1.50 about the 0.9 V reference and a 200 kHz corner at a 10 MHz clock, and drives 0.6 to
1.2 V into 1 pF. Every reset release starts a successive-approximation search that trims the OTA
offset through a 6-bit current DAC, so the offset at the input stays within 1.5 mV at every corner
when vref is driven as the vref pin below says.

```
 vin --> C1 --+-- sum --[OTA + trim DAC]--+--> vout
              |    ^ C2, C3 (lossy)       |
 vref --------+    |                      +--> comparator --> cunis_cal --> trim[5:0], cal_done
                   +--- tie (calibration)      (vout vs vref)   ^ rst_n, trim_load, trim_in[5:0]
```

The filter is a parasitic-insensitive lossy integrator. Each clock period it computes

(C2 + C3) y(n) = C2 y(n-1) + C1 u(n)

with u and y taken against vref, so the DC gain is C1/C3 = 3/2 and the pole lies at
z = C2/(C2 + C3) = 15/17. C1, C2 and C3 are 3, 15 and 2 units of 0.333 pF (cap_mim_m3_1).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | input | 0.7 to 1.1 V from the RSSI stage (modelled as 1 kOhm with 2 pF) |
| vref | input | 0.9 V reference. Drive vref through 50 Ohm with no capacitance added at the pin, as every channel bench of the sign-off does. A stiffer source, such as an ideal source or 1 pF at the pin, raises the offset after calibration, and at ff, 1.98 V, 85 C it then fails the 1.5 mV limit in a mismatch sample. No source impedance above 50 Ohm has been run on this revision. The trim reference sinks 2.61 uA (ss_hot) to 3.58 uA (ff_cold), 3.02 uA at tt (model bench's block deck with vref held at 0.9 V, `signoff sim` of dbf71aa at each corner, analog blocks extracted). In filter mode the switched charge of C1 and C3 adds a mean current that follows vin - vref, so over the input range the pin both sinks and sources. |
| ibias | input | 10 uA into the IP |
| clk | input | 10 MHz at 50 % duty cycle (clk low for 50 ns), phi1 while high and phi2 while low. Every bench that drives clk runs it at 50 %. The integrating phase is the low half less the clock generator's delays, so a shorter low half comes off the settling time at the slow corners, where the first phase after a full-scale step takes 43.3 ns to settle to 0.1% (ss_cold, clean-clone CI of d70ccd3, analog blocks extracted). |
| rst_n | input | reset, active low, asynchronous assertion; calibration starts at release |
| trim_load | input | high at release: restore trim_in[5:0] instead of searching |
| trim_in[5:0] | input | stored trim code |
| vout | output | filtered output, 0.6 to 1.2 V into 1 pF, valid at the end of phi2 and through phi1 |
| cal_done | output | high once the trim is set |
| trim[5:0] | output | trim code in use (32 in reset) |

## Electrical characteristics

The table is written by `make datasheet` from the spec/values.csv of a whole
`signoff run signoff/cunis.toml`, whose name it gives. Each figure is the least, the tt and the
greatest value over the five corners of the sign-off table (tt at 1.8 V and 27 C, ss at 1.62 V and
85 C or -40 C, ff at 1.98 V and -40 C, fs at 1.62 V and 85 C) or over the 20 mismatch samples at
tt, with the corner or sample named. In every run the four analog blocks (cunis_core,
cunis_scnet, cunis_clockgen and cunis_comparator) are simulated from their extracted layouts, the
kit's buffers from the kit's netlists, and the nets between blocks with estimated wire loads. The
trim rows simulate the extracted core alone. The model rows compare the
real-number model with these transistors at the same corner.

<!-- BEGIN electrical -->
Figures from the sign-off run clean-clone CI of d70ccd3.

| Parameter | Conditions | Min | Typ | Max | Unit | Netlist |
|---|---|---|---|---|---|---|
| DC gain, 0.7 to 1.1 V input | every corner | 1.4977 (ss_cold) | 1.4994 | 1.4999 (ff_cold) |  | analog blocks extracted, kit buffers from the kit's netlists |
| Corner frequency, from the step response | every corner | 199.0 (tt) | 199.0 | 199.2 (ss_cold) | kHz | analog blocks extracted, kit buffers from the kit's netlists |
| Offset after calibration, at the input, magnitude | every corner | 0.13 (ff_cold) | 0.14 | 0.30 (fs_hot) | mV | analog blocks extracted, kit buffers from the kit's netlists |
| Offset after calibration, magnitude | tt, 20 mismatch samples | 0.05 (tt sample 16) |  | 0.54 (tt sample 6) | mV | analog blocks extracted, kit buffers from the kit's netlists |
| Offset after calibration, signed mean | tt, 20 mismatch samples | -0.056 (tt, mean of 20 samples) |  | -0.056 (tt, mean of 20 samples) | mV | analog blocks extracted, kit buffers from the kit's netlists |
| Offset before calibration, magnitude | every corner | 0.12 (ff_cold) | 0.14 | 0.30 (fs_hot) | mV | analog blocks extracted, kit buffers from the kit's netlists |
| Offset before calibration, sigma | tt, 20 mismatch samples | 3.97 (tt, sigma of 20 samples) |  | 3.97 (tt, sigma of 20 samples) | mV | analog blocks extracted, kit buffers from the kit's netlists |
| Offset after a -40 to 85 C change with the code held | tt | 0.16 (tt) | 0.16 | 0.16 (tt) | mV | analog blocks extracted, kit buffers from the kit's netlists |
| Settling to 0.1% of the first phase step | ss corners | 37.7 (ss_hot) |  | 43.3 (ss_cold) | ns | analog blocks extracted, kit buffers from the kit's netlists |
| Phase margin, integrating phase | every corner | 75.8 (ff_cold) | 79.0 | 85.4 (ss_hot) | deg | every block it simulates extracted |
| Phase margin, holding phase | every corner | 65.1 (ff_cold) | 66.9 | 68.4 (ss_hot) | deg | every block it simulates extracted |
| Reset release to cal_done | every corner | 65.9 (ff_cold) | 65.9 | 65.9 (ss_cold) | cycles | analog blocks extracted, kit buffers from the kit's netlists |
| Trim range at the input, signed | every corner | 16.45 (tt) | 16.45 | 16.70 (ss_cold) | mV | every block it simulates extracted |
| Trim step change from -40 to 85 C | every corner | 0.70 (fs_hot) | 0.93 | 1.03 (ff_cold) | % | every block it simulates extracted |
| Trim step error, worst code transition | tt, 20 mismatch samples | 0.05 (tt sample 15) |  | 0.20 (tt sample 19) | steps | every block it simulates extracted |
| Supply current, filter mode | tt | 343 (tt) | 343 | 343 (tt) | uA | analog blocks extracted, kit buffers from the kit's netlists |
| Input noise, estimate from .noise | every corner | 55.7 (ss_cold) | 58.6 | 74.2 (ff_cold) | uV | every block it simulates extracted |
| Model DC gain against the transistors' | every corner | 0.031 (ss_hot) | 0.036 | 0.083 (ss_cold) | % | every block it simulates extracted |
| Model filter-mode offset at code 32 less the transistors' | every corner | -0.035 (tt) | -0.035 | 0.001 (ff_cold) | mV | every block it simulates extracted |
<!-- END electrical -->

## Calibration

While rst_n is low the trim code is 32 and the filter runs uncalibrated. At release with
trim_load low, the tie switch holds the summing node at vref, phi2 is held low, and the OTA
integrates its own offset into C2 and the load. One extra DAC unit is switched in during the
search, so the residual ends within half a step of zero once it is removed.

| Step | Cycles |
|---|---|
| reset synchroniser and start | 4 |
| each of 6 bits: output reset 1, integrate 8, compare and decide 1 | 60 |
| last output reset with the tie closed, then cal_en low and cal_done high | 2 |
| total (the specification allows 100) | 66 |

With trim_load high at release, trim_in[5:0] is loaded, the search is skipped, cal_en stays low
and cal_done rises two clock edges after the synchronised release. Firmware can store the code
read from trim[5:0] after a calibration and restore it later, for example after a temperature
change (the drift row holds 1.5 mV with the code found at -40 C restored at 85 C).

C2 is empty when cal_done rises, so vout starts at vref and settles to the input with the
filter's own time constant of 8 clock periods (0.8 us). The model takes 5.6 us from
cal_done to settle within 0.1% of a full-scale output (vin at 1.1 V) at tt, ss_cold and ff_cold
(model records records_tt, records_ss_cold and records_ff_cold, parameters from the extracted
core), the same time as after a full-scale input step. Firmware should wait at least 56 clock
periods after cal_done before it compares vout with a threshold.

## Curves

The step response of the channel bench at tt: a start from the operating point with rst_n low,
calibration, then a 0.7 to 1.1 V input step. The corner frequency is fitted to the period means
after the step.

![Channel step response](plots/channel.png)

The offset at the input before and after calibration, at each corner and in each of the 20
mismatch samples at tt.

![Offset before and after calibration](plots/offsets.png)

The OTA offset referred to the filter input against the trim code at tt, with the code swept on
the extracted core (trim bench). The calibration keeps the code nearest the zero crossing.

![Offset against trim code](plots/trim_codes.png)

The gain over the input range, as the model's deviation from its fitted line (model record
records_tt). The transistors' gain at both ends of the range is the dc_gain row of the table.

![Model linearity](plots/model_linearity.png)

The residual offset after calibration against the pre-trim offset, over the whole trim range and
beyond it (model record records_tt). Below -16.3 mV the search ends at code 63, and above +16.8 mV at code 0.

![Model calibration over the trim range](plots/model_calibration.png)

## Layout

| Block | Width x height | Area | Plan's budget | Source and checks |
|---|---|---|---|---|
| cunis_core (bias, trim reference, OTA, trim DAC) | 124.4 um x 143.0 um | 17,787 um2 | 25,000 um2 | layout/cunis_core.py, signoff/core.toml |
| cunis_scnet (MIM array and switches) | 129.6 um x 118.2 um | 15,310 um2 | 15,000 um2 | layout/cunis_scnet.py, signoff/scnet.toml |
| cunis_clockgen (non-overlapping phases) | 63.1 um x 34.7 um | 2,191 um2 | 1,500 um2 | layout/cunis_clockgen.py, signoff/clockgen.toml |
| cunis_comparator (StrongARM and set-reset latch) | 22.9 um x 52.4 um | 1,201 um2 | 1,000 um2 | layout/cunis_comparator.py, signoff/comparator.toml |
| cunis_cal (calibration logic) | 68.8 um x 68.8 um die | 4,733 um2 | 4,800 um2 | flow/run.sh, stock OpenROAD flow for sky130hd |
| All blocks | | 41,221 um2 | 47,300 um2 | |

The sizes are the drawn cells' boundaries (`make build`) and the flow's die. Each analog
configuration runs KLayout's and Magic's DRC, LVS against the schematic and capacitance
extraction, and ends SIGNOFF PASS in the run named in the README's results. That DRC does not
report the kit's rule licon.15 (npc 0.1 um round every poly licon), which tools/licon15.py finds
met on every drawn block in `make test`. The blocks are not yet
placed together, so the whole is given as the sum of their areas, and the nets between blocks
keep the wire-load estimates of spice/cunis_analog.spice (50 to 150 um of met1 and met2 each).

![Core layout](plots/core_layout.png)

![Network layout](plots/scnet_layout.png)

![Clock generator layout](plots/clockgen_layout.png)

![Comparator layout](plots/comparator_layout.png)

![Calibration logic layout](plots/cal_layout.png)
