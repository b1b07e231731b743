motbiq model block bench

* supply, the biases of the bias bench, vref and the output level
.param ib1=8.7u ib2=8.7u ib3=4.35u ibx1=8.7u ibx2=8.7u vref=1.16 vout=0.9
Vdd vdd 0 {vdd}
Vvref vref 0 {vref}
Vvout vo 0 {vout}

* CCCII1 and CCCII2 driven at y, x through a probe into its reference, z held
Iy1 vdd ib_y1 {ib1}
Vy1 y1 0 dc {vref} ac 1
X1 vdd 0 vdd 0 ib_y1 y1 x1 z1 cccii_n
Vx1 x1 xr1 0
Ir1 vdd ibr1 {ibx1}
XR1 vdd 0 vdd 0 ibr1 vref xr1 xref
Vz1 z1 0 {vref}
Iy2 vdd ib_y2 {ib2}
Vy2 y2 0 dc {vref} ac 1
X2 vdd 0 vdd 0 ib_y2 y2 x2 z2 cccii_p
Vx2 x2 xr2 0
Ir2 vdd ibr2 {ibx2}
XR2 vdd 0 vdd 0 ibr2 vref xr2 xref
Vz2 z2 0 {vref}

* the same pair driven at z, for the output admittance
Iw1 vdd ib_w1 {ib1}
Iq1 vdd ibq1 {ibx1}
XW1 vdd 0 vdd 0 ib_w1 vref xw1 zw1 cccii_n
XQ1 vdd 0 vdd 0 ibq1 vref xw1 xref
Vzw1 zw1 0 dc {vref} ac 1
Iw2 vdd ib_w2 {ib2}
Iq2 vdd ibq2 {ibx2}
XW2 vdd 0 vdd 0 ib_w2 vref xw2 zw2 cccii_p
XQ2 vdd 0 vdd 0 ibq2 vref xw2 xref
Vzw2 zw2 0 dc {vref} ac 1

* CCCII3 driven at x, y at vref, z into the output level
I3 vdd ib_3 {ib3}
Vx3 x3 0 dc {vref} ac 1
X3 vdd 0 vdd 0 ib_3 vref x3 z3 cccii_d
Vz3 z3 vo 0

* capacitor bank, each side driven alone
Vc1 a1 0 dc {vref} ac 1
Vc2 a2 0 {vref}
XCA a1 a2 0 capbank
Vd1 b1 0 {vref}
Vd2 b2 0 dc {vref} ac 1
XCB b1 b2 0 capbank

.control
set num_threads=1
op

* probe currents at 100e3
ac lin 1 100e3 100e3
foreach probe vy1 vx1 vz1 vy2 vx2 vz2 vzw1 vzw2 vx3 vz3 vc1 vd2
  let value = i($probe)
  let re = real(value)
  let im = imag(value)
  echo "lo_{$probe}_re = $&re"
  echo "lo_{$probe}_im = $&im"
end

* probe currents at 10.7e6
ac lin 1 10.7e6 10.7e6
foreach probe vy1 vx1 vz1 vy2 vx2 vz2 vzw1 vzw2 vx3 vz3 vc1 vd2
  let value = i($probe)
  let re = real(value)
  let im = imag(value)
  echo "f0_{$probe}_re = $&re"
  echo "f0_{$probe}_im = $&im"
end
.endc
.end
