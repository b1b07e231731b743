motbiq datasheet
================

motbiq is a current-mode universal biquad filter for the 10.7 MHz IF of a duty-cycled receiver, on IHP SG13G2. Three class-AB current-controlled conveyors (CCCII) of npn13G2 and two grounded 10 pF MIM capacitors form a two-integrator loop. Each conveyor's x-port resistance is Rx = VT/(2 IB), and the bias comes from a ΔVbe/rppd PTAT core, IB = VT ln 8/R, so the pole frequency f0 = ln 8/(π R C) depends on a resistor and a capacitor only. One trim at 27 C holds f0 over -20 to 85 C. Static pins select the function, the Q setting and the 6-bit trim, and the filter wakes from power-down within 2 us.

Block diagram
-------------

::

   pd fsel[2:0] qsel[2:0] trim[5:0]        (vdd_logic, 1.2 V)
        |
    motbiq_ctrl ---> level_shifter x15 ---> en, trim, Q bits, input weights   (vdd, 2.5 V)
    (stdcells)                                  |               |
                   ptat_core --I_PTAT--> bias_mirror        splitter <------------ iin
                   (1:8 npn, rppd)       (trim DAC, Q mirror,  | w1 iin | -w2 iin   | w3 iin
                                          I_DC, vref)          v        v           |
                                     IB, IB, IB/Q, vref --> biquad_core             |
                                                   C1 --y CCCII2 (z+) x--xref2 --> C2
                                                   C2 --y CCCII1 (z-) x--xref1 --> C1
                                                   C1 --x CCCII3 (z+) y--vref       |
                                                                   z ------------(+)----> iout

CCCII1 and CCCII2 are the integrators. CCCII3 takes the damping current from C1 at IB/Q and copies it to the output. The splitter copies the input current into the integrator nodes and the output with the weights of the function table. Each capacitor has an rppd lead resistor in series, which cancels the loop's excess phase as a resistor ratio.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Use
   * - vdd
     - supply
     - 2.375 to 2.625 V
     - analog supply
   * - vdd_logic
     - supply
     - 1.08 to 1.32 V
     - decoder supply; with it absent the IP stays powered down
   * - vss
     - ground
     - 0 V
     - common ground
   * - iin
     - input
     - vdd
     - current input near 0.8 V; drive it with zero DC (under 1 uA) and at most 2 IB/(Q w) peak
   * - iout
     - output
     - vdd
     - current output whose DC is not zero (rows iout_dc_bp and iout_dc_br), into a load held between 0.7 and 1.8 V
   * - pd
     - input
     - vdd_logic
     - high powers the IP down
   * - fsel[2:0]
     - input
     - vdd_logic
     - function, table below
   * - qsel[2:0]
     - input
     - vdd_logic
     - Q setting 1 to 7; 0 reads as 1
   * - trim[5:0]
     - input
     - vdd_logic
     - f0 trim, IB = (86 + code)/110 of I_PTAT; code 24 is the untrimmed centre

.. list-table::
   :header-rows: 1

   * - fsel
     - Function
     - Input weights w1, w2, w3
     - Numerator
   * - 000
     - LP
     - 0, w, 0
     - −(w/Q) ω0²
   * - 001
     - HP
     - 1, w, 1
     - s² + (1 − w/Q) ω0²
   * - 010
     - BP
     - 1, 0, 0
     - −s ω0/Q
   * - 011
     - BR
     - 1, 0, 1
     - s² + ω0²
   * - 100
     - AP
     - 2, 0, 1
     - s² − s ω0/Q + ω0²
   * - 101 to 111
     - off
     - 0, 0, 0
     - 0

The weight w is 1 at Q setting 1 and 2 at every other setting, so LP has unity gain and HP no residual term at Q settings 1 and 2. Above Q setting 2 the LP gain is 2/Q and HP keeps a zero at ω0 sqrt(1 − 2/Q).

Performance
-----------

The table holds every row of the specification and the project's own rows at the three sign-off corners: typical (27 C, 2.5 V), slow (slow silicon, -20 C, 2.375 V) and fast (fast silicon, 85 C, 2.625 V), every row but notch_depth without mismatch. The netlist column says where each figure comes from: "mixed" is the whole IP with the placed core biquad_core simulated from its extracted layout (the three conveyors, both references and the capacitor bank, with their wiring) and the splitter, bias, keeper and logic from their schematics; "extracted" is a drawn cell alone; "model" is the Verilog-A model with its parameters taken at that corner; "configured" is a command that no corner bears on. The worst margin is the smallest distance to a bound over every corner and sample, negative where the row is missed. A pending row is not met and stands in signoff/pending with its reason.

.. include:: datasheet_table.rst

The table comes from the run named in the README's results section, typed out by `python3 doc/results_table.py --rst` from that run's report.

Curves
------

The model curves take their parameters from block runs at typical (`make model-records`, Model records). The wake-up and noise curves are transistor runs at typical (`make datasheet-plots`). Each plot names its run in its lower right corner.

.. image:: model_functions.png

.. image:: model_q.png

.. image:: model_temperature.png

.. image:: model_trim.png

.. image:: model_thd.png

.. image:: wake.png

.. image:: noise.png

.. image:: layout.png

Note that the model's THD is odd-order only, from the matched class-AB x ports, and its drift follows the bias law and the conveyors' Rx factor only. The transistors' THD at 2 uA is mostly second harmonic from CCCII3's x port and exceeds 1 % (row thd), and their trimmed drift is larger than the model's (row f0_trimmed).

Power-down and wake-up
----------------------

With pd high every bias is off. A switch between each PMOS diode's gate and drain opens, the gate is pulled to vdd, and the drain and npn collector are pulled down, so no mirror turns on. A keeper of well under 1 uA holds the integrator nodes n1 and n2 near their operating level, so that the 10 pF capacitors need no recharge at wake-up. The power-down current is the leakage of both supplies with the keeper (row power_down).

When pd falls the PTAT core starts (row startup gives 0.75, 1.00 and 0.60 us to within 1 % of its current from a supply ramp at typical, slow and fast), the bias lines settle, and the BP output reaches its final amplitude within 1 dB in under 2 us at every corner (rows wake_bias and wake_bp, measured at trim code 24 after 1 ms of power-down; a release shortly after power-up settles later). At release the output current into the next stage spikes while vref overshoots in the bias cells; the wake bench prints the peak as iout_peak_ua (112 uA at typical in `signoff sim signoff/motbiq.toml wake --corner typical` on the tree of commit 017e4cf, the run of the wake-up plot). A next stage that cannot take that spike must hold its input for the first 2 us after pd falls.

Integration
-----------

Drive iin with zero DC. The input is an NMOS diode fed by an internal current of twice I_PTAT, so a driver delivers signal current only, and any DC from it flows into the integrator nodes, where more than 1 uA moves f0 and adds second harmonic. AC-couple a driver with its own DC, or return its source impedance to the input's own level near 0.8 V. Keep the input peak within 2 IB/(Q w): 8.7 uA at Q setting 2 in BP and 2.5 uA at Q setting 7.

Load iout with a node held between 0.7 and 1.8 V. The output sums current-source outputs, so it has no DC drive of its own, and its settled DC is printed by the f0 and notch benches (rows iout_dc_bp and iout_dc_br): up to 1.44 uA at fast without mismatch, and from -14.2 to +30.2 uA over the notch bench's mismatch samples (clean-clone run of commit 5d97eb3). A second motbiq takes under 1 uA of DC at its iin, so its input must be AC-coupled.

Trim f0 once at 27 C. Select BP at Q setting 2, apply a tone or sweep near 10.7 MHz, and step the trim code until the BP peak is nearest 10.7 MHz. One code moves f0 by 0.7 % to 1.2 %. The code then holds over temperature because IB tracks VT/R. Code 24 is the untrimmed centre, and the trim bench chose codes 31, 59 and 7 at typical, slow and fast in the clean-clone run of commit 5d97eb3.

What was not verified
---------------------

- The rows marked pending in the table are not met. signoff/pending gives each one's figure and reason, and Attempts on open rows records what was tried.
- Only the notch row runs under mismatch in CI (20 samples at each corner). Under mismatch some parts fail: in `make mismatch` on commit c2e9de6 (Untrimmed f0 under mismatch, BP at trim code 24), 5 of 20 samples gave no f0 at any corner, one of them holding an oscillation, and by the trim law 7 of 20 samples at slow and 2 at fast need a trim code outside 0 to 63, so one trim does not bring every part within 3 %.
- The crossings of the specification's ranges (Crossings of the specification's ranges) were last run on commits b5800b1 to 541d7b7, before the splitter's cascodes and the placed core, and have not been run on the present design. Row q_setting4 fails where slow silicon, cold and at the low supply, meets low-resistance, low-capacitance passives, a crossing that record does not hold.
- The splitter, the bias blocks, the keeper and the level shifters are simulated from their schematics with estimated wire loads. Only the core is drawn and extracted.
- Noise is a small-signal .noise figure at the settled operating point, with the kit devices' noise models.
- The model holds its block parameters at the run's corner and varies only the bias law and the conveyors' Rx factor with temperature.
