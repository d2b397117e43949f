current_design cunis_cal

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every logic line of the analog top passes a kit buffer (sky130_fd_sc_hd__buf_2), so each input
# is driven by one, and each output sees its input (1.8 fF) and up to 50 um of wire (5 fF).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.007 [all_outputs]

# PORT BUDGETS
# Budgets count from the registers' mean clock arrival once the tree is built. The post-CTS step
# sources this file again, with ::clock_tree_built set.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The SR latch holds comp_out from one strobe to the next. It settles within the period after
# comp_clk rises, which covers comp_clk's own path, both kit buffers and a comparator decision
# at small overdrive, so 20 ns leaves room for a slow resolution.
set_input_delay {*}$outside -max 20 [get_ports comp_out]
set_input_delay {*}$outside -min 0 [get_ports comp_out]

# trim_load and trim_in are static and settle while rst_n is low, at least two cycles before the
# edge that loads them, so half a period is a loose budget that still keeps their wires short.
set static [get_ports {trim_load trim_in[*]}]
set_input_delay {*}$outside -max 50 $static
set_input_delay {*}$outside -min 0 $static

# The analog acts on these lines at the next phase edge, on the clock's fall 50 ns after the
# launching edge, and its buffer and wire take up to 5 ns, so the ports must settle by 45 ns.
set_output_delay {*}$outside -max 55 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# ASYNCHRONOUS RESET
# rst_n changes at any time and is resolved by the two synchroniser stages, so it gets a bound
# to their clear pins and no hold or removal check.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
