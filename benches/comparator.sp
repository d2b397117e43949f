CUNIS comparator: decisions on small inputs about 0.9 V, delay and idle current

.param level=0.9

* SUPPLY
vsupply vdd 0 {vdd}

* STROBE
* The strobe reaches the comparator through a kit buffer, as it does in the channel.
vstrobe strobe_drive 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 4)
xbuf_strobe strobe_drive 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* INPUTS
* The input steps while the strobe is low: +10, -10, +2 and -2 mV in turn, beyond the drawn cell's
* offset (0.4 mV at tt with both inputs on like sources, 1 mV sigma over the mismatch run), whose
* own bench is comparator_offset.sp. Both inputs see the same source, because the pair kicks back
* tens of millivolts at the strobe and unequal sources turn that into millivolts of offset.
vref_source vref_drive 0 {level}
rref vref_drive inn 50
cref inn 0 1p
vin_source in_drive 0 pwl(0 {level} 20n {level} 21n {level + 10m} 120n {level + 10m} 121n {level - 10m}
+ 220n {level - 10m} 221n {level + 2m} 320n {level + 2m} 321n {level - 2m})
rin in_drive inp 50
cin inp 0 1p

xdut vdd 0 inp inn clk outp cunis_comparator
cload outp 0 5f

* The set-reset latch starts low, so that the first decision must move it.
.ic v(outp)=0 v(xdut.outn)={vdd}

.save v(clk) v(inp) v(inn) v(outp) i(vsupply) v(vdd)
.tran 10p 1500n 0 50p

.control
set num_threads=1
run
let half = v(vdd)[0]/2

* DECISIONS
meas tran outp_plus_10m find v(outp) at=95n
meas tran outp_minus_10m find v(outp) at=195n
meas tran outp_plus_2m find v(outp) at=295n
meas tran outp_minus_2m find v(outp) at=395n

* DELAY AT 2 MV
meas tran t_strobe when v(clk)=$&half rise=3
meas tran t_decision when v(outp)=$&half rise=1 td=250n
let delay = (t_decision - t_strobe)*1e9
echo "decision_delay_ns = $&delay"

* KICKBACK
meas tran kick_rest find v(inn) at=245n
meas tran kick_min min v(inn) from=250n to=260n
let kickback = (kick_rest - kick_min)*1e3
echo "kickback_mv = $&kickback"

* IDLE CURRENT
* The tail node charges up through the pair for some 100 ns after a strobe, so idle current is read
* a microsecond after the last one.
meas tran idle_avg avg i(vsupply) from=1400n to=1500n
let idle_na = -idle_avg*1e9
echo "idle_current_na = $&idle_na"
quit
.endc

.end
