* motbiq level shifter check

* Supplies
* vdd ramps up with vdd_logic absent, then vdd_logic comes and goes twice
vvdd vdd 0 pwl(0 0 5u {vdd})
vlogic vdd_logic 0 pwl(0 0 10u 0 11u {vdd_logic} 27u {vdd_logic} 28u 0 33u 0 34u {vdd_logic}
+ 36u {vdd_logic} 37u 0)

* Input through a stdcell-like source resistance
* The input falls with vdd_logic at 27 us, as the decoder output does.
vin in_drive 0 pwl(0 0 15u 0 15.001u {vdd_logic} 20u {vdd_logic} 20.001u 0
+ 25u 0 25.001u {vdd_logic} 27u {vdd_logic} 28u 0)
rin in_drive in 2k

* Shifter with its gate loads
xshift vdd vdd_logic 0 in out outb level_shifter
cout out 0 50f
coutb outb 0 50f

.control
set num_threads=1
option method=gear reltol=1e-4
echo running the level shifter transient
tran 0.1n 40u

* Default after the vdd ramp
meas tran ramp_out find v(out) at=9u
meas tran ramp_outb find v(outb) at=9u

* Flips with vdd_logic present
let half_logic = vecmax(v(vdd_logic)) / 2
let half = vecmax(v(vdd)) / 2
meas tran out_rise trig v(in) val=$&half_logic rise=1 td=14u targ v(out) val=$&half rise=1 td=14u
meas tran outb_fall trig v(in) val=$&half_logic rise=1 td=14u targ v(outb) val=$&half fall=1 td=14u
meas tran out_fall trig v(in) val=$&half_logic fall=1 td=14u targ v(out) val=$&half fall=1 td=14u
meas tran outb_rise trig v(in) val=$&half_logic fall=1 td=14u targ v(outb) val=$&half rise=1 td=14u

* Static current in each state
meas tran idd_high avg i(vvdd) from=17u to=19u
meas tran ilogic_high avg i(vlogic) from=17u to=19u
meas tran idd_low avg i(vvdd) from=22u to=24u
meas tran ilogic_low avg i(vlogic) from=22u to=24u
meas tran idd_absent avg i(vvdd) from=30u to=32u

* Default when vdd_logic goes away
meas tran absent_high_out find v(out) at=32u
meas tran absent_high_outb find v(outb) at=32u
meas tran absent_low_out find v(out) at=40u
meas tran absent_low_outb find v(outb) at=40u
meas tran default_delay trig v(vdd_logic) val=$&half_logic fall=1 td=26u targ v(out) val=$&half fall=1 td=26u

let default_us = default_delay * 1e6
let out_rise_ns = out_rise * 1e9
let out_fall_ns = out_fall * 1e9
let outb_rise_ns = outb_rise * 1e9
let outb_fall_ns = outb_fall * 1e9
let flips = vector(4)
let flips[0] = out_rise_ns
let flips[1] = out_fall_ns
let flips[2] = outb_rise_ns
let flips[3] = outb_fall_ns
let flip_max_ns = vecmax(flips)
let high_na = -(idd_high + ilogic_high) * 1e9
let low_na = -(idd_low + ilogic_low) * 1e9
let absent_na = -idd_absent * 1e9
let statics = vector(3)
let statics[0] = high_na
let statics[1] = low_na
let statics[2] = absent_na
let static_max_na = vecmax(statics)

echo out_rise_ns = $&out_rise_ns
echo out_fall_ns = $&out_fall_ns
echo outb_rise_ns = $&outb_rise_ns
echo outb_fall_ns = $&outb_fall_ns
echo flip_max_ns = $&flip_max_ns
echo static_high_na = $&high_na
echo static_low_na = $&low_na
echo static_absent_na = $&absent_na
echo static_max_na = $&static_max_na
echo ramp_out_v = $&ramp_out
echo ramp_outb_v = $&ramp_outb
echo absent_high_out_v = $&absent_high_out
echo absent_high_outb_v = $&absent_high_outb
echo absent_low_out_v = $&absent_low_out
echo absent_low_outb_v = $&absent_low_outb
echo default_us = $&default_us
.endc

.end
