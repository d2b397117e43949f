* CLOCK AND RESET
rclock clk_drive clk 50
vreset rst_n 0 pwl(0 0 {release} 0 {release + 1n} {vdd})

* STORED CODE
vtrim_load trim_load 0 {vdd*load_trim}
vtrim_in5 trim_in5 0 {vdd*(floor(stored_code/32) - 2*floor(stored_code/64))}
vtrim_in4 trim_in4 0 {vdd*(floor(stored_code/16) - 2*floor(stored_code/32))}
vtrim_in3 trim_in3 0 {vdd*(floor(stored_code/8) - 2*floor(stored_code/16))}
vtrim_in2 trim_in2 0 {vdd*(floor(stored_code/4) - 2*floor(stored_code/8))}
vtrim_in1 trim_in1 0 {vdd*(floor(stored_code/2) - 2*floor(stored_code/4))}
vtrim_in0 trim_in0 0 {vdd*(stored_code - 2*floor(stored_code/2))}

* RSSI SOURCE IMPEDANCE
rsource vsource vin 1k
csource vin 0 2p

* CHANNEL
xdut vdd 0 vin vref ibias clk vout trim5 trim4 trim3 trim2 trim1 trim0 cal_en out_rst comp_clk comp_out cunis_analog
cload vout 0 1p
xlogic vdd 0 clk rst_n comp_out trim_load trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ trim5 trim4 trim3 trim2 trim1 trim0 cal_en out_rst comp_clk cal_done cunis_logic
