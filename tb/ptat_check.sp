PTAT core check
* Core output into a held voltage, swept over its output range, then power-down

.option reltol=1e-4 method=gear
.param vout_lo=0.5 vout_hi={vdd-0.5}

* supply and enables
vdd vdd 0 pwl(0 0 0.2u {vdd})
ven en 0 pwl(0 0 0.2u {vdd} 8u {vdd} 8.02u 0)
venb enb 0 pwl(0 0 8u 0 8.02u {vdd})

* output held at the bias mirror's input level, then at both ends of its range
vout out 0 pwl(0 0.8 5u 0.8 5.02u {vout_lo} 6u {vout_lo} 6.02u {vout_hi} 7u {vout_hi} 7.02u 0.8)
vsense out iptat 0

xcore vdd 0 en enb iptat ptat_core

.save i(vsense) i(vdd) v(xcore.vb) v(xcore.c2) v(xcore.e2) v(xcore.c3)

.control
set num_threads=1
echo "running PTAT core transient"
tran 2n 30u

* sentinels stay in place when a measure fails
let unset = -1e30
let i_mid = unset
let i_lo = unset
let i_hi = unset
let i_pd = unset
let vce_on = unset
let vce_off = unset

* output current at each level
meas tran i_mid avg i(vsense) from=4.5u to=5u
meas tran i_lo avg i(vsense) from=5.5u to=6u
meas tran i_hi avg i(vsense) from=6.5u to=7u

* supply current in power-down
meas tran i_pd avg i(vdd) from=28u to=30u

* collector-emitter voltages, active and powered down
let vce = max(v(xcore.c2) - v(xcore.e2), max(v(xcore.vb), v(xcore.c3)))
meas tran vce_on max vce from=1u to=7.9u
meas tran vce_off max vce from=8u to=30u

if i_mid > unset
  let i_ptat_ua = -i_mid * 1e6
  echo "i_ptat_ua = $&i_ptat_ua"
  if i_lo > unset
    if i_hi > unset
      let hold = 100 * max(abs(i_lo - i_mid), abs(i_hi - i_mid)) / abs(i_mid)
      echo "iptat_hold_pct = $&hold"
    end
  end
end
if i_pd > unset
  let pd_na = abs(i_pd) * 1e9
  echo "pd_na = $&pd_na"
end
if vce_on > unset
  if vce_off > unset
    let vce_max_v = max(vce_on, vce_off)
    echo "vce_max_v = $&vce_max_v"
  end
end
.endc
.end
