CUNIS offset: uncalibrated, then calibrated, with the input at the reference

.include fixture.spice

.param release=3.06u stop_time=11.2u

* INPUT AT THE REFERENCE
vsource vsource 0 {vref_level}

.save v(clk) v(vout) v(vref) v(rst_n) v(cal_done) v(cal_en) v(out_rst) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* The default reltol leaves about 0.07 mV of numerical error in an offset reading (tt, sample 3),
* so these runs take reltol = 1e-4, which brings it within 0.01 mV of the tightest run.
.options reltol=1e-4
.tran 0.5n {stop_time} 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata offset.dat v(clk) v(vout) v(vref) v(rst_n) v(cal_done) v(cal_en) v(out_rst) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
quit
.endc

.end
