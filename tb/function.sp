motbiq function bench

* BP, Q setting 2, trim code 24
.param dcop=1
.param tpd=1 pdnext=0
.param pd=0 fs2=0 fs1=1 fs0=0 qs2=0 qs1=1 qs0=0
.param tr5=0 tr4=1 tr3=1 tr2=0 tr1=0 tr0=0
.include tb/pins.inc
.include tb/mixer.spice
.include tb/next_stage.spice
.include spice/motbiq.spice

* LO 50 MHz, RF tones giving IF tones at 10.7 and 32.1 MHz
.param flo=50e6 frf1=60.7e6 frf2=82.1e6
.param locm=1.6 loswing=0.15 rfcm=1.1 arf=20m

* supply
Vdd vdd 0 dc {dcop*vdd} pwl(0 0 0.5u {vdd})

* square LO with 1 ns edges through 50 ohm
Vlocm locm 0 dc {dcop*locm} pwl(0 0 0.5u {locm})
Vlop lops locm pulse({-loswing} {loswing} 0 1n 1n {0.5/flo - 1n} {1/flo})
Vlon lons locm pulse({loswing} {-loswing} 0 1n 1n {0.5/flo - 1n} {1/flo})
Rlop lops lop 50
Rlon lons lon 50

* RF tones in antiphase through 50 ohm
Vrfcm rfcm 0 dc {dcop*rfcm} pwl(0 0 0.5u {rfcm})
Vrfp1 rfcm rfp1 sin(0 {arf} {frf1})
Vrfp2 rfp1 rfps sin(0 {arf} {frf2})
Vrfn1 rfcm rfn1 sin(0 {-arf} {frf1})
Vrfn2 rfn1 rfns sin(0 {-arf} {frf2})
Rrfp rfps rfp 50
Rrfn rfns rfn 50

* mixer into the IP, next stage on the output
XMIX vdd 0 lop lon rfp rfn mix mixer
Vin mix iin 0
XDUT vdd vdd_logic 0 iin iout pd fsel2 fsel1 fsel0 qsel2 qsel1 qsel0
+ trim5 trim4 trim3 trim2 trim1 trim0 motbiq
Vout iout iout_l 0
XLOAD vdd 0 iout_l next_stage

.save i(vin) i(vout)
.control
set num_threads=1
* 10 IF periods after 0.6 us of settling from the powered-up state
tran 0.5n 1.5346u 0.6u 0.5n
wrdata function_tran.txt i(vin) i(vout)
.endc
.end
