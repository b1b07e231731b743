* Biquad core

.subckt biquad_core vdd vss en enb ib1 ib2 ib3 ibx1 ibx2 vref n1 n2 iout

* integrators
* CCCII1 drives C1 through its z- output, CCCII2 drives C2 through z+
X1 vdd vss en enb ib1 n2 xr1 n1 cccii_n
X2 vdd vss en enb ib2 n1 xr2 n2 cccii_p

* damping and output
X3 vdd vss en enb ib3 vref n1 iout cccii_d

* x-port references, one each so the two x ports do not couple
XR1 vdd vss en enb ibx1 vref xr1 xref
XR2 vdd vss en enb ibx2 vref xr2 xref

* C1 and C2, each four cap_cmim units behind an rppd lead resistor Rs
* Rs of about 120 ohm cancels the conveyors' and references' excess phase at f0.
* Being rppd like the PTAT resistor, it keeps its ratio to R over corners and trim.
XCAP n1 n2 vss capbank
.ends
