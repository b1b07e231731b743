Untrimmed f0 under mismatch
===========================

This record is written by tb/mismatch.py (`make mismatch`), which keeps the sections from "Contributions to the f0 spread" on. It runs the f0 bench, BP at Q setting 2 and trim code 24, over 20 mismatch samples at each corner, and gives the trim code that each sample needs by the trim law f0 ~ (86 + t). The law is an estimate: the trim bench searches the code by simulation.

Run of 2026-12-24 on commit c2e9de6 (with any uncommitted changes of the working tree).

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples measured
     - f0 least (MHz)
     - f0 greatest (MHz)
     - Sigma (%)
     - Codes needed
     - Out of the trim range
   * - typical
     - 15 of 20 (samples 2, 11, 15, 18, 19 failed)
     - 8.656
     - 11.655
     - 8.99
     - 15 to 50
     - none
   * - slow
     - 15 of 20 (samples 2, 11, 15, 18, 19 failed)
     - 7.164
     - 9.608
     - 8.97
     - 37 to 78
     - sample 5, sample 7, sample 8, sample 9, sample 16, sample 17, sample 20
   * - fast
     - 15 of 20 (samples 2, 11, 15, 18, 19 failed)
     - 10.640
     - 14.373
     - 9.01
     - -4 to 25
     - sample 1, sample 6

typical: 1: 11.366, 2: failed, 3: 10.267, 4: 10.603, 5: 9.384, 6: 11.655, 7: 8.656, 8: 9.461, 9: 9.445, 10: 10.684, 11: failed, 12: 10.270, 13: 10.619, 14: 9.768, 15: failed, 16: 9.006, 17: 8.921, 18: failed, 19: failed, 20: 9.457

slow: 1: 9.317, 2: failed, 3: 8.483, 4: 8.695, 5: 7.669, 6: 9.608, 7: 7.164, 8: 7.758, 9: 7.748, 10: 8.806, 11: failed, 12: 8.492, 13: 8.760, 14: 8.052, 15: failed, 16: 7.445, 17: 7.338, 18: failed, 19: failed, 20: 7.775

fast: 1: 14.087, 2: failed, 3: 12.648, 4: 13.135, 5: 11.664, 6: 14.373, 7: 10.640, 8: 11.712, 9: 11.703, 10: 13.167, 11: failed, 12: 12.645, 13: 13.095, 14: 12.062, 15: failed, 16: 11.084, 17: 11.022, 18: failed, 19: failed, 20: 11.678

Contributions to the f0 spread
------------------------------

In CCCII1 and CCCII2 the x-port resistance Rx = VT/(2 I0) is set by the rest current I0 of the class-AB loop, not by IB itself. I0 comes from a translinear loop of single npn13G2 instances, and the integrator's transconductance also takes its z copies, so the kit's area draw of 10 % sigma per instance reaches f0 directly. The PTAT pair, at 8 against 64 units, is not the cause.

Method
~~~~~~

The figures below come from the f0 bench (BP, Q setting 2, trim code 24) at typical over seeds 1 to 10, on commit a6a41ac with the placed core simulated as extracted. The kit's mismatch is on for one device group at a time, and every other kit device has the instance parameter mm_ok=0. To repeat a run, you take the netlist (cells.spice) and the typical sample header (header.spice) that `signoff sim signoff/motbiq.toml f0 --corner typical --samples 2` writes into its run folders, and add mm_ok=0 to every kit device outside the group in a scratch copy under build/. In the placed core's flat extraction the devices are told apart by the prefixes of their nets (x1\_ for CCCII1, x2\_ for CCCII2, x3\_ for CCCII3, xr1\_ and xr2\_ for the references, xcap\_ for the capacitor bank and its lead resistors). Then set the seed in the header's .option line and run `python3 tb/acbench.py COPY/f0.sp python3 -m measure bp f0_ac.txt` from the project's root, where COPY holds copies of tb/f0.sp and its includes with mm_ok=0 on next_stage's devices, and the header's standard-cell include points at a copy of the kit's netlist with mm_ok=0 on every device. SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR point at the copies, and the run folder holds the kit's .spiceinit.

The bench's load (next_stage) and the logic's standard cells have their mismatch off in every run. This changes the sequence of draws, so a seed does not give the draws of the signoff sample with the same number (seed 1 with every group on gave 10.970 MHz here against 9.727 MHz in signoff sim). The groups' samples are therefore independent of each other and of the record above. With mismatch off, f0 is 10.081 MHz (signoff sim signoff/motbiq.toml f0 --corner typical, commit a6a41ac).

Contributions by group
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Group with mismatch on
     - Kit devices
     - Seeds measured
     - f0 mean (MHz)
     - f0 sigma (%)
   * - ptat_core
     - 96
     - 10 of 10
     - 10.141
     - 1.63
   * - bias_mirror
     - 374
     - 10 of 10
     - 10.051
     - 0.54
   * - CCCII1 (cccii_n)
     - 100
     - 10 of 10
     - 10.287
     - 5.47
   * - CCCII2 (cccii_p)
     - 86
     - 10 of 10
     - 10.278
     - 5.49
   * - both references (xref)
     - 144
     - 10 of 10
     - 10.077
     - 0.54
   * - CCCII3 (cccii_d)
     - 190
     - 8 of 10 (seeds 7 and 9 failed)
     - 10.141
     - 0.85
   * - splitter and keeper
     - 50
     - 10 of 10
     - 10.068
     - 0.07
   * - root sum of squares
     -
     -
     -
     - 8.0

The root sum of squares comes near the 9 % of the record above, and the 10-sample sigmas are only good to about ±25 %. The two integrating conveyors give nearly all of it, and the PTAT core comes next. Seeds 7 and 9 of CCCII3 failed the band-pass check of the measurement (high skirt of -42.6 and -42.2 dB per decade), the same refusal as samples 11 and 15 of the record, so CCCII3's own mismatch is enough to cause those failures.

Leading devices
~~~~~~~~~~~~~~~

In both conveyors Q7 and Q8 carry IB, Q6 and Q4 close the loop, and Q6 carries the copy of I2 that MP2A and the mirror Q5, Q9 make. The loop gives I2·I4 = IB²·(A4·A6·A5)/(A7·A8·A9·k), where A is each instance's area draw and k the ratio MP2A/MP2. CCCII1's z output is the copy Q9Z (of Q9's current) and the turn-around Q4C, MP4, MP4Z (of Q4's current). Its transconductance, to first order in the draws, is

    ln G1 = 0.5·(a6 − a7 − a8 − a9 + a9z + a4c + p4) + constant

with a = ln A and p4 the ratio MP4Z/MP4, so Q4, Q5 and the MP2 pair cancel, because they move I0 and the z copy in opposite directions. CCCII2 (z+ through MP2Z and Q4Z) gives ln G2 = 0.5·(a6 + a5 − a7 − a8 − a9 + a4z − k + kz), with kz the ratio MP2Z/MP2, so that MP2 cancels and MP2Z stands against MP2A. Since f0 follows sqrt(G1·G2), six single npn13G2 draws of 10 % give 0.25·sqrt(6)·10 % = 6.1 % of f0 per conveyor, and each PMOS copy (10u/0.5u, two fingers, about 2.9 % ratio sigma in moderate inversion) adds about 0.7 % in quadrature.

Three more runs of the same kind in CCCII1 check this:

.. list-table::
   :header-rows: 1

   * - CCCII1 devices with mismatch on
     - By hand (%)
     - Seeds measured
     - f0 mean (MHz)
     - f0 sigma (%)
   * - Q6, Q7, Q8, Q9, Q9Z, Q4C
     - 6.1
     - 10 of 10
     - 9.876
     - 4.05
   * - Q4, Q5, MP2, MP2A
     - near 0
     - 10 of 10
     - 10.070
     - 0.63
   * - every other device (Q2, QY, QD1, QD2, QS1 to QS3, the level-shift diodes, MP4, MP4Z and the other PMOS)
     - 0.7 from MP4 and MP4Z
     - 10 of 10
     - 10.058
     - 0.63

Q4 alone, at 10 % and half weight, would give 2.5 % if it did not cancel, so the second run confirms the cancellation. The first run gives less than the hand figure but carries nearly all of the group, and the three runs add up in squares to 4.2 % against the group's 5.47 %, within the spread of 10-sample sigmas.

So the leading devices are the single instances Q6, Q7, Q8, Q9 with the z copies Q9Z and Q4C in CCCII1, and Q5, Q6, Q7, Q8, Q9 with Q4Z in CCCII2. In the PTAT core the 8 against 64 pair gives 1.8 % by hand (3.75 % ratio sigma over ln 8), which matches the 1.63 % measured.

Size that the trim range needs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench measures codes 0 and 63 at 0.799 and 1.325 of code 24's f0. With the nominal untrimmed f0 of 8.356 MHz at slow and 12.47 MHz at fast (clean-clone run of commit c83e189), a sample at slow needs at least 8.076 MHz (3.4 % below nominal) and a sample at fast at most 13.39 MHz (7.4 % above). Three sigma must fit in the smaller margin, so the untrimmed f0 sigma must be at most 1.1 %, set by the slow corner. Under the ideal law (0.782 and 1.355) the limit would be 1.8 %.

Design change
~~~~~~~~~~~~~

CCCII1 and CCCII2 are drawn cells (layout/cccii.tcl with layout/cccii_n.tcl and layout/cccii_p.tcl), so they are not changed here. The change that the figures call for is the following.

.. list-table::
   :header-rows: 1

   * - Change
     - f0 sigma after it (by hand)
     - Cost
   * - In cccii_n, Q7, Q8, Q6, Q4, Q4C, Q5, Q9 and Q9Z each as 4 repeated units with one rppd emitter resistor of 12 kohm per device (about 4 VT at IB of code 24, w=2u l=92u). In cccii_p the same for Q7, Q8, Q6, Q4, Q4Z, Q5 and Q9.
     - 6.1 % / (2 × 5) = 0.6 % per conveyor from the npn draws, with the resistors' own mismatch below 0.3 %
     - 24 more npn13G2 units in cccii_n and 21 in cccii_p (about 140 um more row at the 5.8 um pitch), and 15 resistors of about 190 um² each, with QS1, QS2 and QS3 given the same emitter resistance as Q8 so that they still mirror it. No power. The ib node rises by 2·IB·RE (about 0.2 V), which the bias mirror's ib1 and ib2 outputs must leave as headroom at slow. The x stack is unchanged because Q2 is not degenerated. The product law I2·I4 = I0² holds only near rest, so the x port's odd harmonics must be checked with the thd bench.
   * - MP4 and MP4Z of cccii_n, and MP2A and MP2Z of cccii_p, as 4 repeated units each
     - 0.35 % per conveyor (from 0.7 %)
     - 12 more 10u/0.5u PMOS units. Three to four times the gate capacitance on g4 and g2 adds loop lag, which the notch budget's loop term must absorb.
   * - The PTAT pair as 16 against 128 units (ptat_core)
     - about 1.2 % (from 1.63 %)
     - 72 more npn13G2 units and twice the collector capacitance on c2, so the PTAT loop's margin must be checked again with the stability bench. No power, no headroom.

With all three, CCCII1 and CCCII2 give about 1.0 % together, and the sum of squares with the other groups as measured comes to about 1.9 %. Sizing alone does not reach the 1.1 %, because the per-conveyor term falls only as the square root of the unit count (about 150 units per device would be needed for 0.5 % without degeneration), and the PTAT pair, the bias mirror, the references and CCCII3 then hold about 1.7 % between them. At 1.9 % the slow corner needs code 63 to give at least 1.36 of code 24's f0 against 1.325 measured, so the trim law's compression (row trim_law) must also be removed and the top of the range raised a little, for example with a base of 80 units in place of 86 and a master of 104 units so that code 24 stays the centre (1.375 at code 63 by the ideal law, with a trim step of up to 1.25 % at code 0).
