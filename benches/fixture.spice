* Channel fixture shared by the benches in which the calibration logic acts.
* The including deck sets release (reset release time) and drives vsource. A deck that starts
* from an initial condition sets supply_start and bias_start to their final values. A deck
* that restores a code sets load_trim=1 and stored_code (0 to 63). A deck with a clock source
* of its own includes fixture_supply.spice and fixture_channel.spice on either side of it.

.include fixture_supply.spice

* CLOCK
vclock clk_drive 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

.include fixture_channel.spice
