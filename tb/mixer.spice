* Gilbert cell test mixer

.subckt mixer vdd vss lop lon rfp rfn out

* tail reference
* The resistor is rppd rather than rhigh, because rhigh spreads by about a third over the corners.
xrref vdd bias vss rppd w=0.5u l=170u
xnref1 bias bias vss vss sg13_hv_nmos w=20u l=2u ng=4
xnref2 bias bias vss vss sg13_hv_nmos w=20u l=2u ng=4

* tail sinks and degeneration
* The wide long sinks keep their saturation voltage near 0.1 V, because the emitters sit near 0.3 V at the slow corner.
xtailp emp bias vss vss sg13_hv_nmos w=20u l=2u ng=4
xtailn emn bias vss vss sg13_hv_nmos w=20u l=2u ng=4
* About 20 kohm between the emitters sets the conversion gain near 50 uS and keeps the pair linear at 40 mV.
xrdegen emp emn vss rppd w=0.5u l=39u

* RF pair
xqrfp cp rfp emp vss npn13G2 Nx=1
xqrfn cn rfn emn vss npn13G2 Nx=1

* switching quad
xqsw1 colp lop cp vss npn13G2 Nx=1
xqsw2 coln lon cp vss npn13G2 Nx=1
xqsw3 colp lon cn vss npn13G2 Nx=1
xqsw4 coln lop cn vss npn13G2 Nx=1

* PMOS fold of both halves
xpdp colp colp vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2
xpop out colp vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2
xpdn coln coln vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2
xpon sub coln vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2

* NMOS mirror subtracts the negative half
* The narrow long pair holds its diode near 0.9 V, the middle of the load's range, so the halves cancel within 0.2 uA for an output anywhere from 0.7 to 1 V.
xnsub sub sub vss vss sg13_hv_nmos w=5u l=2u ng=1
xnout out sub vss vss sg13_hv_nmos w=5u l=2u ng=1

.ends mixer
