motbiq power bench

* supplies
Vdd vdd 0 pwl(0 0 0.5u {vdd})
Vdl vdl 0 pwl(0 0 0.5u {vdd_logic} 9.5u {vdd_logic} 9.501u 0)
Rdl vdl vdd_logic 1

* control pins through 1 kohm, one state every 0.6 us from 2.5 us:
* LP, HP, BP, BR and AP, each at Q settings 1 and 2, then power-down from 8.5 us,
* then vdd_logic removed with pd low from 9.5 us
.param h={vdd_logic}
Vpd pd_s 0 pwl(0 0 8.5u 0 8.501u {h} 9.5u {h} 9.501u 0)
Rpd pd_s pd 1k
Vfs2 fs2_s 0 pwl(0 0 7.3u 0 7.301u {h})
Rfs2 fs2_s fsel2 1k
Vfs1 fs1_s 0 pwl(0 0 4.9u 0 4.901u {h} 7.3u {h} 7.301u 0)
Rfs1 fs1_s fsel1 1k
Vfs0 fs0_s 0 pwl(0 0 3.7u 0 3.701u {h} 4.9u {h} 4.901u 0 6.1u 0 6.101u {h} 7.3u {h} 7.301u 0)
Rfs0 fs0_s fsel0 1k
Vqs2 qsel2 0 0
Vqs1 qs1_s 0 pwl(0 0 3.1u 0 3.101u {h} 3.7u {h} 3.701u 0 4.3u 0 4.301u {h} 4.9u {h} 4.901u 0
+ 5.5u 0 5.501u {h} 6.1u {h} 6.101u 0 6.7u 0 6.701u {h} 7.3u {h} 7.301u 0 7.9u 0 7.901u {h})
Rqs1 qs1_s qsel1 1k
Vqs0 qs0_s 0 pwl(0 0 0.5u {h} 3.1u {h} 3.101u 0 3.7u 0 3.701u {h} 4.3u {h} 4.301u 0 4.9u 0 4.901u {h}
+ 5.5u {h} 5.501u 0 6.1u 0 6.101u {h} 6.7u {h} 6.701u 0 7.3u 0 7.301u {h} 7.9u {h} 7.901u 0)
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
.include spice/biquad_core.spice
.include spice/motbiq.spice

* input at rest, a Norton source returned to the input's DC level
.include tb/source.inc

XDUT vdd vdd_logic 0 iin iout pd fsel2 fsel1 fsel0 qsel2 qsel1 qsel0
+ trim5 trim4 trim3 trim2 trim1 trim0 motbiq
Vout iout iout_l 0
* the next stage has its own supply, so its current is not counted
Vddl vddl 0 pwl(0 0 0.5u {vdd})
XLOAD vddl 0 iout_l next_stage

.save i(vdd) i(vdl) v(vdd) v(vdl) i(vsrc)
.control
set num_threads=1
tran 1n 10.5u 0 5n
let p = -(i(vdd)*v(vdd) + i(vdl)*v(vdl))
let itotal = -(i(vdd) + i(vdl))

* average power over the last 0.2 us of each active state
let pstate = vector(10)
let iinstate = vector(10)
let k = 0
repeat 10
  let tend = 3.1u + k*0.6u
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

* power-down, then vdd_logic absent
meas tran ipd avg itotal from=9.3u to=9.5u
meas tran inologic avg itotal from=10.3u to=10.5u
let pd_ua = ipd*1e6
let pd_nologic_ua = inologic*1e6
echo "pd_ua = $&pd_ua"
echo "pd_nologic_ua = $&pd_nologic_ua"
.endc
.end
