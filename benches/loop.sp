CUNIS loop: phase margin of the OTA loop in both phases, switch and capacitor loading

.param vref_level=0.9 vin_level=0.9
.param volt_inject=1 curr_inject=0 holding=0

* SUPPLY, BIAS AND REFERENCE
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vref_source vref_drive 0 {vref_level}
rref vref_drive vref 50

* RSSI SOURCE IMPEDANCE
vin_source vin_drive 0 {vin_level}
rsource vin_drive vin 1k
csource vin 0 2p

* STATIC PHASES
* Integrating (phi2) first, then holding (phi1) with holding=1, where C2 alone closes the loop.
vphi1 phi1 0 {vdd*holding}
vphi1b phi1b 0 {vdd*(1-holding)}
vphi1d phi1d 0 {vdd*holding}
vphi1db phi1db 0 {vdd*(1-holding)}
vphi2 phi2 0 {vdd*(1-holding)}
vphi2b phi2b 0 {vdd*holding}
vphi2d phi2d 0 {vdd*(1-holding)}
vphi2db phi2db 0 {vdd*holding}
vcal cal_en 0 0
vreset out_rst 0 0

* TRIM AT RESET CODE 100000
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0

* LOOP BREAK
* The loop is broken at the OTA input, between the network side (sum_net) and the OTA side
* (sum_ota), by a series voltage and a shunt current injection. Both are zero at DC, and
* 1 GH from out gives the floating summing node its DC level.
vinject sum_ota sum_net dc 0 ac {volt_inject}
iinject 0 sum_ota dc 0 ac {curr_inject}
ldc out sum_net 1g

xnet vdd 0 vin vref sum_net out phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db cal_en out_rst cunis_scnet
xdut vdd 0 ibias vref sum_ota out trim_high trim_low trim_low trim_low trim_low trim_low cal_en cunis_core

* LOAD
* 1 pF of output load and an estimated 10 fF of comparator input
cload out 0 1p
ccomparator out 0 10f

.control
op
let out_v = v(out)
print out_v

* Middlebrook's double injection: the voltage and current return ratios combine into the
* loop gain with the loading on both sides of the break.
ac dec 40 10k 1g
let tv = -v(sum_net)/v(sum_ota)

alterparam volt_inject=0
alterparam curr_inject=1
reset
ac dec 40 10k 1g
let ti = i(vinject)/(1 - i(vinject))

let loop_gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac unity_hz when loop_db=0
meas ac unity_deg find loop_deg when loop_db=0
let ugf_mhz = unity_hz/1e6
let pm_deg = 180 + unity_deg
meas ac low_gain_db find loop_db at=10k
print ugf_mhz pm_deg

* HOLDING PHASE
alterparam holding=1
alterparam volt_inject=1
alterparam curr_inject=0
reset
ac dec 40 10k 1g
let tv_phi1 = -v(sum_net)/v(sum_ota)

alterparam volt_inject=0
alterparam curr_inject=1
reset
ac dec 40 10k 1g
let ti_phi1 = i(vinject)/(1 - i(vinject))

let loop_phi1 = (ac3.tv_phi1*ti_phi1 - 1)/(ac3.tv_phi1 + ti_phi1 + 2)
let loop_phi1_db = db(loop_phi1)
let loop_phi1_deg = 180/pi*cph(loop_phi1)
meas ac unity_phi1_hz when loop_phi1_db=0
meas ac unity_phi1_deg find loop_phi1_deg when loop_phi1_db=0
let ugf_phi1_mhz = unity_phi1_hz/1e6
let pm_phi1_deg = 180 + unity_phi1_deg
print ugf_phi1_mhz pm_phi1_deg
.endc

.end
