CUNIS trim: OTA offset against trim code, OTA as a follower with cal_en low

.param vref_level=0.9
.param code_level=32.5 cal=0

* SUPPLY, BIAS AND REFERENCE
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vref_source vref 0 {vref_level}

* TRIM CODE
* The code is a voltage, half a code above the integer so that floor() never sits on an edge,
* and the bits follow it, so one DC sweep steps through every code.
vcode code 0 {code_level}
btrim5 trim5 0 v = {vdd}*(floor(v(code)/32) - 2*floor(v(code)/64))
btrim4 trim4 0 v = {vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
btrim3 trim3 0 v = {vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
btrim2 trim2 0 v = {vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
btrim1 trim1 0 v = {vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
btrim0 trim0 0 v = {vdd}*(floor(v(code)) - 2*floor(v(code)/2))
vcal cal_en 0 {cal*vdd}

* FOLLOWER
xdut vdd 0 ibias vref out out trim5 trim4 trim3 trim2 trim1 trim0 cal_en cunis_core
cload out 0 1.01p

* STARTING POINT
* Signoff runs ngspice with ngbehavior=hsa, where every point of a DC sweep starts from scratch like
* an op, and from scratch plain Newton cycles unless the bias, folding and mirror nodes start near
* their solution. The guesses are the tt solution with its slope in temperature, and a guess 20 C
* off still converges at tt, ss and ff. A guess that misses costs only the gmin stepping that every
* point needed before.
.param guess_temp=27
.param guess_fold={vdd - 0.21 - 0.00035*(guess_temp - 27)}
.param guess_mirror={0.72 - 0.00047*(guess_temp - 27)}
.nodeset v(xdut.fold_p)={guess_fold} v(xdut.fold_n)={guess_fold}
.nodeset v(xdut.xtrim_ref.fold_high)={guess_fold} v(xdut.xtrim_ref.fold_low)={guess_fold}
.nodeset v(xdut.vbp)={vdd - 1.086 + 0.0015*(guess_temp - 27)}
.nodeset v(xdut.vcp)={vdd - 1.267 + 0.00128*(guess_temp - 27)}
.nodeset v(xdut.xota.mirror)={guess_mirror} v(xdut.xtrim_ref.mirror)={guess_mirror - 0.01}
.nodeset v(xdut.vdac)={0.806 - 0.00045*(guess_temp - 27)} v(ibias)={0.702 - 0.00047*(guess_temp - 27)}
.nodeset v(xdut.vcn)=0.95 v(out)={vref_level}
* Newton from a guess can stop one iteration early. At the default tolerances that left out 0.2 uV
* from the solution, and at these it agrees with gmin stepping to 0.01 uV.
.options reltol=1e-7 vntol=1e-10

.control
* CODES AT THE CORNER
* The guesses follow the corner's temperature, which needs the deck read again.
if $temp <> 27
  alterparam guess_temp = $temp
  reset
end
op
let vos_100000 = v(out) - v(vref)
alter vcode dc = 63.5
op
let vos_111111 = v(out) - v(vref)
alter vcode dc = 0.5
op
let vos_000000 = v(out) - v(vref)
alter vcode dc = 33.5
op
let vos_100001 = v(out) - v(vref)

* CALIBRATION UNIT
* At 100000 with cal_en high the unit on fold_n cancels the odd unit, half a step down.
alter vcode dc = 32.5
alter vcal dc = $&v(vdd)
op
let vos_100000_cal = v(out) - v(vref)

* RANGE AT THE FILTER INPUT
* The range is signed, so a DAC steered to the wrong folding node reads negative.
* An OTA offset appears at the filter input times 1 + C3/C1.
let gain_to_input = 1.667
let upper_mv = (op2.vos_111111 - op1.vos_100000)*1000
let lower_mv = (op1.vos_100000 - op3.vos_000000)*1000
let range_mv = gain_to_input*lower_mv
if upper_mv < lower_mv
  let range_mv = gain_to_input*upper_mv
end
let step_mv = (op4.vos_100001 - op1.vos_100000)*1000
let cal_shift_mv = (vos_100000_cal - op1.vos_100000)*1000
let vos_100000_mv = op1.vos_100000*1000
let vos_111111_mv = op2.vos_111111*1000
let vos_000000_mv = op3.vos_000000*1000
print range_mv step_mv cal_shift_mv vos_100000_mv vos_111111_mv vos_000000_mv

* EVERY CODE AT THE CORNER
* For the datasheet's plot of the offset against the code, at the filter input, in filter mode
set corner = $curplot
alter vcal dc = 0
dc vcode 0.5 63.5 1
let offset_input_mv = {$corner}.gain_to_input*(v(out) - v(vref))*1000
set wr_singlescale
set wr_vecnames
wrdata trim_codes.dat offset_input_mv

* EVERY CODE AT -40 C
* A reset puts the deck's temperature back, so the new one is set after it. The reference
* diode's voltage on ibias shows that the temperature took effect.
alterparam guess_temp = -40
reset
option temp=-40
dc vcode 0.5 63.5 1
let vos = v(out) - v(vref)
let step_cold_mv = (vos[63] - vos[0])/63*1000
let ibias_cold_v = v(ibias)[32]
let replica_margin_cold_v = vecmin(v(xdut.xtrim_ref.fold_high) - v(vref))
let low_margin = vecmin(v(xdut.xtrim_ref.fold_low) - v(xdut.xtrim_ref.vlow))
if low_margin < replica_margin_cold_v
  let replica_margin_cold_v = low_margin
end

* STEP ERROR
* Each transition is read against the mean step of the same sweep, so the error is the DAC's
* own. The reference's spread shows in step_cold_mv.
let steps = (vos[1,63] - vos[0,62])/(vos[63] - vos[0])*63
let step_error_steps = vecmax(abs(steps - 1))
set cold = $curplot

* END CODES AT 85 C
alterparam guess_temp = 85
reset
option temp=85
dc vcode 0.5 63.5 63
let vos = v(out) - v(vref)
let step_hot_mv = (vos[1] - vos[0])/63*1000
let ibias_hot_v = v(ibias)[0]
let replica_margin_hot_v = vecmin(v(xdut.xtrim_ref.fold_high) - v(vref))
let low_margin = vecmin(v(xdut.xtrim_ref.fold_low) - v(xdut.xtrim_ref.vlow))
if low_margin < replica_margin_hot_v
  let replica_margin_hot_v = low_margin
end

* DRIFT
let step_drift_pct = abs(step_hot_mv/{$cold}.step_cold_mv - 1)*100
let step_cold_mv = {$cold}.step_cold_mv
let step_error_steps = {$cold}.step_error_steps
let ibias_cold_v = {$cold}.ibias_cold_v
let replica_margin_cold_v = {$cold}.replica_margin_cold_v
print step_cold_mv step_hot_mv step_drift_pct step_error_steps
print ibias_cold_v ibias_hot_v replica_margin_cold_v replica_margin_hot_v
.endc

.end
