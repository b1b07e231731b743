motbiq power bench

* supplies
* Powered down from the supply ramp and held for 1 ms, then vdd_logic is removed with pd low
* for 0.1 ms, then it returns and the IP wakes at t0 = 1.1 ms.
.param h={vdd_logic} t0=1.1m
Vdd vdd 0 pwl(0 0 0.5u {vdd})
Vdl vdl 0 pwl(0 0 0.5u {vdd_logic} 1m {vdd_logic} 1.001m 0 {t0} 0 {t0+0.5u} {vdd_logic})
Rdl vdl vdd_logic 1

* control pins through 1 kohm, one state every 0.6 us from t0 + 2.5 us:
* LP, HP, BP, BR and AP, each at Q settings 1 and 2
Vpd pd_s 0 pwl(0 0 0.5u {h} 1m {h} 1.001m 0)
Rpd pd_s pd 1k
Vfs2 fs2_s 0 pwl(0 0 {t0+7.3u} 0 {t0+7.301u} {h})
Rfs2 fs2_s fsel2 1k
Vfs1 fs1_s 0 pwl(0 0 {t0+4.9u} 0 {t0+4.901u} {h} {t0+7.3u} {h} {t0+7.301u} 0)
Rfs1 fs1_s fsel1 1k
Vfs0 fs0_s 0 pwl(0 0 {t0+3.7u} 0 {t0+3.701u} {h} {t0+4.9u} {h} {t0+4.901u} 0 {t0+6.1u} 0 {t0+6.101u} {h}
+ {t0+7.3u} {h} {t0+7.301u} 0)
Rfs0 fs0_s fsel0 1k
Vqs2 qsel2 0 0
Vqs1 qs1_s 0 pwl(0 0 {t0+3.1u} 0 {t0+3.101u} {h} {t0+3.7u} {h} {t0+3.701u} 0 {t0+4.3u} 0 {t0+4.301u} {h}
+ {t0+4.9u} {h} {t0+4.901u} 0 {t0+5.5u} 0 {t0+5.501u} {h} {t0+6.1u} {h} {t0+6.101u} 0 {t0+6.7u} 0
+ {t0+6.701u} {h} {t0+7.3u} {h} {t0+7.301u} 0 {t0+7.9u} 0 {t0+7.901u} {h})
Rqs1 qs1_s qsel1 1k
Vqs0 qs0_s 0 pwl(0 0 0.5u {h} {t0+3.1u} {h} {t0+3.101u} 0 {t0+3.7u} 0 {t0+3.701u} {h} {t0+4.3u} {h}
+ {t0+4.301u} 0 {t0+4.9u} 0 {t0+4.901u} {h} {t0+5.5u} {h} {t0+5.501u} 0 {t0+6.1u} 0 {t0+6.101u} {h}
+ {t0+6.7u} {h} {t0+6.701u} 0 {t0+7.3u} 0 {t0+7.301u} {h} {t0+7.9u} {h} {t0+7.901u} 0)
Rqs0 qs0_s qsel0 1k
Vtr5 trim5 0 0
Vtr4 tr4_s 0 pwl(0 0 0.5u {h})
Rtr4 tr4_s trim4 1k
Vtr3 tr3_s 0 pwl(0 0 0.5u {h})
Rtr3 tr3_s trim3 1k
Vtr2 trim2 0 0
Vtr1 trim1 0 0
Vtr0 trim0 0 0

.include tb/next_stage.spice
.include spice/motbiq.spice

* input at rest, a Norton source returned to the input's DC level
.include tb/source.inc

XDUT vdd vdd_logic 0 iin iout pd fsel2 fsel1 fsel0 qsel2 qsel1 qsel0
+ trim5 trim4 trim3 trim2 trim1 trim0 motbiq
Vout iout iout_l 0
* the next stage has its own supply, so its current is not counted
Vddl vddl 0 pwl(0 0 0.5u {vdd})
XLOAD vddl 0 iout_l next_stage

* step marks
* This bench-only source has a corner every 10 ns from t0. The corners cap the time step of the
* active states, so the holds before t0 run with long steps: after each corner ngspice cuts the
* step to a tenth of the gap and lets it grow again, which gives five to six steps between two
* corners. Every 20 ns stopped the fast run with "timestep too small" after the wake-up.
Vmark mark 0 pwl(0 0 10n 1 20n 0) r=0 td={t0}
Rmark mark 0 1k

* power-up step marks
* A pulse with a corner every 1 ns over the first 3 us. It does not cap the step (Pulse sources
* do not cap the time step, in the design notes: a notch power-up with such a pulse of 100 or of
* 875 periods took the same steps), but its first corners change the step sequence through the
* supply ramp. Without it an npn13G2 of the PTAT core or the filter core stopped the transient
* with "timestep too small" just after the ramp's end (power deck at typical, wake deck at slow).
Vupmark upmark 0 pulse(0 1 0 1n 1n 0 2n 1500)
Rupmark upmark 0 1k

.save i(vdd) i(vdl) v(vdd) v(vdl) i(vsrc)
.control
set num_threads=1
tran 1n 1.1085m 0 10u
let p = -(i(vdd)*v(vdd) + i(vdl)*v(vdl))
let itotal = -(i(vdd) + i(vdl))

* power-down at the end of its hold, then vdd_logic absent
meas tran ipd avg itotal from=0.98m to=1m
meas tran inologic avg itotal from=1.08m to=1.1m
let pd_ua = ipd*1e6
let pd_nologic_ua = inologic*1e6
echo "pd_ua = $&pd_ua"
echo "pd_nologic_ua = $&pd_nologic_ua"

* average power over the last 0.2 us of each active state
let pstate = vector(10)
let iinstate = vector(10)
let k = 0
repeat 10
  let tend = 1.1m + 3.1u + k*0.6u
  let tbegin = tend - 0.2u
  meas tran pavg avg p from=$&tbegin to=$&tend
  let pstate[k] = pavg
  meas tran iavg avg i(vsrc) from=$&tbegin to=$&tend
  let iinstate[k] = abs(iavg)
  let state_mw = pavg*1e3
  echo "state $&k: $&state_mw mW"
  let k = k + 1
end
let active_mw = vecmax(pstate)*1e3
echo "active_mw = $&active_mw"
let iin_dc_ua = vecmax(iinstate)*1e6
echo "iin_dc_ua = $&iin_dc_ua"
.endc
.end
