Loop stability
* Every loop is opened by double injection (Middlebrook) in two AC runs, one with a
* series voltage and one with a shunt current, and its loop gain T is formed from both.
* The shunt run counts the return current from the driven side into the break, so Ti is
* (1 - forward)/forward. With the opposite sign T is wrong wherever the gate or base
* side draws current.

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

*** Conveyor and reference bias
* IB and the reference bias follow I_PTAT of the corner, told apart by the supply.
.param ibias = {vdd < 2.45 ? 6.86u : vdd > 2.55 ? 11.85u : 8.95u}
vmid mid 0 1.16

*** Loop-break resistor replica
* The conveyors' RB and the references' RD are this rppd. Driven with 1 A, its voltage is the
* resistance, so each series injection of 1 A across a break equals a source of v(rcal) volts.
xrcal rcal 0 0 rppd w=10e-6 l=1e-6 b=0
ircal 0 rcal dc 0 ac 1

*** CCCII1 with XR1: circuit
* Both loops of the pair are measured here, each with the other one closed.
ibias1 vdd ib1 dc {ibias}
xc1 vdd 0 en enb ib1 mid x1 mid cccii_n
ibiasx1 vdd ibx1 dc {ibias}
xr1 vdd 0 en enb ibx1 mid x1 xref
icccii1_series xc1.u xc1.ub dc 0 ac 0
icccii1_shunt 0 xc1.u dc 0 ac 0
ixref1_series xr1.outm x1 dc 0 ac 0
ixref1_shunt 0 xr1.outm dc 0 ac 0

*** CCCII2 with XR2: circuit
ibias2 vdd ib2 dc {ibias}
xc2 vdd 0 en enb ib2 mid x2 mid cccii_p
ibiasx2 vdd ibx2 dc {ibias}
xr2 vdd 0 en enb ibx2 mid x2 xref
icccii2_series xc2.u xc2.ub dc 0 ac 0
icccii2_shunt 0 xc2.u dc 0 ac 0
ixref2_series xr2.outm x2 dc 0 ac 0
ixref2_shunt 0 xr2.outm dc 0 ac 0

*** CCCII3 on C1 at IB: circuit
ibias3 vdd ib3 dc {ibias}
xc3 vdd 0 en enb ib3 mid x3 mid cccii_p
xrs3 x3 c3 0 rppd w=5u l=2.1u b=0
xc3a c3 0 cap_cmim w=40.8u l=40.8u
xc3b c3 0 cap_cmim w=40.8u l=40.8u
xc3c c3 0 cap_cmim w=40.8u l=40.8u
xc3d c3 0 cap_cmim w=40.8u l=40.8u
icccii3_series xc3.u xc3.ub dc 0 ac 0
icccii3_shunt 0 xc3.u dc 0 ac 0

*** CCCII3 on C1 at IB/7, Q setting 7: circuit
ibias3q7 vdd ib3q7 dc {ibias/7}
xc3q7 vdd 0 en enb ib3q7 mid x3q7 mid cccii_p
xrs3q7 x3q7 c3q7 0 rppd w=5u l=2.1u b=0
xc3q7a c3q7 0 cap_cmim w=40.8u l=40.8u
xc3q7b c3q7 0 cap_cmim w=40.8u l=40.8u
xc3q7c c3q7 0 cap_cmim w=40.8u l=40.8u
xc3q7d c3q7 0 cap_cmim w=40.8u l=40.8u
icccii3_q7_series xc3q7.u xc3q7.ub dc 0 ac 0
icccii3_q7_shunt 0 xc3q7.u dc 0 ac 0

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
let ti = (1 - forward)/forward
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

*** CCCII1 class-AB loop: analysis
echo "opening the CCCII1 class-AB loop"
alter icccii1_series acmag = 1
ac dec 40 1k 10g
let tv = -v(xc1.u)/(v(xc1.u) + v(rcal))
set tv = "{$curplot}.tv"
alter icccii1_series acmag = 0
alter icccii1_shunt acmag = 1
ac dec 40 1k 10g
let forward = (v(xc1.u) - v(xc1.ub))/v(rcal)
let ti = (1 - forward)/forward
let t = ($tv*ti - 1)/($tv + ti + 2)
alter icccii1_shunt acmag = 0
set cccii1 = "{$curplot}.t"

*** XR1 follower loop: analysis
echo "opening the XR1 follower loop"
alter ixref1_series acmag = 1
ac dec 40 1k 10g
let tv = -v(xr1.outm)/(v(xr1.outm) + v(rcal))
set tv = "{$curplot}.tv"
alter ixref1_series acmag = 0
alter ixref1_shunt acmag = 1
ac dec 40 1k 10g
let forward = (v(xr1.outm) - v(x1))/v(rcal)
let ti = (1 - forward)/forward
let t = ($tv*ti - 1)/($tv + ti + 2)
alter ixref1_shunt acmag = 0
set xref1 = "{$curplot}.t"

*** CCCII2 class-AB loop: analysis
echo "opening the CCCII2 class-AB loop"
alter icccii2_series acmag = 1
ac dec 40 1k 10g
let tv = -v(xc2.u)/(v(xc2.u) + v(rcal))
set tv = "{$curplot}.tv"
alter icccii2_series acmag = 0
alter icccii2_shunt acmag = 1
ac dec 40 1k 10g
let forward = (v(xc2.u) - v(xc2.ub))/v(rcal)
let ti = (1 - forward)/forward
let t = ($tv*ti - 1)/($tv + ti + 2)
alter icccii2_shunt acmag = 0
set cccii2 = "{$curplot}.t"

*** XR2 follower loop: analysis
echo "opening the XR2 follower loop"
alter ixref2_series acmag = 1
ac dec 40 1k 10g
let tv = -v(xr2.outm)/(v(xr2.outm) + v(rcal))
set tv = "{$curplot}.tv"
alter ixref2_series acmag = 0
alter ixref2_shunt acmag = 1
ac dec 40 1k 10g
let forward = (v(xr2.outm) - v(x2))/v(rcal)
let ti = (1 - forward)/forward
let t = ($tv*ti - 1)/($tv + ti + 2)
alter ixref2_shunt acmag = 0
set xref2 = "{$curplot}.t"

*** CCCII3 class-AB loop at IB: analysis
echo "opening the CCCII3 class-AB loop at IB"
alter icccii3_series acmag = 1
ac dec 40 1k 10g
let tv = -v(xc3.u)/(v(xc3.u) + v(rcal))
set tv = "{$curplot}.tv"
alter icccii3_series acmag = 0
alter icccii3_shunt acmag = 1
ac dec 40 1k 10g
let forward = (v(xc3.u) - v(xc3.ub))/v(rcal)
let ti = (1 - forward)/forward
let t = ($tv*ti - 1)/($tv + ti + 2)
alter icccii3_shunt acmag = 0
set cccii3 = "{$curplot}.t"

*** CCCII3 class-AB loop at IB/7: analysis
echo "opening the CCCII3 class-AB loop at IB/7"
alter icccii3_q7_series acmag = 1
ac dec 40 1k 10g
let tv = -v(xc3q7.u)/(v(xc3q7.u) + v(rcal))
set tv = "{$curplot}.tv"
alter icccii3_q7_series acmag = 0
alter icccii3_q7_shunt acmag = 1
ac dec 40 1k 10g
let forward = (v(xc3q7.u) - v(xc3q7.ub))/v(rcal)
let ti = (1 - forward)/forward
let t = ($tv*ti - 1)/($tv + ti + 2)
alter icccii3_q7_shunt acmag = 0
set cccii3_q7 = "{$curplot}.t"

*** Conveyor and reference margins
* Every crossing of |T| = 1 is taken and the smallest phase distance from -1 is kept.
* A loop whose gain stays below one is given 180, as for the core.
let t_cccii1 = $cccii1
let t_xref1 = $xref1
let t_cccii2 = $cccii2
let t_xref2 = $xref2
let t_cccii3 = $cccii3
let t_cccii3_q7 = $cccii3_q7
let fr = real(frequency)
let npts = length(fr)
foreach loop cccii1 xref1 cccii2 xref2 cccii3 cccii3_q7
  echo "measuring the margin of $loop"
  let t = t_$loop
  let tdb = db(abs(t))
  let phase = 180/pi*cph(t)
  let gain = tdb[0]
  let peak = vecmax(tdb)
  echo "{$loop}_loop_gain_db = $&gain"
  echo "{$loop}_loop_peak_db = $&peak"
  let margin = unset
  let fc = unset
  let k = 1
  while k < npts
    let d0 = tdb[k-1]
    let d1 = tdb[k]
    if (d0*d1 <= 0) and (d0 <> d1)
      let x = d0/(d0 - d1)
      let pc = phase[k-1] + x*(phase[k] - phase[k-1])
      let m = 180 - abs(pc)
      if (margin = unset) or (m < margin)
        let margin = m
        let fc = 10^(log10(fr[k-1]) + x*(log10(fr[k]) - log10(fr[k-1])))
      end
    end
    let k = k + 1
  end
  if margin > unset
    let fc_mhz = fc/1e6
    echo "{$loop}_unity_gain_mhz = $&fc_mhz"
    echo "phase_margin_deg = $&margin"
  else
    if peak < 0
      echo "phase_margin_deg = 180"
    end
  end
end
.endc
.end
