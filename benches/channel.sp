CUNIS channel: calibration, then a 0.7 to 1.1 V input step

.include fixture.spice

.param vin_low=0.7 vin_high=1.1

* START AND TIMING
* The run starts from the operating point at full supply with the logic in reset. The search
* empties the integrator before each trial, so a short reset is enough. The step keeps its place
* relative to release. The stop leaves nineteen whole periods after the step, and the fit reads
* the last seventeen.
.param supply_start={vdd} bias_start=10u
.param release=0.66u step_time=8.62u stop_time=10.6u
.ic v(vout)={vref_level} v(xdut.sum)={vref_level}

* INPUT STEP
vstep vsource 0 pwl(0 {vin_low} {step_time} {vin_low} {step_time + 1n} {vin_high})

* MEASUREMENTS
.meas tran released when v(rst_n)={vdd/2} rise=1
.meas tran calibrated when v(cal_done)={vdd/2} rise=1
.meas tran cal_cycles param='(calibrated - released)/100n'

.save v(clk) v(vsource) v(vout) v(vref) v(rst_n) v(cal_done) v(cal_en) i(vsupply)
* The default reltol leaves about 0.07 mV of numerical error in an offset reading (tt, sample 3),
* so these runs take reltol = 1e-4, which brings it within 0.01 mV of the tightest run.
.options reltol=1e-4 klu
.tran 0.5n {stop_time} 0 20n

.control
* XSPICE devices make ngspice cut trtol from 7 to 1 for the whole circuit, which more than doubles
* the time points. xtrtol restores the default, which moved the offsets by 0.014 mV at tt and ss_cold.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run

* SUPPLY CURRENT
* Whole clock periods from the first rising clock edge after cal_done up to the last one before
* the step, so that no calibration cycle is averaged.
meas tran high_level max v(rst_n)
let half = high_level/2
meas tran done_at when v(cal_done)=$&half rise=1
meas tran step_at when v(vsource)=0.9 rise=1
let window_start = 50n + ceil((done_at - 50n)/100n)*100n
let window_stop = 50n + floor((step_at - 50n)/100n)*100n
let window_periods = (window_stop - window_start)/100n
meas tran supply_average avg i(vsupply) from=$&window_start to=$&window_stop
let supply = -supply_average*1e6
echo "supply_ua = $&supply"
echo "supply_periods = $&window_periods"

wrdata channel.dat v(clk) v(vsource) v(vout) v(vref) v(rst_n) v(cal_done) v(cal_en)
rusage time tranpoints accept rejected
quit
.endc

.end
