CUNIS filter-mode offset at the reset code, logic held in reset

.include fixture.spice

* START AND TIMING
* The run starts from the operating point at full supply, and the reset is released only after
* the stop, so the channel filters at code 32 throughout.
.param supply_start={vdd} bias_start=10u
.param release=10u stop_time=1.75u
.ic v(vout)={vref_level} v(xdut.sum)={vref_level}

* INPUT AT THE REFERENCE
vsource vsource 0 {vref_level}

.save v(clk) v(vin) v(vout) v(vref)
.options reltol=1e-4 klu
.tran 0.5n {stop_time} 0 5n

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata filter_offset.dat v(clk) v(vin) v(vout) v(vref)
rusage time tranpoints accept rejected
quit
.endc

.end
