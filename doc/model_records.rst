Model records
=============

These records come from the filter model with its parameters taken at the typical corner (model at typical, make model-records on commit ed69cbd). The block runs behind the parameters are those of `signoff sim signoff/motbiq.toml model --corner typical`. Every figure here is a model figure, not a transistor one.

Q settings
----------

BP at trim code 24 and 27 C.

.. list-table::
   :header-rows: 1

   * - Q setting
     - f0 (MHz)
     - Q
   * - 1
     - 10.122
     - 0.994
   * - 2
     - 10.110
     - 1.964
   * - 3
     - 10.104
     - 2.915
   * - 4
     - 10.101
     - 3.845
   * - 5
     - 10.100
     - 4.756
   * - 6
     - 10.098
     - 5.648
   * - 7
     - 10.098
     - 6.521

Trim law
--------

f0 at 27 C is 7.901, 10.110 and 13.704 MHz at codes 0, 24 and 63, which is 0.7815 and 1.3555 of code 24 against 0.7818 and 1.3545 for (86 + t)/110. The model takes the trim multiplier as exact, so it does not show the compression that the trim bench measures on the transistors. Code 30 is nearest 10.7 MHz.

Temperature
-----------

Trimmed to code 30 at 27 C. From -20 to 85 C f0 moves from 10.748 to 10.528 MHz with the PTAT bias and from 12.754 to 8.835 MHz with a constant bias current. The bias law and the conveyors' Rx factor follow temperature in the model (see Filter model in the design notes).

Distortion
----------

BP at Q setting 2 with a tone at the model's f0 (10.110 MHz), over the last 10 of 50 periods. The model's class-AB x ports follow 2 IB sinh(v/VT) and are matched, so they give odd harmonics only. The transistors' second harmonic from CCCII3's x port (see the design notes) is not in the model.

.. list-table::
   :header-rows: 1

   * - Input (uA peak)
     - THD (%)
   * - 0.5
     - 0.0092
   * - 1
     - 0.0373
   * - 2
     - 0.1468
   * - 4
     - 0.5397
   * - 8
     - 1.5039

Plots
-----

.. image:: model_functions.png
.. image:: model_q.png
.. image:: model_trim.png
.. image:: model_temperature.png
.. image:: model_thd.png
