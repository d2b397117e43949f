.include ../spice/cunis_analog.spice
.include cunis_logic.spice

.param vref_level=0.9 supply_start=0 bias_start=0 load_trim=0 stored_code=32

* SUPPLY, BIAS AND REFERENCE
vsupply vdd 0 pwl(0 {supply_start} 1u {vdd})
ibias 0 ibias pwl(0 {bias_start} 1u 10u)
vref_source vref_drive 0 {vref_level}
rref vref_drive vref 50
