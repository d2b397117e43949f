CUNIS offset: uncalibrated, then calibrated, with the input at the reference

.include fixture.spice

* START AND TIMING
* The run starts from the operating point at full supply with the logic in reset, so nothing but
* the integrator settles before release. Release leaves exactly the thirteen clock edges that the
* pre-trim reading needs, the first at 50 ns, and the stop leaves fourteen whole periods after
* cal_done. A 1 us supply ramp would need 3.06 us before release for the same reading.
.param supply_start={vdd} bias_start=10u
.param release=1.26u stop_time=9.4u
.ic v(vout)={vref_level} v(xdut.sum)={vref_level}

* INPUT AT THE REFERENCE
vsource vsource 0 {vref_level}

.save v(clk) v(vin) v(vout) v(vref) v(rst_n) v(cal_done) v(cal_en) v(out_rst) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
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
wrdata offset.dat v(clk) v(vin) v(vout) v(vref) v(rst_n) v(cal_done) v(cal_en) v(out_rst) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
rusage time tranpoints accept rejected
quit
.endc

.end
