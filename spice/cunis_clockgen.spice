.subckt cunis_clockgen vdd vss clk cal_en phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db

* CLOCK INPUT
xn_clk_b clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; sharpens the 1 ns bench edge
xp_clk_b clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  ; sharpens the 1 ns bench edge
xn_clk_buf clk_buf clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; sharpens the 1 ns bench edge
xp_clk_buf clk_buf clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  ; sharpens the 1 ns bench edge

* NON-OVERLAP LATCH
* The phase 1 NOR takes a grounded third input, so both sides see the same gate and delay.
xn_nor1_a set1 clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; one NMOS pulls the latch node down
xn_nor1_b set1 feedback1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; one NMOS pulls the latch node down
xn_nor1_c set1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; one NMOS pulls the latch node down
xp_nor1_a nor1_p1 clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; three PMOS in series
xp_nor1_b nor1_p2 feedback1 nor1_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; three PMOS in series
xp_nor1_c set1 vss nor1_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; three PMOS in series
xn_nor2_a set2 clk_buf vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; one NMOS pulls the latch node down
xn_nor2_b set2 feedback2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; one NMOS pulls the latch node down
xn_nor2_c set2 cal_en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; one NMOS pulls the latch node down
xp_nor2_a nor2_p1 clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; three PMOS in series
xp_nor2_b nor2_p2 feedback2 nor2_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; three PMOS in series
xp_nor2_c set2 cal_en nor2_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; three PMOS in series

* PHASE 1 DRIVERS
xn_phi1_pre phi1_pre set1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; drives one driver gate
xp_phi1_pre phi1_pre set1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  ; drives one driver gate
xn_phi1 phi1 phi1_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; about 55 fF of NMOS switch gate
xp_phi1 phi1 phi1_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; about 55 fF of NMOS switch gate
xn_phi1b_match phi1b_pre vdd set1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; always on, narrower than the true path's inverter so that phib meets phi on the drawn cell
xp_phi1b_match phi1b_pre vss set1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; always on, narrower than the true path's inverter so that phib meets phi on the drawn cell
xn_phi1b phi1b phi1b_pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; about 175 fF of PMOS switch gate
xp_phi1b phi1b phi1b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; about 175 fF of PMOS switch gate

* PHASE 1 DELAYED
xn_set1_delay1 set1_delay1 set1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; channel length sets the bottom-plate delay with the drawn wiring
xp_set1_delay1 set1_delay1 set1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; channel length sets the bottom-plate delay with the drawn wiring
xn_set1_delay2 set1_delay2 set1_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; channel length sets the bottom-plate delay with the drawn wiring
xp_set1_delay2 set1_delay2 set1_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; channel length sets the bottom-plate delay with the drawn wiring
xn_phi1d_pre phi1d_pre set1_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; drives one driver gate
xp_phi1d_pre phi1d_pre set1_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  ; drives one driver gate
xn_phi1d phi1d phi1d_pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; about 30 fF of NMOS switch gate
xp_phi1d phi1d phi1d_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; about 30 fF of NMOS switch gate
xn_phi1db_match phi1db_pre vdd set1_delay2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; always on, stands in for the inverter of the true path
xp_phi1db_match phi1db_pre vss set1_delay2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  ; always on, stands in for the inverter of the true path
xn_phi1db phi1db phi1db_pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; about 175 fF of PMOS switch gate
xp_phi1db phi1db phi1db_pre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; about 175 fF of PMOS switch gate

* PHASE 2 DRIVERS
xn_phi2_pre phi2_pre set2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; drives one driver gate
xp_phi2_pre phi2_pre set2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  ; drives one driver gate
xn_phi2 phi2 phi2_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; about 55 fF of NMOS switch gate
xp_phi2 phi2 phi2_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; about 55 fF of NMOS switch gate
xn_phi2b_match phi2b_pre vdd set2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; always on, narrower than the true path's inverter so that phib meets phi on the drawn cell
xp_phi2b_match phi2b_pre vss set2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; always on, narrower than the true path's inverter so that phib meets phi on the drawn cell
xn_phi2b phi2b phi2b_pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; about 175 fF of PMOS switch gate
xp_phi2b phi2b phi2b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; about 175 fF of PMOS switch gate

* PHASE 2 DELAYED
xn_set2_delay1 set2_delay1 set2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; channel length sets the bottom-plate delay with the drawn wiring
xp_set2_delay1 set2_delay1 set2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; channel length sets the bottom-plate delay with the drawn wiring
xn_set2_delay2 set2_delay2 set2_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; channel length sets the bottom-plate delay with the drawn wiring
xp_set2_delay2 set2_delay2 set2_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; channel length sets the bottom-plate delay with the drawn wiring
xn_phi2d_pre phi2d_pre set2_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; drives one driver gate
xp_phi2d_pre phi2d_pre set2_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  ; drives one driver gate
xn_phi2d phi2d phi2d_pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; about 30 fF of NMOS switch gate
xp_phi2d phi2d phi2d_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; about 30 fF of NMOS switch gate
xn_phi2db_match phi2db_pre vdd set2_delay2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  ; always on, stands in for the inverter of the true path
xp_phi2db_match phi2db_pre vss set2_delay2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  ; always on, stands in for the inverter of the true path
xn_phi2db phi2db phi2db_pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; about 175 fF of PMOS switch gate
xp_phi2db phi2db phi2db_pre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; about 175 fF of PMOS switch gate

* FEEDBACK DELAY
* Each latch input waits for the other delayed phase, so no pair of switches on one plate can overlap.
xn_feedback1_delay1 feedback1_delay1 phi2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; channel length sets the non-overlap with the drawn wiring
xp_feedback1_delay1 feedback1_delay1 phi2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; channel length sets the non-overlap with the drawn wiring
xn_feedback1_delay2 feedback1 feedback1_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; channel length sets the non-overlap with the drawn wiring
xp_feedback1_delay2 feedback1 feedback1_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; channel length sets the non-overlap with the drawn wiring
xn_feedback2_delay1 feedback2_delay1 phi1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; channel length sets the non-overlap with the drawn wiring
xp_feedback2_delay1 feedback2_delay1 phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; channel length sets the non-overlap with the drawn wiring
xn_feedback2_delay2 feedback2 feedback2_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; channel length sets the non-overlap with the drawn wiring
xp_feedback2_delay2 feedback2 feedback2_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.55 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; channel length sets the non-overlap with the drawn wiring

.ends cunis_clockgen
