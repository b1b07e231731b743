Mixer check
* Gilbert cell into a next stage input, RF tones at 60.7 and 82.1 MHz on a 50 MHz LO

.option method=gear reltol=1e-4
.param flo=50e6 frf1=60.7e6 frf2=82.1e6
.param locm=1.6 loswing=0.15 rfcm=1.1 arf=20m
.csparam arf={arf}

vdd vdd 0 {vdd}

* square LO with 1 ns edges
vlocm locm 0 {locm}
vlop lops locm pulse({-loswing} {loswing} 0 1n 1n {0.5/flo - 1n} {1/flo})
vlon lons locm pulse({loswing} {-loswing} 0 1n 1n {0.5/flo - 1n} {1/flo})
rlop lops lop 50
rlon lons lon 50

* RF tones in antiphase, arf on each side
vrfcm rfcm 0 {rfcm}
vrfp1 rfcm rfp1 sin(0 {arf} {frf1})
vrfp2 rfp1 rfps sin(0 {arf} {frf2})
vrfn1 rfcm rfn1 sin(0 {-arf} {frf1})
vrfn2 rfn1 rfns sin(0 {-arf} {frf2})
rrfp rfps rfp 50
rrfn rfns rfn 50

* mixer into a next stage input
xmixer vdd 0 lop lon rfp rfn out mixer
vout out load 0
xload vdd 0 load next_stage

.save i(vout) v(out) v(rfp) v(rfn) v(lop) v(lon)
.save v(xmixer.bias) v(xmixer.sub) v(xmixer.cp) v(xmixer.cn) v(xmixer.colp) v(xmixer.coln) v(xmixer.emp) v(xmixer.emn)

.control
set num_threads=1

echo "running the operating point"
op

* saturation margin of the sinks and mirror outputs, with lop low
let margin = vector(5)
let margin[0] = @n.xmixer.xtailp.nsg13_hv_nmos[vds] - @n.xmixer.xtailp.nsg13_hv_nmos[vdss]
let margin[1] = @n.xmixer.xtailn.nsg13_hv_nmos[vds] - @n.xmixer.xtailn.nsg13_hv_nmos[vdss]
let margin[2] = @n.xmixer.xnout.nsg13_hv_nmos[vds] - @n.xmixer.xnout.nsg13_hv_nmos[vdss]
let margin[3] = @n.xmixer.xpop.nsg13_hv_pmos[vds] - @n.xmixer.xpop.nsg13_hv_pmos[vdss]
let margin[4] = @n.xmixer.xpon.nsg13_hv_pmos[vds] - @n.xmixer.xpon.nsg13_hv_pmos[vdss]
let mos_margin_min_v = vecmin(margin)
let tail_ua = 1e6*@n.xmixer.xtailp.nsg13_hv_nmos[ids]
let out_op_v = v(out)
echo "mos_margin_min_v = $&mos_margin_min_v"
echo "tail_ua = $&tail_ua"
echo "out_op_v = $&out_op_v"

* whole periods: 20 of 10.7 MHz, 60 of 32.1 MHz, ending at 3 us
echo "running the transient"
tran 93.457944p 3u 1.1308411u 0.25n
linearize

echo "measuring the IF tones"
let iout = i(vout)
let t = time
let wif1 = 2*pi*10.7e6
let wif2 = 2*pi*32.1e6
let c1 = mean(iout*cos(wif1*t))
let s1 = mean(iout*sin(wif1*t))
let c2 = mean(iout*cos(wif2*t))
let s2 = mean(iout*sin(wif2*t))
let if1_ua = 2e6*sqrt(c1^2 + s1^2)
let if2_ua = 2e6*sqrt(c2^2 + s2^2)
let out_dc_ua = 1e6*mean(iout)
let rf_amplitude_mv = 2e3*arf
let conversion_gain_us = if1_ua/rf_amplitude_mv*1e3
let flatness_db = 20*log10(if2_ua/if1_ua)
echo "if_10m7_ua = $&if1_ua"
echo "if_32m1_ua = $&if2_ua"
echo "out_dc_ua = $&out_dc_ua"
echo "rf_amplitude_mv = $&rf_amplitude_mv"
echo "conversion_gain_us = $&conversion_gain_us"
echo "flatness_db = $&flatness_db"

echo "measuring the headroom"
let vce = vector(6)
let vce[0] = vecmax(v(xmixer.cp) - v(xmixer.emp))
let vce[1] = vecmax(v(xmixer.cn) - v(xmixer.emn))
let vce[2] = vecmax(v(xmixer.colp) - v(xmixer.cp))
let vce[3] = vecmax(v(xmixer.coln) - v(xmixer.cp))
let vce[4] = vecmax(v(xmixer.colp) - v(xmixer.cn))
let vce[5] = vecmax(v(xmixer.coln) - v(xmixer.cn))
let vce_max_v = vecmax(vce)
let vce[0] = vecmin(v(xmixer.cp) - v(xmixer.emp))
let vce[1] = vecmin(v(xmixer.cn) - v(xmixer.emn))
let vce[2] = vecmin(v(xmixer.colp) - v(xmixer.cp))
let vce[3] = vecmin(v(xmixer.coln) - v(xmixer.cp))
let vce[4] = vecmin(v(xmixer.colp) - v(xmixer.cn))
let vce[5] = vecmin(v(xmixer.coln) - v(xmixer.cn))
let vce_min_v = vecmin(vce)
let vbc = vector(6)
let vbc[0] = vecmax(v(rfp) - v(xmixer.cp))
let vbc[1] = vecmax(v(rfn) - v(xmixer.cn))
let vbc[2] = vecmax(v(lop) - v(xmixer.colp))
let vbc[3] = vecmax(v(lon) - v(xmixer.coln))
let vbc[4] = vecmax(v(lon) - v(xmixer.colp))
let vbc[5] = vecmax(v(lop) - v(xmixer.coln))
let vbc_max_v = vecmax(vbc)
let tail_vds_min_v = vecmin(v(xmixer.emp))
if vecmin(v(xmixer.emn)) < tail_vds_min_v
  let tail_vds_min_v = vecmin(v(xmixer.emn))
end
let out_min_v = vecmin(v(out))
let out_max_v = vecmax(v(out))
echo "vce_max_v = $&vce_max_v"
echo "vce_min_v = $&vce_min_v"
echo "vbc_max_v = $&vbc_max_v"
echo "tail_vds_min_v = $&tail_vds_min_v"
echo "out_min_v = $&out_min_v"
echo "out_max_v = $&out_max_v"
.endc

.end
