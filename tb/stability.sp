motbiq loop stability bench

* Every conveyor and reference is biased by the IP's own PTAT core and bias mirror, and
* loaded as in the core, with its y port on vref. The resonator is left out: a loop
* opened inside the whole filter returns through the two integrators, and the margin
* read there is the resonator's, which the Q and notch rows judge.
* Trim code 24; Q setting 2, which the bench script changes to 7 for a second pass.
.param dcop=1
.param q2=0 q1=1 q0=0
.param nq2={1-q2} nq1={1-q1} nq0={1-q0}

* supply, ramped for the power-up transient
Vdd vdd 0 dc {dcop*vdd} pwl(0 0 0.5u {vdd})

* enable and static bits at the level shifters' output levels
Ven en 0 dc {dcop*vdd} pwl(0 0 0.5u {vdd})
Venb enb 0 0
Vt4 t4 0 dc {dcop*vdd} pwl(0 0 0.5u {vdd})
Vt3 t3 0 dc {dcop*vdd} pwl(0 0 0.5u {vdd})
Vt5b t5b 0 dc {dcop*vdd} pwl(0 0 0.5u {vdd})
Vt2b t2b 0 dc {dcop*vdd} pwl(0 0 0.5u {vdd})
Vt1b t1b 0 dc {dcop*vdd} pwl(0 0 0.5u {vdd})
Vt0b t0b 0 dc {dcop*vdd} pwl(0 0 0.5u {vdd})
Vt5 t5 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vt4b t4b 0 0
Vt3b t3b 0 0
Vq2 q2 0 dc {dcop*q2*vdd} pwl(0 0 0.5u {q2*vdd})
Vq1 q1 0 dc {dcop*q1*vdd} pwl(0 0 0.5u {q1*vdd})
Vq0 q0 0 dc {dcop*q0*vdd} pwl(0 0 0.5u {q0*vdd})
Vq2b q2b 0 dc {dcop*nq2*vdd} pwl(0 0 0.5u {nq2*vdd})
Vq1b q1b 0 dc {dcop*nq1*vdd} pwl(0 0 0.5u {nq1*vdd})
Vq0b q0b 0 dc {dcop*nq0*vdd} pwl(0 0 0.5u {nq0*vdd})

* bias
XPTAT vdd 0 en enb iptat ptat_core
XBIAS vdd 0 en enb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b q0 q1 q2 q0b q1b q2b
+ iptat ib1 ib2 ib3 ibx1 ibx2 idc vref bias_mirror

* I_DC into its splitter diodes
XMRC idc idc rm 0 sg13_hv_nmos w=10u l=1u ng=2
XMR rm rm 0 0 sg13_hv_nmos w=10u l=1u ng=2

* CCCII1 and its reference, z into a next-stage input
XC1 vdd 0 en enb ib1 vref x1 z1 cccii_n
XR1 vdd 0 en enb ibx1 vref x1 xref
XL1 vdd 0 z1 next_stage

* CCCII2 and its reference
XC2 vdd 0 en enb ib2 vref x2 z2 cccii_p
XR2 vdd 0 en enb ibx2 vref x2 xref
XL2 vdd 0 z2 next_stage

* CCCII3 on a capacitor like C1, behind its lead resistor
XC3 vdd 0 en enb ib3 vref x3 z3 cccii_d
XL3 vdd 0 z3 next_stage
XRS3 x3 c3 0 rppd w=5u l=2.1u b=0
XC3A c3 0 cap_cmim w=40.8u l=40.8u
XC3B c3 0 cap_cmim w=40.8u l=40.8u
XC3C c3 0 cap_cmim w=40.8u l=40.8u
XC3D c3 0 cap_cmim w=40.8u l=40.8u

* Break-resistor replicas
* Driven with 1 A each, their voltages are the resistances of the breaks at this corner,
* so a current of 1 A across a break equals a series source of that many volts.
XRCALB rcalb 0 0 rppd w=10e-6 l=1e-6 b=0
Ircalb 0 rcalb dc 0 ac 1
XRCALG rcalg 0 0 rppd w=1e-6 l=2e-6 b=0
Ircalg 0 rcalg dc 0 ac 1

.include tb/next_stage.spice

.control
set num_threads=1
.endc
.end
