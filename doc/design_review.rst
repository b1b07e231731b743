Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it, and a second review of the revised plan added two more cases (R1 and R2). The table keeps each failing case, its severity, what the design does about it and the test or run that covers it. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR1
     - One conveyor cell for both integrators puts a real pole at +0.78 ω0 at Q 2, and C1 runs to a rail soon after wake-up.
     - serious
     - cccii_p (z+) serves CCCII2 and CCCII3, cccii_n (z- through a turn-around mirror) serves CCCII1.
     - rows f0_untrimmed, q_setting4 and wake_bp at every corner
   * - DR2
     - Loop excess phase leaves a BR residual of Q·|φ − (g1+g2)/G| that no change of IB3 removes.
     - serious
     - An rppd lead resistor of about 120 ohm in series with each capacitor cancels the lag; its value was set by simulation of the core. IB3 is IB/Q from a mirror whose input is Q enabled units. The notch still misses its limit under mismatch.
     - row notch_depth (20 samples at each corner), listed in signoff/pending; the lead's effect is recorded in Attempts on open rows (26.0 dB with it and 0.29 dB without, at typical with no mismatch)
   * - DR3
     - With no low-impedance reference at the x ports of CCCII1 and CCCII2, f0 and Q move by several percent.
     - serious
     - One xref cell per x port: a flipped npn follower with a PMOS shunt, at vref.
     - own row xref_impedance (13.3, 17.6 and 10.9 ohm at typical, slow and fast on the extracted reference with its coupling capacitor CN, xref bench by signoff sim; 29.1 and 37.2 ohm in the first cut); both reference loops in row stability
   * - DR4
     - In power-down the conveyors' collectors float up and VCE exceeds 1.5 V.
     - serious
     - Not fixed yet. Power-down turns the bias off at the PTAT core and the bias mirror only, with no pull-downs or keeper in the conveyors, so the collectors float up (2.50 V at typical and 2.63 V at fast, headroom bench in the sign-off run of commit 28e32aa).
     - row vce_max, listed in signoff/pending
   * - DR5
     - The x-port stack has too little headroom at the slow corner for its class-AB peak.
     - serious
     - The conveyors' PMOS mirrors are 10u/0.5u, with a VSG near 0.7 V, and vref is near 1.16 V. The x-port reference's follower and the splitter's w3 cascode still go out of saturation.
     - row headroom (headroom bench, with a full-scale tone in the worst state), listed in signoff/pending
   * - DR6
     - Opening the resonator in a stability bench gives a margin set by Q that fails 45 degrees although the filter works.
     - moderate
     - The stability bench opens the PTAT core loop, the class-AB loops at IB and IB/7 and both references, never the resonator.
     - row stability; own row poles_q7 (damping 0.131 at typical, q7 bench in the sign-off run of commit 28e32aa)
   * - DR7
     - Stepping every headroom state with a tone breaks the CI time.
     - moderate
     - The headroom and power benches step their static states with no tone and put the tone on one state only.
     - the CI time of each stage, printed by .ci/run
   * - DR8
     - With vdd_logic absent, the level shifters keep a random state and the IP may run.
     - moderate
     - Each level shifter pulls its output low when vdd_logic is absent, so en reads as power-down.
     - power bench state with vdd_logic at 0 (pd_nologic_ua, 0.20 uA at typical and 0.14 uA at fast, the sign-off run of commit 28e32aa)
   * - R1
     - At every wake-up from a long sleep the emitter of CCCII3's sourcing npn starts near 0 V while its collector sits under a PMOS diode, so VCE is near 1.9 V until C1 charges.
     - serious
     - Not fixed yet: no keeper holds the integrator nodes. The headroom bench judges the whole waveform of the supply ramp, power-down entry and the release from a held power-down.
     - row vce_max, listed in signoff/pending
   * - R2
     - Pulling the PMOS-diode nodes down in power-down turns every mirror fully on.
     - serious
     - The conveyors have no such pull-downs, so the case does not arise as planned. The rule for the power-down switches still to be built is to open a switch between each PMOS diode's gate and drain, pull the gate to vdd and the drain down.
     - row vce_max and row power_down, once the switches exist

Review of the first cut
-----------------------

The first cut was read netlist by netlist and run bench by bench at single corners. Each finding below names its failing case, what was done, and the run that covers it now. Figures marked "sim" come from `signoff sim` runs of one bench at one corner on the working tree, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V1
     - The benches returned the 100 kohm source impedance to ground, so 7.4 to 7.8 uA of DC left iin and moved f0, THD and trim.
     - serious
     - The source now returns to the input's own DC level through a 0.1 us low-pass (tb/source.inc), and the THD bench sizes its Norton amplitude from the AC share that enters iin, so 2.00 uA peak enters (sim, typical).
     - own row iin_dc (f0 bench); the figure iin_dc_ua in every AC bench, wake and power; iin_peak_ua in the THD bench
   * - V2
     - The notch rested on single-device npn copies (Q4 against Q4Z) and an uncascoded PMOS z copy 5.4 % high from the Early effect.
     - serious
     - CCCII3 is now its own cell, cccii_d, with 16 repeated units in Q4 and Q4Z, a cascoded z copy and a feed-forward of its diode node into z that cancels the copy's lag. Mismatch off, every corner is now under 1 % residual (34.6 to 38.8 dB). In the splitter the w3 copy now shares w1 unit a's NMOS copy and diode, and every PMOS copy is cascoded, so its split term is −0.01 % nominal at every corner and 0.43 % sigma at typical (1.92 % before, Notch residual budget).
     - row notch_depth, listed in signoff/pending with the Notch residual budget
   * - V3
     - The conveyors and references had no power-down and no keeper, and the wake bench never started from a long sleep.
     - serious
     - Switches by the rule of R2 in cccii_p, cccii_n, cccii_d and xref, and a keeper cell that holds n1 and n2 near vref through transmission gates from an always-on 0.1 uA reference. The wake bench releases after a 1 ms hold, and the power bench takes the power-down current at the end of that hold.
     - rows wake_bias, wake_bp, power_down, vce_max (the pd state of the headroom bench)
   * - V4
     - The splitter's NMOS cascodes are biased from the two-Vgs stack, so MK3 is in triode and MK1A has 0.27 V of Vds at slow.
     - moderate
     - The splitter's cascodes take their gates from two wide-swing lines of its own (cn about 0.4 V above one VGS, cp about 0.3 V below one VSG), and the input diode and the DC reference are cascoded in the same way, so every mirror device works at 0.3 to 0.4 V and the DC replicas' cascodes stay saturated with iout down to 0.7 V. In the headroom bench at slow (sim, commit 4dc4e3a) every splitter device keeps at least 69 mV over its VDSAT in every static state, the PMOS mirror devices being the closest, where the splitter of commit 83b845e left MK3 157 mV into triode. In the tone run the bench also judges devices of switched-off branches (MOC3 and MQC2A in BP), whose floating drains the tone charges with a few tens of nA at 0 V of VDS, so they read −0.44 V there, as the off NMOS copies did before (−0.18 V). The bench's figure is set by the keeper at every step in both runs.
     - row headroom
   * - V5
     - signoff/pending gave wrong or missing reasons.
     - minor
     - Every row was restated with the figure and cause known from the runs of this revision, and the items not built yet have keys of their own.
     - signoff/pending, printed by every run
   * - V6
     - The stability bench biased the loops with ideal currents and an ideal vref.
     - moderate
     - The loops are now biased by the IP's own ptat_core and bias_mirror, and each prints its peak gain and gain margin beside its phase margin (tb/stability.py). Opened inside the whole filter, every conveyor loop returns through the two integrators: at typical the CCCII1 loop read +0.2 dB at -180 degrees from DC to 10 MHz and a 0.7 degree margin, which is the resonator's, not the loop's (sim, typical, first version of tb/stability.py). So the resonator is left out of this bench, as DR6 requires. CCCII3's loop sits at -0.2 dB because its x port sees only C1: at low frequency all of Q4's change returns through Q2, and the product law I2·I4 = IB² makes that return equal to the change, less Early and base-current losses. Its gain margin is 51 dB (sim, typical), so it never nears -1.
     - row stability; the figures NAME_peak_db and NAME_gain_margin_db of each loop
   * - V7
     - The measurement package took a low-pass or high-pass as a band-pass, a record cut in its last number, a tone at another frequency, an unsettled end, and a record with no step.
     - serious
     - Each now fails with its own error: the skirt slopes and the phase at the peak are checked, every number must have wrdata's form and digit count and the file its final end of line, the tone must hold half of the signal power, the final value must be still over the last 15% of the record, and a record that never leaves its band is refused.
     - tests/test_measure.py (test_f0_q_refuses_other_shapes, test_f0_q_checks_phase_at_peak, test_reader_rejects_cut_record, test_thd_refuses_wrong_frequency, test_settle_needs_a_still_end, test_settle_rejects_no_step)
   * - V8
     - At release the output current into the next stage spiked to about 470 uA at typical.
     - moderate
     - The keeper holds the integrator nodes, and the wake bench prints the peak as iout_peak_ua: 202 uA typical, 107 uA slow and 262 uA fast when the keeper came in (sim), and 112 uA at typical on the placed core with the cascoded splitter (signoff sim wake on the tree of commit 017e4cf). The rest comes from vref overshooting after release while n1 is held, in the bias cells.
     - reported figure iout_peak_ua of the wake bench
   * - V9
     - The 1:8 ΔVbe pair was one npn13G2 against eight, so the kit's 10 % area draw gave I_PTAT about 5 % sigma.
     - serious
     - Eight units against 64 (1.8 % sigma of I_PTAT from the area draw), typed out by xschem/typeout_bias.py. A 20-sample f0 run at typical before the damping path was reworked spread f0 from 8.6 to 12.9 MHz with Q from 1.14 to 2.20, so the spread came from the conveyors' DC offsets (NB2) rather than the PTAT pair.
     - `make mismatch`, which writes the record Untrimmed f0 under mismatch. Its run on commit c2e9de6 still spreads the untrimmed f0 by about 9 % sigma at every corner, 7 samples at slow and 2 at fast need a code outside 0 to 63, and samples 2, 11, 15, 18 and 19 gave no f0 at any corner (a held cycle, or a BP skirt steeper than a band-pass's), so the trim range does not yet cover mismatch
   * - V10
     - CI's runs added up to about 2.9 core-hours.
     - moderate
     - The power-up pass runs under KLU. A stalled power-up is retried first with a 7 ns cap and three corners before the supply ramp's end, then with corners before the stop, then with a 1 ns cap, and where Newton finds no operating point, source and then gmin stepping look for it once in a deck of their own. The trim search and the functions bench step their pins from a settled state in place of further power-ups, and a trim run at another temperature powers up while the shared 27 C search runs. Step marks are spaced for the steps wanted, because five to six steps fall between two corners; the function bench's step cap is 0.5 ns; the headroom bench's static states run at a 5 ns cap at every corner; the bias mirror's parallel MOS units are kit devices with m. A 3 us power-up, a fifth shorter, left the slow corner without an operating point, so it stays at 4 us (Bench time, in the design notes).
     - the stage times printed by .ci/run, and the run times summed from the run folders. The clean-clone run of commit 5d97eb3 took 15 minutes on 8 cores (make test 871 s), and its spec runs added up to about 1.48 core-hours, the longest 3.4 minutes (the headroom bench at slow); the planted faults' runs add about 4.5 core-minutes. Before: commit ecd0177 took 37 minutes and about 3.9 core-hours (notch 93 core-minutes, headroom 31, trim 31; the longest run 13.6 minutes), and commit c83e189, before the placed core, 25 minutes and about 2.4 core-hours.
   * - V11
     - The notch's systematic residual grows where f0 is high (22.9 dB at fast with mismatch off in the first cut).
     - serious
     - The z copy's lag, which grew at fast, is cancelled in cccii_d (34.6 dB at fast, mismatch off). The remaining loop term (-2.2 % at slow to +0.8 % at fast) is not yet split into the part that tracks Rs/R and the part that does not.
     - row notch_depth; Notch residual budget
   * - V12
     - Every sink under a PMOS diode had VCE of vdd less one VSG, 1.80 V typical and near 1.95 V fast.
     - serious
     - An npn13G2 diode between each such PMOS diode and its npn (QS3, QY, and Q4C of cccii_n; QLY above QY in cccii_d, whose z cascode bias now sits under MPB so that QS3 feeds both). The largest VCE in an active operating point at fast is 1.305 V (scratch decks of one conveyor and one reference with the real bias cells).
     - row vce_max, listed in signoff/pending
   * - V13
     - The trim law is compressed: codes 0 and 63 give 0.799 and 1.325 of code 24's f0 against 0.782 and 1.355.
     - moderate
     - Not worked on yet.
     - the trim bench's search; listed in signoff/pending
   * - V14
     - f0 rises 3.8 % from Q 1 to Q 7 at typical.
     - moderate
     - Not worked on yet. The q7 bench prints f0 at Q 7 (10.14 MHz against 9.91 MHz at Q 2 in the f0 bench, sim, typical).
     - figure f0_mhz of the q7 bench
   * - V15
     - iout carried -5.8 uA of DC in BR and +1.1 uA in BP at typical.
     - serious
     - The AC benches now print the settled output DC, held by own rows to 1 uA. The splitter's own share in BR is 0.06, 0.04 and 0.11 uA at typical, slow and fast (0.38 uA at typical before), and BP has none. What is left is CCCII3's z current from the DC through x3 (NB2): 0.42, −0.17 and 1.32 uA in BP and 0.48, −0.14 and 1.44 uA in BR (sim, commit 4dc4e3a).
     - own rows iout_dc_bp and iout_dc_br
   * - V16
     - The headroom bench stopped at fast silicon, cold and 2.625 V with "timestep too small".
     - moderate
     - The power-down hold, release and tone run in one transient, and the bench runs to its end at fast (-794.2 mV, signoff sim on commit 8a1b7fe). At the fast_cold crossing (fast silicon, -20 C, 2.625 V) every try of the static states still stopped with "timestep too small", the last at CCCII1's QL4 on the 1 ns pin edge into LP at Q setting 4. The bench now retries first with 10 ns pin edges under the sparse solver with a 2 ns step cap and a 10 Gohm shunt, the static states at fast_cold then run through (-167.8 mV, signoff sim of tb/crossings/crossings.toml on commit 541d7b7). At fast_hot_low (fast silicon, 85 C, 2.375 V) the slow-edge retry stopped as well, and that crossing still gives no figure.
     - row headroom at every corner, and the headroom bench at every crossing (Crossings of the specification's ranges)
   * - V17
     - The schematics have no drawn wires, and cccii_p and cccii_n share most of their text.
     - minor
     - The README has the pin and code tables. cccii_p, cccii_n and xref are typed out by xschem/typeout_cccii.py, which writes their shared front end once, and cccii_d by xschem/typeout_cccii_d.py; both draw the signal paths as wires through xschem/sheet.py, which checks every drawn net for shorts and opens before it writes a sheet, and label only the supplies, enables and bias lines.
     - the netlists are the same device lines as before (sorted diff), and signoff/core.toml passes LVS on the drawn cells

Review of the revised notch budget
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - NB1
     - 1.8 % nominal and 2 % sigma pass all 60 samples with probability 0.17 only.
     - serious
     - The design is aimed at 1.1 % nominal and 1.4 % sigma. With the splitter of commit 4dc4e3a the nominal residual is 0.34 %, 1.43 % and 1.79 % at typical, slow and fast (Notch residual budget), all of it alpha and loop, so slow and fast are over the aim again. The splitter's random share fell from 1.81 % to 0.63 % sigma. The random part as a whole is not met (worst of 20 samples 15.9, 16.5 and 14.0 dB at typical, slow and fast, sim, commit 4dc4e3a).
     - row notch_depth, listed in signoff/pending
   * - NB2
     - DC through CCCII3's x port from the integrators' offsets.
     - serious
     - Confirmed in part: the contribution runs put the integrators' share of the residual at 0.92 % sigma, through the loop term only. A 40 pF series block railed n1 and n2 at power-up and was dropped, so the DC path stays. The splitter's DC into n1 does not reach x3: in 40 splitter-only samples x3 carried −0.417 to −0.419 uA in every one, because CCCII2 holds n1 and CCCII1's z takes that DC. A servo on CCCII3's y input removed the DC (iout within 0.33 uA at every corner) but lowered the nominal notch from 57.9 to 45.2 dB at typical, and holding y3 with no DC through x3 gave 44.7 dB, so on the placed core that DC offsets part of the other terms and waits for them (damping_dc tries 1 to 3). It moves CCCII1's class-AB balance instead, and the loop term follows it at −0.42 % per uA.
     - row notch_depth; own rows iout_dc_bp and iout_dc_br; listed as damping_dc
   * - NB3
     - CCCII3's single Q4 and Q4Z spread 14 % as a pair.
     - serious
     - Confirmed: CCCII3 alone gave 5.8 % residual sigma in the first cut, the largest group. cccii_d repeats both 16 times; in the worst sample of the present design alpha is still 6.7 %, so the PMOS copy in weak inversion now leads.
     - row notch_depth; Notch residual budget
   * - NB4
     - The z3 PMOS copy's Early error follows the output voltage.
     - serious
     - The z copy is cascoded in cccii_d, at its diode's voltage from its own two-diode stack.
     - row notch_depth
   * - NB5
     - The lag that does not track Rs/R grows at fast.
     - serious
     - Partly: the z copy's lag is fed forward, and Rs was re-centred on the extracted core (2.5 um, nominal notch 33.0, 26.1 and 34.2 dB at typical, slow and fast). The split of the loop lag was not run.
     - row notch_depth; listed as lag_split

Found in the sign-off runs
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - Some mismatch samples end their power-up in a limit cycle. In the notch samples of the clean-clone run of commit fb55d3d, typical sample 4 and slow samples 4, 10, 12 and 14 still swung at 4 us, at 10 to 16 MHz with n1 about 100 mV and iout about 600 mV peak to peak. In a rerun of typical sample 4 on the circuit of commit a1924fb, the reference XR2's inner node n reached 2.43 V. The nominal circuit at typical recovered from 20 uA and 60 uA input pulses of 50 ns at 4.2 us (scratch runs of the notch deck), so the cycle needs the sample's mismatch or the power-up's large start.
     - serious
     - Partly fixed. The cycle closed through CCCII3's feed-forward: the swing on z returned through RZ and CZ into d5 and the z copy's base line. The feed-forward now comes from a half copy of I2 with its own diode (MP2F, QF), which z cannot reach. No sample held a cycle since (notch bench, 4 samples at slow and 4 at typical), but some still ring at 8 to 11 MHz at the end of the power-up, dying away with a time constant near 0.7 us, so a weakly damped mode is left in those samples and its cause is open (Attempts on open rows, limit_cycle tries 1 to 7). The AC bench runner refuses a power-up that still holds a swing and takes a dying ring as settling. At Q setting 7 at fast the power-up still ends in a cycle, and a 60 uA input pulse of 50 ns sets it going from the settled state. It is a large-signal cycle. A class-AB catch in each reference stops the pulse from setting it going, but the power-up straight into Q setting 7 still ends in a larger cycle that the conveyors' own range holds (limit_cycle try 8), so the cycle is open (The held cycle at Q setting 7 is a large-signal one, in the design notes).
     - row notch_depth (the refused samples count as misses); tests/test_acbench.py; listed as limit_cycle
   * - S2
     - Conveyor and reference npn13G2 see more reverse base-emitter bias than the plan's 0.8 V: 1.16 V at CCCII1's QY in the supply ramp at fast, 0.98 V at XR2's Q1 group at the release at typical (clean-clone run of commit 72afba6), and 1.09 to 1.33 V at CCCII3's QY at the crossings before the splitter's cascodes and the placed core. The npn13G2's BVEBO is 1.0 V (headroom bench).
     - serious
     - None yet. Neither the ramp nor the release path is limited.
     - figure vbe_reverse_v of the headroom bench; listed as reverse_vbe
   * - S3
     - THD at 2 uA peak is 1.3 to 1.6 %, nearly all second harmonic from CCCII3's x port, because Q6 alone drives the 32 sink bases on u at IB3 and the sink half lags the Q2 half.
     - moderate
     - None kept. Fewer sink units, a faster drive of u and a capacitor from g2 to u each cured it but cost the notch's matching, power or the AC response (thd tries 1 to 4).
     - row thd
   * - S4
     - Under the tone the headroom bench judged devices in branches that the function code switches off.
     - minor
     - A MOS is judged only where its mean current reaches 10 nA. A branch behind an open switch that still leaks 93 nA (XSPLIT.XMO3 in BP) is still judged, so the bench needs a rule for switched branches.
     - row headroom; design note Switched-off branches in the headroom bench

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - D1
     - Datasheet called iout DC-free, hid failing mismatch samples, q_setting4's miss with slow cold silicon and low passives, and slower wake soon after power-up.
     - moderate
     - Datasheet and README state each.
     - iout_dc_bp, iout_dc_br; pending trim_range, crossings; early release: no bench
