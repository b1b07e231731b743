* motbiq top level

.subckt motbiq vdd vdd_logic vss iin iout pd fsel2 fsel1 fsel0 qsel2 qsel1 qsel0
+ trim5 trim4 trim3 trim2 trim1 trim0

* decoder on vdd_logic
XCTRL vdd_logic vss pd fsel2 fsel1 fsel0 qsel2 qsel1 qsel0 trim5 trim4 trim3 trim2 trim1 trim0
+ en_l tr5_l tr4_l tr3_l tr2_l tr1_l tr0_l q2_l q1_l q0_l w1b_l w1a_l w2b_l w2a_l w3_l motbiq_ctrl

* level shifters to vdd
XLSEN vdd vdd_logic vss en_l en enb level_shifter
XLST0 vdd vdd_logic vss tr0_l t0 t0b level_shifter
XLST1 vdd vdd_logic vss tr1_l t1 t1b level_shifter
XLST2 vdd vdd_logic vss tr2_l t2 t2b level_shifter
XLST3 vdd vdd_logic vss tr3_l t3 t3b level_shifter
XLST4 vdd vdd_logic vss tr4_l t4 t4b level_shifter
XLST5 vdd vdd_logic vss tr5_l t5 t5b level_shifter
XLSQ0 vdd vdd_logic vss q0_l q0 q0b level_shifter
XLSQ1 vdd vdd_logic vss q1_l q1 q1b level_shifter
XLSQ2 vdd vdd_logic vss q2_l q2 q2b level_shifter
XLSW1A vdd vdd_logic vss w1a_l w1a w1ab level_shifter
XLSW1B vdd vdd_logic vss w1b_l w1b w1bb level_shifter
XLSW2A vdd vdd_logic vss w2a_l w2a w2ab level_shifter
XLSW2B vdd vdd_logic vss w2b_l w2b w2bb level_shifter
XLSW3 vdd vdd_logic vss w3_l w3 w3b level_shifter

* bias
XPTAT vdd vss en enb iptat ptat_core
XBIAS vdd vss en enb t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b q0 q1 q2 q0b q1b q2b
+ iptat ib1 ib2 ib3 ibx1 ibx2 idc vref bias_mirror

* input weights and filter
XSPLIT vdd vss idc iin w1a w1b w2a w2b w3 w2ab w2bb n1 n2 iout splitter
XCORE vdd vss en enb ib1 ib2 ib3 ibx1 ibx2 vref n1 n2 iout biquad_core
.ends
