CUNIS clock generator: phases at 10 MHz into the switch network, with a calibration window

.param level=0.9 cal_start=555n cal_stop=855n

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK AND CALIBRATION ENABLE
vclock clk_drive 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clk_drive clk 50
vcal cal_drive 0 pwl(0 0 {cal_start} 0 {cal_start + 1n} {vdd} {cal_stop} {vdd} {cal_stop + 1n} 0)
xbuf_cal_en cal_drive 0 0 vdd vdd cal_en sky130_fd_sc_hd__buf_2

* FILTER NODES
* The OTA is replaced by 100 Ohm ties to the reference, so that the charge the switches leave on
* sum can be read from the tie current.
vref_source vref_drive 0 {level}
rref vref_drive vref 50
vsum_source sum_drive 0 {level}
rsum sum_drive sum 100
vout_source out_drive 0 {level}
rout out_drive out 100
vin_source vin_drive 0 {level}
rin vin_drive vin 1k
cin vin 0 2p
vreset out_rst 0 0

xdut vdd 0 clk cal_en phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db cunis_clockgen
xnet vdd 0 vin vref sum out phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db cal_en out_rst cunis_scnet
cw_phi1 phi1 0 10f
cw_phi1b phi1b 0 10f
cw_phi1d phi1d 0 10f
cw_phi1db phi1db 0 10f
cw_phi2 phi2 0 10f
cw_phi2b phi2b 0 10f
cw_phi2d phi2d 0 10f
cw_phi2db phi2db 0 10f

.save v(vdd) v(clk) v(cal_en) v(phi1) v(phi1b) v(phi1d) v(phi1db) v(phi2) v(phi2b) v(phi2d) v(phi2db) i(vsupply) v(sum) v(sum_drive)

* The charge left on sum is a small difference of large switch charges, so the default tolerances
* leave it about 2 fC of numerical noise. These tolerances bring it under 0.03 fC.
.options reltol=1e-4 abstol=1e-13 chgtol=1e-16
.tran 10p 1000n 0 20p

.control
set num_threads=1
run
let half = v(vdd)[0]/2

* EDGES OF ONE CYCLE
* The clock falls at 300.5 ns and rises again at 350.5 ns.
meas tran t_phi1_fall when v(phi1)=$&half fall=1 td=290n
meas tran t_phi1b_rise when v(phi1b)=$&half rise=1 td=290n
meas tran t_phi1d_fall when v(phi1d)=$&half fall=1 td=290n
meas tran t_phi2_rise when v(phi2)=$&half rise=1 td=290n
meas tran t_phi2d_rise when v(phi2d)=$&half rise=1 td=290n
meas tran t_phi2_fall when v(phi2)=$&half fall=1 td=340n
meas tran t_phi2b_rise when v(phi2b)=$&half rise=1 td=340n
meas tran t_phi2d_fall when v(phi2d)=$&half fall=1 td=340n
meas tran t_phi1_rise when v(phi1)=$&half rise=1 td=340n

let nonoverlap_12 = (t_phi2_rise - t_phi1d_fall)*1e9
let nonoverlap_21 = (t_phi1_rise - t_phi2d_fall)*1e9
let phi2_width = (t_phi2_fall - t_phi2_rise)*1e9
let phi1_width = (t_phi1_fall - t_phi1_rise + 100n)*1e9
let delay_1d = (t_phi1d_fall - t_phi1_fall)*1e9
let delay_2d = (t_phi2d_fall - t_phi2_fall)*1e9
let delay_2d_rise = (t_phi2d_rise - t_phi2_rise)*1e9
let skew_1 = (t_phi1b_rise - t_phi1_fall)*1e9
let skew_2 = (t_phi2b_rise - t_phi2_fall)*1e9
echo "nonoverlap_12_ns = $&nonoverlap_12"
echo "nonoverlap_21_ns = $&nonoverlap_21"
echo "phi2_width_ns = $&phi2_width"
echo "phi1_width_ns = $&phi1_width"
echo "delay_phi1d_ns = $&delay_1d"
echo "delay_phi2d_ns = $&delay_2d"
echo "delay_phi2d_rise_ns = $&delay_2d_rise"
echo "skew_phi1b_ns = $&skew_1"
echo "skew_phi2b_ns = $&skew_2"

* CALIBRATION WINDOW
meas tran phi2_max_during_cal max v(phi2) from=600n to=850n
meas tran phi2d_max_during_cal max v(phi2d) from=600n to=850n
meas tran phi1_max_during_cal max v(phi1) from=600n to=850n
meas tran phi2_max_after_cal max v(phi2) from=900n to=1000n

* SUPPLY AND INJECTION
* One whole period from mid phase 1 to mid phase 1.
meas tran supply_avg avg i(vsupply) from=375n to=475n
let supply_ua = -supply_avg*1e6
echo "supply_current_ua = $&supply_ua"
let tie_current = (v(sum) - v(sum_drive))/100
meas tran q_sum integ tie_current from=375n to=475n
let q_sum_fc = q_sum*1e15
echo "q_sum_fc = $&q_sum_fc"

* Charge that the opening phi2 gates leave on sum and that stays there through phi1. It returns
* when phi2 closes again, so it nets out of q_sum, but the output carries it while it holds.
meas tran q_hold integ tie_current from=345n to=400n
let q_hold_fc = q_hold*1e15
echo "q_hold_fc = $&q_hold_fc"
quit
.endc

.end
