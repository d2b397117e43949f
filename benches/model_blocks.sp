CUNIS model parameters: OTA with trim DAC, summing node and output swing, and one capacitor unit

* The including deck sets unit_w and unit_l to the capacitor unit read from the netlist.

* SUPPLY, BIAS AND REFERENCE
vsupply vdd 0 {vdd}
ibias_servo 0 ibias_servo 10u
ibias_hold 0 ibias_hold 10u
vref_source vref 0 0.9

* SERVO
* The summing node follows vout - vtarget, so the loop settles vout at vtarget and leaves the
* input the OTA needs there on v(sum) - v(vref).
xservo vdd 0 ibias_servo vref sum_servo out_servo code5 code4 code3 code2 code1 code0 cal cunis_core
bservo sum_servo 0 v = v(vref) + v(out_servo) - v(target)
vtarget target 0 0.9
cservo out_servo 0 1p

* HELD OUTPUT
* vout held at 0.9 V, so the current into vhold is the OTA's output current for v(input). The
* 1 mOhm in series opens to let the output swing to its limits.
xhold vdd 0 ibias_hold vref sum_hold out_hold hold5 0 0 0 0 0 0 cunis_core
vinput sum_hold vref dc 0 ac 1
rhold out_hold hold_drive 1m
vhold hold_drive 0 0.9
vhold5 hold5 0 {vdd}

* SUMMING NODE
* The network hangs on the held OTA with static phases, so that the AC current in vinput carries
* every capacitance on sum: C1, C2 and C3, the tie, the dummies, the switch gates and the top
* plates. Nothing on it conducts at DC with cal_en low. With cal_en high, the tie alone carries the
* DC current in vinput.
xnet vdd 0 net_in vref sum_hold out_hold phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db net_cal 0 cunis_scnet
vnet_in net_in 0 0.9
vnet_cal net_cal 0 0
vphi1 phi1 0 {vdd}
vphi1b phi1b 0 0
vphi1d phi1d 0 {vdd}
vphi1db phi1db 0 0
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}
vphi2d phi2d 0 0
vphi2db phi2db 0 {vdd}

* TRIM CODE AND CALIBRATION UNIT
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vcal cal 0 0

* CAPACITOR UNIT
xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
vunit unit_top 0 dc 0 ac 1

* STARTING POINT
* Signoff runs ngspice with ngbehavior=hsa, where every operating point starts from scratch, and
* from scratch plain Newton does not converge on the core. The guesses are those of the trim bench,
* the tt solution with its slope in temperature, and a guess that misses costs only gmin stepping.
.param guess_temp=27
.param guess_fold={vdd - 0.21 - 0.00035*(guess_temp - 27)}
.param guess_mirror={0.72 - 0.00047*(guess_temp - 27)}
.nodeset v(xservo.fold_p)={guess_fold} v(xservo.fold_n)={guess_fold}
.nodeset v(xservo.xtrim_ref.fold_high)={guess_fold} v(xservo.xtrim_ref.fold_low)={guess_fold}
.nodeset v(xservo.vbp)={vdd - 1.086 + 0.0015*(guess_temp - 27)}
.nodeset v(xservo.vcp)={vdd - 1.267 + 0.00128*(guess_temp - 27)}
.nodeset v(xservo.xota.mirror)={guess_mirror} v(xservo.xtrim_ref.mirror)={guess_mirror - 0.01}
.nodeset v(xservo.vdac)={0.806 - 0.00045*(guess_temp - 27)} v(ibias_servo)={0.702 - 0.00047*(guess_temp - 27)}
.nodeset v(xservo.vcn)=0.95
.nodeset v(xhold.fold_p)={guess_fold} v(xhold.fold_n)={guess_fold}
.nodeset v(xhold.xtrim_ref.fold_high)={guess_fold} v(xhold.xtrim_ref.fold_low)={guess_fold}
.nodeset v(xhold.vbp)={vdd - 1.086 + 0.0015*(guess_temp - 27)}
.nodeset v(xhold.vcp)={vdd - 1.267 + 0.00128*(guess_temp - 27)}
.nodeset v(xhold.xota.mirror)={guess_mirror} v(xhold.xtrim_ref.mirror)={guess_mirror - 0.01}
.nodeset v(xhold.vdac)={0.806 - 0.00045*(guess_temp - 27)} v(ibias_hold)={0.702 - 0.00047*(guess_temp - 27)}
.nodeset v(xhold.vcn)=0.95
.nodeset v(out_servo)=0.9 v(sum_servo)=0.9
* Newton from a guess can stop one iteration early, so the tolerances are those of the trim bench.
.options reltol=1e-7 abstol=1e-15 vntol=1e-10

.control

* The guesses follow the corner's temperature, which needs the deck read again.
if $temp <> 27
  alterparam guess_temp = $temp
  reset
end

* OTA transfer over the filter's output range, code 32
foreach level 0.6 0.75 1.05 1.2
  alter vtarget dc=$level
  op
  let out = v(out_servo)
  let input = v(sum_servo) - v(vref)
  echo "transfer = $&out $&input"
end
let supply = v(vdd)
set supply = $&supply

* offset at the reset code and at both ends of the trim
alter vtarget dc=0.9
op
let offset = v(sum_servo) - v(vref)
echo "offset_code32 = $&offset"
* DC current of one core out of the reference, for the clock bench
let vref_current = -i(vref_source)/2
echo "vref_current = $&vref_current"
set offset = $&offset
alter vcode5 dc=0
op
let input = v(sum_servo) - v(vref)
echo "offset_code0 = $&input"
alter vcode4 dc=$supply
alter vcode3 dc=$supply
alter vcode2 dc=$supply
alter vcode1 dc=$supply
alter vcode0 dc=$supply
alter vcode5 dc=$supply
op
let input = v(sum_servo) - v(vref)
echo "offset_code63 = $&input"

* calibration unit at code 32
alter vcode4 dc=0
alter vcode3 dc=0
alter vcode2 dc=0
alter vcode1 dc=0
alter vcode0 dc=0
alter vcal dc=$supply
op
let input = v(sum_servo) - v(vref)
echo "offset_cal = $&input"

* transconductance and output current about the held balance
* The network's tie is closed for these two, so that the DC current in vinput gives its
* resistance without operating points of its own. It carries none of the OTA's output current.
alter vnet_cal dc=$supply
let drive = $offset + 1m
alter vinput dc=$&drive
op
let current = i(vhold)
echo "current_plus = $&current"
let current = i(vinput)
set tie_high = $&current
let drive = $offset - 1m
alter vinput dc=$&drive
op
let current = i(vhold)
echo "current_minus = $&current"
let tie_ohm = 2m/(i(vinput) - $tie_high)
echo "tie_ohm = $&tie_ohm"
alter vnet_cal dc=0
let drive = $offset + 50m
alter vinput dc=$&drive
op
let current = i(vhold)
echo "current_slew_plus = $&current"
let drive = $offset - 50m
alter vinput dc=$&drive
op
let current = i(vhold)
echo "current_slew_minus = $&current"

* summing node in the holding phase and capacitor unit at 1 MHz
alter vinput dc=$offset
ac lin 1 1meg 1meg
let sum_cap_hold = abs(imag(i(vinput))) / (2 * pi * 1e6)
let unit_cap = abs(imag(i(vunit))) / (2 * pi * 1e6)
echo "sum_cap_hold = $&sum_cap_hold"
echo "unit_cap = $&unit_cap"

* summing node in the integrating phase
alter vphi1 dc=0
alter vphi1b dc=$supply
alter vphi1d dc=0
alter vphi1db dc=$supply
alter vphi2 dc=$supply
alter vphi2b dc=0
alter vphi2d dc=$supply
alter vphi2db dc=0
ac lin 1 1meg 1meg
let sum_cap_integrate = abs(imag(i(vinput))) / (2 * pi * 1e6)
echo "sum_cap_integrate = $&sum_cap_integrate"

* output swing, driven as for the slew current
alter rhold=1e12
let drive = $offset + 50m
alter vinput dc=$&drive
op
let swing = v(out_hold)
echo "swing_low = $&swing"
let drive = $offset - 50m
alter vinput dc=$&drive
op
let swing = v(out_hold)
echo "swing_high = $&swing"
rusage time
quit
.endc

.end
