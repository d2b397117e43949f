CUNIS gain: settled output at both ends of the input range, logic held in reset

.include fixture.spice

.param vin_low=0.7 vin_high=1.1
.param supply_start={vdd} bias_start=10u
.param release=1 step_time=1.02u stop_time=2.3u
* measure.gain skips two periods before the step and four after it, which leaves seven readings on
* the low level and eight on the high one. tests/test_measure.py checks these times against it.
* Read in the phi1 hold, the 2.6 us runs of the clean-clone CI of 52921eb, cut at 2.3 us, gave
* dc_gain within 4.3e-5 of their full length at every corner. Cut at 2.2 us, ff_cold moved by 1.6e-4.

* INPUT STEP
vstep vsource 0 pwl(0 {vin_low} {step_time} {vin_low} {step_time + 1n} {vin_high})

* Start near the low settled output so that only the finite-gain residue is left to settle
.ic v(vout)={vref_level + 1.5*(vin_low - vref_level)} v(xdut.sum)={vref_level}

* At the default reltol the low level wanders by about 0.1 mV at ff_cold instead of settling at
* first order, and the fit over a short level turned that into a gain error of 0.003.
.options klu reltol=1e-4

.save v(clk) v(vsource) v(vout) v(vref)
.tran 0.5n {stop_time} 0 1n

.control
* With XSPICE devices ngspice cuts trtol to 1. Restoring 7 moved dc_gain by 1e-4 at most, the
* size of the comparator's own slow drift on vout.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata gain.dat v(clk) v(vsource) v(vout) v(vref)
rusage time tranpoints accept rejected
quit
.endc

.end
