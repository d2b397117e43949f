CUNIS drift: calibrate at one temperature, then restore the code at the other and read the offset

* Icarus cannot start a second simulation in one ngspice process, so this deck runs the logic's
* Verilator build. ngspice keeps the first card of a name, so this one must come before the
* fixture's.
.model logic_cosim d_cosim simulation="$ROOT/build/cosim/cunis_cal.so" delay=100p

.include fixture.spice

* Cold to hot; reverse=1 calibrates hot and reads cold
.param reverse=0
.csparam reverse={reverse}

* START AND TIMING
* Both runs start from the operating point at full supply with the logic in reset. The search
* empties the integrator before each trial, so the calibrating run is released early and stops
* 0.1 us after cal_done. The read run is released and stopped as the offset deck is, after the
* thirteen clock edges of the pre-trim reading and fourteen whole periods after cal_done.
.param supply_start={vdd} bias_start=10u
.param release=0.66u
.csparam cal_release={release}
.ic v(vout)={vref_level} v(xdut.sum)={vref_level}

* INPUT AT THE REFERENCE
vsource vsource 0 {vref_level}

* THERMOMETER
* A bench diode on 1 uA, apart from the channel, shows the temperature that each transient ran at
itherm 0 therm 1u
dtherm therm 0 thermometer
.model thermometer d(is=1e-16)

.save v(clk) v(vin) v(vout) v(vref) v(vdd) v(rst_n) v(cal_done) v(therm) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* The default reltol leaves about 0.07 mV of numerical error in an offset reading (tt, sample 3),
* so these runs take reltol = 1e-4, which brings it within 0.01 mV of the tightest run.
.options reltol=1e-4 klu
.control
* XSPICE devices make ngspice cut trtol from 7 to 1 for the whole circuit. xtrtol restores it,
* which leaves the offset read at 85 C within 0.04 mV of a run at reltol 1e-5 and trtol 1, and the
* search ramps unchanged to five digits.
set xtrtol=7
set wr_singlescale
set wr_vecnames

let cal_temp = -40 + 125*reverse
let read_temp = 85 - 125*reverse
set cal_temp = "$&cal_temp"
set read_temp = "$&read_temp"

* CALIBRATE
option temp=$cal_temp
tran 0.5n 7.35u 0 20n
let last = length(time) - 1
let half = v(vdd)[last]/2
meas tran therm_cal_v find v(therm) at=1.5u
meas tran cal_done_at when v(cal_done)=$&half rise=1
let cal_cycles = (cal_done_at - cal_release)/100n
let code = floor((32*v(trim5)[last] + 16*v(trim4)[last] + 8*v(trim3)[last] + 4*v(trim2)[last] + 2*v(trim1)[last] + v(trim0)[last])/v(vdd)[last] + 0.5)
set held = "$&code"
echo "cal_temp = $cal_temp"
echo "cal_cycles = $&cal_cycles"
echo "cal_code = $held"
rusage time tranpoints accept rejected

* RESTORE AND READ
* The reset puts the deck's temperature back, so the new one is set after it. The logic starts
* afresh, which drift.dat shows: cal_done low at reset release, then high again after the load.
alterparam load_trim=1
alterparam stored_code=$held
alterparam release=1.26u
reset
option temp=$read_temp
tran 0.5n 3.2u 0 20n
meas tran therm_read_v find v(therm) at=1.5u
echo "read_temp = $read_temp"
let held_code = 0*time + $held
wrdata drift.dat v(clk) v(vin) v(vout) v(vref) v(rst_n) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) held_code
rusage time tranpoints accept rejected
quit
.endc

.end
