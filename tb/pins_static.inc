* Static control pins, 1 kohm source impedance
* Set pd, fs2..fs0, qs2..qs0 and tr5..tr0 (0 or 1) with .param before the include.
* Each source ramps up with the supplies in a transient and holds its DC value otherwise.

Vdl vdl 0 dc {vdd_logic} pwl(0 0 0.5u {vdd_logic})
Rdl vdl vdd_logic 1
Vpd pd_s 0 dc {pd*vdd_logic} pwl(0 0 0.5u {pd*vdd_logic})
Rpd pd_s pd 1k
Vfs2 fs2_s 0 dc {fs2*vdd_logic} pwl(0 0 0.5u {fs2*vdd_logic})
Rfs2 fs2_s fsel2 1k
Vfs1 fs1_s 0 dc {fs1*vdd_logic} pwl(0 0 0.5u {fs1*vdd_logic})
Rfs1 fs1_s fsel1 1k
Vfs0 fs0_s 0 dc {fs0*vdd_logic} pwl(0 0 0.5u {fs0*vdd_logic})
Rfs0 fs0_s fsel0 1k
Vqs2 qs2_s 0 dc {qs2*vdd_logic} pwl(0 0 0.5u {qs2*vdd_logic})
Rqs2 qs2_s qsel2 1k
Vqs1 qs1_s 0 dc {qs1*vdd_logic} pwl(0 0 0.5u {qs1*vdd_logic})
Rqs1 qs1_s qsel1 1k
Vqs0 qs0_s 0 dc {qs0*vdd_logic} pwl(0 0 0.5u {qs0*vdd_logic})
Rqs0 qs0_s qsel0 1k
Vtr5 tr5_s 0 dc {tr5*vdd_logic} pwl(0 0 0.5u {tr5*vdd_logic})
Rtr5 tr5_s trim5 1k
Vtr4 tr4_s 0 dc {tr4*vdd_logic} pwl(0 0 0.5u {tr4*vdd_logic})
Rtr4 tr4_s trim4 1k
Vtr3 tr3_s 0 dc {tr3*vdd_logic} pwl(0 0 0.5u {tr3*vdd_logic})
Rtr3 tr3_s trim3 1k
Vtr2 tr2_s 0 dc {tr2*vdd_logic} pwl(0 0 0.5u {tr2*vdd_logic})
Rtr2 tr2_s trim2 1k
Vtr1 tr1_s 0 dc {tr1*vdd_logic} pwl(0 0 0.5u {tr1*vdd_logic})
Rtr1 tr1_s trim1 1k
Vtr0 tr0_s 0 dc {tr0*vdd_logic} pwl(0 0 0.5u {tr0*vdd_logic})
Rtr0 tr0_s trim0 1k
