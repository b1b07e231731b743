PTAT core start-up
* Supply ramp with the enable following the supply, PTAT core into the bias mirror

.option reltol=1e-4 method=gear
.param ramp=0.2u

vdd vdd 0 pwl(0 0 {ramp} {vdd})
ven en 0 pwl(0 0 {ramp} {vdd})
venb enb 0 0

* trim code 24 and Q 2, high bits following the supply
vhigh high 0 pwl(0 0 {ramp} {vdd})
vlow low 0 0

xcore vdd 0 en enb ptat ptat_core
vsense ptat iptat 0
xbias vdd 0 en enb low low low high high low high high high low low high
+ low high low high low high iptat ib1 ib2 ib3 ibx1 ibx2 idc vref bias_mirror

* next stages: two stacked npn13G2 diodes on each IB output, an hv NMOS diode on idc
.subckt vbe2 in vss
xtop in in mid vss npn13G2 Nx=1
xbottom mid mid vss vss npn13G2 Nx=1
.ends
xload1 ib1 0 vbe2
xload2 ib2 0 vbe2
xload3 ib3 0 vbe2
xload4 ibx1 0 vbe2
xload5 ibx2 0 vbe2
xload6 idc idc 0 0 sg13_hv_nmos w=10u l=1u ng=2

.save i(vsense)

.control
set num_threads=1
echo "running the supply ramp"
tran 2n 10u

let unset = -1e30
let final = unset
meas tran final avg i(vsense) from=9u to=10u
* last time outside the 1% band
if final > 0
  let outside = abs(i(vsense) - final) gt 0.01*final
  let settle_us = vecmax(time*outside)*1e6
  echo "settle_us = $&settle_us"
end
.endc
.end
