CUNIS settling: first integrating phase after a full-scale input step, logic held in reset

.include fixture_supply.spice

.param vin_low=0.7 vin_high=1.1
.param supply_start={vdd} bias_start=10u
.param release=1 step_time=1.02u stop_time=1.62u
.param stretch=450n

* CLOCK
* The fixture's clock, except that the low half after the step (the first integrating phase) is
* held for stretch more, so the output can be read against its settled value at the end of that
* phase. The first source stops after eleven pulses (the count is the last value of pulse), and the
* second carries on with the same pulses after the long phase.
vclock clk_drive clk_late pulse(0 {vdd} 50n 1n 1n 49n 100n 11)
vclock_late clk_late 0 pulse(0 {vdd} {1.15u + stretch} 1n 1n 49n 100n)

.include fixture_channel.spice

* INPUT STEP
vstep vsource 0 pwl(0 {vin_low} {step_time} {vin_low} {step_time + 1n} {vin_high})

* Start settled at the low end, so that the step is a full-scale one
.ic v(vout)={vref_level + 1.5*(vin_low - vref_level)} v(xdut.sum)={vref_level}

.save v(xdut.phi1) v(xdut.phi2) v(vsource) v(vout) v(vref)
.options klu
* The settling time is read from the time points themselves, so the 0.05 ns step limit stays. At
* 0.1 ns it read 0.14 ns shorter at ss_cold.
.tran 0.02n {stop_time} 0 0.05n

.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
run
wrdata settle.dat v(xdut.phi1) v(xdut.phi2) v(vsource) v(vout) v(vref)
rusage time tranpoints accept rejected
quit
.endc

.end
