CUNIS calibration sequencer co-simulated in ngspice

* SUPPLY AND STIMULI
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 1n 1n 49n 100n)

* Reset is released 10 ns after a clock edge, then 5 ns before one for a second search, then
* 50 ns after one with a stored code
vrst rst_n 0 pwl(0 0 1.010u 0 1.011u {vdd} 8.000u {vdd} 8.001u 0 9.095u 0 9.096u {vdd}
+ 16.000u {vdd} 16.001u 0 17.050u 0 17.051u {vdd})

* Comparator stand-in, low for the first search and high for the second
vcomp comp_out 0 pwl(0 0 7.800u 0 7.801u {vdd})

* Stored code 010110, loaded at the third release
vload trim_load 0 pwl(0 0 16.500u 0 16.501u {vdd})
vtrim_in5 trim_in5 0 0
vtrim_in4 trim_in4 0 {vdd}
vtrim_in3 trim_in3 0 0
vtrim_in2 trim_in2 0 {vdd}
vtrim_in1 trim_in1 0 {vdd}
vtrim_in0 trim_in0 0 0

* LOGIC
* Equal thresholds keep X off the clock, because 0 to X is already a posedge in Verilog
ain [trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 trim_load comp_out rst_n clk]
+ [d_tin5 d_tin4 d_tin3 d_tin2 d_tin1 d_tin0 d_load d_comp d_rst d_clk] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

acal [d_tin5 d_tin4 d_tin3 d_tin2 d_tin1 d_tin0 d_load d_comp d_rst d_clk]
+ [d_done d_cclk d_orst d_en d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cunis_cal.vvp"] delay=100p

aout [d_done d_cclk d_orst d_en d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [l_done l_cclk l_orst l_en l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=200p t_fall=200p

* OUTPUT BUFFERS
xb_done l_done 0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_2
xb_cclk l_cclk 0 0 vdd vdd comp_clk sky130_fd_sc_hd__buf_2
xb_orst l_orst 0 0 vdd vdd out_rst sky130_fd_sc_hd__buf_2
xb_en l_en 0 0 vdd vdd cal_en sky130_fd_sc_hd__buf_2
xb_trim5 l_trim5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xb_trim4 l_trim4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xb_trim3 l_trim3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb_trim2 l_trim2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb_trim1 l_trim1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb_trim0 l_trim0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2

cl_done cal_done 0 5f
cl_cclk comp_clk 0 5f
cl_orst out_rst 0 5f
cl_en cal_en 0 5f
cl_trim5 trim5 0 5f
cl_trim4 trim4 0 5f
cl_trim3 trim3 0 5f
cl_trim2 trim2 0 5f
cl_trim1 trim1 0 5f
cl_trim0 trim0 0 5f

* ANALYSIS
.save v(rst_n) v(cal_done) v(cal_en) v(out_rst) v(comp_clk)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.tran 10n 18u

* MEASUREMENTS
.meas tran release_first when v(rst_n)={vdd/2} rise=1
.meas tran release_second when v(rst_n)={vdd/2} rise=2
.meas tran done_first when v(cal_done)={vdd/2} rise=1
.meas tran done_second when v(cal_done)={vdd/2} rise=2
.meas tran enable_rise when v(cal_en)={vdd/2} rise=1
.meas tran enable_fall when v(cal_en)={vdd/2} fall=1
.meas tran reset_rise when v(out_rst)={vdd/2} rise=1
.meas tran compare_rise when v(comp_clk)={vdd/2} rise=6
.meas tran cal_cycles param='(done_first-release_first)/100n'
.meas tran cal_cycles_second param='(done_second-release_second)/100n'
.meas tran cal_en_cycles param='(enable_fall-enable_rise)/100n'
.meas tran first_reset_cycle param='(reset_rise-release_first)/100n'
.meas tran last_compare_cycle param='(compare_rise-release_first)/100n'

* Stored code: no tie, no output reset and no strobe, and cal_done two cycles after the synchroniser
.meas tran release_load when v(rst_n)={vdd/2} rise=3
.meas tran done_load when v(cal_done)={vdd/2} rise=3
.meas tran load_cycles param='(done_load-release_load)/100n'
.meas tran enable_load max v(cal_en) from=16.5u to=18u
.meas tran reset_load max v(out_rst) from=16.5u to=18u
.meas tran compare_load max v(comp_clk) from=16.5u to=18u

* Trim codes read from the buffers during reset, after each search and after the load
.meas tran code_reset find par('floor((32*v(trim5)+16*v(trim4)+8*v(trim3)+4*v(trim2)+2*v(trim1)+v(trim0))/vdd+0.5)') at=0.9u
.meas tran code_comp_low find par('floor((32*v(trim5)+16*v(trim4)+8*v(trim3)+4*v(trim2)+2*v(trim1)+v(trim0))/vdd+0.5)') at=7.9u
.meas tran code_comp_high find par('floor((32*v(trim5)+16*v(trim4)+8*v(trim3)+4*v(trim2)+2*v(trim1)+v(trim0))/vdd+0.5)') at=15.9u
.meas tran code_load_reset find par('floor((32*v(trim5)+16*v(trim4)+8*v(trim3)+4*v(trim2)+2*v(trim1)+v(trim0))/vdd+0.5)') at=16.9u
.meas tran code_loaded find par('floor((32*v(trim5)+16*v(trim4)+8*v(trim3)+4*v(trim2)+2*v(trim1)+v(trim0))/vdd+0.5)') at=17.9u

.end
