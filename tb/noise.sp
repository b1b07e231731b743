motbiq noise bench

* BP, Q setting 2, trim code 24
.param tpd=1 pdnext=0
.param pd=0 fs2=0 fs1=1 fs0=0 qs2=0 qs1=1 qs0=0
.param tr5=0 tr4=1 tr3=1 tr2=0 tr1=0 tr0=0
.param dcop=1
.include tb/dut.inc

.control
set num_threads=1

* find f0 on the BP response
ac dec 400 1e6 100e6
let mag = abs(i(vout))
let level = vecmax(mag)*0.9999
meas ac fpeak when mag=level rise=1
let fp = fpeak

* density at f0, sense is 1 V per A
noise v(sense) Iin lin 1 $&fp $&fp
let density_pa = onoise_spectrum*1e12
echo "density_pa = $&density_pa"

* total from 1 to 100 MHz
noise v(sense) Iin dec 50 1e6 100e6
let total_na = onoise_total*1e9
echo "total_na = $&total_na"

* keep the output spectrum of the second run for the datasheet
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
