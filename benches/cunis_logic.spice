* Calibration logic for the benches: cunis_cal in Icarus through d_cosim.
* Bridge delays, edges and levels are given explicitly, because XSPICE otherwise adds 1 ns to each.

.subckt cunis_logic vdd vss clk rst_n comp_out trim_load trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ trim5 trim4 trim3 trim2 trim1 trim0 cal_en out_rst comp_clk cal_done

* INTO THE LOGIC
ain [trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 trim_load comp_out rst_n clk]
+ [d_tin5 d_tin4 d_tin3 d_tin2 d_tin1 d_tin0 d_load d_comp d_rst d_clk] logic_in

* SEQUENCER
acal [d_tin5 d_tin4 d_tin3 d_tin2 d_tin1 d_tin0 d_load d_comp d_rst d_clk]
+ [d_done d_cclk d_orst d_en d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] logic_cosim

* OUT OF THE LOGIC
aout [d_cclk d_orst d_en d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done]
+ [comp_clk out_rst cal_en trim5 trim4 trim3 trim2 trim1 trim0 l_done] logic_out

* CAL_DONE PIN DRIVER
xbuf_done l_done vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
cl_done cal_done vss 5f

.ends cunis_logic

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cunis_cal.vvp"] delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p
