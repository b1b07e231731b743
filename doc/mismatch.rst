Untrimmed f0 under mismatch
===========================

This record is written by tb/mismatch.py (`make mismatch`). It runs the f0 bench, BP at Q setting 2 and trim code 24, over 20 mismatch samples at each corner, and gives the trim code that each sample needs by the trim law f0 ~ (86 + t). The law is an estimate: the trim bench searches the code by simulation.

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
