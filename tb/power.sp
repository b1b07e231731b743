motbiq power bench

* supplies
Vdd vdd 0 pwl(0 0 0.5u {vdd})
Vdl vdl 0 pwl(0 0 0.5u {vdd_logic} 8u {vdd_logic} 8.001u 0)
Rdl vdl vdd_logic 1

* control pins through 1 kohm, one state every 0.6 us from 1 us:
* LP, HP, BP, BR and AP, each at Q settings 1 and 2, then power-down from 7 us,
* then vdd_logic removed with pd low from 8 us
.param h={vdd_logic}
Vpd pd_s 0 pwl(0 0 7u 0 7.001u {h} 8u {h} 8.001u 0)
Rpd pd_s pd 1k
Vfs2 fs2_s 0 pwl(0 0 5.8u 0 5.801u {h})
Rfs2 fs2_s fsel2 1k
Vfs1 fs1_s 0 pwl(0 0 3.4u 0 3.401u {h} 5.8u {h} 5.801u 0)
Rfs1 fs1_s fsel1 1k
Vfs0 fs0_s 0 pwl(0 0 2.2u 0 2.201u {h} 3.4u {h} 3.401u 0 4.6u 0 4.601u {h} 5.8u {h} 5.801u 0)
Rfs0 fs0_s fsel0 1k
Vqs2 qsel2 0 0
Vqs1 qs1_s 0 pwl(0 0 1.6u 0 1.601u {h} 2.2u {h} 2.201u 0 2.8u 0 2.801u {h} 3.4u {h} 3.401u 0
+ 4.0u 0 4.001u {h} 4.6u {h} 4.601u 0 5.2u 0 5.201u {h} 5.8u {h} 5.801u 0 6.4u 0 6.401u {h})
Rqs1 qs1_s qsel1 1k
Vqs0 qs0_s 0 pwl(0 0 0.5u {h} 1.6u {h} 1.601u 0 2.2u 0 2.201u {h} 2.8u {h} 2.801u 0 3.4u 0 3.401u {h}
+ 4.0u {h} 4.001u 0 4.6u 0 4.601u {h} 5.2u {h} 5.201u 0 5.8u 0 5.801u {h} 6.4u {h} 6.401u 0)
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

* input at rest through a 100 kohm source impedance
Rsrc iin 0 100k

XDUT vdd vdd_logic 0 iin iout pd fsel2 fsel1 fsel0 qsel2 qsel1 qsel0
+ trim5 trim4 trim3 trim2 trim1 trim0 motbiq
Vout iout iout_l 0
XLOAD vdd 0 iout_l next_stage

.save i(vdd) i(vdl)
.control
set num_threads=1
tran 1n 9u 0 5n
let p = -(i(vdd)*v(vdd) + i(vdl)*v(vdl))
let itotal = -(i(vdd) + i(vdl))

* average power over the last 0.2 us of each active state
let pstate = vector(10)
let k = 0
repeat 10
  let tend = 1.6u + k*0.6u
  let tbegin = tend - 0.2u
  meas tran pavg avg p from=$&tbegin to=$&tend
  let pstate[k] = pavg
  let k = k + 1
end
let active_mw = vecmax(pstate)*1e3
echo "active_mw = $&active_mw"

* power-down, then vdd_logic absent
meas tran ipd avg itotal from=7.8u to=8u
meas tran inologic avg itotal from=8.8u to=9u
let pd_ua = ipd*1e6
let pd_nologic_ua = inologic*1e6
echo "pd_ua = $&pd_ua"
echo "pd_nologic_ua = $&pd_nologic_ua"
.endc
.end
