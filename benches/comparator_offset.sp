CUNIS comparator: input offset by bisection, driven as in the channel

.param level=0.9

* SUPPLY
vsupply vdd 0 {vdd}

* STROBE
vstrobe strobe_drive 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
xbuf_strobe strobe_drive 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* INPUTS
* inp stands for the OTA output during calibration: a folded-cascode output resistance into C2,
* the network's load units and the 1 pF pin load. inn is the 0.9 V reference through 50 Ohm.
* Unequal source impedances turn the pair's kickback into offset, which belongs in the figure.
vref_source vref_drive 0 {level}
rref vref_drive inn 50
cref inn 0 1p
vin_source in_drive 0 {level}
rin in_drive inp 2meg
cin inp 0 6.7p

xdut vdd 0 inp inn clk outp cunis_comparator
cload outp 0 5f

.save v(outp) v(vdd)

.control
set num_threads=1

* BISECTION
* Each trial starts from the operating point with the strobe low and reads the first decision at
* the end of the strobe's high phase. The source is changed by alter within the run, so every
* trial sees the same mismatch draw. Bounds are kept in variables because each transient starts
* a new plot. offset_mv is the value of v(inp) - v(inn) at which outp flips.
set ends = 0
alter vin_source dc = 0.875
tran 10p 95n 0 50p
let decision = v(outp)[length(v(outp)) - 1] - 0.5*v(vdd)[0]
if decision < 0
  set ends = 1
end
alter vin_source dc = 0.925
tran 10p 95n 0 50p
let decision = v(outp)[length(v(outp)) - 1] - 0.5*v(vdd)[0]
if decision > 0
  let ends = $ends + 1
  set ends = "$&ends"
end

set low = -0.025
set high = 0.025
repeat 11
  let middle = ($low + $high)/2
  set middle = "$&middle"
  let drive = 0.9 + middle
  alter vin_source dc = $&drive
  tran 10p 95n 0 50p
  let decision = v(outp)[length(v(outp)) - 1] - 0.5*v(vdd)[0]
  if decision > 0
    set high = "$middle"
  else
    set low = "$middle"
  end
end

* The figure is printed only if the decisions at -25 and +25 mV bracket the flip.
if $ends eq 2
  let offset_mv = ($low + $high)/2*1e3
  echo "offset_mv = $&offset_mv"
else
  echo "offset outside +/-25 mV, no figure"
end
quit
.endc

.end
