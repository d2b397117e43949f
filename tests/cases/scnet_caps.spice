* cunis_scnet cut down to its capacitors, three C1 units, two C3, four C2, one load
.subckt cunis_scnet vdd vss vin vref sum out
xc1_0 c1_top c1_bottom sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc1_1 c1_top c1_bottom sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc1_2 c1_bottom c1_top sky130_fd_pr__cap_mim_m3_1
+ w=12.76 l=12.76
xc3_0 c3_top c3_bottom sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc3_1 c3_top c3_bottom sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_0 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_1 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_2 out sum sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_3 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc_load_0 out vss sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
cbp_c2_0 out vss 8f
cbp_c2_1 vss out 8f
cw_sum sum vss 5f
cbp_c1_0 c1_bottom vss 8f
.ends cunis_scnet
.subckt other a b
xc9 a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends other
