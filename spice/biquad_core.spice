* Biquad core

.subckt biquad_core vdd vss en enb ib1 ib2 ib3 ibx1 ibx2 vref n1 n2 iout

* integrators
* CCCII1 drives C1 through its z- output, CCCII2 drives C2 through z+
X1 vdd vss ib1 n2 xr1 n1 cccii_n
X2 vdd vss ib2 n1 xr2 n2 cccii_p

* damping and output
X3 vdd vss en enb ib3 vref n1 iout cccii_d

* x-port references, one each so the two x ports do not couple
XR1 vdd vss ibx1 vref xr1 xref
XR2 vdd vss ibx2 vref xr2 xref

* C1 with its lead resistor
* Rs of about 120 ohm cancels the conveyors' and references' excess phase at f0.
* Being rppd like the PTAT resistor, it keeps its ratio to R over corners and trim.
XRS1 n1 c1 vss rppd w=5u l=2.1u b=0
XC1A c1 vss cap_cmim w=40.8u l=40.8u
XC1B c1 vss cap_cmim w=40.8u l=40.8u
XC1C c1 vss cap_cmim w=40.8u l=40.8u
XC1D c1 vss cap_cmim w=40.8u l=40.8u

* C2 with its lead resistor
XRS2 n2 c2 vss rppd w=5u l=2.1u b=0
XC2A c2 vss cap_cmim w=40.8u l=40.8u
XC2B c2 vss cap_cmim w=40.8u l=40.8u
XC2C c2 vss cap_cmim w=40.8u l=40.8u
XC2D c2 vss cap_cmim w=40.8u l=40.8u
.ends
