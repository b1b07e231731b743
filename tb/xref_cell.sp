motbiq x-port reference cell bench

* supply and a held bias current at IB
Vdd vdd 0 {vdd}
Iib vdd ib dc 8.7u

* vref near 1 V through the 10 kohm of its bias branch
Vvref vr 0 1.0
Rvref vr vref 10k

* enabled, with en at vdd and enb at ground
XREF vdd 0 vdd 0 ib vref out xref

* test current into the output, no DC, since the x port it drives carries none
Iac 0 out dc 0 ac 1

.control
set num_threads=1
op
let offset_mv = 1000 * (v(out) - v(vref))
echo "offset_mv = $&offset_mv"
ac dec 20 1e6 100e6
meas ac zout_ohm find vm(out) at=10.7e6
meas ac zdc_ohm find vm(out) at=1e6
.endc
.end
