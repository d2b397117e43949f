CUNIS model parameters: clock phases, summing-node charge, input pins and output kick

.include ../spice/cunis_analog.spice

* The including deck sets sum_start, the reference plus the OTA's offset at code 32 from the block
* bench, so that the island starts near its balance.
.param level=0.9

* SUPPLY, BIAS AND CLOCK
vsupply vdd 0 {vdd}
ibias 0 ibias 10u
vclock clk_drive 0 pulse({vdd} 0 20n 1n 1n 49n 100n)
rclock clk_drive clk 50

* CHANNEL IN FILTER MODE AT CODE 32
* The core closes the loop, so the switch edges see the summing node and the output as the
* channel does. The pins have the fixture's source impedances and the fixture's load on vout.
vref_source vref_drive 0 {level}
rref vref_drive vref 50
vin_source vin_drive 0 {level}
rin vin_drive vin 1k
cin vin 0 2p
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vcal cal_en 0 0
vreset out_rst 0 0
vcomp_clk comp_clk 0 0
xdut vdd 0 vin vref ibias clk vout trim5 trim4 trim3 trim2 trim1 trim0 cal_en out_rst comp_clk comp_out cunis_analog
cload vout 0 1p

.ic v(vout)={level} v(xdut.sum)={sum_start}
.save v(vdd) v(clk) v(xdut.phi2) v(xdut.phi2d) v(xdut.sum) v(vout) v(vref) v(vin)

* The island's charge is read from node voltages to about 0.01 fC, so the tolerances are those
* of the clock generator bench. A 20 ps step limit took three times the CPU and moved the model's
* offset by 0.001 mV at ss_hot.
.options klu reltol=1e-4 abstol=1e-13 chgtol=1e-16
.tran 10p 121n 0 1n

.control
run
let half = v(vdd)[0]/2

* PHASES
* The run starts in phi1 and the clock falls at 20.5 ns and rises at 70.5 ns. Hold A is the
* island as the operating point leaves it, the integrating phase lies between the edges, and
* hold B is the clock-high half from 70.5 ns. The island's charge holds whatever the OTA does, and
* a hold one period later gave the same charges within 0.001 fC at ss_hot.
meas tran t_fall_a when v(clk)=$&half fall=1 td=10n
meas tran t_rise_b when v(clk)=$&half rise=1 td=60n
meas tran t_fall_b when v(clk)=$&half fall=1 td=100n
meas tran t_phi2_rise when v(xdut.phi2)=$&half rise=1 td=10n
meas tran t_phi2d_rise when v(xdut.phi2d)=$&half rise=1 td=10n
meas tran t_phi2_fall when v(xdut.phi2)=$&half fall=1 td=60n
let window = t_phi2_fall - t_phi2d_rise
if t_phi2_rise > t_phi2d_rise
  let window = t_phi2_fall - t_phi2_rise
end
let integrate_window_ns = window*1e9
echo "integrate_window_ns = $&integrate_window_ns"

* ISLAND IN EITHER HOLD
* Through phi1, sum is alone on C2 and its charge holds, from the start and from 10 ns after the
* clock rises.
let island = v(xdut.sum) - v(vout)
let sum_error = v(xdut.sum) - v(vref)
let out_error = v(vout) - v(vref)
let to_a = t_fall_a - 1n
let from_b = t_rise_b + 10n
let to_b = t_fall_b - 1n
meas tran island_a avg island from=5n to=$&to_a
meas tran sum_a avg sum_error from=5n to=$&to_a
meas tran island_b avg island from=$&from_b to=$&to_b
meas tran sum_b avg sum_error from=$&from_b to=$&to_b
let island_a_mv = island_a*1e3
let sum_a_mv = sum_a*1e3
let island_b_mv = island_b*1e3
let sum_b_mv = sum_b*1e3
echo "island_a_mv = $&island_a_mv"
echo "sum_a_mv = $&sum_a_mv"
echo "island_b_mv = $&island_b_mv"
echo "sum_b_mv = $&sum_b_mv"

* END OF THE INTEGRATING PHASE
* Settled, just before the clock's rise reaches the phase generator
let end_from = t_rise_b - 3n
let end_to = t_rise_b - 1n
meas tran sum_end avg sum_error from=$&end_from to=$&end_to
meas tran out_end avg out_error from=$&end_from to=$&end_to
let sum_end_mv = sum_end*1e3
let out_end_mv = out_end*1e3
echo "sum_end_mv = $&sum_end_mv"
echo "out_end_mv = $&out_end_mv"

* PINS AND OUTPUT THROUGH HOLD B
* The pins' mean over the clock-high half, where the channel's output is read, and the output's
* mean there against its value as phi1 ends, which is what the model holds through phi1.
let pins = v(vin) - v(vref)
meas tran pin_mean avg pins from=$&t_rise_b to=$&t_fall_b
meas tran out_mean avg out_error from=$&t_rise_b to=$&t_fall_b
let last_from = t_fall_b - 2n
meas tran out_last avg out_error from=$&last_from to=$&t_fall_b
let pin_window_mv = pin_mean*1e3
let out_kick_mv = (out_mean - out_last)*1e3
echo "pin_window_mv = $&pin_window_mv"
echo "out_kick_mv = $&out_kick_mv"
rusage time tranpoints accept rejected
quit
.endc

.end
