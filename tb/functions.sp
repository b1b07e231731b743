motbiq function responses bench

* BP, Q setting 2, trim code 24; the bench script sets the function pins for each run
.param tpd=1 pdnext=0
.param pd=0 fs2=0 fs1=1 fs0=0 qs2=0 qs1=1 qs0=0
.param tr5=0 tr4=1 tr3=1 tr2=0 tr1=0 tr0=0
.param dcop=1
.include tb/dut.inc

.control
set num_threads=1
ac dec 100 0.5e6 100e6
let h = i(vout)
wrdata functions_ac.txt h
.endc
.end
