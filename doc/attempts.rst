Attempts on open rows
=====================

Each attempt to close a row of signoff/pending is recorded here with the change, the run and the figure it gave, kept or not. Every run named here is a single bench run by hand with `signoff sim` on the working tree, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 14 6 40 24 16

   * - Row
     - Try
     - Change
     - Run and figure
     - Outcome
   * - xref_impedance
     - 1
     - Three follower units at 3 I in place of two (18 uA more over both references).
     - xref bench at three corners: 33.3 ohm slow, 25.0 ohm typical, 19.1 ohm fast
     - still over 30 ohm at slow, not kept
   * - xref_impedance
     - 2
     - Four follower units at 4 I.
     - xref bench: 24.0 ohm typical, 17.7 ohm fast; the slow operating point of the bench failed
     - not kept
   * - notch_depth
     - 1
     - The rppd lead of about 120 ohm against none (the lead replaced by a 0 V source in a copy of the project).
     - notch and f0 benches at typical without mismatch: 26.0 dB with the lead, 0.29 dB without it (Q 3.12 and a 2.9 dB peak at setting 2)
     - the lead is kept; the row still misses under mismatch
   * - wake_bias, wake_bp
     - 1
     - PTAT start-up device 4u/1u in place of 1u/2u.
     - wake bench at slow: 1.78 us and 2.06 us
     - bias met, BP amplitude still over 2 us
   * - wake_bias, wake_bp
     - 2
     - PTAT start-up device 8u/1u.
     - wake bench at slow: 1.60 us and 1.87 us; startup bench 0.44, 0.61 and 0.36 us at typical, slow and fast
     - kept
   * - wake_bp_stretch
     - 1
     - The bias mirror's cascode bias branch (MNB, MPB) in four repeated units, I_PTAT/2 in all, so gcb falls to its level in about 0.1 us after the release where one unit took 0.35 us and held every mirror output off.
     - signoff sim wake at slow: the supply ramp stopped with a too small time step at the PTAT core's Q1 0.51 us in, so no figure. A scratch copy of the slow wake deck with one 16u/8u MNB and one 4u/4u MPB gave 0.667 us for the bias and 1.028 us for the BP amplitude (0.815 us and 1.121 us before), with vref still at 1.103 V against 1.143 V 0.8 us after the release. Notch bench at typical with --samples 0: 57.81 dB (57.9 dB before); power bench 1.543 mW at typical; startup bench 0.753 us at typical, as before
     - not kept, the slow wake bench no longer runs through; vref, charged from 0.07 V by IB alone, then sets the BP figure
   * - wake_bp_stretch
     - 2
     - vref held at the keeper's level in power-down through a third transmission gate of the keeper, and the vref divider opened by a 10u/0.5u NMOS under QV's emitter, without try 1 (scratch copy of the slow wake deck run by ngspice).
     - 0.808 us for the bias and 1.028 us for the BP amplitude; once released, the divider pulls vref from 1.34 V down to 0.82 V before the bias arrives
     - not kept alone
   * - wake_bp_stretch
     - 3
     - Tries 1 and 2 together.
     - signoff sim wake: 0.737 us and 0.935 us at slow, 0.478 us and 0.748 us at typical, 0.365 us and 0.561 us at fast, the output peak at slow 38 uA against 103 uA; the eleventh period at slow sits at 0.99 dB, just inside 1 dB. Power bench 1.543 mW at typical and 0.164 uA in power-down at fast. Notch bench at typical with --samples 0: 56.55 dB, and its power-up first stopped with a too small time step at QV 1.15 us into the ramp, so it needed the 1 ns retry
     - not kept, the nominal notch drops 1.3 dB and the power-up needs the retry
   * - xref_impedance
     - 3
     - Power-down switch between the shunt device's gate and n (4u/0.5u).
     - xref bench: 35.5 ohm typical, 44.8 ohm slow
     - not kept
   * - xref_impedance
     - 4
     - Power-down switch moved into the shunt device's drain, shunt device at 24u/0.4u, three follower units at 3 I with a sixth sink (about 17 uA more over both references).
     - xref bench: 21.0 ohm typical, 28.7 ohm slow, 16.1 ohm fast
     - kept; scratch runs of the same deck give 30.2 ohm with slow silicon at 85 C
   * - vce_max
     - 1
     - Power-down switches on every PMOS diode of the conveyors and references, the keeper on n1 and n2, and one npn13G2 diode above QS3, QY and the turn-around copy Q4C.
     - headroom bench at fast: 0.96 V in the power-down hold, reverse VBE 0.70 V there; 2.17 V at X3's QY during the power-up ramp; the tone run then stopped, so no figure
     - kept; still open, the ramp transient and the release of the references remain
   * - power_down
     - 1
     - Keeper of about 50 nA, power-down current taken at the end of a 1 ms hold.
     - power bench: 0.055 uA at typical, 0.164 uA at fast (0.061 uA at fast with vdd_logic absent)
     - kept
   * - notch_depth
     - 2
     - CCCII3 in its own cell cccii_d: 16 repeated sink and z-sink units, cascoded z PMOS copy, 40 pF DC block in series with x3.
     - notch probe at typical without mismatch: 43.3 dB with one Q7 (rest current 4 IB3); power-up transient failed at fast and did not settle at slow
     - DC block dropped, cell kept
   * - notch_depth
     - 3
     - Feed-forward capacitor of 0.32 pF from d5 to z (later with 5 kohm in series) to cancel the z copy's lag, no DC block.
     - notch probe without mismatch: 38.8 dB typical, 37.1 dB slow, 34.6 dB fast (first cut 45.1, 35.4, 28.0)
     - kept
   * - notch_depth
     - 4
     - Power-down switches on every PMOS diode of cccii_d.
     - signoff sim notch at typical with mismatch: operating point failed in samples 1 and 3
     - switches left out
   * - notch_depth
     - 5
     - cccii_d as in try 3, without its power-down switches (commit 50f207d).
     - notch bench at typical with 20 samples: 11.1 dB worst (sample 7, alpha 6.7 %), 17.2 to 34.7 dB over 19 samples, sample 11 stopped in its operating point; slow and fast under mismatch not run. At typical f0 10.08 MHz, q 3.96 at setting 4, q7 damping 0.137, THD 0.49 %; THD 0.94 % at slow
     - kept, row still misses
   * - q_setting4, notch_depth
     - 6
     - Lead resistors lengthened from 2.1 um to 2.4 um (rppd, 5 um wide) with cccii_p and cccii_n drawn and extracted.
     - qbp and notch benches at typical with 2 samples: q 4.22, nominal depth 25.7 dB, samples 16.5 and 25.8 dB (against q 4.61 and 17.4 dB with 2.1 um)
     - not kept
   * - q_setting4, notch_depth
     - 7
     - Lead resistors 2.6 um long.
     - qbp and notch benches with 2 samples: q 4.00 typical, 3.92 slow, 4.08 fast; depth at typical 50.3 dB nominal, samples 22.3 and 41.6 dB
     - kept
   * - power_active
     - 1
     - CCCII3's z cascode bias stacked under its b bias diode (QS4 and its own stack removed), the PTAT core's cascode bias fed by one Q3 unit at I_PTAT/8, the Q mirror's PMOS units fed at IB/4 (see Active power budget).
     - power bench at typical: 1.546 mW (1.607 mW before), 0.055 uA in power-down
     - kept
   * - vce_max
     - 2
     - Headroom bench: power-down hold, release and tone in one transient in place of a restart with uic from the held state.
     - not run to its end on this revision (the static states retry at fast)
     - kept
   * - vce_max
     - 3
     - Power-down switches on CCCII3's PMOS diodes (4u/0.5u, 10u/0.5u on MP2), an npn13G2 diode QLY above QY, the z cascode's bias under MPB.
     - notch bench at typical: 21.9 dB with mismatch off (21.7 dB without the switches, 22.3 dB at commit 6fb87d6); samples 1, 2 and 4 at 23.6, 24.4 and 21.3 dB, sample 3 stopped in its power-up; power bench 1.546 mW
     - kept; the power-up of sample 3 and the headroom bench at every corner are still to be run through
   * - xref_impedance
     - 5
     - Ideal capacitor from the followers' base node g to vss, in a scratch copy of the xref deck on the extracted reference (diagnosis).
     - 14.4 ohm at slow with 1 nF, 27.0 ohm with 2 pF, 23.3 ohm with 5 pF
     - not kept: several pF would have to charge by 1.9 V at each wake-up
   * - xref_impedance
     - 6
     - Shunt device 30u and 36u in place of 24u, same scratch copy, no other change.
     - 31.7 and 30.9 ohm at slow, 32.8 and 32.1 ohm with slow silicon at 85 C
     - not kept alone
   * - xref_impedance
     - 7
     - CN, a 2.2 um cap_cmim from n to the mirror gate gb, and the gb track laid beside the n track (commit 39603f3).
     - xref bench: 12.78 ohm typical, 17.14 ohm slow, 10.39 ohm fast, 18.58 ohm slow silicon at 85 C (crossings file); xref_cell 12.73 ohm; q_setting4 4.082 and f0 9.921 MHz at typical
     - kept
   * - xref_impedance, headroom
     - 8
     - Shunt device 36u/0.4u in six fingers, with CN.
     - xref bench: 13.34 ohm typical, 17.64 ohm slow, 10.89 ohm fast, 18.92 ohm slow silicon at 85 C; xref_cell 13.38 ohm; the followers' VCE at slow 0.448 V against 0.417 V; q_setting4 4.101 and f0 9.924 MHz at typical; power bench 1.607 mW at typical, as before
     - kept
   * - limit_cycle
     - 1
     - An ideal 20 uA and 40 uA sink added at the output of both references (scratch copy of slow sample 2's power-up deck, lead 2.6 um), to widen the references' sink range.
     - power-up transient: still swinging at 12 MHz, XR2's node dm 1.1 V peak to peak
     - the references' sink limit is not the cause, not kept
   * - limit_cycle
     - 2
     - Same sample with BP in place of BR, and with the supply ramped in 2 us in place of 0.5 us.
     - both still swing at 11 MHz, XR2's node n 0.92 V peak to peak
     - neither the BR path nor the ramp's speed is the cause
   * - limit_cycle
     - 3
     - Same sample with CCCII3's feed-forward capacitor CZ shrunk to 1 um square.
     - power-up settled, no swing
     - the loop from z back through RZ and CZ into d5 closes the cycle; not kept, because CZ cancels the z copy's lag
   * - limit_cycle
     - 4
     - RZ ended on the z cascode's source zc in place of z (same device count, so the same mismatch draws).
     - notch bench with 4 samples at slow: no sample swings (2 of 4 did before), depths 20.8 dB nominal and 46.8, 13.7, 22.3, 25.2 dB; typical 23.5 dB nominal, fast 30.3 dB; the qbp measurement refused BP at typical and fast (high skirt -44.6 dB/decade over the sweep's top quarter decade)
     - not kept in this revision; branch ffzc holds it for the next step
   * - q_setting4, notch_depth
     - 8
     - Lead resistors 2.5 um long, with the reference's CN and wider shunt in (commit f4656a4 and later).
     - qbp and notch benches without mismatch: q 4.02 typical, 3.91 slow, 4.23 fast; nominal depth 33.0 dB typical, 26.1 dB slow, 34.2 dB fast (26.6, 22.3 and 45.7 dB with 2.6 um)
     - kept

   * - limit_cycle
     - 5
     - CZ and RZ fed from a half copy of I2 with its own diode (MP2F 5u in one finger, QF), so that z no longer reaches d5 or u.
     - notch bench with mismatch off: 27.9 dB typical, 23.7 dB slow, 47.1 dB fast. Notch bench with 8 samples at slow: sample 1 34.8 dB, sample 4 23.7 dB, sample 2 refused (CCCII1's node p4q 53 mV peak to peak at 8.6 MHz, decaying, n1 46, 25 and 14 mV over the last three half microseconds), samples 3 and 5 lost to a full disk, 6 to 8 not run. Notch bench with 4 samples at typical: 48.9, 25.5 and 27.1 dB, sample 2 refused (x3 node at CZ 65 mV peak to peak at 11.1 MHz, decaying, n1 31 and 13 mV over the last two half microseconds). qbp bench: 4.162 at fast, the BP measurement refused at typical (high skirt -40.1 dB/decade) and slow (-42.1)
     - held on branch limit-cycle only, because the BP skirt fails at typical and slow
   * - limit_cycle
     - 6
     - As try 5 with RZ shortened to 7 um (about 1.8 kohm).
     - qbp bench: 3.956 typical, 4.163 fast, slow refused (-41.8 dB/decade)
     - not kept
   * - limit_cycle
     - 7
     - As try 5 with a full copy (MP2F as MP2A, RZ 5 kohm), with RZ at 1 um in the half copy, and with RZ at 1 um and CZ 18 um square.
     - full copy: notch 24.9 dB typical with mismatch off, qbp at slow refused (-41.1 dB/decade); the other two qbp at slow refused (-41.6 and -41.7). The circuit of commit f4656a4 gives 3.806 at slow in the same run.
     - not kept; the BP skirt at slow does not follow CZ or RZ, so the path from z into d5 shaped it
   * - thd
     - 1
     - CCCII3's PMOS mirror at half width (MP2, MP2A and MP2Z 5 um in one finger, MP2F 2.5 um), to raise the pole at g2.
     - thd bench deck of the slow corner (signoff sim at commit 83b845e) with the change made in its cccii_d subcircuit and run by ngspice alone: 1.50 % against 1.59 %
     - not kept; the mirror's pole is not the cause
   * - thd
     - 2
     - Sink units of CCCII3 (Q7, Q4 and Q4Z) cut from 16 to 8 and to 4 each.
     - thd bench decks of each corner (same way as try 1): 8 units 1.00, 1.16 and 0.91 %, 4 units 0.85, 0.95 and 0.81 % at typical, slow and fast
     - not kept; the Q4Z to Q4 ratio then spreads 5 or 7 % sigma instead of 3.5 %, which the notch cannot take
   * - thd
     - 3
     - CCCII3's Q9 as four units, so that Q6 drives the sinks' base line u at four times I2, and Q7 cut to four units to keep I2 I4 = IB3 squared.
     - thd bench decks (same way as try 1): 0.87 % typical, 1.04 % slow; at fast the operating point was not found from the old nodesets
     - not kept; at Q setting 1 it adds about 26 uA, near 65 uW, over the 43 uW left under power_active
   * - thd
     - 4
     - A 0.5 pF cap_cmim CFF from g2 to u, which drives the sinks' base line from the Q2 half ahead of Q6 (0.06 to 0.9 pF tried on the slow deck, least THD at 0.4 to 0.5 pF).
     - thd bench decks: 0.17, 0.43 and 0.20 % at typical, slow and fast. signoff sim on the working tree at typical: thd 0.166 %, but notch 15.0 dB at 9.68 MHz, qbp and q7 refused (phase at the peak 149 and 145 degrees), ap_flatness 3.47 dB
     - not kept; CCCII3's x to z transfer moves off at f0 (the notch falls to 9.68 MHz), by a path through CFF not yet traced
   * - limit_cycle
     - 8
     - A class-AB catch in each reference: a PMOS MC (20u/0.5u, gate on gb, source on n) passes the current that n no longer needs into a diode QAD, which eight npn13G2 QA mirror into extra sink at out. MC is off at rest, so it costs no power there.
     - q7 bench power-up deck at fast (signoff sim at commit 5077019) copied and run by ngspice with the change in its xref subcircuit: the 60 uA, 50 ns input pulse at Q setting 7 now rings down (n1 112, 5.7 and 0.5 mV peak to peak per half microsecond), but the power-up straight into Q setting 7 still ends in a held cycle, larger than before (n1 426 mV, CCCII1's p4q 1.05 V peak to peak)
     - not kept yet; a second limit, in the conveyors' own large-signal range, holds the cycle after the power-up
   * - notch_depth
     - 9
     - Splitter PMOS copies 10u/2u in place of 10u/1u, cascoded, to halve their mismatch.
     - splitter alone in a scratch deck with ideal loads at typical: the copies lag 18 degrees at 10.7 MHz (10 degrees with 10u/1u) and fall 7.5 dB at 100 MHz
     - not kept
   * - notch_depth
     - 10
     - Splitter with every PMOS copy cascoded, NMOS and PMOS cascodes on two wide-swing lines of its own (cn, cp), the input diode and the DC reference cascoded alike, the w3 copy MO3 on w1 unit a's diode beside MO1A, NMOS signal devices 5u/0.5u (commit 4dc4e3a).
     - notch bench with mismatch off: 44.7, 31.9 and 30.3 dB at typical, slow and fast (37.1, 28.3 and 30.7 dB before). Splitter group alone, 20 samples at typical (scratch probe deck of the Notch residual budget): split sigma 0.43 % (1.92 % before), residual sigma 0.63 % (1.81 %). Notch bench with 20 samples at typical: 15.9 dB worst (sample 20), 7 of 20 samples under 25 dB, every sample gave a value; 16.5 dB worst at slow (6 of 19 under 25 dB, sample 17 stopped in its operating point) and 14.0 dB worst at fast (12 of 20 under 25 dB). The clean-clone run of commit c83e189 gave 6.8, 9.0 and 7.9 dB worst
     - kept; the row still misses under mismatch
   * - iout_dc_br
     - 1
     - The splitter of notch_depth try 10.
     - notch bench with mismatch off: 0.48 uA typical, -0.14 uA slow, 1.44 uA fast (0.80, 0.06 and 1.94 uA before); the splitter's own DC in o3 is 0.06, 0.04 and 0.11 uA (scratch probe deck)
     - kept; fast still misses by the DC through x3
   * - hp_gain
     - 1
     - The splitter of notch_depth try 10, whose copies keep 0.985 of iin at 32 MHz (0.91 before).
     - functions bench: -2.21 dB typical, -2.16 dB slow, -2.37 dB fast (-2.83, -2.74 and -3.08 dB before)
     - kept; the rest comes from the core at 3 f0 and the input's division against the source
   * - ap_flatness
     - 1
     - The splitter of notch_depth try 10.
     - functions bench: 2.05 dB typical, 2.01 dB slow, 2.19 dB fast (2.58, 2.49 and 2.79 dB before)
     - kept; the row still misses
   * - hp_gain, ap_flatness
     - 2
     - CCCII3's feed-forward branch (MP2F, QF, CZ and RZ) removed from cccii_d, schematic and layout, so that the next stage's input no longer shunts z (see Output loading through CCCII3's feed-forward branch).
     - signoff sim functions at typical on the working tree: hp_error -0.60 dB, ap_deviation 1.155 dB (dip near 0.85 f0), f0 10.107 MHz; notch bench with mismatch off at typical: 30.79 dB at 9.898 MHz (57.85 dB before)
     - not kept; without the lead the z copy lags 4 degrees at f0 and its gain is 2 % short, so the notch is lost
   * - hp_gain, ap_flatness
     - 3
     - As try 2, with MP2Z's gate taken from m2, between the power-down switch MS2 and a new rppd RG2 (0.5 by 60 um, about 31 kohm) that leads on to g2, so that the copy no longer lags I2, and the sink units Q4 of the x port on a common emitter rppd RE (5 by 2 um, about 120 ohm), which sets the z sink about 2 % above the x sink. RG2 and RE were tuned on the extracted notch deck.
     - signoff sim on the working tree at typical: functions hp_error -0.59 dB, ap_deviation 0.84 dB, f0 10.136 MHz; notch with mismatch off 62.80 dB at 9.951 MHz (57.85 dB before); qbp 4.122 (4.092 before); power 1.523 mW active (1.535 mW before), 0.055 uA in power-down; thd 2.50 % (1.57 % before)
     - not kept, because the THD rises; with MP2Z's gate on c2 instead of m2 the power-down current was 180 uA, because MN2 pulls c2 down in power-down and turned MP2Z on
   * - headroom
     - 2
     - Repair of the headroom bench, not of the circuit: a MOS with its gate on the rail that turns it on, or whose drain is the inner node of a series stack with one gate, is judged as a resistor, so the keeper's stack MK1 to MK3 no longer sets the margin (commit 8a1b7fe).
     - signoff sim signoff/motbiq.toml headroom: -204.3 mV at typical (splitter XMK3, tone in HP at Q setting 4), -800.1 mV at slow (XMC2B, tone of 17.4 uA peak in HP at Q setting 1), -794.2 mV at fast (XMC1B after the release into HP at Q setting 7); before, -911, -805 and -1024 mV at the keeper's MK1
     - kept; the row still misses at the splitter's cascodes
   * - headroom
     - 3
     - Switched-off copies of the splitter held off at the rail by their weight bits: pull-ups on the diode nodes p1a and p1b, the w3 copy's MO3 gated through a series PMOS switch (MG3, with always-on matches MG1A and MG1B in MO1A and MO1B), and the gates of the DC replicas MR1A, MR1B, MR3 and of the feeds MQ2A, MQ2B switched between their bias line and the rail. The splitter gains the pins w1ab, w1bb and w3b.
     - signoff sim headroom at typical: -535.3 mV at XSPLIT.XMPC1B under the tone in BP at Q setting 2, trim 63 (XMO3 no longer judged). XMPC1B now sits between a floating node and p1b held at vdd, and the ripple on cp pumps its channel at 10.8 nA mean, above the 10 nA floor. Notch bench with mismatch off 60.1 dB, qbp 4.092, power bench 1.535 mW at typical
     - not kept, the margin is worse than -295.1 mV
   * - headroom
     - 4
     - Try 3, and every cascode gate of a switched copy on its own line, taken from cp or cn through a switch and held at the rail by the weight bit (cpa, cpb, cp3, cp2a, cp2b to vdd, cna, cnb, cn3, cn2a, cn2b to vss).
     - signoff sim headroom at typical: -192.0 mV at XSPLIT.XMN2A, XMN2B and XMN1B, whose gates stay on iin, so the tone pumps their channels at 11.6 nA mean. The active XMO1A and XMP1A follow at -12.6 and -13.3 mV at the peak of the tone. Notch bench with mismatch off 56.8 dB at typical (57.9 dB before), because MOC3 sits alone on its line and MOC1A shares one with MPC1A. Slow, fast, qbp and power not run
     - not kept, the nominal notch drops
   * - f0_trimmed_stretch
     - 1
     - Analysis on the model, no circuit change: the bias resistor's temperature coefficient offset by 0 to -250 ppm/K in the model's parameters (model bench at typical on the tree of the rx_k law), trim code 30.
     - f0 against 27 C: +0.80 % at -20 C and -1.26 % at 85 C as drawn; -0.15 % and -0.09 % with -200 ppm/K; +0.09 % and -0.38 % with -150 ppm/K
     - the row needs the PTAT resistor's coefficient about 200 ppm/K lower, about 8 % of R in rhigh (-2300 ppm/K) against rppd (+170 ppm/K); not yet drawn into ptat_core
   * - f0_trimmed_stretch
     - 2
     - PTAT core resistor R1 as 21.68 um of rppd in series with rhigh R1T (w 4 um, l 1.4 um, about 520 ohm, 8 % of R1), from xschem/typeout_bias.py; the lead resistors stay rppd.
     - signoff sim trim at each corner on the changed tree: f0 error 0.00, 0.07 and 0.48 % at typical (-20, 27, 85 C), 0.18, 0.18 and 0.96 % at slow, 0.45, 0.41 and 0.63 % at fast, so the stretch row is met at every corner (0.12 to 1.41 % at typical before). Same tree: untrimmed f0 10.068, 8.146 and 12.668 MHz (slow margin 0.12 MHz, against 0.31 MHz), slow trim code 60, nominal notch 55.2 dB at typical (57.9 dB), q_setting4 4.096, startup 0.753, 0.999 and 0.597 us, stability 78.8 degrees
     - not kept: Rs/R no longer tracks over the resistor corners, because rhigh's spread differs from rppd's, and the slow corner keeps only three trim codes; a kept version needs the same rhigh share in the lead resistors of the drawn capacitor bank
   * - damping_dc
     - 1
     - CCCII3's y input on a node y3 of its own, set by a transconductor from the difference of d5 (Q5's VBE at I2) and v1 (Q8's VBE at IB3) into 3.75 pF from y3 to vref. At rest d5 - v1 follows the x current as ix·Rx3, within 0.2 to 0.9 mV over the corners.
     - scratch probe of the notch deck at typical, mismatch off, on commit 60f1902 (core from its schematic with the drawn leaves): the integrator wound up on the loop's start-up transient, y3 ended the power-up 100 mV above vref and iout at 47 uA, still recovering at 65 mV/us; the operating point then failed
     - not kept
   * - damping_dc
     - 2
     - y3 taken from n1 through 300 kohm of rppd, with 3.75 pF from y3 to vref (a DC block defined by its resistor).
     - same scratch probe: iout 6.8 uA at the end of the power-up and still settling, 21.7 dB; at the operating point 0.46 uA still flows through x3, from QY's base current in the resistor
     - not kept
   * - damping_dc
     - 3
     - Try 1 with a 1.3 us start hold that ties y3 to vref, a PMOS follower level shift before an NMOS pair, 50 kohm and 1 pF on each input to keep d5's signal out of vref, fed by a six-unit copy isv of the bias mirror, with d5 and v1 brought out of cccii_d and the placed core (DRC and LVS pass, signoff run signoff/core.toml).
     - signoff sim f0 and notch on commit 60f1902 with the change, figures before from the same runs on commit 60f1902: iout_dc_bp -0.13, -0.33 and -0.02 uA at typical, slow and fast (0.42, -0.17 and 1.32 uA before), iout_dc_br -0.07 uA typical and 0.10 uA fast; nominal notch 45.2 dB typical and 24.9 dB fast (57.9 and 27.7 dB before), Q at setting 2 2.15 against 2.02 at typical; notch with 4 samples at typical 23.0, 50.0, 20.0 and 24.2 dB (18.8, 25.1, 24.9 and 29.5 dB before); at typical wake BP 1.68 us against 0.75 us, because the start hold releases into the settling filter, and power_active 1.534 mW against 1.535 mW. With y3 held by a fixed source so that no DC flows through x3 (scratch probe on the placed core) the notch is 44.7 dB at typical and 24.8 dB at fast, so the loss comes from removing the DC, which offsets part of the other residual terms at the nominal point
     - not kept; the nominal notch, Q at setting 2 and BP wake-up get worse
