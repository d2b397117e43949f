.subckt cunis_bias vdd vss ibias vbp vcp vcn

* REFERENCE
* 10 uA at a saturation voltage of 0.12 V, the unit of every NMOS copy
Xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS CASCODE GATE
* 5 uA sink, half the reference
Xcp_sink vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* The triode device sets the 0.2 V that the folding sources keep, because it drops that much
* above a replica of their cascode. A plain narrow diode let the drop grow to 0.3 V at ss and 85 C.
Xcp_triode cp_x vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sets 0.2 V at 5 uA
Xcp_diode vcp vcp cp_x vdd sky130_fd_pr__pfet_01v8 w=11.35 l=0.5 ad=3.29 as=3.29 pd=23.28 ps=23.28 $ cascode density, 5/37 of its width

* FOLDING SOURCE GATE
* 10 uA sink, same as the reference
Xbp_sink vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* replica stack, 1/12.5 of a folding source and 10/37 of its cascode
Xbp_source bp_x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xbp_cascode vbp vcp bp_x vdd sky130_fd_pr__pfet_01v8 w=22.7 l=0.5 ad=6.58 as=6.58 pd=45.98 ps=45.98

* NMOS CASCODE GATE
* 5 uA from a half-width replica stack
Xcn_source cn_x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xcn_cascode vcn vcp cn_x vdd sky130_fd_pr__pfet_01v8 w=11.35 l=0.5 ad=3.29 as=3.29 pd=23.28 ps=23.28
* long narrow diode, so the mirror keeps about 0.22 V
Xcn_diode vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78

.ends
