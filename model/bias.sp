motbiq model bias bench

* supply, enables and the level-shifted bits of trim code 24 and Q setting 2
Vdd vdd 0 dc {vdd} pwl(0 0 0.5u {vdd})
Vhi hi 0 dc {vdd} pwl(0 0 0.5u {vdd})
Vlo lo 0 0

* PTAT core into the bias mirror through a current probe
Xcore vdd 0 hi lo iptat_core ptat_core
Vptat iptat_core iptat 0
Xmirror vdd 0 hi lo lo lo lo hi hi lo hi hi hi lo lo hi lo hi lo hi lo hi
+ iptat ib1 ib2 ib3 ibx1 ibx2 idc vref bias_mirror

* outputs held at their levels in the filter
Vib1 ib1 0 1.45
Vib2 ib2 0 1.45
Vib3 ib3 0 1.34
Vibx1 ibx1 0 1.45
Vibx2 ibx2 0 1.45
Vidc idc 0 0.87

.control
set num_threads=1
tran 5n 5u 4u
meas tran i_ptat avg i(vptat) from=4.5u to=5u
meas tran ib1 avg i(vib1) from=4.5u to=5u
meas tran ib2 avg i(vib2) from=4.5u to=5u
meas tran ib3 avg i(vib3) from=4.5u to=5u
meas tran ibx1 avg i(vibx1) from=4.5u to=5u
meas tran ibx2 avg i(vibx2) from=4.5u to=5u
meas tran vref avg v(vref) from=4.5u to=5u
echo "i_ptat = $&i_ptat"
echo "ib1 = $&ib1"
echo "ib2 = $&ib2"
echo "ib3 = $&ib3"
echo "ibx1 = $&ibx1"
echo "ibx2 = $&ibx2"
echo "vref = $&vref"
.endc
.end
