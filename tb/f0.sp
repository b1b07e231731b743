motbiq f0 bench

* BP, Q setting 2, trim code 24
.param pd=0 fs2=0 fs1=1 fs0=0 qs2=0 qs1=1 qs0=0
.param tr5=0 tr4=1 tr3=1 tr2=0 tr1=0 tr0=0
.include tb/pins_static.inc
.include tb/next_stage.spice
.include spice/biquad_core.spice
.include spice/motbiq.spice

* supply
Vdd vdd 0 dc {vdd} pwl(0 0 0.5u {vdd})

* input through a 100 kohm source impedance, next stage on the output
Iin 0 iin dc 0 ac 1
Rsrc iin 0 100k
XDUT vdd vdd_logic 0 iin iout pd fsel2 fsel1 fsel0 qsel2 qsel1 qsel0
+ trim5 trim4 trim3 trim2 trim1 trim0 motbiq
Vout iout iout_l 0
XLOAD vdd 0 iout_l next_stage

.control
set num_threads=1

ac dec 400 1e6 100e6
let h = i(vout)
wrdata f0_ac.txt h
.endc
.end
