CUNIS model parameters: clock phases, switch charge, input pins and tie resistance

.param level=0.9 cal_on=0 tie_step=0

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK AND CALIBRATION ENABLE
vclock clk_drive 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clk_drive clk 50
vcal cal_drive 0 {vdd*cal_on}
xbuf_cal_en cal_drive 0 0 vdd vdd cal_en sky130_fd_sc_hd__buf_2

* FILTER NODES
* The reference and the input have the fixture's source impedances. Sum and out are tied through
* 100 Ohm to copies of the reference pin, as the OTA holds them, so that the charge the network
* leaves on sum can be read from the tie current. Copies keep the ties' currents out of the
* reference, which would otherwise carry the output's switching current.
* The charge that the opening gates leave on sum depends on the tie. At ff_cold, 10 Ohm gave
* 0.55 fC a cycle and 1 kOhm 0.16 fC, against 0.22 fC at 100 Ohm.
vref_source vref_drive 0 {level}
rref vref_drive vref 50
* The core's own DC current out of the reference, read by the block bench (vref_load, set by the
* including deck), drops the pin by about 0.15 mV.
iref_load vref 0 {vref_load}
esum sum_copy 0 vref 0 1
vsum_step sum_drive sum_copy {tie_step}
rsum sum_drive sum 100
eout out_drive 0 vref 0 1
rout out_drive out 100
vin_source vin_drive 0 {level}
rin vin_drive vin 1k
cin vin 0 2p
vreset out_rst 0 0

xclock vdd 0 clk cal_en phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db cunis_clockgen
xnet vdd 0 vin vref sum out phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db cal_en out_rst cunis_scnet

* WIRE-LOAD ESTIMATES
* The same as in cunis_analog
cw_phi1 phi1 0 10f
cw_phi1b phi1b 0 10f
cw_phi1d phi1d 0 10f
cw_phi1db phi1db 0 10f
cw_phi2 phi2 0 10f
cw_phi2b phi2b 0 10f
cw_phi2d phi2d 0 10f
cw_phi2db phi2db 0 10f
cw_sum sum 0 4f
cw_vout out 0 15f
cw_cal_en cal_en 0 12f

.save v(vdd) v(clk) v(phi1) v(phi2) v(phi2d) v(sum) v(sum_drive) v(out) v(out_drive) v(vref) v(vin)

* The charge left on sum is a small difference of large switch charges, so the tolerances are those
* of the clock generator bench, which bring its numerical noise under 0.03 fC.
.options reltol=1e-4 abstol=1e-13 chgtol=1e-16
.tran 10p 480n 0 20p

.control
run
let half = v(vdd)[0]/2

* ONE CYCLE
* The clock falls at 300.5 ns and rises at 350.5 ns, and the integrating phase lies between.
meas tran t_phi2_rise when v(phi2)=$&half rise=1 td=290n
meas tran t_phi2d_rise when v(phi2d)=$&half rise=1 td=290n
meas tran t_phi2_fall when v(phi2)=$&half fall=1 td=340n
let window = t_phi2_fall - t_phi2d_rise
if t_phi2_rise > t_phi2d_rise
  let window = t_phi2_fall - t_phi2_rise
end
let integrate_window_ns = window*1e9
echo "integrate_window_ns = $&integrate_window_ns"

* SUMMING-NODE CHARGE
* q_cycle is one whole period from mid phase 1 to mid phase 1. q_hold is what the opening phi2
* gates leave on sum through phase 1, which the closing gates take back at the next phase 2.
let tie_current = (v(sum) - v(sum_drive))/100
meas tran q_cycle integ tie_current from=375n to=475n
meas tran q_hold integ tie_current from=345n to=400n
let q_cycle_fc = q_cycle*1e15
let q_hold_fc = q_hold*1e15
echo "q_cycle_fc = $&q_cycle_fc"
echo "q_hold_fc = $&q_hold_fc"

* PINS THROUGH PHI1
* Mean of vin - vref over the clock-high half, where the channel's output is read. The network's
* kick on vin through the source's 1 kOhm leaves it away from what C1 samples.
meas tran t_clk_rise when v(clk)=$&half rise=1 td=340n
meas tran t_clk_fall when v(clk)=$&half fall=1 td=360n
let pins = v(vin) - v(vref)
meas tran pin_mean avg pins from=$&t_clk_rise to=$&t_clk_fall
let pin_window_mv = pin_mean*1e3
echo "pin_window_mv = $&pin_window_mv"

* OUTPUT KICK
* Charge that the network puts on out through the clock-high half, most of it from the opening
* phi2d gates. The OTA takes it back within a few ns, but the kick is part of the output's mean.
let out_tie = (v(out) - v(out_drive))/100
meas tran q_out integ out_tie from=$&t_clk_rise to=$&t_clk_fall
let q_out_fc = q_out*1e15
echo "q_out_fc = $&q_out_fc"

* TIE
* Calibration mode with sum 1 mV off the reference either way. The tie's resistance is read
* between the pins, so the series resistors drop out.
alterparam cal_on=1
alterparam tie_step=1m
reset
op
let tie_high = (v(sum) - v(vref))/((v(sum_drive) - v(sum))/100)
set tie_high = $&tie_high
alterparam tie_step=-1m
reset
op
let tie_low = (v(sum) - v(vref))/((v(sum_drive) - v(sum))/100)
let tie_ohm = ($tie_high + tie_low)/2
echo "tie_ohm = $&tie_ohm"
quit
.endc

.end
