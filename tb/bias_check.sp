Bias mirror check
* PTAT core into the bias mirror, trim sweep, Q steps, load ends, then power-down

.option reltol=1e-4 method=gear
.param t0=2u slot=0.5u edge=10n
.param tq={t0 + 64*slot}
.param tl={tq + 4u}
.param tpd={tl + 3u}

* supplies, one for each cell
vddc vddc 0 pwl(0 0 0.2u {vdd})
vddb vddb 0 pwl(0 0 0.2u {vdd})
ven en 0 pwl(0 0 0.2u {vdd} {tpd} {vdd} {tpd + edge} 0)
venb enb 0 pwl(0 0 {tpd} 0 {tpd + edge} {vdd})

* trim counter, one code per slot, then code 24 held for the Q and load steps
vt0 t0 0 pulse(0 {vdd} {t0 + slot} {edge} {edge} {slot - edge} {2*slot} 32)
vt1 t1 0 pulse(0 {vdd} {t0 + 2*slot} {edge} {edge} {2*slot - edge} {4*slot} 16)
vt2 t2 0 pulse(0 {vdd} {t0 + 4*slot} {edge} {edge} {4*slot - edge} {8*slot} 8)
vt3 t3 t3h pulse(0 {vdd} {t0 + 8*slot} {edge} {edge} {8*slot - edge} {16*slot} 4)
vt3h t3h 0 pwl(0 0 {tq} 0 {tq + edge} {vdd})
vt4 t4 t4h pulse(0 {vdd} {t0 + 16*slot} {edge} {edge} {16*slot - edge} {32*slot} 2)
vt4h t4h 0 pwl(0 0 {tq} 0 {tq + edge} {vdd})
vt5 t5 0 pulse(0 {vdd} {t0 + 32*slot} {edge} {edge} {32*slot - edge} {64*slot} 1)
vt0b t0b 0 pulse({vdd} 0 {t0 + slot} {edge} {edge} {slot - edge} {2*slot} 32)
vt1b t1b 0 pulse({vdd} 0 {t0 + 2*slot} {edge} {edge} {2*slot - edge} {4*slot} 16)
vt2b t2b 0 pulse({vdd} 0 {t0 + 4*slot} {edge} {edge} {4*slot - edge} {8*slot} 8)
vt3b t3b t3bh pulse({vdd} 0 {t0 + 8*slot} {edge} {edge} {8*slot - edge} {16*slot} 4)
vt3bh t3bh 0 pwl(0 0 {tq} 0 {tq + edge} {-vdd})
vt4b t4b t4bh pulse({vdd} 0 {t0 + 16*slot} {edge} {edge} {16*slot - edge} {32*slot} 2)
vt4bh t4bh 0 pwl(0 0 {tq} 0 {tq + edge} {-vdd})
vt5b t5b 0 pulse({vdd} 0 {t0 + 32*slot} {edge} {edge} {32*slot - edge} {64*slot} 1)

* Q setting 1 during the sweep, then 7, 4, 2 and 1, one microsecond each
vq0 q0 0 pwl(0 {vdd} {tq + 1u} {vdd} {tq + 1u + edge} 0 {tq + 3u} 0 {tq + 3u + edge} {vdd})
vq1 q1 0 pwl(0 0 {tq} 0 {tq + edge} {vdd} {tq + 1u} {vdd} {tq + 1u + edge} 0 {tq + 2u} 0 {tq + 2u + edge} {vdd} {tq + 3u} {vdd} {tq + 3u + edge} 0)
vq2 q2 0 pwl(0 0 {tq} 0 {tq + edge} {vdd} {tq + 2u} {vdd} {tq + 2u + edge} 0)
vq0b q0b 0 pwl(0 0 {tq + 1u} 0 {tq + 1u + edge} {vdd} {tq + 3u} {vdd} {tq + 3u + edge} 0)
vq1b q1b 0 pwl(0 {vdd} {tq} {vdd} {tq + edge} 0 {tq + 1u} 0 {tq + 1u + edge} {vdd} {tq + 2u} {vdd} {tq + 2u + edge} 0 {tq + 3u} 0 {tq + 3u + edge} {vdd})
vq2b q2b 0 pwl(0 {vdd} {tq} {vdd} {tq + edge} 0 {tq + 2u} 0 {tq + 2u + edge} {vdd})

* loads at their nominal level, then at the low and the high end of their range
vib1 ib1 0 pwl(0 1.5 {tl} 1.5 {tl + edge} 1.2 {tl + 1u} 1.2 {tl + 1u + edge} 1.75 {tl + 2u} 1.75 {tl + 2u + edge} 1.5)
vib2 ib2 0 pwl(0 1.5 {tl} 1.5 {tl + edge} 1.2 {tl + 1u} 1.2 {tl + 1u + edge} 1.75 {tl + 2u} 1.75 {tl + 2u + edge} 1.5)
vib3 ib3 0 pwl(0 1.5 {tl} 1.5 {tl + edge} 1.2 {tl + 1u} 1.2 {tl + 1u + edge} 1.75 {tl + 2u} 1.75 {tl + 2u + edge} 1.5)
vibx1 ibx1 0 pwl(0 1.5 {tl} 1.5 {tl + edge} 1.2 {tl + 1u} 1.2 {tl + 1u + edge} 1.75 {tl + 2u} 1.75 {tl + 2u + edge} 1.5)
vibx2 ibx2 0 pwl(0 1.5 {tl} 1.5 {tl + edge} 1.2 {tl + 1u} 1.2 {tl + 1u + edge} 1.75 {tl + 2u} 1.75 {tl + 2u + edge} 1.5)
vidc idc 0 pwl(0 0.9 {tl} 0.9 {tl + edge} 0.8 {tl + 1u} 0.8 {tl + 1u + edge} 1.0 {tl + 2u} 1.0 {tl + 2u + edge} 0.9)

* base current of the npn13G2 loads on vref, about 100 nA
rref vref 0 11.7meg

xcore vddc 0 en enb ptat ptat_core
vsense ptat iptat 0
xbias vddb 0 en enb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b q0 q1 q2 q0b q1b q2b
+ iptat ib1 ib2 ib3 ibx1 ibx2 idc vref bias_mirror

.save i(vsense) i(vddc) i(vddb) i(vib1) i(vib2) i(vib3) i(vibx1) i(vibx2) i(vidc) v(vref)

.control
set num_threads=1
echo "running bias mirror transient"
tran 5n 55u

let unset = -1e30
let t0 = 2u
let slot = 0.5u
let tq = t0 + 64*slot
let tl = tq + 4u
let tpd = tl + 3u

* trim sweep, IB from ib1 at the end of each slot
echo "measuring the trim sweep"
let ib = vector(64)
let ib = ib*0 + unset
let code = 0
while code < 64
  let tf = t0 + code*slot + 0.35u
  let tt = t0 + code*slot + 0.48u
  let x = unset
  meas tran x avg i(vib1) from=$&tf to=$&tt
  let ib[code] = x
  let code = code + 1
end
let x = unset
meas tran x avg i(vsense) from=$&tf to=$&tt
let iptat = x

if iptat > 0
  let i_ptat_ua = iptat*1e6
  echo "i_ptat_ua = $&i_ptat_ua"
end
if vecmin(ib) > 0
  let ib_code0_ua = ib[0]*1e6
  let ib_code24_ua = ib[24]*1e6
  let ib_code63_ua = ib[63]*1e6
  echo "ib_code0_ua = $&ib_code0_ua"
  echo "ib_code24_ua = $&ib_code24_ua"
  echo "ib_code63_ua = $&ib_code63_ua"
  let lsb = (ib[63] - ib[0])/63
  let dnl = 0
  let code = 0
  while code < 63
    let step = abs((ib[code + 1] - ib[code])/lsb - 1)
    if step > dnl
      let dnl = step
    end
    let code = code + 1
  end
  echo "dnl_lsb = $&dnl"
  if iptat > 0
    let m_code0 = ib[0]/iptat
    let m_code24 = ib[24]/iptat
    let m_code63 = ib[63]/iptat
    echo "m_code0 = $&m_code0"
    echo "m_code24 = $&m_code24"
    echo "m_code63 = $&m_code63"
  end
end

* Q steps at code 24, in the order 7, 4, 2, 1
echo "measuring the Q steps"
let qset = vector(4)
let qset[0] = 7
let qset[1] = 4
let qset[2] = 2
let qset[3] = 1
let ib3 = vector(4)
let ibq = vector(4)
let step = 0
while step < 4
  let tf = tq + step*1u + 0.8u
  let tt = tq + step*1u + 0.98u
  let x = unset
  meas tran x avg i(vib3) from=$&tf to=$&tt
  let ib3[step] = x
  let x = unset
  meas tran x avg i(vib1) from=$&tf to=$&tt
  let ibq[step] = x
  let step = step + 1
end
if vecmin(ib3) > 0
  if vecmin(ibq) > 0
    let ib3_q7_ua = ib3[0]*1e6
    let ib3_q4_ua = ib3[1]*1e6
    let ib3_q2_ua = ib3[2]*1e6
    let ib3_q1_ua = ib3[3]*1e6
    echo "ib3_q1_ua = $&ib3_q1_ua"
    echo "ib3_q2_ua = $&ib3_q2_ua"
    echo "ib3_q4_ua = $&ib3_q4_ua"
    echo "ib3_q7_ua = $&ib3_q7_ua"
    let qerr = 100*abs(qset*ib3/ibq - 1)
    let q_ratio_error_pct = vecmax(qerr)
    echo "q_ratio_error_pct = $&q_ratio_error_pct"
  end
end

* untrimmed copies and vref at code 24, Q 2
let tf = tq + 2.8u
let tt = tq + 2.98u
let vx1 = unset
let vx2 = unset
let vdc = unset
let vr = unset
let idd = unset
meas tran vx1 avg i(vibx1) from=$&tf to=$&tt
meas tran vx2 avg i(vibx2) from=$&tf to=$&tt
meas tran vdc avg i(vidc) from=$&tf to=$&tt
meas tran vr avg v(vref) from=$&tf to=$&tt
meas tran idd avg i(vddb) from=$&tf to=$&tt
if vx1 > unset
  if vx2 > unset
    if vdc > unset
      if iptat > 0
        let ibx1_ratio = vx1/iptat
        let ibx2_ratio = vx2/iptat
        let idc_ratio = vdc/iptat
        echo "ibx1_ratio = $&ibx1_ratio"
        echo "ibx2_ratio = $&ibx2_ratio"
        echo "idc_ratio = $&idc_ratio"
      end
      if idd > unset
        if vecmin(ib3) > 0
          let own_ua = (-idd - 2*ibq[2] - ib3[2] - vx1 - vx2 - vdc)*1e6
          echo "own_supply_ua = $&own_ua"
        end
      end
    end
  end
end
if vr > unset
  echo "vref_v = $&vr"
end

* every output at both ends of its load, Q 1, code 24
echo "measuring the load range"
let tm0 = tl - 0.2u
let tm1 = tl - 0.02u
let tlo0 = tl + 0.8u
let tlo1 = tl + 0.98u
let thi0 = tl + 1.8u
let thi1 = tl + 1.98u
let worst = 0
let valid = 1
foreach src vib1 vib2 vib3 vibx1 vibx2 vidc
  let mid = unset
  let lo = unset
  let hi = unset
  meas tran mid avg i($src) from=$&tm0 to=$&tm1
  meas tran lo avg i($src) from=$&tlo0 to=$&tlo1
  meas tran hi avg i($src) from=$&thi0 to=$&thi1
  if mid > unset
    if lo > unset
      if hi > unset
        let dev = 100*max(abs(lo - mid), abs(hi - mid))/abs(mid)
        if dev > worst
          let worst = dev
        end
      else
        let valid = 0
      end
    else
      let valid = 0
    end
  else
    let valid = 0
  end
end
if valid > 0
  echo "load_regulation_pct = $&worst"
end

* power-down, bias mirror supply and its outputs
echo "measuring power-down"
let tf = tpd + 6u
let tt = tpd + 8u
let idd = unset
let iout = unset
meas tran idd avg i(vddb) from=$&tf to=$&tt
let outsum = abs(i(vib1)) + abs(i(vib2)) + abs(i(vib3)) + abs(i(vibx1)) + abs(i(vibx2)) + abs(i(vidc))
meas tran iout max outsum from=$&tf to=$&tt
if idd > unset
  let pd_na = abs(idd)*1e9
  echo "pd_na = $&pd_na"
end
if iout > unset
  let pd_out_na = iout*1e9
  echo "pd_out_na = $&pd_out_na"
end
.endc
.end
