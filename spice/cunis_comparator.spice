.subckt cunis_comparator vdd vss inp inn clk outp

* TAIL
xn_tail tail clk vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  ; sets when the decision falls in the kickback, see below

* INPUT PAIR
* Each side is eight separate fingers, 48 um2 in all, so that the kit's mismatch model draws one
* sample a finger. The pair alone then gives about 1.0 mV of offset sigma.
* When the tail falls the pair's channel forms and takes about 100 fC from each gate. The reference
* side (50 Ohm, 1 pF) dips and recovers within 0.2 ns, while the OTA output (2 Meg, 6.7 pF) keeps
* its share. A decision taken during the dip favours inp and one taken after it favours inn. The
* tail width places the decision where the two cancel at tt (2 um gave +2.2 mV, 3 um -1.0 mV).
* The balance moves with the corner, to +4.4 mV at ss_hot and -4.4 mV at ff_cold on the extracted
* cell. A longer, narrower pair of the same area kicks back more, because its channel charge grows with L.
xn_in_p0 node_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_p1 node_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_p2 node_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_p3 node_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_p4 node_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_p5 node_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_p6 node_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_p7 node_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_n0 node_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_n1 node_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_n2 node_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_n3 node_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_n4 node_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_n5 node_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_n6 node_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input
xn_in_n7 node_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; area for offset, lvt for a 0.6 V input

* LATCH
* latch_n falls when inp is above inn.
xn_latch_n latch_n latch_p node_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; long enough to keep its offset under 1.5 mV at the input
xn_latch_p latch_p latch_n node_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; long enough to keep its offset under 1.5 mV at the input
xp_latch_n latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; acts only once the outputs have split
xp_latch_p latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; acts only once the outputs have split

* PRECHARGE
xp_pre_latch_n latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; resets within the 50 ns low phase
xp_pre_latch_p latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; resets within the 50 ns low phase
xp_pre_node_p node_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clears the memory of the last decision
xp_pre_node_n node_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clears the memory of the last decision

* OUTPUT BUFFERS
* The latch outputs see only these identical inverters. A set-reset gate on them directly loads
* them unequally with its held state, which gave an offset of more than 100 uV toward the last decision.
* Their threshold sits low, because both latch outputs sag together at ss and -40 C before they split,
* and a threshold near mid-supply then fired both sides and put a glitch on outp.
xn_buffer_n1 latch_n_b latch_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; strong NMOS puts the threshold near 0.6 V
xp_buffer_n1 latch_n_b latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak PMOS puts the threshold near 0.6 V
xn_buffer_p1 latch_p_b latch_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; strong NMOS puts the threshold near 0.6 V
xp_buffer_p1 latch_p_b latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak PMOS puts the threshold near 0.6 V
xn_buffer_n2 set_b latch_n_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives one NAND input
xp_buffer_n2 set_b latch_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives one NAND input
xn_buffer_p2 reset_b latch_p_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives one NAND input
xp_buffer_p2 reset_b latch_p_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives one NAND input

* SET-RESET LATCH
* Both inputs are high during precharge, which holds the last decision.
xn_set_a set_mid set_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; two NMOS in series
xn_set_b outp outn set_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; two NMOS in series
xp_set_a outp set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives the kit buffer after it
xp_set_b outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives the kit buffer after it
xn_reset_a reset_mid reset_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; two NMOS in series
xn_reset_b outn outp reset_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; two NMOS in series
xp_reset_a outn reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the set side
xp_reset_b outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the set side

.ends cunis_comparator
