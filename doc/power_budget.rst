Active power budget
===================

The IP draws its active power almost entirely from vdd. Every branch runs from I_PTAT or a trimmed copy of it, so the current of a branch is a whole number of IB units at Q 1, and the supply current follows I_PTAT over the corners. The decoder on vdd_logic and the level shifters draw no static current, and the keeper costs about 50 nA.

The worst state of the power bench is AP at Q 1, because AP takes three splitter copies (w1 twice, w3 once) and Q 1 puts CCCII3 at IB3 = IB. The specification's limit is 1.6 mW at the typical corner.

Branch currents
---------------

The table gives the current each block draws from vdd in AP at Q 1, trim code 24, at the typical corner, settled 4.5 us after a supply ramp with pd low. The first column is the design of commit 6fb87d6, the second the present one. A unit is IB, about 8.9 uA here.

.. list-table::
   :header-rows: 1
   :widths: 20 44 12 12

   * - Block
     - Branch
     - Before (uA)
     - Now (uA)
   * - ptat_core
     - ΔVbe pair and its mirror (MP1, MP2)
     - 17.8
     - 17.8
   * -
     - I_PTAT output (MP3)
     - 8.9
     - 8.9
   * -
     - cascode bias (MPB, fed by Q3)
     - 8.9
     - 1.1
   * - bias_mirror
     - master (110 units)
     - 8.9
     - 8.9
   * -
     - IB1 and IB2 trim DACs
     - 17.8
     - 17.8
   * -
     - Q mirror input DAC (xc)
     - 8.9
     - 8.9
   * -
     - Q units (gq)
     - 8.9
     - 2.2
   * -
     - IB3 output
     - 8.9
     - 8.9
   * -
     - x-port reference bias (ibx1, ibx2)
     - 17.8
     - 17.8
   * -
     - I_DC
     - 17.8
     - 17.8
   * -
     - vref
     - 8.9
     - 8.9
   * -
     - cascode bias (gcb)
     - 1.1
     - 1.1
   * - splitter
     - input feed and I_DC replica (MPF, MPD)
     - 35.7
     - 35.8
   * -
     - copy diodes, w1 twice and w3
     - 53.7
     - 53.8
   * -
     - copy outputs to C1 and iout
     - 54.0
     - 54.0
   * - CCCII1 (cccii_n)
     - eight branches of about one unit
     - 71.9
     - 71.5
   * - CCCII2 (cccii_p)
     - seven branches of about one unit
     - 61.9
     - 61.9
   * - CCCII3 (cccii_d)
     - b bias, b, y follower, x port, sink generation (two), z copy
     - 64.7
     - 63.0
   * -
     - z cascode bias stack (QS4, MPC1, MPC2)
     - 8.8
     - 0
   * - xref, two
     - bias, level shift, y load, three follower units, shunt
     - 157.4
     - 158.2
   * - keeper
     - reference stack
     - 0.05
     - 0.05
   * - total
     - vdd
     - 642.8
     - 618.4
   * -
     - power at 2.5 V
     - 1.607 mW
     - 1.546 mW

Only a fifth of the total sets the filter directly: the x-port branches of the three conveyors and the two references. The splitter's input path costs 143.5 uA, because I_DC must be twice I_PTAT to carry the rated input peak at Q 1, and each weight unit takes a diode and an output at I_DC. The rest is bias distribution, at one unit per mirror turn-around.

What was cut
------------

Three branches that only bias a cascode or a mirror were reduced. They carry no signal and set no ratio of the filter.

.. list-table::
   :header-rows: 1
   :widths: 22 54 12

   * - Block
     - Change
     - Saved (uA)
   * - cccii_d
     - The z cascode's gate bias is stacked under the b bias diode MPB as a second diode MPC, so QS3 serves both and QS4 with its own stack is gone. The z copy still sees its diode's VSD.
     - 8.8
   * - ptat_core
     - The cascode bias diode MPB is fed by one Q3 unit (I_PTAT/8) in place of eight, and is 1.25u/4u in place of 10u/4u, so its VSG stays the same.
     - 7.8
   * - bias_mirror
     - The Q mirror's NMOS copy feeds its PMOS units at IB/4 through one unit in place of four. The Q units are a quarter as wide, and IB3 comes out of four repeated units, so IB3 = IB/Q holds.
     - 6.7

These cuts move no x-port current, so f0, Q and the notch are unchanged apart from the mismatch of the smaller Q units. The margin left under the limit also covers the extra follower current that the references may need at the slow corner (about 20 uW).

How the figures were made
-------------------------

The table comes from a scratch copy of the power bench at the typical corner, with the same header and cell netlists as `signoff sim signoff/motbiq.toml power --corner typical` (the references and the capacitor bank extracted). In the copy, every block instance of motbiq.spice and biquad_core.spice has its own 0 V source in its vdd line, the pins are held in AP at Q 1 and trim code 24 from the ramp on, and the drain current of every PMOS with a terminal on vdd is saved and averaged from 4.5 to 5 us. The power bench gives its own figure for the same state, listed under active power in Attempts on open rows.
