motbiq THD bench

* BP, Q setting 2, trim code 24, 2 uA peak tone at the corner's f0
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
let f0_mhz = fp/1e6
echo "f0_mhz = $&f0_mhz"

* Norton amplitude that puts 2 uA peak into iin at f0
let entering = abs(i(vsrc))
meas ac share find entering at=$&fp
let drive = 2u/share

* tone at f0, 12 periods after 0.5 us of settling
alter @iin[sin] [ 0 $&drive $&fp ]
let tstop = 0.5u + 12/fp
let tstep = 1/(fp*100)
let tlast = tstop - 4/fp
set window = ( $&tlast $&tstop )
tran $&tstep $&tstop 0 $&tstep
wrdata thd_tran.txt i(vout)

* peak current that entered iin over the last 4 periods
meas tran inmax max i(vsrc) from=$window[1] to=$window[2]
meas tran inmin min i(vsrc) from=$window[1] to=$window[2]
let iin_peak_ua = (inmax - inmin)/2*1e6
echo "iin_peak_ua = $&iin_peak_ua"
.endc
.end
