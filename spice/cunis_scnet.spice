.subckt cunis_scnet vdd vss vin vref sum out phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db cal_en out_rst

* C1, THREE UNITS
* Each unit is 12.76 um square, 2 fF/um2 x (12.76 + 0.15)^2 = 0.333 pF.
xc1_0 c1_top c1_bottom sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc1_1 c1_top c1_bottom sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc1_2 c1_top c1_bottom sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76

* C3, TWO UNITS
xc3_0 c3_top c3_bottom sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc3_1 c3_top c3_bottom sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76

* C2, FIFTEEN UNITS
xc2_0 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_1 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_2 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_3 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_4 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_5 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_6 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_7 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_8 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_9 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_10 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_11 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_12 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_13 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc2_14 sum out sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76

* OUTPUT LOAD
* Two units from out to vss slow the holding phase, where C2 alone closes the loop, to 65 degrees
* of margin. They cost the integrating phase less, since its load is already 2.3 pF.
xc_load_0 out vss sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
xc_load_1 out vss sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76

* TOP-PLATE SWITCHES
* The phi1 gates match the phi2 gates, so that the charge the phi1 gate leaves on a top plate
* cancels what the phi2 gate takes from it. The lvt PMOS halves carry the gate at ss, 1.62 V, and
* their threshold mismatch sets about half of the random charge that calibration cannot see, so
* they are as narrow as phi2 settling at ss_cold allows.
xn_c1_ref c1_top phi1 vref vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  ; matches the sum-side gate
xp_c1_ref c1_top phi1b vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches the sum-side gate
xn_c3_ref c3_top phi1 vref vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  ; matches the sum-side gate
xp_c3_ref c3_top phi1b vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches the sum-side gate
xn_c1_sum c1_top phi2 sum vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  ; one finger, left at 6 um because at ss, 1.62 V it barely conducts
xp_c1_sum c1_top phi2b sum vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 8 um, 2.7 kOhm at ss, -40 C, for 0.8 of the threshold-mismatch charge of 12 um
xn_c3_sum c3_top phi2 sum vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  ; one finger, left at 6 um because at ss, 1.62 V it barely conducts
xp_c3_sum c3_top phi2b sum vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 8 um, 2.7 kOhm at ss, -40 C, for 0.8 of the threshold-mismatch charge of 12 um

* SUM-SIDE DUMMIES
* Devices shorted on sum and switched on the opposite edge take back the share of each channel
* and the overlap charge that the opening gate leaves on sum, so that phi1 holds no step. Each
* device type has its own dummy, so the cancellation holds whichever type is fast. The NMOS
* dummies centre the offset after calibration on the drawn network: 2.4 um read +0.12 mV on
* average over the five corners and 3.0 um -0.06 mV, with ff_cold at -0.38 mV.
xn_c1_dummy sum phi2b sum vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78  ; centres the calibrated offset over the corners and the mismatch run
xp_c1_dummy sum phi2 sum vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; half of xp_c1_sum
xn_c3_dummy sum phi2b sum vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78  ; centres the calibrated offset over the corners and the mismatch run
xp_c3_dummy sum phi2 sum vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; half of xp_c3_sum

* BOTTOM-PLATE SWITCHES
xn_c1_in c1_bottom phi1d vin vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; carries vin at 0.7 V
xp_c1_in c1_bottom phi1db vin vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; carries vin from 0.9 to 1.1 V
xn_c1_dump c1_bottom phi2d vref vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; helps at tt and ff
xp_c1_dump c1_bottom phi2db vref vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=6 mult=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 36 um, 0.67 kOhm at ss, -40 C, gives back part of the narrower sum-side gate's settling
xn_c3_ref_bottom c3_bottom phi1d vref vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; same as the C1 dump gate
xp_c3_ref_bottom c3_bottom phi1db vref vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; same as the C1 dump gate
xn_c3_out c3_bottom phi2d out vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; carries out at 0.6 V
xp_c3_out c3_bottom phi2db out vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=6 mult=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 36 um like the C1 dump gate, in series with C3 while integrating

* CALIBRATION TIE
* The search needs only gm R_tie of 0.35 or less, so the tie is kept narrow to leave little
* charge on C2 as it opens and little diffusion on sum.
* Diffusions are shared between fingers, so each finger carries half a drain and half a source.
xn_tie sum cal_en vref vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=3 mult=3 ad=0.87 as=0.87 pd=6.29 ps=6.29  ; lowers the tie at tt and ff
xp_tie sum cal_en_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=18 mult=18 ad=0.87 as=0.87 pd=6.29 ps=6.29  ; 108 um for about 230 Ohm at ss, -40 C

* OUTPUT RESET
xn_out_rst out out_rst vref vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=6 mult=6 ad=0.87 as=0.87 pd=6.29 ps=6.29  ; same ratio as the top-plate gates for low injection
xp_out_rst out out_rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=12 mult=12 ad=0.87 as=0.87 pd=6.29 ps=6.29  ; 330 Ohm at ss, -40 C, within 1 mV at 3 uA

* CONTROL INVERTERS
xn_cal_en_b cal_en_b cal_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; static, drives about 0.4 pF of tie gate
xp_cal_en_b cal_en_b cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; static, drives about 0.4 pF of tie gate
xn_out_rst_b out_rst_b out_rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives about 0.25 pF of reset PMOS gate
xp_out_rst_b out_rst_b out_rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; drives about 0.25 pF of reset PMOS gate

.ends cunis_scnet
