CUNIS network ratio: C1/C3 as the held summing node sees it, from the charge of a step on vin and on out

.param level=0.9 step_in=0 step_out=0

* SUPPLY
vsupply vdd 0 {vdd}

* PHASES
* Two cycles of 100 ns. The delayed phases fall 2 ns after their own, and no phase overlaps the
* other by its 50 Ohm edge.
vphi1 phi1_drive 0 pulse(0 {vdd} 2n 0.5n 0.5n 44n 100n)
vphi1b phi1b_drive 0 pulse({vdd} 0 2n 0.5n 0.5n 44n 100n)
vphi1d phi1d_drive 0 pulse(0 {vdd} 3n 0.5n 0.5n 45n 100n)
vphi1db phi1db_drive 0 pulse({vdd} 0 3n 0.5n 0.5n 45n 100n)
vphi2 phi2_drive 0 pulse(0 {vdd} 52n 0.5n 0.5n 44n 100n)
vphi2b phi2b_drive 0 pulse({vdd} 0 52n 0.5n 0.5n 44n 100n)
vphi2d phi2d_drive 0 pulse(0 {vdd} 53n 0.5n 0.5n 45n 100n)
vphi2db phi2db_drive 0 pulse({vdd} 0 53n 0.5n 0.5n 45n 100n)
rphi1 phi1_drive phi1 50
rphi1b phi1b_drive phi1b 50
rphi1d phi1d_drive phi1d 50
rphi1db phi1db_drive phi1db 50
rphi2 phi2_drive phi2 50
rphi2b phi2b_drive phi2b 50
rphi2d phi2d_drive phi2d 50
rphi2db phi2db_drive phi2db 50
vcal cal_en 0 0
vreset out_rst 0 0

* FILTER NODES
* sum is held at the reference, so the charge of each capacitor goes into vsum. vin steps in the
* first integrating phase and is sampled in the second sampling phase; out steps in the second
* sampling phase, while C3 is away from it, so that the charge C2 takes from the step falls
* outside the window.
vref_source vref 0 {level}
vsum sum 0 {level}
vin_source vin_drive 0 pwl(0 {level} 70n {level} 71n {level + step_in})
rin vin_drive vin 1k
cin vin 0 2p
vout_source out_drive 0 pwl(0 {level} 120n {level} 121n {level + step_out})
rout out_drive out 100

xdut vdd 0 vin vref sum out phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db cal_en out_rst cunis_scnet

.save i(vsum) v(phi2)
.options reltol=1e-4 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1

* CHARGE INTO SUM IN THE SECOND INTEGRATING PHASE
* The window closes 0.5 ns before phi2 falls. The charge that the opening top-plate gates leave
* on sum depends on out (about 0.6 fC for 0.1 V at tt), and it belongs to the holding phase.
tran 10p 200n 0 20p
meas tran q_none integ i(vsum) from=150n to=196n
set none = $&q_none
alterparam step_in=0.1
reset
tran 10p 200n 0 20p
meas tran q_vin integ i(vsum) from=150n to=196n
set vin = $&q_vin
alterparam step_in=0
alterparam step_out=0.1
reset
tran 10p 200n 0 20p
meas tran q_out integ i(vsum) from=150n to=196n

* Each transient is a plot of its own, so the earlier charges come back through variables.
let q_vin_fc = ($vin - $none)*1e15
let q_out_fc = (q_out - $none)*1e15
let q_switch_fc = $none*1e15
let ratio = -q_vin_fc/q_out_fc
echo "q_vin_fc = $&q_vin_fc"
echo "q_out_fc = $&q_out_fc"
echo "q_switch_fc = $&q_switch_fc"
echo "c1_c3 = $&ratio"
quit
.endc

.end
