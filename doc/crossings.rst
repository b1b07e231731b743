Crossings of the specification's ranges
=======================================

The sign-off corners pair slow silicon with the cold end, the low supply and high-resistance passives, and fast silicon with the hot end, the high supply and low-resistance passives. The crossings pair them the other way, as far as the specification's ranges allow. Each block's shortest bench runs once at each crossing, outside CI, so that a block that stops working or misses a row away from the paired corners is found before the corners count as closed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Silicon
     - vdd (V)
     - Temperature (C)
     - rppd and MIM
     - npn13G2
   * - slow_hot
     - ss
     - 2.375
     - 85
     - wcs
     - wcs
   * - fast_cold
     - ff
     - 2.625
     - -20
     - bcs
     - bcs
   * - fast_hot_low
     - ff
     - 2.375
     - 85
     - bcs
     - bcs
   * - passives_high
     - tt
     - 2.5
     - 27
     - wcs
     - typ
   * - passives_low
     - tt
     - 2.5
     - 27
     - bcs
     - typ

Running the crossings
---------------------

The configuration tb/crossings/crossings.toml is written by tb/crossings/make_config.py from signoff/motbiq.toml and the corners in tb/crossings/corners.toml, so it holds the same cells, layouts, benches and rows, and it includes the locked limits. `make` rewrites it when either source changes, and a test checks that the committed copy is current. Faults are left out.

You run one bench at one crossing with

.. code-block:: sh

   signoff sim tb/crossings/crossings.toml BENCH --corner NAME -j 1 --out build/signoff/c-BENCH-NAME

and the notch bench with `--samples 0`, which runs the nominal circuit only, because the row's 20 mismatch samples belong to the sign-off corners. `make -j 2 crossings` runs every bench at every crossing, two at a time, keeps each run's output and seconds in its folder (build/signoff/crossings-BENCH-NAME), and writes the table below to build/signoff/crossings.rst with tb/crossings/table.py. A row that the specification binds to fewer corners (active power at typical, power-down current at fast) is shown as outside its limit rather than missed.

Results
-------

Each figure below comes from one run of the command above, once for each bench and crossing, on this branch. The circuits and benches are those of commit b5800b1, except that the reference bench at passives_low ran on commit e446675 with its shunt, and the headroom bench ran as of commit 8a1b7fe at slow_hot, passives_high and passives_low and as of commit 541d7b7, with its slow-edge retry, at fast_cold and fast_hot_low. No later commit of the branch changes a circuit. The drawn cells (capbank, xref, cccii_p and cccii_n) are simulated from their extracted netlists and the rest from schematics. A figure marked (miss) is outside its row's limit. The notch depth is the nominal circuit's, held to the row's 25 dB, because the row's mismatch samples are not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - slow_hot
     - fast_cold
     - fast_hot_low
     - passives_high
     - passives_low
   * - xref.zout_ohm
     - xref_impedance: at most 30 ohm
     - 18.949
     - 10.392
     - 11.612
     - 14.434
     - 12.175
   * - startup.settle_us
     - startup: at most 2 us
     - 0.933
     - 0.59398
     - 0.661
     - 0.813
     - 0.69286
   * - f0.iin_dc_ua
     - iin_dc: at least -1, at most 1 uA
     - -2.271e-08
     - -1.159e-08
     - -3.623e-11
     - -2.009e-08
     - -1.289e-08
   * - f0.iout_dc_ua
     - iout_dc_bp: at least -1, at most 1 uA
     - 0.08528
     - 0.781
     - 0.5603
     - 0.4198
     - 0.4122
   * - f0.f0_mhz
     - f0_untrimmed: at least 8.025, at most 13.375 MHz
     - 8.0786
     - 12.741
     - 12.412
     - 8.3704
     - 12.487
   * - qbp.q
     - q_setting4: at least 3.4, at most 4.6
     - 3.843
     - 4.4646
     - 4.3914
     - 3.7243
     - 4.6067 (miss)
   * - notch.iout_dc_ua
     - iout_dc_br: at least -1, at most 1 uA
     - 0.4843
     - 1.178 (miss)
     - 1.137 (miss)
     - 0.7748
     - 0.8269
   * - notch.depth_db
     - notch_depth: at least 25 dB
     - 23.864 (miss)
     - 25.434
     - 25.821
     - 20.534 (miss)
     - 21.092 (miss)
   * - functions.lp_gain_db
     - lp_gain: at least -1, at most 1 dB
     - -0.2422
     - -0.3284
     - -0.309
     - -0.2655
     - -0.3195
   * - functions.hp_error_db
     - hp_gain: at least -1, at most 1 dB
     - -3.095 (miss)
     - -2.684 (miss)
     - -3.326 (miss)
     - -2.681 (miss)
     - -3.047 (miss)
   * - functions.ap_deviation_db
     - ap_flatness: at most 1 dB
     - 2.907 (miss)
     - 2.351 (miss)
     - 2.992 (miss)
     - 2.534 (miss)
     - 2.672 (miss)
   * - wake.bias_us
     - wake_bias: at most 2 us
     - 0.73382
     - 0.60652
     - 0.59184
     - 0.69701
     - 0.63182
   * - wake.bp_us
     - wake_bp: at most 2 us
     - 0.84112
     - 0.65421
     - 0.56075
     - 0.84112
     - 0.65421
   * - power.pd_ua
     - power_down: at most 1 uA (bound at fast only)
     - 0.039675
     - 0.079557
     - 0.13695
     - 0.054887
     - 0.054887
   * - power.active_mw
     - power_active: at most 1.6 mW (bound at typical only)
     - 1.5792
     - 1.5465
     - 1.9646 (outside)
     - 1.4184
     - 1.7269 (outside)
   * - thd.thd_pct
     - thd: at most 1 %
     - 1.1617 (miss)
     - 1.568 (miss)
     - 1.0942 (miss)
     - 1.2624 (miss)
     - 1.3896 (miss)
   * - stability.phase_margin_deg
     - stability: at least 45 deg
     - 76.56
     - 79.24
     - 76.2
     - 78.86
     - 78.6
   * - q7.damping
     - poles_q7: at least 0
     - 0.14905
     - no value
     - no value
     - 0.15852
     - no value
   * - headroom.vce_max_v
     - vce_max: at most 1.5 V
     - 2.0825 (miss)
     - 2.3447 (miss)
     - no value
     - 2.1425 (miss)
     - 2.157 (miss)
   * - headroom.margin_mv
     - headroom: at least 0 mV
     - -837.1 (miss)
     - -167.8 (miss)
     - no value
     - -195.5 (miss)
     - -201.2 (miss)

The runs took the times below (wall clock to 5 s, one ngspice thread each, two runs at a time on this machine). The first reference run at passives_low, which stopped, took 280 s, the first headroom run at fast_cold, which stopped, took 790 s, and the first at fast_hot_low was ended after 1025 s to rerun it with the mended bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_hot
     - fast_cold
     - fast_hot_low
     - passives_high
     - passives_low
   * - xref
     - 20 s
     - 15 s
     - 20 s
     - 15 s
     - 15 s
   * - startup
     - 50 s
     - 35 s
     - 40 s
     - 45 s
     - 30 s
   * - f0
     - 110 s
     - 35 s
     - 35 s
     - 40 s
     - 40 s
   * - qbp
     - 60 s
     - 45 s
     - 45 s
     - 45 s
     - 115 s
   * - notch
     - 130 s
     - 45 s
     - 45 s
     - 50 s
     - 50 s
   * - functions
     - 350 s
     - 155 s
     - 135 s
     - 155 s
     - 155 s
   * - wake
     - 235 s
     - 240 s
     - 225 s
     - 265 s
     - 265 s
   * - power
     - 255 s
     - 295 s
     - 245 s
     - 275 s
     - 275 s
   * - thd
     - 205 s
     - 100 s
     - 100 s
     - 110 s
     - 110 s
   * - stability
     - 55 s
     - 50 s
     - 50 s
     - 55 s
     - 55 s
   * - q7
     - 70 s
     - 115 s
     - 170 s
     - 50 s
     - 110 s
   * - headroom
     - 595 s
     - 1025 s
     - about 1500 s, ended unfinished
     - 550 s
     - 550 s

What the misses mean
--------------------

Untrimmed f0 stays inside its window at every crossing, but slow silicon at 85 C with high-resistance passives gives 8.079 MHz, only 0.7 % above the 8.025 MHz limit, because rppd's positive temperature coefficient adds to its wcs sheet resistance there. Start-up, wake-up, the loop margins, the references' impedance and the power-down current hold at every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure at the crossing
     - Node
     - Reading
   * - q_setting4
     - 4.607 at passives_low
     - iout (BP at Q setting 4)
     - The rppd lead in series with each capacitor cancels the loop lag as a ratio of resistors, but the conveyors' and references' lag comes from the transistors' own poles. With typical transistors and low-resistance, low-capacitance passives f0 rises to 12.5 MHz, the lag at f0 grows and the lead no longer covers it, so Q rises by the net lag (Q·φ). With high-resistance passives the lead overshoots and Q falls to 3.72.
   * - notch_depth (nominal, no mismatch)
     - 23.9 dB at slow_hot, 20.5 dB at passives_high, 21.1 dB at passives_low
     - iout (BR at Q setting 2)
     - The same balance sets the residual, Q times the magnitude of φ − (g1 + g2)/G, which grows whichever way the passives move against the transistors. The sign-off corners pair fast transistors with low passives and slow with high, so their lag and lead move together there (nominal 37.1, 28.3 and 30.7 dB at typical, slow and fast in the clean-clone run of commit c83e189).
   * - iout_dc_br
     - 1.178 uA at fast_cold, 1.137 uA at fast_hot_low
     - iout (BR at Q setting 2)
     - DC that the integrators' offsets drive through CCCII3's x port and out of its z, as at fast (see damping_dc).
   * - hp_gain
     - -2.68 to -3.33 dB, worst at fast_hot_low
     - iout (HP at 3 f0)
     - Already missed at every sign-off corner (-3.08 dB at fast). The splitter's w3 path and the loop lag are not trimmed for HP, and fast silicon at low supply is the worst case found.
   * - ap_flatness
     - 2.35 to 2.99 dB, worst at fast_hot_low
     - iout (AP)
     - Already missed at every sign-off corner (2.79 dB at fast). The AP weight w1 = 2 doubles the splitter's copy error.
   * - thd
     - 1.09 to 1.57 %, worst at fast_cold
     - iout (BP, 2 uA tone at f0)
     - Already missed at every sign-off corner (1.59 % at slow). DC through the x ports adds second harmonic.
   * - poles_q7
     - no value at fast_cold, fast_hot_low and passives_low
     - node n of XR2 (873 mV peak to peak at 8.8 MHz) and of XR1 (1204 mV at 11.9 MHz, 918 mV at 10.7 MHz)
     - The Q setting 7 power-up ends in the held cycle already seen at fast (see limit_cycle). It appears at passives_low too, with typical transistors, so it follows a high f0 and the lag that comes with it rather than fast silicon alone.
   * - headroom
     - -837.1 mV at slow_hot, -167.8 mV at fast_cold, -195.5 mV at passives_high, -201.2 mV at passives_low; no value at fast_hot_low (see below)
     - XSPLIT.XMC2B at slow_hot (17.4 uA tone in HP at Q setting 1), XSPLIT.XMN1B at fast_cold and XSPLIT.XMK3 elsewhere (2.17 uA tone in HP at Q setting 4)
     - As at the sign-off corners, the splitter's cascodes have their gates on idc, two gate-source voltages above vss, and leave too little drain voltage under the levels that they feed. XMK3 is below its saturation edge in every static state with w3 on (-255.2 mV worst at slow_hot). At slow_hot the full-scale tone at Q setting 1 doubles the copy current at its peak.
   * - vce_max
     - 2.08 V at slow_hot, 2.34 V at fast_cold, 2.14 V at passives_high, 2.16 V at passives_low
     - CCCII3's XQ6 and CCCII2's XQ4Z just after the release from power-down
     - As at the sign-off corners, the release transient is not yet limited. In the same transient CCCII3's XQY sees 1.09 to 1.33 V of reverse base-emitter bias, above the 0.8 V that the design allows and the 1.0 V BVEBO minimum.

Active power exceeds 1.6 mW at fast_hot_low (1.965 mW) and at passives_low (1.727 mW). The specification bounds active power at typical only, so neither is a miss, but both follow the PTAT bias, which rises with temperature and with a lower rppd sheet resistance.

Benches that stopped
--------------------

The reference bench stopped in its operating point at passives_low with "timestep too small" at the PTAT core's XQ1_0 (280 s, on commit b5800b1). The bench now shunts every node with 1e12 ohm, and the figure above comes from the rerun on commit e446675. See the design note on the reference bench's operating point.

The headroom bench stopped at fast_cold under all six tries of its static states (790 s, commit 790bc3c). The fault was the bench's pin edge, not the circuit, so the bench now retries with 10 ns edges first, and the figures above at fast_cold come from that retry (see the design note on the Q setting edge). At fast_hot_low (fast silicon, 85 C, 2.375 V) the static states stopped with "timestep too small" under the plain first try, under the slow-edge retry and under the three KLU retries and the sparse retry with a 10 ns cap of commit 541d7b7. The last try (sparse, 2 ns cap, 1 ns edges) was ended unfinished after about 25 minutes, so the headroom bench has no figure there.

The Q setting 7 bench gave no value at three crossings, because the AC bench runner refuses a power-up that ends in an oscillation. That is the circuit's held cycle above, not a fault of the bench.
