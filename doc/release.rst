Release runs
============

`signoff run CONFIG --release` judges the release bars, under which nothing may stand open. Both configurations were run with it on a clean clone of commit 20d4ec8, after `make netlists rtl layout model`.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Last line
     - What failed
   * - signoff/core.toml
     - SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals
     - nothing
   * - signoff/motbiq.toml
     - SIGNOFF FAIL motbiq (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
     - the spec check, 23 of 32 items passed (1,738 s): notch_depth and poles_q7 gave no value in some runs (slow notch samples 9 and 20, the Q setting 7 power-up at fast), and thd, vce_max, headroom, iout_dc_bp, iout_dc_br, hp_gain and ap_flatness miss their limits, each as listed in signoff/pending

The lock and faults checks passed in the main configuration (all three planted faults caught, 188 s). The release therefore waits for the rows above, which stand in signoff/pending with their attempts in Attempts on open rows.
