Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix.

Operating point wrecked by a 1e-12 ohm resistor
-----------------------------------------------
The first core bench held the capacitor lead at 0 ohm, which ngspice replaces by
1e-12 ohm. The operating point then came out with C2 at 0.11 V and the conveyors
latched, and a transient from that point ran C2 to the rail. The conductance of
1e12 S ruins the Newton matrix. The lead is now a real rppd resistor, and every
current probe in a bench is a 0 V source.

Excess phase of the conveyors
-----------------------------
With 20u/1u PMOS mirrors every conveyor lagged about 10 degrees at 10.7 MHz, so Q
at setting 2 came out at 6.2 in a scratch run of the core with ideal references. After an abrupt bias step
the loop also fell into a large limit cycle near f0, with Q2 of each conveyor
saturating. The mirrors are now 10u/0.5u (3 degrees per conveyor), and the rppd
lead Rs of about 120 ohm in series with each capacitor cancels the remaining lag
of the conveyors and x-port references (Q 2.10 at setting 2 and 4.25 at setting
4, typical, f0 and qbp benches in the sign-off run of commit 28e32aa).

No DC operating point for the whole IP
--------------------------------------
ngspice's gmin and source stepping fail on the whole IP after several minutes,
and its transient operating point stops with "timestep too small". The npn13G2
self-heating model gives NaN at zero current, and the integrator nodes are held
only by the filter's own loop. The AC benches therefore run in two passes
(tb/acbench.py): a transient powers the IP up from ramped supplies, and its final
node voltages are the .nodeset of the operating point for the AC, noise or
settled transient analysis. The trim bench ramps up again for each code, because
a .nodeset taken at code 24 led the solver to a dead state at code 51.

DC value used for a transient start
-----------------------------------
ngspice 45 starts a transient from a source's DC value when it differs from the
source's value at time zero. The ramps of the power-up pass were therefore
skipped, and the pass began with the same failing DC solution. The power-up pass
now strips the DC values, and every transient deck sets the DC values of its
ramped sources to zero (dcop=0 in tb/pins.inc).

DC error of the splitter copies
-------------------------------
Plain 10u/1u NMOS copies put 3.4 uA of DC into C1 and 2.2 uA into the output,
because their drains sat about 0.8 V above the input diode's. Each copy now has
a cascode whose gate is the top of the stacked reference diodes, so its drain is
held at the input diode's VDS; the DC error is 0.36 uA into C1 and 0.26 uA into
the output at typical (scratch runs of the splitter alone).

x-port reference output impedance
---------------------------------
A single follower device at IB gave 33 ohm at 10.7 MHz, above the 30 ohm limit,
and a narrow shunt device left the follower with 0.2 V of VCE at the slow corner.
The reference now has two follower units at 2 I, so the level-shift diodes and
the follower keep the same current density and the output stays at vref, and a
24u/0.5u shunt (27 to 29 ohm at 10.7 MHz over the corners, scratch runs of the
block with a 1.5 kohm x-port load).

Trim search by the trim law alone
---------------------------------
One prediction from code 24 by f0 proportional to 86 + t chose code 52 at the
slow corner, which left f0 at 10.503 MHz (1.8% low) at 27 C (trim bench at slow,
run by signoff sim), because parasitics
and the lead resistor make f0 grow slower than IB. The search now repeats the
prediction from the nearest measured code, up to four more runs.

Power bench counted the next stage
----------------------------------
The first power bench fed the next-stage load from the IP's supply, which added
about 35 uA to every state and gave 34.8 uA in power-down (power bench at
typical, run by signoff sim). The load now has a
supply of its own.

Slow wake-up at the slow corner
-------------------------------
With a 1u/2u start-up device the PTAT core stayed off for about 1.3 us after
power-down release at the slow corner, and IB then overshot to three times its
final value, so the bias settled 2.33 us and the BP amplitude 2.62 us after
release (wake bench, slow). An 8u/1u start-up device pulls the mirror on sooner,
and the wake bench gives 1.60 us and 1.87 us at slow in the sign-off run of
commit 28e32aa.

In the design of commit cc33d4c at slow, the PTAT core was up about 0.3 us
after the release, but the cascode bias gcb still had to fall from vdd to 1.18 V
with I_PTAT/8 across the gates of every cascode, so all mirror outputs stayed off
until 0.35 us. The master's gate gm meanwhile dropped 0.1 V below its level, and
IB overshot to 1.7 times its final value. Once biased, the conveyors drove n1
and n2 from the keeper's 1.34 V to 0.83 V and 1.72 V while vref was still
charging its 2 pF, and the resonator's ring down set the BP amplitude's figure
(scratch copy of the wake deck at slow). A cascode bias branch four times as
strong lets gcb settle about 0.25 us sooner, and IB no longer overshoots. Then
vref, charged from 0.07 V by IB alone, is what sets the BP amplitude at slow.
Holding vref at the keeper's level in power-down as well, with the divider
opened under QV, gives 0.935 us at slow, but it takes 1.3 dB off the nominal
notch and stalls the AC benches' power-up at QV. Neither change is in the
design (Attempts on open rows, wake_bp_stretch).

PTAT loop close to one near 13 MHz
----------------------------------
Without a capacitor on the PTAT core's mirror gates the loop gain rose to
-2 dB near 13 MHz, where the emitter capacitance bypasses R1. A cap_cmim of
about 3 pF from vdd to the gate line keeps the peak at -9.8 dB (stability
bench at typical in the sign-off run of commit 28e32aa).

Trim DAC ratios and settling
----------------------------
The NMOS copies of I_PTAT first gave every ratio 2.2% high, because their
drains sat well above the input diode's. A diode-connected level shift in each
copy's drain fixes it. With 1u/4u unit devices the DAC's gate node was so large
that the trim sweep did not settle (11 LSB of apparent DNL); 1u/2u units cut
the gate capacitance about four times (DNL 0.012 LSB at typical, no mismatch,
bias_check deck run by hand).

Sign of the return ratio in the stability deck
----------------------------------------------
The first PTAT part of the stability deck combined its two injections with the
wrong sign, which put false GHz peaks on the conveyor loops and a -103 degree
margin at IB/7. A test loop of known gain showed the error, and the corrected
formula matches it to 1e-14.

PDK taken from the shell
------------------------
The shell that runs make may export PDK=sky130A, which overrode the Makefile's
default and pointed the decoder's synthesis at the wrong kit. The Makefile and
the synthesis script now set ihp-sg13g2 themselves.

Unit capacitors clamped to 30 um
--------------------------------
Magic's cap_cmim generator holds w and l to at most 30 um. Asked for 40.8 um,
it printed "Capacitor length must be <= 30.0" and set both to 30 um. The layout
script passes wmax and lmax of 50 um, so each unit is the schematic's 40.8 um
square.

Lead resistors that LVS did not see
-----------------------------------
Magic's own rppd leaves EXTBlock (111/0) out of its GDS, so LVS found no
resistor (no rppd in the layout, two in the schematic).
The lead resistor is now the kit's KLayout PCell, written by layout/pcell.py
with the script's w and l and read into Magic after `gds readonly true`, which
keeps its layers.

TopVia1 enclosure at the bus stacks
-----------------------------------
Painting a via stack in Magic over a bare rectangle gave too little TopMetal1
around the TopVia1 cuts (40 TV1.d errors in the kit's DRC). Every metal of a
stack is now painted 0.5 um beyond the cut area.

Coupling between the two capacitors
-----------------------------------
With a C1 and a C2 TopMetal2 strip running the full height of every column,
the extraction gave 51 fF from C1 to C2, about 0.5% of each capacitor. Each
strip now runs only from its own unit to its bus and is 2.4 um wide, which
leaves 27 fF (signoff extract on the layout of commit f94016c). Both
capacitors still see the same wiring, and the worst C1/C2 mismatch over 20
mismatch samples is 0.050%.

Gaps between two wide lines
---------------------------
The own rule script first checked wide-metal spacing as the kit's deck does,
with a shielded separation check between the metal and its wide part. That
missed every gap between two wide lines, because each wide line's own edges
shield it. The script checks unshielded, and its tests hold one gap between
two wide lines.

Magic exits 0 after a failed script
-----------------------------------
An error in layout/core.tcl stops the script, and Magic still exits with 0
at the end of its input. The make rule removes the GDS first and fails when
Magic has not written a new one.

Capacitance at the corners
--------------------------
The kit's MIM corners move each capacitor by 10%, so even the schematic gives
11.01 pF at the slow corner, and the extracted bank 11.10 pF with its wiring.
The capbank rows hold each capacitor between 8.8 and 11.5 pF, which still
catches a missing unit (7.6 pF).

Extra p+ between two npn13G2 rings
----------------------------------
The first drawing of the x-port reference had a 1.7 um substrate tie between
every two kit npn13G2 cells at a 7 um pitch. The kit's deck found 34 npnG2.c
errors (signoff run --only drc on that drawing), where pSD must enclose the p+
of an npn's substrate tie by 0.2 um, and 28 pSD.b notches. Magic grows pSD only
0.03 um around a p+ tap and draws no guard-ring pSD around a cell that it only
reads. The npn13G2 cells now sit at a 5.8 um pitch, so neighbours share one
side of their p+ rings, and only that shared side gets contacts and Metal1. The
rings' own pSD then covers the tie.

Thick oxide of the NWell tie
----------------------------
With the vdd rail, an hv NWell tie, 7.2 um above the PMOS row's origin, the
kit's deck found two TGO.e errors (0.86 um space) between the rail's
ThickGateOx and the ThickGateOx that the 24 um PMOS PCell draws 0.62 um around
its diffusion. The rail now starts 8 um above the row's origin.

Lone Metal2 pads in a via stack
-------------------------------
Via pads of 0.32 um square on a gate's Via1 and Via2 stack, and a track with a
single tap, broke M2.d (0.144 um2 minimum area) 8 times. Every via pad is now a
0.4 um square and every track runs 0.6 um past its outer taps.

Gate contact against the drain stripe
-------------------------------------
A PMOS gate contact 0.35 um above the diffusion put its Metal1 pad 0.15 um from
the end of the PCell's drain stripe (6 M1.b errors). The gate strap is now
0.6 um tall and its contact sits 0.45 um above the diffusion.

Estimated wire loads in LVS
---------------------------
signoff's LVS refused the x-port reference's schematic while it held the
estimated wire loads CWO and CWN ("the schematic holds ideal elements, which
can't be drawn"). The two capacitors left xschem/xref.sch when the main
configuration gave xref its layout, so every bench now takes the reference's
wiring from its extraction, and signoff/core.toml checks the layout against
the schematic itself.

Coupling from n to out
----------------------
With the n track laid between the out and a tracks, the extracted reference
gave 32.5 ohm at 10.7 MHz against 29.7 ohm for the schematic (signoff sim of
the xref_cell bench at typical, held IB of 8.7 uA, layout of commit 7df5d96).
Dropping the wiring capacitance of single nets from the extracted netlist
showed that n alone accounts for 7 ohm of it, and that its 2.8 fF to out and
2.1 fF to a matter far more than its capacitance to the rails. The tracks are
now ordered out, v1, a, d, g, ib, n, pb, cy, outm, so n lies between two quiet
bias nets, and they are 0.24 um wide at a 1 um pitch. That leaves 0.42 fF from
n to out and 27.05 ohm at typical (signoff run of signoff/core.toml on the
layout of commit fbcf4f0). At the fast corner with the same held IB the
extracted cell gives 32.6 ohm and the schematic 35.9 ohm (signoff sim at fast,
the same layout), because the held IB does not rise with temperature as the
PTAT bias does, so the cell row runs at typical only.

Switch on the reference's shunt gate
------------------------------------
The first power-down of the x-port reference parted the shunt device's gate from
the follower's collector node n with a 4u/0.5u switch. The switch's capacitance on
n raised the output impedance at 10.7 MHz from 29.1 to 35.5 ohm at typical and
44.8 ohm at slow (xref bench, run by signoff sim on the working tree). The switch
now sits in the shunt device's drain, where no node of the loop sees it, and n is
pulled down directly.

Reference output driven up at release
-------------------------------------
With the drain switch, the shunt device's gate n is at vss when power-down is
released, so the device turns fully on before the reference has any bias. Its
drain, charged to vdd while the switch was open, and then its current drive the
output xr1 to 1.66 V within 50 ns, and it stays near 1.7 V until the bias arrives
about 0.45 us later (scratch copy of the wake bench at typical, with a 20 us hold).
This is still open. A cure needs the drain switch to close only once the reference
is biased, or a collector switch for the follower that does not load n.

Pulse sources do not cap the time step
--------------------------------------
The wake bench needs long steps in its 1 ms power-down hold and short ones after
the release. A delayed PULSE source on a bench-only resistor did not shorten the
steps, in ngspice 45, with or without its pulse count. A PWL source repeated with
r=0 after a delay td does, because each of its corners is a breakpoint, so the wake
and power benches mark their fine sections that way.

Corners cost more steps than their spacing suggests. After each breakpoint
ngspice cuts the step to about a tenth of the gap to the next one and lets it
grow again, so a run takes five to six steps between two corners: with corners
every 2 ns the wake deck took about 2,200 steps per microsecond after the
release, and the headroom bench's tone run, with a corner every 64th of a
period, 17,213 steps in all (ngspice's rusage on copies of the decks at typical,
commit a417d85). The corners are now set for the steps wanted, not the cap (Bench
time).

Zero-current stall on the power-down edge
-----------------------------------------
With the conveyors' power-down switches in place, the static-state run of the
headroom bench stopped with "timestep too small" at the fast corner 4.6 ns after
the power-down edge, at the PTAT core's diode Q1, under KLU and SPARSE at every
step cap. A 10 Gohm shunt on every node (rshunt=1e10) lets the same run through
(scratch copy of the bench's deck), so the bench retries with it before it shortens
the step.

Wiring on the follower's collector node n
-----------------------------------------
With its power-down switches, third follower unit and NMOS row drawn, the x-port
reference gives 25.34 ohm at 10.7 MHz against 20.00 ohm for its schematic, which
no longer carries wire loads (xref_cell bench at typical, signoff run of
signoff/core.toml on the layout of commit c8c7fab, and the same deck run by hand
on build/xschem/xref.spice). Dropping the wiring capacitance of single nets from
the extracted netlist shows that n alone accounts for 4.2 ohm of the 5.3 ohm. Of
its 19.4 fF, 7.8 fF to vss is worth 2.0 ohm and 4.0 fF to vdd 1.0 ohm, while its
0.74 fF to out is worth only 0.2 ohm now that n lies between the en and enb
tracks, away from out. The 1.1 fF from n to gb, where their wires cross, lowers
the impedance by 1.4 ohm. To gain more, shorten the n track and its vertical
wires before moving any other net. In the whole circuit the extracted reference
gives 24.62 ohm at typical (xref bench, signoff sim of signoff/motbiq.toml on
the same layout).

Sink units that broke the translinear balance
---------------------------------------------
The first cccii_d repeated its sink Q4 as 16 units but kept a single Q7, so the
loop Q7, Q8, Q6, Q4 gave I2·I4 = 16 IB3² and the x port rested at 4 IB3
(17.4 uA at Q 2 where 4.35 uA was meant, scratch probe of the notch deck at
typical). Q7 is now 16 units as well, and I2 = I4 = 4.34 uA.

DC block that railed the loop at power-up
-----------------------------------------
A 40 pF cap_cmim in series with CCCII3's x port removed all DC through x3, but
it also removed the loop's only DC damping. In the power-up transient of the AC
bench n1 and n2 then ran to the rails and n1 recovered only at CCCII1's slew
rate (about 0.8 V/us at typical), so the loop had not settled after 4 us at slow,
and at fast the transient stopped with "timestep too small" in all three tries.
Neither a 6 to 30 kohm rppd across the block nor a pair of npn13G2 clamp diodes
cured it at fast. The block was dropped, and DC through x3 stays open.

Feed-forward capacitor coupling z steps into d5
-----------------------------------------------
The 0.32 pF capacitor from d5 to z that cancels the lag of CCCII3's z copy also
carries the steps of iout at power-up (about 0.8 V) into d5, and with it alone the
power-up transient failed at fast. A 5 kohm rppd in series limits what reaches
d5, and the fast corner then powers up (scratch probe of the notch deck, no
mismatch).

Power-down switches that stopped the AC operating point
-------------------------------------------------------
With a switch, a gate pull-up and a drain pull-down on every PMOS diode of
cccii_d, the operating point of the notch bench failed to converge from the
power-up state in mismatch samples 1 and 3 at typical, although the transient
itself had settled. Without the switches sample 1 converges. The cause was not
isolated, so the cell has en and enb ports but no power-down devices yet.

Operating point under KLU
-------------------------
Run under KLU, the power-up pass of the f0 bench took 17 s in place of 22 s, and
its AC analysis 1.6 s in place of 4.7 s. From the nodesets of that power-up,
though, the AC operating point under KLU stopped with "doAnalyses: out of
memory" (f0 bench at typical, by hand). The power-up keeps KLU and the analyses
keep the sparse solver.

Operating point met NaN after the power-down merge
--------------------------------------------------
With the keeper in place, the AC operating point failed with "The temperature
limiting function received NaN" in every AC bench. The keeper's npn13G2 reference
diodes were still at 0.5 fA at the end of the power-up, because their 50 nA
stack had not charged its long gates yet, and a nodeset far from the diodes'
rest led the npn13G2 thermal model to NaN. The keeper's diodes are now NMOS and
its stack is always on, nodes still moving over the last tenth of the power-up
get no nodeset, and once CCCII3's own cell came in, a 1e12 ohm shunt on every
node (.option rshunt) was also needed for the operating point to converge (f0
and q7 benches at typical by signoff sim, 1.2 minutes for both).

Operating point from another function's nodesets
------------------------------------------------
The functions bench first took the nodesets of a BP power-up for the LP, HP and
AP analyses. The LP operating point then failed after 3.5 minutes of gmin and
source stepping (functions bench at typical). Each function now has its own
power-up.

Loops opened inside the whole filter
------------------------------------
Opened inside the whole IP, the CCCII1 class-AB loop read +0.2 dB at -180
degrees from DC to 10 MHz, and the references' loops peaked at 31 to 51 dB near
50 MHz, with margins of 0.7 to 27 degrees (stability bench at typical, first
version). The return path ran through the two integrators, so those figures
were the resonator's. The stability bench now opens each loop in blocks loaded
as in the core and biased by the IP's own PTAT core and bias mirror, and the
margins are 83.5 degrees or more at typical.

LP gain below the sweep at slow
-------------------------------
At the slow corner f0 is 8.17 MHz, so the LP gain at f0/10 fell below the
functions bench's 1 MHz sweep start and the bench stopped ("817290 Hz is
outside the sweep", functions bench at slow by signoff sim). The sweep now starts
at 0.5 MHz.

Operating point lost in gmin stepping
-------------------------------------
In the clean-clone run of commit fb55d3d, the notch operating points of typical
samples 5 and 8 failed after 28 minutes of gmin stepping, source stepping and
ngspice's own transient, every one ending in NaN. The four keeper nodes still
moving at the end of the power-up had no nodeset and started from 0 V. From the
same power-up with a nodeset on every node, a plain Newton solve converged and
the whole bench took 12 s (sample 5, by hand). The runner now tries a Newton
solve from every node's nodeset first, with gmin and source stepping off, then
the settled nodes only, and gmin and source stepping last (`optran` flags in
tb/acbench.py). The same change ended the functions bench's AP failure at
typical. ngspice's own transient operating point, which follows a failed Newton
solve unless its step is set to 0, is turned off in every try: in a clean-clone
run of commit 96af045 a trim run at the slow corner spent more than seven
minutes in it, where the Newton solve alone converged in 10 s (the same deck by
hand).

Power-up retries that cost minutes
----------------------------------
At the slow corner the power-up stopped with "timestep too small" near 2.4 us
(npn13G2 instances of CCCII1 and the PTAT core) under KLU with a 10 ns step, and
again with caps of 5 ns and 2 ns under either solver, after 65 to 180 s each. A
1 ns cap got through in 124 s under KLU (slow sample 10 of the same run, by
hand), so the runner now retries with the 1 ns cap at once. Neither a 1e12 ohm
shunt, a gmin of 1e-10 nor a second-order limit on the integration method let the
10 ns run through.

These stops depend on the step sequence more than on the step size. In the
21 slow notch runs of commit a417d85 (signoff sim notch --corner slow --samples
20), 9 power-ups stopped under the 10 ns cap: 6 at 0.51 us, just after the supply
ramp's end, and 3 near 1.6 us, each then costing 100 to 120 s with the 1 ns
retry. Copies of their ramp decks by hand: three corners of a bench-only PWL
source at 450 to 452 ns let 16 of the 21 through, and the other 5 stopped between
1.6 and 2.3 us; three more corners 100 ns before each stop let 4 of those 5
through, and a 7 ns cap a different 4. A window of 1 ns corners around each stop
also got through, but in 76 to 79 s, no faster than the 1 ns cap. At slow, 27 C,
the trim bench's power-up on commit ddc64a7 stopped at 1.378 us (the bias
mirror's QV) with and without the corners before the stop, and got through with
the 7 ns cap. The runner now retries with the ramp's corners and the 7 ns cap,
then with both sets of corners, then with the 1 ns cap (tb/acbench.py). In the same run, slow samples 9 and
20 found no operating point, and each spent 200 to 300 s in gmin and source
stepping that failed twice, once for each ac line of the deck; 8 us of power-up in place
of 4 left sample 9 settled to 3 mV and its Newton solve still met NaN in the
npn13G2 thermal model. The stepping now runs once, in a deck of its own, and the
analyses start from what it finds.

Limit cycle after power-up
--------------------------
Five of the 44 notch samples that finished their power-up in that run (typical
sample 4, slow samples 4, 10, 12 and 14) had not settled at 4 us: the whole
resonator swung at 10 to 16 MHz. In a rerun of typical sample 4 on the circuit
of commit a1924fb (notch bench, 8 samples at typical), the inner node of the
reference XR2 reached 2.43 V and iout swung from 0.17 to 0.81 V at 16.2 MHz. The
runner then took an operating point that the part never holds, and the AC
figures from it were meaningless. It now refuses a power-up whose nodes still
swing about their mean (more than 10 mV peak to peak and at least four rising
crossings over the last tenth), and names the node, swing and frequency. A ring
that loses more than a tenth of its swing over that tail is taken as settling.
The cycle's path and its repair are in the design review (S1).

Wire loads of the conveyors in LVS
----------------------------------
signoff's LVS refused both drawn conveyors, because their schematics still held
the estimated wire loads CWX, CWZ, CWC2, CWU and CWY ("the schematic holds ideal
elements, which can't be drawn"). A drawn cell carries its own wiring in its
extraction, so the loads were taken out of both schematics, as they were from
the reference's once it was drawn.

Long mirror nodes in the first conveyor drawing
-----------------------------------------------
The first drawing of cccii_p and cccii_n put the NMOS row at the left end of the
MOS row, one PMOS well to its right, and the base resistor RB at the far right.
The c2 track then ran about 76 um from MN2 to MP2, and u and ub about 60 um to
RB. With both conveyors extracted, Q at setting 4 came out at 4.854 against
4.261 for the schematic (qbp bench at typical by signoff sim, with and without
``--schematic``). Dropping the wiring capacitance of c2 and g2 from the
extracted netlists gave 4.192, and dropping that of u and ub gave 4.716 (a copy
of the configuration with ``extracted`` netlists). The c2 mirror (MS2, MP2 and
its copies, MU2) now sits in its own well next to the NMOS row and over Q2, the
p4 mirror of cccii_n in a second well on the other side of the NMOS row, and RB
under the transistor row beside Q4. That takes c2 and g2 from 24 to 16 fF and
u and ub from 29 to 15 fF in cccii_p, and Q at setting 4 to 4.608. This is
still above the 4.6 limit, see the open rows.

Power-up stall at QL4 of the drawn cccii_n
------------------------------------------
With the conveyors extracted, the power-up transient of the qbp bench at typical
and of the notch bench's first mismatch sample stopped under KLU with "Timestep
too small" at 1.5 to 1.6 us, at the level-shift diode QL4 of CCCII1 (cccii_n).
The bench's retry with a 1 ns step cap passed in both cases, but it tripled the
qbp bench's time (2.9 minutes with f0 beside it, against 0.7 minutes on the
first drawing, which did not stall). The schematic stalls in the same way elsewhere (f0 bench at slow
with ``--schematic``, at QO6 of the second x-port reference), so this is the
npn13G2 self-heating stall at low current that the bench's retry was written
for, and it is left to the retry.

Lead resistor retuned on the extracted core
-------------------------------------------
Once cccii_p and cccii_n were drawn, their wiring added lag in the loop, and with
the lead resistors sized on the schematic (2.1 um of rppd, 5 um wide) Q at
setting 4 rose to 4.61 and the nominal notch at typical fell to 17.4 dB. The
leads went to 2.6 um, which put Q at 4.00, 3.92 and 4.08 at typical, slow and
fast and the nominal notch at typical at 50.3 dB (qbp and notch benches by
signoff sim, with the conveyors, the references and the bank extracted). Once
the references had lost part of their lag, 2.6 um left the nominal notch at
26.6, 22.3 and 45.7 dB at typical, slow and fast, and 2.5 um balances it at
33.0, 26.1 and 34.2 dB.

Headroom bench stopped at its restart from power-down
-----------------------------------------------------
The headroom bench held power-down in one run and started the release and tone
in a second run from the held node voltages, with uic. At the fast corner that
run stopped at its first time point in all four tries, with "The temperature
limiting function received NaN" and the PTAT core's diode Q1 named (headroom
bench at fast by signoff sim, commit 6fb87d6). The held state leaves every
npn13G2 at zero current, and the restart sets only the nodes that the raw file
holds, so the npn13G2 internal nodes start from zero. The bench now runs the
supply ramp, the power-down hold, the release and the tone as one transient. A
bench-only mark source caps the step from 200 ns before the release, so the
1 ms hold keeps its long steps.

Collector voltages of CCCII3 in operation
-----------------------------------------
At the fast corner CCCII3's QS3 had its collector on the b bias diode MPB with
its emitter at vss, so its VCE was 1.95 V in every active state, and QY sat
at 1.42 V under its collector diode (static states of the headroom bench at
fast, commit 6fb87d6). The z cascode's bias diode now sits between MPB and
QS3, which brings QS3 to about 1.0 V, and an npn13G2 diode QLY between MPY and
QY's collector takes a Vbe off QY, as in the other two conveyors.

Wake-up stopped by CCCII3's power-down switches
-----------------------------------------------
With 1u/0.5u switches between CCCII3's PMOS diodes and their gates, and 4u/0.5u
on MP2, the power bench stopped with a too small time step 0.74 us after the
release (typical corner). At release the integrator nodes swing and drive the
damping port hard. Each switch parts a diode's collector node from its gate,
and the collectors c2 and c6 ran down to 0.4 V while their gates lagged, so Q2
and Q6 saturated and the sink generation collapsed. With 4u/0.5u switches, and
10u/0.5u on MP2, the same wake-up ran through (scratch copy of the power bench
at typical), and the power bench gave 1.546 mW.

Power-up under mismatch with CCCII3's switches
----------------------------------------------
With CCCII3's power-down switches in place, the notch bench gives 21.9 dB with
mismatch off at typical, against 21.7 dB for the same cell without switches and
22.3 dB for commit 6fb87d6 (notch bench by signoff sim, with --samples 0), so
the switches do not fill the notch. Mismatch samples 1, 2 and 4 reach their
operating points, but the power-up transient of sample 3 stops with a too small
time step 1.56 us after the supply ramp starts, in all three of tb/acbench.py's
tries. Its cause is not isolated yet.

Base node of the reference's followers
--------------------------------------
At 10.7 MHz the followers' collector node n swings about 130 times as far as
the output, and their base-collector capacitance carries that swing onto the
base node g. Nothing holds g but the level-shift diodes QD1 and QD2 and the
emitter of QY, about 10 kohm at the slow corner, so g moved by a third of the
output, in the sense that takes current off the followers. This term grows as
1/IB and does not shrink with more follower current, which is why the slow
corner's low I_PTAT hurt the reference most. An ideal 1 nF from g to vss, in a
scratch copy of the xref deck on the extracted reference, brought the slow
figure from 32.9 to 14.4 ohm. A real capacitor there would need several pF and
would have to charge by 1.9 V at every wake-up (27.0 ohm at slow with 2 pF).

CN, a 2.2 um square cap_cmim of 7.6 fF, now couples n into the mirror gate gb
instead. MPB2 feeds g from gb, so it takes back from g about the charge that the
base-collector capacitance puts there. The gb track also runs beside the n
track, which adds 2.3 fF from n to gb. The same coupling modulates MPN, MPN2 and
MPN3, which costs little. Full cancellation lies about 8 fF further, where the
impedance at 10.7 MHz falls to about 5 ohm at typical and fast (ideal
capacitors added to a scratch copy of the extracted reference). Past that point
the output turns capacitive, so CN is held well short of it. It takes no
current.

The shunt device M2 is now 36u/0.4u in six fingers. With CN in place its gate
capacitance hardly moves the impedance, and its lower VSG gives the followers
31 mV more VCE at the slow corner (0.448 V in the xref bench).

.. list-table:: Output impedance at 10.7 MHz, ohm
   :header-rows: 1

   * - Corner
     - Before
     - With CN
     - With CN and the 36u shunt
   * - typical
     - 24.62
     - 12.78
     - 13.34
   * - slow
     - 32.94
     - 17.14
     - 17.64
   * - fast
     - 19.01
     - 10.39
     - 10.89
   * - slow silicon at 85 C, 2.375 V
     - 34.13
     - 18.58
     - 18.92
   * - cell alone, IB held at 8.7 uA, typical
     - 25.34
     - 12.73
     - 13.38

The figures come from the extracted reference, by signoff sim of the xref bench
at each corner, of the same bench in tb/crossings/crossings.toml for slow
silicon at 85 C, and of the xref_cell bench in signoff/core.toml.
The references' loop margins stay at 78.9 degrees or more at slow (stability
bench, shunt device 36u) and 80.9 degrees at typical (CN alone). The wake bench
at slow still gives 1.427 us for the bias and 1.682 us for the BP amplitude, so
the coupling into gb does not slow the release.

Band-pass skirt read where parasitic poles steepen it
-----------------------------------------------------
The measurement read each skirt of a band-pass from the sweep's outermost
quarter decade, so the high skirt came from 56 to 100 MHz, where a parasitic
pole near 50 MHz adds its own 20 dB a decade. With the drawn conveyors and the
lead resistors 2.5 um long, the BP at Q setting 4 fell at -40.1 dB a decade there
and the measurement refused it as a low-pass (qbp bench at typical). The skirts
are now read from f0/6 to f0/3 and from 3 f0 to 6 f0, where a band-pass falls at
about 23 dB a decade and a low-pass or high-pass still sits outside the accepted
slopes. A test with a pole at 50 MHz keeps the case.

Feed-forward from its own copy of I2
------------------------------------
To open the loop from z into the sinks' base line, CZ and RZ were moved from d5
to a half copy of I2 (MP2F, one 5 um finger on g2) with its own diode QF, which
drives nothing else. The nominal notch then deepens at every corner (27.9, 23.7
and 47.1 dB at typical, slow and fast against 26.6, 22.3 and 45.7 dB before),
but the qbp measurement refuses the BP response at typical and slow, because the
skirt above 56 MHz falls at -40.1 and -42.1 dB/decade. Neither a full copy, nor
a shorter RZ, nor a larger CZ brings the skirt at slow back inside -40
dB/decade, so the high skirt was shaped by the current that z pushed into d5,
and a lead elsewhere in CCCII3 must take that over.

With the copy, slow mismatch sample 2 no longer holds a limit cycle, but its
power-up still ends in a ring at 8.6 MHz that loses about half its amplitude
every 0.5 us (n1 14 mV peak to peak over the last 0.5 us), so the runner still
refuses it. That mode is far less damped than the filter's own poles at Q 2 and
needs a look on its own. The figures come from the notch bench with 8 samples at
slow and the qbp bench at each corner, by signoff sim on branch limit-cycle.

Power-ups that stop under every step cap
----------------------------------------
In the clean-clone run of commit eb45b58, three trim runs and the LP run of the
functions bench at slow gave no value: each power-up stopped with "timestep too
small" between 1.5 and 1.9 us under all three tries (10 ns and 1 ns caps under
KLU, 1 ns under the sparse solver), at npn13G2 instances of the PTAT core, the
bias mirror and CCCII1's QS3. In the run of commit c83e189 only typical notch
sample 15 stopped that way. On one such deck by hand, the trapezoidal method
stopped at 1.2 us too, and a backward-Euler run (maxord 1) was stopped after 4
minutes, already slower than the 1 ns retry. The stalls fall in
the PTAT core's start-up, while some of its devices still carry almost no
current, and are left open.

Second harmonic from CCCII3's x port
------------------------------------
At 2 uA peak the BP output's distortion is almost all second harmonic (1.58 %
of 1.59 % at slow). Probes in a copy of the slow thd deck split it by port: the
current entering iin holds 0.13 %, the splitter's w1 copy into n1 0.5 %, and the
x currents of CCCII1 and CCCII2 carry about 0.6 % more second harmonic than
their x-port voltages drive through Rx. CCCII3's x current carries 2.3 % more,
at half their signal current, and its z copies it to iout.

The cause is CCCII3's sink half. Q6 alone charges the 32 bases on the sinks'
base line u (Q4 and Q4Z, 16 units each for the z copy's matching) at IB3, so
the sink half lags the Q2 half, and the class-AB split turns that lag into
second harmonic. With 4 sink units the THD falls to 0.85, 0.95 and 0.81 % at
typical, slow and fast, but the z copy's ratio spread doubles. A faster drive
of u by more current costs power that power_active does not leave, and a
capacitor from g2 to u (0.17 to 0.43 % THD) moves CCCII3's x to z transfer at f0
so far that the notch falls to 15 dB. The design is unchanged and thd stays
open (Attempts on open rows, thd tries 1 to 4).

The held cycle at Q setting 7 is a large-signal one
---------------------------------------------------
At fast, the q7 bench's power-up ends in a cycle at 11.7 MHz (n1 336 mV, the
node n of XR1 843 mV and CCCII1's p4q 888 mV peak to peak), which holds from
1.5 us to at least 7 us. The same deck powered up at Q setting 2 and switched
to Q setting 7 at 3 us rings and dies away, 32 mV peak to peak at n1 in the
first half microsecond, 3.8 mV in the next and 0.4 mV in the third, a time
constant near 0.23 us, close to the 0.18 us of the Q 7 poles. So the small
signal poles are damped, and the cycle is set off by the power-up, which swings
n1 by 1.4 V peak to peak between 1.0 and 1.5 us. At Q 7 the loop's damping
(1/Q, about 8 degrees of loop phase) is small, and the large swing adds more lag
than that, while the references and CCCII1's z stage run out of their bias
current. The runs were ngspice on copies of the q7 bench's power-up deck at
fast (signoff sim at commit 5077019), with the Q select inputs stepped at 3 us
in the second. The cycle is not fixed, and the q7 bench keeps powering up at
Q setting 7, so poles_q7 has no value at fast.

An input burst sets off the same cycle. With the deck settled at Q setting 7
at fast, a 60 uA input pulse of 50 ns at 4.5 us leaves the cycle held to the
end at 7 us, while a 20 uA pulse rings down. With twelve sink units QO in each
reference instead of six, the 60 uA pulse rings down too (n1 107 mV, then 4.2
and 0.4 mV peak to peak per half microsecond). So the cause is the references'
class-A sink: when an integrator's x current needs more sinking than the QO
units carry, Q1 cuts off, the node n runs to the rail and the reference stops
holding its x port. Doubling QO costs more power than power_active leaves, so
the reference needs a sink that grows with the demand (class AB).

Edit cell left on a surveyed cell
---------------------------------
The first run of layout/biquad_core.tcl wrote an empty biquad_core. The script
loads each drawn cell to find its extent and port labels, and `edit` after
`load biquad_core` kept the last surveyed cell as the edit cell, because it was
still selected ("The box is in cell biquad_core, not in the edit cell capbank"),
so no instance was placed. The script now clears the selection before it
creates the core.

Flat core extraction renames probed devices
-------------------------------------------
With biquad_core given its layout in a copy of signoff/motbiq.toml, the wake
bench at typical ran its transient and then stopped with "no such vector ib".
signoff extracts the placed core flat, so CCCII1's Q7, which the wake deck
probes as @q.xdut.xcore.x1.xq7.qnpn13g2[ic], becomes the device x1_xq7 of
biquad_core. The AC benches, which probe no inner device, ran on that copy. The wake deck now
probes the flat name, and every bench that simulates the whole IP lists
biquad_core, so the placed core's extraction is what they simulate. The decks
no longer include spice/biquad_core.spice themselves, because ngspice keeps the
first definition of a subcircuit and would quietly ignore a second one. The
stability and xref benches, which instantiate single conveyors and references,
still simulate the cells' own extractions.

Parent cell without a layout
----------------------------
Giving biquad_core a [[cell]] entry whose layout was empty, so that a variable
could switch the placed core on, changed the other benches too. The wake deck
(which names no cells) then simulated the schematics of cccii_p, cccii_n and
cccii_d, because a listed parent hides its children's layouts, and the AC
benches that list biquad_core held cccii_p and cccii_n twice, extracted and as
schematics. ngspice keeps the first definition of a subcircuit and ignores the
later ones with a warning, so the copies were harmless there but misleading. The
entry was dropped from signoff/motbiq.toml.

Power-up length of the AC benches
---------------------------------
To save CI time the AC benches' power-up was cut from 4 to 3 us, which takes
about a fifth off each power-up. At slow, the notch and qbp benches then found
no operating point from the nodesets, under Newton alone or with gmin and
source stepping, so the power-up stays at 4 us. The trim bench now shares its
27 C search between the three temperatures of a corner, which saves two of its
four AC runs at each temperature away from 27 C.

A class-AB catch in each reference (MC, QAD and eight QA, limit_cycle try 8)
stops the burst from setting the cycle going, but the power-up straight into
Q setting 7 at fast still ends in a held cycle, a larger one (n1 426 mV peak to
peak), with CCCII1's z stage at p4q swinging 1.05 V. So the conveyors' own
large-signal range holds the cycle too. At Q setting 7 the loop has little
damping to lose, and a swing that drives any half of a conveyor out of its
range adds enough lag to sustain it.

DC left in iout by the splitter
-------------------------------
In BR the splitter put 0.38 uA of DC into iout at typical, and BR minus BP in
the clean-clone run of commit c83e189 gives 0.23 uA at slow and 0.62 uA at fast
for the same share. Each PMOS copy MO sat at a different VSD from its diode,
about 5 % high at typical, the copy MPF that feeds I_DC into iin sat at 1.7 V,
and the DC replicas' cascodes took their gate from the two-VGS stack, so MK3
ran in triode with iout near 0.8 V. Every mirror device now works at the same
0.3 to 0.4 V from two wide-swing lines of the splitter's own (cn and cp), the
input diode and the DC reference included, and the PMOS copies are cascoded.
The DC left in o3 is 0.06 uA at typical, 0.04 uA at slow and 0.11 uA at fast
(scratch probe deck of the Notch residual budget, commit 4dc4e3a). The rest of
iout's DC is CCCII3's z current (see damping_dc).

Lag of the splitter's copies
----------------------------
The copies lagged iin by about 10 degrees at 10.7 MHz and fell to 0.91 of iin
at 32 MHz (scratch probe deck, commit 83b845e), because six 10u/1u gates
loaded iin against the input diode's 1/gm of about 6 kohm. The lag is common
to every copy, so it leaves the notch alone, but it took 0.8 dB from the HP gain
at 3 f0 and from the AP response, and lowered the notch bench's reference at
100 MHz. The w3 copy now shares w1 unit a's NMOS copy, and the NMOS signal
devices are 5u/0.5u, so the copies lag 7.7 degrees at 10.7 MHz and keep 0.985
of iin at 32 MHz (same deck, commit 4dc4e3a).

Long PMOS copies
----------------
PMOS copies of 10u/2u in place of 10u/1u, meant to halve their mismatch, made
the splitter's copies lag 18 degrees at 10.7 MHz and fall 7.5 dB at 100 MHz
(splitter alone in a scratch deck with ideal loads at typical), because the
diode node of w1 unit a carries three PMOS gates. The PMOS copies stay 10u/1u,
and the split term is reduced by taking the NMOS pair off the notch path
instead.

THD after the splitter's gain was restored
------------------------------------------
With the splitter of commit 4dc4e3a the THD bench gives 1.61 % at slow, 1.34 %
at typical and 1.16 % at fast, against 1.59 % at slow for the splitter of
commit 83b845e in the same kind of run (signoff sim thd --corner slow on a
scratch copy of that commit). The bench sets 2.00 uA peak at iin, and the w1
copy now passes about 3 % more of it into n1 at f0 (0.99 of iin against 0.96),
so the conveyors swing that much further. The THD itself comes from the core
(see the thd row), and it is not traded against the copies' gain here.

Keeper's resistor stack judged as a saturated device
----------------------------------------------------
The headroom margin was set at every corner by the keeper's MK1 (-1024 mV at
fast, -911 mV at typical and -805 mV at slow in the clean-clone run of commit
c83e189). MK1 is the top device of the keeper reference's series stack of three
100 um long PMOS with their gates on vss, which works in triode by design as a
high-value resistor, so the bench's margin hid every other device behind it.

The bench now sorts a MOS by its circuit: a device whose gate sits on the rail
that turns it fully on (an NMOS gate on vdd, a PMOS gate on vss) is a resistor,
and so is a device whose drain is the inner node of a series stack whose gates
are tied together, because it is a slice of one long channel that can only
saturate at its drain end. Neither is held to a saturation rule. A test keeps a
small netlist with such stacks beside a tapped pair, a sink and an off device,
which must still be judged.

With the rule in place the real margin comes from the splitter at every corner
(signoff sim signoff/motbiq.toml headroom at each corner, on commit 8a1b7fe):

.. list-table::
   :header-rows: 1

   * - Corner
     - margin_mv
     - Device and state
     - Worst static margin
   * - typical
     - -204.3
     - XSPLIT.XMK3, tone of 2.17 uA peak in HP at Q setting 4
     - -187.6 mV, XSPLIT.XMK3, BR at Q setting 4
   * - slow
     - -800.1
     - XSPLIT.XMC2B, tone of 17.4 uA peak in HP at Q setting 1
     - -156.6 mV, XSPLIT.XMK3, HP at Q setting 1
   * - fast
     - -794.2
     - XSPLIT.XMC1B, 3 us after the release into HP at Q setting 7
     - -234.7 mV, XSPLIT.XMK3, HP at Q setting 7

XMK3 is the cascode of the w3 copy's DC replica, and XMC1B and XMC2B are the
cascodes of the w1 and w2 copies. Each has its gate on idc, two gate-source
voltages above vss, which leaves too little drain voltage under the output
levels that they feed. At slow the full-scale tone at Q setting 1 (17.4 uA, as
large as I_DC) doubles the copy current at its peak. At fast the release into HP
at Q setting 7 ends in the held cycle of the Q setting 7 power-up (see the
limit_cycle row), and the swing on n1 pushes XMC1B out. The conveyors' own worst
margin stays positive (10.2 mV at slow, XCORE.X2.X36 in BP at Q setting 4).

Reference bench's operating point with low-resistance passives
--------------------------------------------------------------
At the crossing of typical silicon with low-resistance passives, the reference
bench stopped in its operating point with "timestep too small" at the PTAT core's
XQ1_0, after gmin and source stepping had failed (signoff sim
tb/crossings/crossings.toml xref --corner passives_low). The bench takes a plain
DC operating point of the whole bias chain, and the npn13G2 self-heating model
stalls at zero current, as in the AC benches. The deck now shunts every node with
1e12 ohm, as the AC bench runner does. The figure is then 12.18 ohm at that
crossing, and 13.37 ohm at typical with or without the shunt (a scratch copy of
the typical deck without it gave 13.373 ohm, with 1e10 ohm 13.28 ohm).

Headroom bench stalled on a Q setting edge at fast silicon, cold
----------------------------------------------------------------
At the fast_cold crossing (fast silicon, -20 C, 2.625 V) the static-state run of the headroom bench stopped with "timestep too small" under all six tries (KLU with 10, 5 and 2 ns step caps, the sparse solver with 10 and 2 ns, a 10 Gohm shunt on every node from the second try on; 790 s, signoff sim tb/crossings/crossings.toml headroom --corner fast_cold on commit 790bc3c). The last try, whose log was kept, stopped at 3.80 us on the 1 ns pin edge from LP at Q setting 3 into Q setting 4, at CCCII1's diode QL4. The npn13G2 thermal model stalls where a branch of the class-AB loop changes current abruptly in the cold. A scratch copy of that deck with 10 ns pin edges ran through the same edge and on to 6 us under the sparse solver with a 2 ns cap. The bench now tries that second, right after its first plain try, and the main corners, whose first try runs through, are unchanged. The states are judged over the last 100 ns of each 400 ns hold, so the slower edge does not reach the figures. With it the static states at fast_cold ran through on the second try, and the bench gave -167.8 mV (XSPLIT.XMN1B, tone in HP at Q setting 4) and 2.34 V of VCE (commit 541d7b7). At fast_hot_low the slow-edge try stopped too, as did the KLU retries after it, so that crossing still needs its own mend.

Conveyor rest current set by single npn13G2 draws
-------------------------------------------------
After the PTAT pair grew to 8 against 64 units, the untrimmed f0 still spread
about 9 % sigma at every corner. With mismatch switched on for one group at a
time, CCCII1 and CCCII2 gave 5.5 % each and the PTAT core 1.6 % (f0 bench at
typical, seeds 1 to 10, commit a6a41ac, Contributions to the f0 spread). The
rest current of each integrating conveyor, and with it Rx, is set by the
translinear loop Q7, Q8, Q6, Q4 and the mirror Q5, Q9, and its z copies are
single instances too, so six area draws of 10 % reach the transconductance at
half weight. The fix is to repeat every loop and copy device as four units and
degenerate each with about 4 VT of rppd, which needs a redraw of cccii_n and
cccii_p, together with a larger PTAT pair and a trim law without compression.

Switched-off branches in the headroom bench
-------------------------------------------
Under the tone the headroom bench judged devices of branches that the function
code had switched off, because the tone pushed tens of nA through their
capacitances (XSPLIT.XMOC3 read -535 mV at typical in BP, where w3 is off). A
MOS is now judged only where its mean current over the window reaches 10 nA
(tb/headroom.py in commit 2d68a43, whose message names only the README).
The figure then moved to XSPLIT.XMO3, the w3 copy's PMOS, which in BP reads
93 nA at 0.7 mV of Vds under the tone. That current is not DC: in a static
run at typical in BP the same device carries 0.00 nA. Its gate sits on the
signal node p1a, so the tone charges and discharges its floating drain through
its own channel, and the device current that the simulator reports is always
positive, so an alternating charge current averages to tens of nA and passes
the 10 nA test. Two devices in series with no DC path (XMR1B and XMK1B, 15.3
and 7.8 nA mean) show the same. A current threshold therefore cannot tell an
off branch from a working one under the tone, and the bench still needs a
rule for branches behind an open switch. The runs were signoff sim of the
headroom bench at typical on the working tree, and a static scratch run of the
same deck in BP.

Holding the switched-off copies at their rails (headroom tries 3 and 4 in
Attempts on open rows) moved the figure to other off devices whose gates stay
on iin or on bias lines with ripple, and the version that reached -192.0 mV
at typical lowered the nominal notch from 57.9 to 56.8 dB, so neither was
kept.

Power-up stalls in the power and wake decks
-------------------------------------------
The clean-clone run of commit 846b4a8 failed on two deck benches that signoff
runs directly, without the AC runner's retries: the power deck at typical
stopped with "timestep too small" at 0.508 us in the PTAT core's Q1, and the
wake deck at slow at 0.509 us in an npn13G2 of the placed core, both just after
the supply ramp's end. Both decks passed before the splitter's cascodes and the
placed core came in. Each deck now carries a pulse source with a corner every
1 ns over the first 3 us, which caps the time step through the ramp as the AC
runner's 1 ns retry does. The power deck at typical then gives 1.535 mW, and
the wake deck at slow 0.81 us for the bias and 1.12 us for BP (signoff sim on
commit 72afba6).

Decoder bench and flow
----------------------
The logic bench drives all 8192 input codes through the decoder's gates in
Icarus and compares every output with the function and Q tables, and the reset
test powers up with every input unknown and asserts pd alone. The bench reads
the decoder from the SPICE netlist that the analog benches simulate and turns
it back into a gate-level Verilog module, so it judges the same gates.

The stock OpenROAD flow times the decoder against a virtual clock of 20 ns, 1 %
of the 2 us wake-up budget, with 0 ns input and output delays, 1 ns input edges
and a 5 fF load on each output. Its core is 80 um square, because the stock
power grid's TopMetal1 straps need about 54 um and the rings 16.5 um around
the core; smaller cores stopped the flow with PDN-0185 and PDN-0351. The flow
script times each corner on its own with the routed parasitics and takes the
worse of setup and hold, which is hold for this combinational block (0.50 ns
at slow and 0.22 ns at fast in the clean-clone run of commit ecd0177). It also
runs the logic testbench on the routed netlist, which the flow synthesised
itself.

Filter model
------------
model/motbiq.va holds the state equations of the two-integrator loop: the
capacitor voltages behind their rppd leads, each integrating conveyor as a
transconductance 2 IB/(rx_k VT) times its z gain behind a first-order lag, the
damping conveyor's x conductance at IB/Q on C1 with its z copy behind its own
lag, and the node conductances and capacitances. The bias follows
IB = k VT ln 8/R(T) times the trim multiplier (86 + t)/110, or a constant
current when the bias parameter is 1.

The model bench (model/bench.py) takes every parameter from block runs at the
run's corner: the PTAT core and bias mirror at -20, 27 and 85 C for the law
(their outputs held at 1.45 V, and IB3 at 1.34 V, the levels found in the
whole IP), the conveyors with their references and ideal held biases for Rx,
gain and lag at 100 kHz and 10.7 MHz, and the capacitor bank for C and the
lead. It then runs the f0 bench on the whole IP and compares. At typical the
model gives 10.110 MHz against 10.087 MHz, 0.23 % apart (signoff sim
signoff/motbiq.toml model --corner typical on the tree of commit 4ecfaa3).
The lags at 10.7 MHz are 5.7 and 4.8 degrees in CCCII1 and CCCII2, 7.3 degrees
in CCCII3's z current and 6.0 degrees in its x current against its x voltage.
The leads of about 144 ohm cancel the integrators' lags.

A first cut put x3's reactance into the node capacitance of n1, as -0.46 pF.
That was right in AC, but in a transient the negative capacitance behind the
lead made a pole in the right half-plane, and the tone run stopped with
"timestep too small" at n1. x3's current now has its own lag instead.

The conveyors' Rx factor follows temperature too. The block runs at -20, 27
and 85 C give rx_k of 1.077, 1.087 and 1.100 at typical (model/blocks.sp on
the header and cells of a typical model run, tree of commit 83ea633), about
180 ppm/K, and
the model takes it as a quadratic about 27 C. The gains, the lags, the loads
and C stay at their values at the run's corner, where they move by 0.2 % or
less over the range. With the rx_k law the model's trimmed drift at typical is
1.26 % (+0.80 % at -20 C and -1.26 % at 85 C, clean-clone run of commit
ecd0177 and the model bench at typical on commit 83ea633), against 0.18 % with the bias
law alone, so the drift comes from Rx's excess over VT/(2 IB) growing with
temperature.

Where the trim law bends
------------------------
At typical the f0 bench gives 7.924, 10.087 and 13.547 MHz at trim codes 0, 24
and 63, which is 0.7855 and 1.3431 of code 24 against 0.7818 and 1.3545 for
(86 + t)/110 (tb/f0.sp with its trim bits set, run through tb/acbench.py on
the header and cells of a typical f0 run of commit 017e4cf's tree). The law is
compressed by 2.6 % of its span, less than the 0.799 and 1.325 of the review
(V13). Two causes were ruled out on the same tree. The bias mirror alone, its
outputs held at 1.45 V, gives IB ratios of 0.7821 and 1.3539 (model/bias.sp
with the trim bits of each code). The conveyors' x-port resistance, measured
in model/blocks.sp with every bias scaled to each code, follows
Rx = 1.083 VT/(2 IB) plus 5 ohm, so Rx alone would give 0.7820 and 1.3523. The
model, which takes the multiplier as exact, gives 0.7815 and 1.3555. The bend
therefore sits where the bias mirror meets its real loads, whose input levels
move with IB, and the DAC's output compliance there has not been measured.

Output loading through CCCII3's feed-forward branch
---------------------------------------------------
The HP gain at 3 f0 fell 2.30 dB short of the ideal response at typical, and
the AP response 2.21 dB (signoff sim functions on commit 60f1902). A probe
deck built from the bench's own HP deck, with 0 V sources in CCCII3's x and z
branches and in the splitter's outputs, traced about 1.8 dB of it to the output
node. The next stage's input holds iout at 5.86 kohm, and CZ in series with RZ,
from df into z, forms a shunt of 16.5 kohm at -74 degrees from iout to df at
30 MHz. The current that this shunt draws subtracts from z, so that CCCII3's z
over x gain at 3 f0 is 0.49 at -51 degrees in the bench, against 1.10 at 173
degrees with iout held by an ideal source. With iout held the HP error is
-0.38 dB, of which -0.47 dB is the division of iin's 5.6 kohm against the
bench's 100 kohm source. The splitter's copies and CCCII3's x port (4.4 kohm at
16 degrees at 3 f0, 3.1 kohm at low frequency) take little.

Ending RZ on the cascode's source zc in place of z removes the shunt, but zc
moves with I2 about 2.2 times as far as df (12.3 against 5.5 kohm times the
I2 signal at f0), so the injected current changes sign. The z over x gain at f0
then falls from 1.015 at -0.9 degrees to 0.970 at -7.5 degrees, and the notch
is lost (same probe deck, iout held).

The branch also holds the THD figure down. In a copy of the THD bench's deck
at typical with the branch removed the THD is 1.89 %, against 1.57 % with it,
and leading MP2Z's gate to cancel the z copy's lag raises it to 2.50 %
(Attempts on open rows, hp_gain and ap_flatness try 3). The second harmonic at
V1 stays near 1.0 % in every case, so the rise comes from the z copy, where the
even harmonics of the two class-AB halves no longer cancel as well.


Notch reference
---------------
The notch bench measures the depth against the lower of |H| at 1 MHz and
100 MHz. At typical the 100 MHz end is the lower one, at -5.77 dB, mostly
because of the same shunt of CCCII3's feed-forward branch on iout (functions
and notch probe decks at typical on commit 60f1902). The depth is therefore
read against a reference about 6 dB below the BR passband at low frequency,
which understates it, and a change to the output's load at 100 MHz moves the
reference as well as the notch. Compare notch depths of two circuits only with
this in mind.

Output DC read at the end of the power-up
-----------------------------------------
The AC runner (tb/acbench.py) takes iin's and iout's DC from the last point of
the 4 us power-up transient, not from the operating point that the AC analysis
then starts from. For the present circuit both agree, because every node has
settled by then, but a slow loop on the damping path, such as the DC servo of
damping_dc try 3, must settle within that window or the DC rows read its
transient.

Bench scripts that failed on their first run
--------------------------------------------
These failures were met while the model, logic and flow benches were written
and mended before they were committed.

- An ngspice control loop that chose the AC frequency with `if $point eq lo`
  ran the else branch every time, so both frequency points of the block deck
  read 10.7 MHz. The deck now runs its two AC analyses one after the other.
- The noise bench's spectrum was first taken with `setplot noise3`, but the
  plot numbers depend on the analyses before it, and the run stopped with "no
  such vector onoise_spectrum". `setplot previous` after the second noise run
  names the spectrum in every case.
- The model's tone run stored its record from the 40th period on, and the
  interpolated record held 9.996 of the 10 periods that the THD measure needs.
  It now stores one period more.
- `signoff sim ... --at tr0=1` wrote the trim bits as .param lines in the
  header, but the f0 deck's own .param line set them again, so every code gave
  the same f0. The trim law was measured with copies of the deck instead
  (Where the trim law bends).
- OpenROAD's stock power grid stopped with PDN-0351 and PDN-0185 on the first
  two die sizes (see Decoder bench and flow), and the flow script first read
  the data arrival time twice from OpenSTA's report, which repeats it with a
  minus sign in its summary; the reader now takes the pair.

Bench time
----------
The bench runs of a clean-clone CI of commit ecd0177 added up to about 3.9
core-hours. Profiling a notch power-up at typical (ngspice's rusage and perf, on
a copy of the deck) put 84 % of its 25 s in loading the devices, mostly the 908
PSP103 MOS instances (eval_0 of psp103.osdi alone 43 %), at about 5 Newton
iterations per accepted step; eight copies at once took 28 to 30 s each, so the
machine's cores do not slow each other. The changes, each checked at typical with
signoff sim on the tree of commit a417d85 with the change:

- The bias mirror's parallel MOS units are kit devices with m (the comment in
  xschem/typeout_bias.py): 346 PMOS became 75, and a power-up at typical took
  about 20 s in place of 25 to 27 s, with f0, Q and the output DC of the f0
  bench unchanged to the digits printed. The mismatch samples now draw
  differently, so the notch samples' figures are those of the new draws.
- The trim search steps the trim pins from code 24's settled state and runs
  1.5 us in place of a 4 us power-up for each later code; the functions bench
  does the same from BP for LP, HP and AP. At typical the trim bench chose the
  same code 31 and read the same 10.7127 MHz, and the functions bench gave the
  same four figures to the digits printed. At slow the first step transients
  failed: their starting point, solved by Newton from every node's nodeset, met
  NaN in the npn13G2 thermal model, as the analyses' first try at slow also did,
  and each step fell back to a whole power-up. The step now solves its starting
  point as the analyses do, from the settled nodes if every node fails, and the
  slow trim bench then read the same f0 at codes 57, 58 and 59 and at -20 and 85
  C as with the power-ups (signoff sim trim --corner slow on commit ddc64a7 with
  each change).
- The wake deck's corners every 2 ns became every 10 ns: 182 s became 81 s (65 s
  alone), bias_us 0.65617 to 0.65630 us, bp_us unchanged, iout_peak_ua 111.61 to
  112.02. At fast, bp_us moved from 0.654 to 0.561 us, one tone period, since the
  settling is read in whole periods (clean-clone runs of commits ecd0177 and
  5d97eb3). The power deck's every 5 ns became every 10 ns, with active_mw and
  pd_ua unchanged (1.5349 mW, 0.16405 uA); every 20 ns stopped the fast run
  with "timestep too small" 0.27 us after the wake-up (the PTAT core's Q1_0, in
  the clean-clone run of commit ddc64a7). The headroom tone run's corners every
  64th of a period became every 16th: margin_mv -295.1 to -295.0, vbe_reverse_v
  0.9807 to 0.9805 V, vce_max_v unchanged, and the bench took 281 s in place of
  422 s.
- The function bench's step cap went from 0.25 to 0.5 ns: its transient after
  the power-up took 121 s, and at typical if_gain_db moved from -0.465 to -0.505
  dB and selectivity_db from 16.803 to 16.888 dB. If the error falls with the
  square of the step, the 0.5 ns figures are within about 0.05 and 0.11 dB of a
  converged run, against limits of 1 dB and 8 dB.

- The headroom bench's static states run first at a 5 ns cap with every node
  shunted by 10 Gohm, at every corner: the slow corner's 10 ns run stopped in
  each of three clean-clone runs and the bench took 5.2 to 8.7 minutes there. At
  typical and fast vce_max_v moved from 2.1476 to 2.1387 V and from 2.4253 to
  2.4161 V, and margin_mv at fast from -394.8 to -396.2 mV; the three corners
  together took 202 s (signoff sim headroom on commit 496f3c2 with the change).
  The same 10 ns deck run by hand at slow, outside signoff, got through in 109 to
  132 s three times; why it stops under signoff was not found.
- Where Newton finds no operating point, source stepping alone and then gmin
  stepping alone look for it in a deck of their own, and the analyses then step
  the same way. Fast notch sample 20 found its point by source stepping after
  both kinds of gmin stepping had failed, and ran 9.5 minutes with both kinds in
  every ac line; it now takes 3.0 minutes with the same depth, 25.24 dB (by hand
  with the run's header and netlist of commit 496f3c2).

The clean-clone run of commit 5d97eb3 took 15 minutes on 8 cores (make test 871
s), and the wall times of its spec runs add up to about 1.48 core-hours (summed
from the run folders' first and last file times): notch 37.7 core-minutes over
63 runs (the longest 3.0 minutes, fast sample 20, which found its operating
point by source stepping), headroom 9.8 (3.4 minutes at slow, the longest run),
trim 9.6, function 6.9, wake 3.8 and every other bench under 3.1; the planted
faults' runs add about 4.5 core-minutes.

Tried and not kept: a looser reltol in the power-up (3e-4 and 1e-3 both stopped
with "timestep too small" at 1.0 us at typical), a 20 ns cap on the headroom
bench's static states (NaN in the npn13G2 thermal model at once, then the slow
retries), and a notch search that zoomed in twice with 25 points in place of one
241-point sweep, which was no faster, because each ac line solves the operating
point again (22 Newton iterations and 2.6 s from the nodesets) and the 241
points cost only about 5 s.

