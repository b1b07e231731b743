motbiq capacitor bank bench

* drive each side alone, the other side held at AC ground
Vn1 a1 0 dc 1 ac 1
Vg2 a2 0 dc 1 ac 0
XA a1 a2 0 capbank
Vg1 b1 0 dc 1 ac 0
Vn2 b2 0 dc 1 ac 1
XB b1 b2 0 capbank

.control
set num_threads=1
ac lin 1 10.7e6 10.7e6

* read each capacitance from the reactance, so the lead resistor drops out
let omega = 2 * pi * frequency
let z1 = -1 / i(vn1)
let z2 = -1 / i(vn2)
let c1_pf = -1e12 / (omega * imag(z1))
let c2_pf = -1e12 / (omega * imag(z2))
let rs1_ohm = real(z1)
let rs2_ohm = real(z2)
let ratio = c1_pf / c2_pf
let match_pct = 100 * abs(ratio - 1)
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "ratio = $&ratio"
echo "match_pct = $&match_pct"
echo "rs1_ohm = $&rs1_ohm"
echo "rs2_ohm = $&rs2_ohm"
.endc
.end
