* Control pins and logic supply, 1 kohm source impedance
* Set pd, fs2..fs0, qs2..qs0 and tr5..tr0 (0 or 1) and dcop with .param before the include.
* pd changes to pdnext at time tpd, with a 1 ns edge.
* Each source ramps up in 0.5 us in a transient. An AC deck sets dcop=1 so that
* its operating point sees the final levels; a transient deck sets dcop=0, because
* ngspice starts a transient from the DC value when it differs from the ramp's start.

Vdl vdl 0 dc {dcop*vdd_logic} pwl(0 0 0.5u {vdd_logic})
Rdl vdl vdd_logic 1
Vpd pd_s 0 dc {dcop*pd*vdd_logic} pwl(0 0 0.5u {pd*vdd_logic} {tpd} {pd*vdd_logic} {tpd+1n} {pdnext*vdd_logic})
Rpd pd_s pd 1k
Vfs2 fs2_s 0 dc {dcop*fs2*vdd_logic} pwl(0 0 0.5u {fs2*vdd_logic})
Rfs2 fs2_s fsel2 1k
Vfs1 fs1_s 0 dc {dcop*fs1*vdd_logic} pwl(0 0 0.5u {fs1*vdd_logic})
Rfs1 fs1_s fsel1 1k
Vfs0 fs0_s 0 dc {dcop*fs0*vdd_logic} pwl(0 0 0.5u {fs0*vdd_logic})
Rfs0 fs0_s fsel0 1k
Vqs2 qs2_s 0 dc {dcop*qs2*vdd_logic} pwl(0 0 0.5u {qs2*vdd_logic})
Rqs2 qs2_s qsel2 1k
Vqs1 qs1_s 0 dc {dcop*qs1*vdd_logic} pwl(0 0 0.5u {qs1*vdd_logic})
Rqs1 qs1_s qsel1 1k
Vqs0 qs0_s 0 dc {dcop*qs0*vdd_logic} pwl(0 0 0.5u {qs0*vdd_logic})
Rqs0 qs0_s qsel0 1k
Vtr5 tr5_s 0 dc {dcop*tr5*vdd_logic} pwl(0 0 0.5u {tr5*vdd_logic})
Rtr5 tr5_s trim5 1k
Vtr4 tr4_s 0 dc {dcop*tr4*vdd_logic} pwl(0 0 0.5u {tr4*vdd_logic})
Rtr4 tr4_s trim4 1k
Vtr3 tr3_s 0 dc {dcop*tr3*vdd_logic} pwl(0 0 0.5u {tr3*vdd_logic})
Rtr3 tr3_s trim3 1k
Vtr2 tr2_s 0 dc {dcop*tr2*vdd_logic} pwl(0 0 0.5u {tr2*vdd_logic})
Rtr2 tr2_s trim2 1k
Vtr1 tr1_s 0 dc {dcop*tr1*vdd_logic} pwl(0 0 0.5u {tr1*vdd_logic})
Rtr1 tr1_s trim1 1k
Vtr0 tr0_s 0 dc {dcop*tr0*vdd_logic} pwl(0 0 0.5u {tr0*vdd_logic})
Rtr0 tr0_s trim0 1k
