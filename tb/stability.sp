Loop stability
* Every loop is opened by double injection (Middlebrook) in two AC runs, one with a
* series voltage and one with a shunt current, and its loop gain T is formed from both.

.option reltol=1e-4

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

*** PTAT core loop: circuit
* The loop is opened across the gate-line resistor RG of the core (ga to gab). A current
* of 1/RG in parallel with RG equals a 1 V series source, so the core itself is unchanged.
xcore vdd 0 en enb iptat ptat_core
vload iptat 0 0.8
.nodeset v(xcore.vb)=0.72 v(xcore.c2)=0.72 v(xcore.c3)=0.72 v(xcore.e2)=0.055 v(xcore.ng)=1.6
+ v(xcore.ga)=1.7 v(xcore.gab)=1.7 v(xcore.gc)=1.35 v(xcore.p1)=2.2 v(xcore.p2)=2.2
+ v(xcore.p3)=2.2 v(xcore.st)=0
iptat_series xcore.ga xcore.gab dc 0 ac 0
iptat_shunt 0 xcore.ga dc 0 ac 0

.control
set num_threads=1
let unset = -1e30

*** PTAT core loop: analysis
echo "opening the PTAT core loop"
let rg = 587
let acmag = 1/rg
alter iptat_series acmag = $&acmag
ac dec 20 1k 10g
let tv = -v(xcore.ga)/(v(xcore.ga) + 1)
alter iptat_series acmag = 0
alter iptat_shunt acmag = 1
ac dec 20 1k 10g
let forward = (v(xcore.ga) - v(xcore.gab))/rg
let ti = -(1 - forward)/forward
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
alter iptat_shunt acmag = 0

* The core is a positive-feedback loop, so T is near -1/(1 + ln 8) at DC.
let tmag = abs(t)
let ptat_loop_gain_db = db(tmag[0])
let ptat_loop_peak_db = db(vecmax(tmag))
echo "ptat_loop_gain_db = $&ptat_loop_gain_db"
echo "ptat_loop_peak_db = $&ptat_loop_peak_db"

* Find the unity-gain crossing, if any, and the phase distance from -1 there.
* A loop whose gain stays below one at every frequency has no crossing and is given 180.
let tdb = db(tmag)
let fc = unset
if vecmax(tmag) >= 1
  meas ac fc when tdb=0 cross=1
  if fc > unset
    let phase = 180/pi*cph(t)
    meas ac phase_at_fc find phase at=$&fc
    let margin = 180 - abs(phase_at_fc)
    echo "phase_margin_deg = $&margin"
  end
else
  echo "phase_margin_deg = 180"
end
.endc
.end
