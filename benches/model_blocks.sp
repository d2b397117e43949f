CUNIS model parameters: OTA with trim DAC, and one capacitor unit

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
* vout held at 0.9 V, so the current into vhold is the OTA's output current for v(input).
xhold vdd 0 ibias_hold vref sum_hold out_hold hold5 0 0 0 0 0 0 cunis_core
vinput sum_hold vref dc 0 ac 1
vhold out_hold 0 0.9
vhold5 hold5 0 {vdd}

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

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control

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
let drive = $offset + 1m
alter vinput dc=$&drive
op
let current = i(vhold)
echo "current_plus = $&current"
let drive = $offset - 1m
alter vinput dc=$&drive
op
let current = i(vhold)
echo "current_minus = $&current"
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

* summing-node load and capacitor unit at 1 MHz
alter vinput dc=$offset
ac lin 1 1meg 1meg
let sum_cap = abs(imag(i(vinput))) / (2 * pi * 1e6)
let unit_cap = abs(imag(i(vunit))) / (2 * pi * 1e6)
echo "sum_cap = $&sum_cap"
echo "unit_cap = $&unit_cap"
quit
.endc

.end
