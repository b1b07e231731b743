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
