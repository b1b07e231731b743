motbiq x-port reference bench

* supply, enables and static pins through 1 kohm: trim code 24, Q setting 2
Vdd vdd 0 {vdd}
Ren vdd en 1k
Renb enb 0 1k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 vdd t3 1k
Rt4 vdd t4 1k
Rt5 t5 0 1k
Rt0b vdd t0b 1k
Rt1b vdd t1b 1k
Rt2b vdd t2b 1k
Rt3b t3b 0 1k
Rt4b t4b 0 1k
Rt5b vdd t5b 1k
Rq0 q0 0 1k
Rq1 vdd q1 1k
Rq2 q2 0 1k
Rq0b vdd q0b 1k
Rq1b q1b 0 1k
Rq2b vdd q2b 1k

* bias
XPTAT vdd 0 en enb iptat ptat_core
XBIAS vdd 0 en enb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b q0 q1 q2 q0b q1b q2b
+ iptat ib1 ib2 ib3 ibx1 ibx2 idc vref bias_mirror

* the reference, loaded by the x port of CCCII2 as in the core
XREF vdd 0 en enb ibx1 vref out xref
XCONV vdd 0 en enb ib2 vref out z cccii_p
* z into a fixed level, since its copy of the test current must not reach vref
Vz z 0 1.2

* test current into the output
Iac 0 out dc 0 ac 1

* Shunt every node with 1e12 ohm, because without it the operating point stalls at the
* PTAT core's npn13G2 at zero current with low-resistance passives
.option rshunt=1e12

.control
set num_threads=1
op
ac dec 50 1e6 100e6
meas ac zout_ohm find vm(out) at=10.7e6
.endc
.end
