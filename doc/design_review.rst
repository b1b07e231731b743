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
     - row notch_depth (20 samples at each corner), listed in signoff/pending; the lead's effect is recorded in doc/attempts.rst (26.0 dB with it and 0.29 dB without, at typical with no mismatch)
   * - DR3
     - With no low-impedance reference at the x ports of CCCII1 and CCCII2, f0 and Q move by several percent.
     - serious
     - One xref cell per x port: a flipped npn follower with a PMOS shunt, at vref.
     - own row xref_impedance (29.1 ohm at typical, 37.2 ohm at slow, listed in signoff/pending, the sign-off run of commit 28e32aa); both reference loops in row stability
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
