* headroom classification case: resistor-like stacks beside saturated devices
.subckt level_shifter vdd vdd_logic vss in out outb
XMI out in vss vss sg13_hv_nmos w=1u l=0.5u
XMO outb out vss vss sg13_hv_nmos w=1u l=0.5u
.ends

.subckt keeper_stub vdd vss k
* resistor stack, gates on vss
XMK1 s1 vss vdd vdd sg13_hv_pmos w=0.3u l=100u
XMK2 s2 vss s1 vdd sg13_hv_pmos w=0.3u l=100u
XMK3 k vss s2 vdd sg13_hv_pmos w=0.3u l=100u
XMD1 k k vss vss sg13_hv_nmos w=10u l=1u
.ends

.subckt motbiq vdd vdd_logic vss iin iout pd fsel2 fsel1 fsel0 qsel2 qsel1 qsel0
+ trim5 trim4 trim3 trim2 trim1 trim0
XKEEP vdd vss k keeper_stub
XSHIFT vdd vdd_logic vss pd en enb level_shifter
* NMOS resistor, gate on vdd
XMR1 r vdd vss vss sg13_hv_nmos w=1u l=20u
XRL vdd r vss rppd w=1u l=10u b=0
* long source of one gate: XMA is the inner slice, XMB its drain end
XMA m pb vdd vdd sg13_hv_pmos w=2u l=2u
XMB out pb m vdd sg13_hv_pmos w=2u l=2u
XMPB pb pb vdd vdd sg13_hv_pmos w=2u l=2u
* tapped pair: the middle node feeds a resistor too, so both are judged
XMC t pb vdd vdd sg13_hv_pmos w=2u l=2u
XME tout pb t vdd sg13_hv_pmos w=2u l=2u
XRT t vss vss rppd w=1u l=10u b=0
* sink that must be saturated, and a switch
XMN out nb vss vss sg13_hv_nmos w=4u l=1u
XMS tout en vss vss sg13_hv_nmos w=1u l=0.5u
* off device, gate on the rail that turns it off
XMF tout vss vss vss sg13_hv_nmos w=1u l=0.5u
XCP out vss cap_cmim w=10u l=10u
.ends
