.subckt cunis_trim_ref vdd vss vref ibias vbp vcp vcn vdac

* STEP DIVIDER
* 30 equal units from vref, tapped one unit down for vref/30, about 3 uA
Xdiv1 vref vlow vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv2 vlow div2 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv3 div2 div3 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv4 div3 div4 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv5 div4 div5 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv6 div5 div6 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv7 div6 div7 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv8 div7 div8 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv9 div8 div9 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv10 div9 div10 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv11 div10 div11 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv12 div11 div12 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv13 div12 div13 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv14 div13 div14 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv15 div14 div15 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv16 div15 div16 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv17 div16 div17 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv18 div17 div18 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv19 div18 div19 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv20 div19 div20 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv21 div20 div21 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv22 div21 div22 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv23 div22 div23 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv24 div23 div24 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv25 div24 div25 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv26 div25 div26 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv27 div26 div27 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv28 div27 div28 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv29 div28 div29 vss sky130_fd_pr__res_high_po w=0.69 l=20
Xdiv30 div29 vss vss sky130_fd_pr__res_high_po w=0.69 l=20

* TAIL
* 17 fingers in sixteen, the OTA tail's 160 uA for a full copy
Xtail1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail6 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail7 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail8 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail9 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail10 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail11 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail12 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail13 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail14 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail15 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail16 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2

* PAIR
* Four input-pair fingers a side as in the OTA, so that the pair's own offset is half the area's
* against vref/30. A narrower finger gains about 1.5% of gm against the OTA's from cold to hot.
Xpair_high1 fold_high vref tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_high2 fold_high vref tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_high3 fold_high vref tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_high4 fold_high vref tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_low1 fold_low vlow tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_low2 fold_low vlow tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_low3 fold_low vlow tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_low4 fold_low vlow tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* FOLDING SOURCES
* 14 OTA fingers a side, 124 uA against 96 uA in the pair's high side
Xsrc_high1 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high2 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high3 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high4 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high5 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high6 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high7 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high8 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high9 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high10 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high11 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high12 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high13 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high14 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high15 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high16 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high17 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high18 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high19 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high20 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high21 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high22 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high23 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high24 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high25 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high26 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high27 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high28 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low1 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low2 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low3 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low4 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low5 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low6 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low7 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low8 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low9 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low10 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low11 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low12 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low13 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low14 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low15 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low16 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low17 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low18 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low19 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low20 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low21 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low22 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low23 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low24 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low25 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low26 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low27 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low28 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58

* PMOS CASCODES
* The OTA cascode's 0.44 uA/um on both sides, so both pair drains sit at its folding-node voltage.
* With equal cascodes the sides sat 20 mV apart, which moved the step by 1.5% from cold to hot.
Xcas_high1 mirror vcp fold_high vdd sky130_fd_pr__pfet_01v8 w=17.3 l=0.5 ad=5.017 as=5.017 pd=35.18 ps=35.18 $ 30 uA in four
Xcas_high2 mirror vcp fold_high vdd sky130_fd_pr__pfet_01v8 w=17.3 l=0.5 ad=5.017 as=5.017 pd=35.18 ps=35.18
Xcas_high3 mirror vcp fold_high vdd sky130_fd_pr__pfet_01v8 w=17.3 l=0.5 ad=5.017 as=5.017 pd=35.18 ps=35.18
Xcas_high4 mirror vcp fold_high vdd sky130_fd_pr__pfet_01v8 w=17.3 l=0.5 ad=5.017 as=5.017 pd=35.18 ps=35.18
Xcas_low1 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38 $ 66 uA in twelve
Xcas_low2 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38
Xcas_low3 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38
Xcas_low4 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38
Xcas_low5 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38
Xcas_low6 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38
Xcas_low7 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38
Xcas_low8 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38
Xcas_low9 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38
Xcas_low10 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38
Xcas_low11 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38
Xcas_low12 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38

* MIRROR
* The mirror takes the high side's branch off the low side's, and the difference,
* gm of the replica times the step, flows into the DAC's unit diode on vdac.
Xncas_in1 mirror vcn sink_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xncas_in2 mirror vcn sink_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xncas_in3 mirror vcn sink_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xncas_in4 mirror vcn sink_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xncas_out1 vdac vcn sink_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xncas_out2 vdac vcn sink_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xncas_out3 vdac vcn sink_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xncas_out4 vdac vcn sink_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long, so that the mirror's own mismatch stays near 1% of the difference
Xsink_in1 sink_in mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_in2 sink_in mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_in3 sink_in mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_in4 sink_in mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_in5 sink_in mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_in6 sink_in mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_in7 sink_in mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_in8 sink_in mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_out1 sink_out mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_out2 sink_out mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_out3 sink_out mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_out4 sink_out mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_out5 sink_out mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_out6 sink_out mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_out7 sink_out mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_out8 sink_out mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends
