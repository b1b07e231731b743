Notch residual budget
=====================

In BR at Q 2 the output is iout = w3·iin − α3·ix3, where ix3 is CCCII3's x current and α3 its z current over its x current. At the resonance ix3 equals the splitter's w1 copy whatever the damping admittance, so the residual is set by three ratios, each taken as a complex number at the frequency of the sampled minimum:

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Term
     - Definition
     - Set by
   * - split
     - w3 copy over w1 copy, minus 1
     - splitter copies (w1 unit A against the w3 unit)
   * - alpha
     - z3 current over x3 current, minus 1
     - CCCII3's z copies, PMOS half and npn half, each weighted by its share of ix3 (one half at rest)
   * - loop
     - x3 current over w1 copy, minus 1
     - net lag of the integrator loop (CCCII1, CCCII2, both references) left over after the lead resistors Rs, plus DC through x3

The residual relative to the w1 copy is split − alpha − loop plus the product of alpha and loop. The minimum is searched in frequency, so the imaginary parts cancel there, and the depth follows from the real parts. Note that a large quadrature lag in alpha still leaves a second-order real term (alpha_im × loop_im, 0.4 % in the first cut).

How the figures were made
-------------------------

You can reproduce every figure below with a scratch copy of the project. In the copy, 0 V sources are placed in series with the splitter's o1 and o3 outputs (in motbiq.spice) and with CCCII3's x and z ports (in biquad_core.spice), and a copy of tb/notch.sp prints the three ratios at the sampled minimum. The deck runs through tb/acbench.py with a header of the kit's corner libraries, like a sign-off run.

For the contributions of one device group, the header uses the kit's mismatch libraries with a fixed seed, and every kit device outside the group gets the instance parameter mm_ok=0, which each kit model reads to turn its own mismatch draw off. In the first cut CCCII2 and CCCII3 share cccii_p, so the copy gives CCCII3 a renamed copy of the cell. The groups are the splitter, CCCII3, and the integrators (CCCII1, CCCII2 and both x-port references). The bias group (ptat_core and bias_mirror) was not run.

Nominal residual
----------------

Mismatch off, Q 2, trim 24, scratch probe deck as above. The first cut is commit 53e6708, the present design commit f3214ac (CCCII3 in cccii_d with its power-down switches still in place, which do not take part in the AC path).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Design, corner
     - notch (MHz)
     - split (%)
     - alpha (%)
     - loop (%)
     - residual (%)
     - depth (dB)
   * - first cut, typical
     - 10.16
     - +0.30
     - +1.66
     - −1.14
     - −0.37
     - 45.1
   * - first cut, slow
     - 8.36
     - +0.26
     - +1.29
     - −2.20
     - +1.07
     - 35.4
   * - first cut, fast
     - 12.63
     - +0.36
     - +2.01
     - +0.81
     - −2.69
     - 28.0
   * - cccii_d, typical
     - 10.24
     - +0.27
     - +0.87
     - −1.16
     - +0.57
     - 38.8
   * - cccii_d, slow
     - 8.43
     - +0.25
     - +1.88
     - −2.22
     - +0.63
     - 37.1
   * - cccii_d, fast
     - 12.73
     - +0.33
     - +0.47
     - +0.81
     - −0.98
     - 34.6

In the first cut the z copy lagged the x current by about 2.2 degrees (alpha_im of −3.8 % at typical, −4.5 % at fast), and its PMOS half ran 5 % high from the Early effect, so the depth at typical came from alpha and loop cancelling. In cccii_d the lag is fed forward (alpha_im +0.13 % at typical) and the z copy is cascoded, so every corner now sits under 1 % nominal residual.

The loop term is the same in both designs, from −2.2 % at slow to +0.8 % at fast. It is the part of the net loop lag that does not track Rs/R, together with the DC that the integrators' offsets drive through x3 at each corner. Separating those two parts needs a run with Rs changed, which was not made, and Rs is unchanged (rppd w=5u l=2.1u).

With the splitter of commit 4dc4e3a (cascoded copies, the w3 copy taken from w1 unit a's own diode) the split term is gone at every corner, and what is left comes from alpha and loop. The lead resistors are 2.5 um long here. Same probe deck, mismatch off:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12

   * - Corner
     - notch (MHz)
     - split (%)
     - alpha (%)
     - loop (%)
     - residual (%)
   * - typical
     - 10.03
     - −0.01
     - +1.37
     - −1.78
     - 0.34
   * - slow
     - 8.29
     - −0.01
     - +1.65
     - −3.06
     - 1.43
   * - fast
     - 12.32
     - −0.02
     - +0.93
     - +0.64
     - 1.79

The residual here is the magnitude of iout over the w1 copy at the sampled minimum. The notch bench reads its depth against the lower end of its sweep, and at 100 MHz |H| is 4 to 7 dB below 1, so the bench's depth is smaller than −20·log of this residual.

Mismatch contributions
----------------------

First cut, typical, mismatch on one group at a time, seeds from 1 upwards. Sigma is the standard deviation over the samples.

.. list-table::
   :header-rows: 1
   :widths: 20 8 14 14 14 14 16

   * - Group
     - samples
     - split sigma (%)
     - alpha sigma (%)
     - loop sigma (%)
     - residual sigma (%)
     - worst depth (dB)
   * - splitter
     - 12
     - 2.0
     - 0.01
     - 0.18
     - 1.9
     - 24.7
   * - CCCII3
     - 12
     - 0.05
     - 5.9
     - 0.85
     - 5.8
     - 13.9
   * - integrators
     - 8
     - 0.04
     - 0.30
     - 1.17
     - 0.92
     - 27.7

CCCII3 dominates, as expected from its single Q4 and Q4Z and its 10u/0.5u PMOS copy at IB/Q (about 4.3 uA at Q 2, weak inversion). Its loop sigma of 0.85 % is the DC that its own offset drives through x3. The integrators reach the residual through the loop term only, by their lag and by the DC their offsets drive through x3. The splitter alone is close to the whole random budget of 1.4 %.

Under full mismatch the notch bench at typical (signoff sim, 20 samples, commit 50f207d) gives 11.1 dB in the worst sample and 17.2 to 34.7 dB in 19 samples, and sample 11 stops in its operating point. In the worst sample alpha is still 6.7 %, so the z copies of CCCII3 remain the largest random term, followed by the splitter.

Splitter copies
---------------

The splitter group was run again at typical with 20 samples (seeds 1 to 20) on the design of commit 83b845e and on the splitter of commit 4dc4e3a. The residual is taken signed, as split − alpha − loop − alpha·loop, and the worst depth is −20·log of the largest |iout| over the w1 copy at the sampled minimum. The DC columns are the sigma of the DC that the splitter leaves in o1 (into n1) and in o3 (into iout).

.. list-table::
   :header-rows: 1
   :widths: 18 11 11 11 11 12 12 14

   * - Splitter
     - split sigma (%)
     - alpha sigma (%)
     - loop sigma (%)
     - residual sigma (%)
     - o1 DC sigma (uA)
     - o3 DC sigma (uA)
     - worst depth (dB)
   * - commit 83b845e
     - 1.92
     - 0.10
     - 0.19
     - 1.81
     - 0.49
     - 0.80
     - 27.0
   * - commit 4dc4e3a
     - 0.43
     - 0.04
     - 0.44
     - 0.63
     - 1.06
     - 1.04
     - 35.6

In the earlier splitter the w1 and w3 copies each had an NMOS copy of their own, so the split term carried two NMOS and four PMOS draws. The w3 copy MO3 now hangs on the diode of w1 unit a beside MO1A, so only that PMOS pair sets split, and the split sigma falls to 0.43 %. The NMOS copies MN and the input diode MI were made smaller (5u/0.5u) to move the pole at iin up, and their DC spread is larger, so o1's DC spreads by 1.06 uA. That DC does not flow through x3: n1 is held by CCCII2 at DC, and CCCII1's z takes the o1 DC, which moves CCCII1's class-AB balance. In these samples the loop term follows o1's DC at −0.42 % per uA (correlation −0.9997), which is why the loop sigma doubled. The x3 DC stayed within −0.417 to −0.419 uA in every sample of both runs.

Under full mismatch the notch bench at typical (signoff sim, 20 samples, commit 4dc4e3a) gives 15.9 dB in the worst sample and 15.9 to 44.2 dB over all 20, with 7 samples under 25 dB, against 6.8 dB worst in the clean-clone run of commit c83e189. The same run gives 16.5 dB worst at slow (6 of 19 samples under 25 dB, sample 17 stopped in its operating point) and 14.0 dB worst at fast (12 of 20 under 25 dB), against 9.0 and 7.9 dB before. The output DC of the typical samples runs from −11.4 to 15.7 uA (−13.4 to 22.3 uA at fast), far beyond the splitter's 1 uA. On the placed core that DC partly offsets the other residual terms at the nominal point: with y3 held so that no DC flows through x3 the nominal notch was 44.7 dB at typical and 24.8 dB at fast (scratch probe on commit 60f1902, damping_dc tries in Attempts on open rows), so it can be removed only after the alpha and loop terms are cut.

Changes made for the notch
--------------------------

CCCII3 is the cell cccii_d, typed out by xschem/typeout_cccii_d.py. Its sink Q4 and z sink Q4Z are 16 repeated units each, with Q7 also 16 units so that I2·I4 = IB² still holds at rest (with a single Q7 the rest current was four times IB3). The z PMOS copy MP2Z is cascoded by MZC, biased from its own two-diode stack at IB3, so it sees its diode's VSD. A 0.32 pF cap_cmim CZ in series with a 5 kohm rppd feeds the diode node d5 forward into z, which cancels the lag of MP2Z behind I2. Both scale with 1/I2, so the cancellation holds at every Q setting.

The splitter (xschem/splitter.sch) now cascodes every PMOS copy, and its NMOS and PMOS cascodes take their gates from two wide-swing lines of its own, cn about 0.4 V above one VGS and cp about 0.3 V below one VSG from vdd. The lines come from a long NMOS diode MBN and a long PMOS diode MBP at I_DC/4 each, fed from the reference gate by MB1 and MBQ, so they start from I_DC alone. Every mirror device, diode or copy, works at the same 0.3 to 0.4 V, the input diode MI and the DC reference MR included. The uncancelled DC into iout fell from 0.38 uA to 0.06 uA at typical, and w1 unit a feeds both MO1A and MO3, as described above.

Not yet in the design: a DC block or servo on the damping path that survives power-up. The design notes give the reasons.

Loop lag at each corner
-----------------------

The model bench measures each integrating conveyor's lag from its y voltage to its z current at 10.7 MHz, on the extracted cells biased as the bias bench finds them, and reads the lead resistor Rs and C from the capacitor bank (signoff sim signoff/motbiq.toml model at each corner, on the tree of commit 017e4cf). As the lag is close to a single time constant, it is scaled to the transistor f0 of each corner. The lead's angle at f0 is atan(ω0 Rs C).

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (MHz)
     - CCCII1 lag (deg)
     - CCCII2 lag (deg)
     - Both leads (deg)
     - Net lag (deg)
     - CCCII1, CCCII2 time constant (ns)
   * - typical
     - 10.087
     - 5.41
     - 4.49
     - 10.50
     - −0.60
     - 1.50, 1.24
   * - slow
     - 8.333
     - 5.11
     - 4.22
     - 10.37
     - −1.04
     - 1.71, 1.41
   * - fast
     - 12.415
     - 5.87
     - 4.90
     - 10.64
     - +0.14
     - 1.32, 1.10

The leads' angle stays within 10.37 to 10.64 degrees, because Rs/R and ω0 R C are ratios of like devices. The conveyors' lag does not track it: its time constant falls only by 23 % from slow to fast while 1/ω0 falls by 33 %, so the lag angle grows from 9.33 to 10.78 degrees. The part that tracks Rs/R is therefore about 10 degrees at every corner and is cancelled, and the part that does not is the 1.2 degree swing of the net lag, from −1.04 at slow to +0.14 at fast. At Q 2 that swing alone moves the loop term by about 4 % of the w1 copy between slow and fast. The nominal depth at each corner (57.9, 33.5 and 27.7 dB at typical, slow and fast in the clean-clone run of commit 72afba6) depends on how the loop term cancels against the alpha and split terms, so the net lag alone does not rank the corners. CCCII3's z current lags its x voltage by 7.3, 8.9 and 6.3 degrees at 10.7 MHz at typical, slow and fast, and its x current by 6.0, 7.6 and 4.9 degrees, so its own z copy adds 1.3 to 1.4 degrees at every corner.

The model's f0 moves by −0.24 % from Q setting 1 to Q setting 7 (Model records), where the transistors moved by +3.8 % at typical (V14 in the design review). The linear lags and node loads of the model do not produce that shift, so its cause lies in what the model leaves out: the DC through CCCII3's x port that moves with IB3, and the large-signal state of its class-AB loop.
