motbiq wake-up bench

* BP, Q setting 2, trim code 24, powered down from the supply ramp until the release at 1 ms
.param dcop=0 tpd=1m pdnext=0
.param pd=1 fs2=0 fs1=1 fs0=0 qs2=0 qs1=1 qs0=0
.param tr5=0 tr4=1 tr3=1 tr2=0 tr1=0 tr0=0
.include tb/pins.inc
.include tb/next_stage.spice
.include spice/motbiq.spice

* supply
Vdd vdd 0 pwl(0 0 0.5u {vdd})

* 2 uA tone at 10.7 MHz from 0.5 us before the release, from a Norton source returned to the input's DC level
Iin 0 src sin(0 2u 10.7e6 {tpd-0.5u})
.include tb/source.inc

XDUT vdd vdd_logic 0 iin iout pd fsel2 fsel1 fsel0 qsel2 qsel1 qsel0
+ trim5 trim4 trim3 trim2 trim1 trim0 motbiq
Vout iout iout_l 0
XLOAD vdd 0 iout_l next_stage

* step marks
* This bench-only source has a corner every 10 ns from 0.5 us before the release. The corners cap
* the time step there, so the hold in power-down runs with long steps and the wake-up with short ones:
* after each corner ngspice cuts the step to a tenth of the gap and lets it grow again, which gives
* about six steps per 10 ns. Corners every 2 ns gave 22 steps per 10 ns and took 182 s in place of
* 65 s at typical, for 0.02 % of bias_us and 0.4 % of iout_peak_ua and the same bp_us.
Vmark mark 0 pwl(0 0 10n 1 20n 0) r=0 td={tpd-0.5u}
Rmark mark 0 1k

* power-up step marks
* A pulse with a corner every 1 ns over the first 3 us. It does not cap the step (Pulse sources
* do not cap the time step, in the design notes: a notch power-up with such a pulse of 100 or of
* 875 periods took the same steps), but its first corners change the step sequence through the
* supply ramp. Without it an npn13G2 of the PTAT core or the filter core stopped the transient
* with "timestep too small" just after the ramp's end (power deck at typical, wake deck at slow).
Vupmark upmark 0 pulse(0 1 0 1n 1n 0 2n 1500)
Rupmark upmark 0 1k

* IB as the current of CCCII1's bias diode, named as in the placed core's flat extraction
.save i(vout) i(vsrc) @q.xdut.xcore.x1_xq7.qnpn13g2[ic]
.control
set num_threads=1
tran 0.5n 1.003m 0.9995m 10u
let ib = @q.xdut.xcore.x1_xq7.qnpn13g2[ic]
wrdata wake_bias.txt ib
wrdata wake_bp.txt i(vout)

* largest output current after the release
meas tran iout_high max i(vout) from=1m to=1.003m
meas tran iout_low min i(vout) from=1m to=1.003m
let iout_peak_ua = max(abs(iout_high), abs(iout_low))*1e6
echo "iout_peak_ua = $&iout_peak_ua"

* DC that enters iin once awake
meas tran iin_dc avg i(vsrc) from=1.002m to=1.003m
let iin_dc_ua = iin_dc*1e6
echo "iin_dc_ua = $&iin_dc_ua"
.endc
.end
