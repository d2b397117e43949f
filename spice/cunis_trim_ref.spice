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
* 4.25 of the OTA tail's 17 fingers in four, 40 uA for a 1/4 copy
Xtail1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2
Xtail4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.31 l=1 ad=1.54 as=1.54 pd=11.2 ps=11.2

* PAIR
* Four fingers a side of 5 um x 2 um at 5 uA each carry the OTA finger's current per square, so
* their gm per current tracks the OTA's, while 40 um2 a side holds the pair's own offset, which
* sets the step's spread, to a few percent of vref/30. The width stays at the OTA's 5 um, because a narrower finger gains about
* 1.5% of gm against it from cold to hot.
Xpair_high1 fold_high vref tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_high2 fold_high vref tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_high3 fold_high vref tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_high4 fold_high vref tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_low1 fold_low vlow tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_low2 fold_low vlow tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_low3 fold_low vlow tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpair_low4 fold_low vlow tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* FOLDING SOURCES
* 3.5 OTA fingers a side, 31 uA against 24 uA in the pair's high side
Xsrc_high1 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high2 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high3 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high4 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high5 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high6 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_high7 fold_high vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low1 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low2 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low3 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low4 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low5 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low6 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Xsrc_low7 fold_low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58

* PMOS CASCODES
* The OTA cascode's 0.44 uA/um on both sides, so both pair drains sit at its folding-node voltage.
* With equal cascodes the sides sat 20 mV apart, which moved the step by 1.5% from cold to hot.
Xcas_high mirror vcp fold_high vdd sky130_fd_pr__pfet_01v8 w=17.3 l=0.5 ad=5.017 as=5.017 pd=35.18 ps=35.18 $ 7.6 uA
Xcas_low1 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38 $ 16.4 uA in three
Xcas_low2 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38
Xcas_low3 vdac vcp fold_low vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38

* MIRROR
* The mirror takes the high side's branch off the low side's, and the difference,
* gm of the replica times the step, flows into the DAC's unit diode on vdac.
Xncas_in mirror vcn sink_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xncas_out vdac vcn sink_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long, so that the mirror's own mismatch stays near 1% of the difference
Xsink_in1 sink_in mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_in2 sink_in mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_out1 sink_out mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsink_out2 sink_out mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends
