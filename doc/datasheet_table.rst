.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Typical
     - Slow
     - Fast
     - Worst margin
     - Netlist
     - Verdict
   * - f0_untrimmed
     - at least 8.025, at most 13.375
     - MHz
     - 10.09
     - 8.332
     - 12.42
     - 0.3073
     - mixed
     - met
   * - f0_trimmed
     - at most 3
     - %
     - 0.1148 to 1.417
     - 0.2998 to 1.768
     - 0.3778 to 1.579
     - 1.232
     - mixed
     - met
   * - wake_bias
     - at most 2
     - us
     - 0.6562
     - 0.8141
     - 0.5347
     - 1.186
     - mixed
     - met
   * - wake_bp
     - at most 2
     - us
     - 0.7477
     - 1.121
     - 0.5607
     - 0.8785
     - mixed
     - met
   * - q_setting4
     - at least 3.4, at most 4.6
     - 
     - 4.092
     - 3.974
     - 4.311
     - 0.2892
     - mixed
     - met
   * - notch_depth
     - at least 25
     - 
     - 
     - 
     - 
     - 
     - 
     - pending
   * - thd
     - at most 1
     - %
     - 1.567
     - 1.917
     - 1.331
     - -0.9167
     - mixed
     - pending
   * - power_active
     - at most 1.6
     - mW
     - 1.535
     - 
     - 
     - 0.06507
     - mixed
     - met
   * - power_down
     - at most 1
     - uA
     - 
     - 
     - 0.164
     - 0.836
     - mixed
     - met
   * - vce_max
     - at most 1.5
     - V
     - 2.139
     - 1.916
     - 2.416
     - -0.9161
     - mixed
     - pending
   * - headroom
     - at least 0
     - mV
     - -295
     - -441.6
     - -396.2
     - -441.6
     - mixed
     - pending
   * - main_typical
     - at least -1, at most 1
     - dB
     - -0.5062
     - 
     - 
     - 0.4938
     - mixed
     - met
   * - main_corners
     - at least 8
     - dB
     - 16.89
     - 16.26
     - 13.38
     - 5.378
     - mixed
     - met
   * - stability
     - at least 45
     - deg
     - 78.77
     - 79.73
     - 77.6
     - 32.6
     - mixed
     - met
   * - startup
     - at most 2
     - us
     - 0.753
     - 0.997
     - 0.599
     - 1.003
     - mixed
     - met
   * - model_f0
     - at most 3
     - %
     - 0.233
     - 0.181
     - 0.274
     - 2.726
     - model (mixed)
     - met
   * - logic_bench
     - at most 0
     - 
     - 0
     - 
     - 
     - 0
     - mixed
     - met
   * - logic_reset
     - at most 0
     - 
     - 0
     - 
     - 
     - 0
     - mixed
     - met
   * - flow_slack_slow
     - at least 0
     - ns
     - 0.4965
     - 
     - 
     - 0.4965
     - configured
     - met
   * - flow_slack_fast
     - at least 0
     - ns
     - 0.2164
     - 
     - 
     - 0.2164
     - configured
     - met
   * - flow_violations
     - at most 0
     - 
     - 0
     - 
     - 
     - 0
     - configured
     - met
   * - flow_derate
     - at least 5
     - %
     - 5
     - 
     - 
     - 0
     - configured
     - met
   * - rule_latchup
     - at most 0
     - 
     - 0
     - 
     - 
     - 0
     - configured
     - met
   * - rule_wide_space
     - at most 0
     - 
     - 0
     - 
     - 
     - 0
     - configured
     - met
   * - xref_impedance
     - at most 30
     - ohm
     - 13.37
     - 17.67
     - 10.92
     - 12.33
     - mixed
     - met
   * - iin_dc
     - at least -1, at most 1
     - uA
     - -1.714e-08
     - -4.688e-08
     - 1.395e-07
     - 1
     - mixed
     - met
   * - iout_dc_bp
     - at least -1, at most 1
     - uA
     - 0.4185
     - -0.1728
     - 1.322
     - -0.322
     - mixed
     - pending
   * - iout_dc_br
     - at least -1, at most 1
     - uA
     - 0.4807
     - -0.1367
     - 1.436
     - -0.436
     - mixed
     - pending
   * - lp_gain
     - at least -1, at most 1
     - dB
     - -0.08144
     - -0.07733
     - -0.05946
     - 0.9186
     - mixed
     - met
   * - hp_gain
     - at least -1, at most 1
     - dB
     - -2.299
     - -2.237
     - -2.493
     - -1.493
     - mixed
     - pending
   * - ap_flatness
     - at most 1
     - dB
     - 2.209
     - 2.134
     - 2.393
     - -1.393
     - mixed
     - pending
   * - poles_q7
     - at least 0
     - 
     - 
     - 
     - 
     - 
     - 
     - pending
   * - f0_trimmed_stretch
     - at most 1
     - %
     - 0.1148 to 1.417
     - 0.2998 to 1.768
     - 0.3778 to 1.579
     - -0.7679
     - mixed
     - reported, gates nothing
   * - wake_bias_stretch
     - at most 1
     - us
     - 0.6562
     - 0.8141
     - 0.5347
     - 0.1859
     - mixed
     - reported, gates nothing
   * - wake_bp_stretch
     - at most 1
     - us
     - 0.7477
     - 1.121
     - 0.5607
     - -0.1215
     - mixed
     - reported, gates nothing
   * - model_drift
     - reported
     - %
     - 1.264
     - 1.723
     - 0.95
     - 
     - model (mixed)
     - reported, gates nothing
   * - today_drift
     - reported
     - %
     - 19.61
     - 20.08
     - 19.33
     - 
     - model (mixed)
     - reported, gates nothing
   * - noise_density
     - reported
     - pA/rtHz
     - 31.95
     - 27.52
     - 37.65
     - 
     - mixed
     - reported, gates nothing
   * - noise_total
     - reported
     - nA
     - 118.9
     - 96.32
     - 148.2
     - 
     - mixed
     - reported, gates nothing
   * - hp_rejection
     - reported
     - dB
     - 40.41
     - 42.84
     - 35.78
     - 
     - mixed
     - reported, gates nothing
