# motbiq

motbiq is a current-mode universal biquad filter for the 10.7 MHz IF of a duty-cycled receiver, on IHP SG13G2. Three class-AB current-controlled conveyors (CCCII) of npn13G2 and two grounded 10 pF MIM capacitors form a two-integrator loop with f0 = 2 IB/(2π C VT). The conveyor bias IB comes from a ΔVbe/rppd PTAT core, IB = VT ln8/R, so f0 = ln8/(π R C) depends on a resistor and a capacitor only and holds over temperature after one trim at 27 C. Static pins select the function (LP, HP, BP, BR, AP), the Q setting (1 to 7) and the 6-bit f0 trim, and the IP wakes from power-down within 2 us.

```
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
```

## Pins and codes

| Pin | Direction | Domain | Use |
|---|---|---|---|
| vdd | supply | 2.375 to 2.625 V | analog supply |
| vdd_logic | supply | 1.08 to 1.32 V | decoder supply; with it absent the IP stays powered down |
| vss | ground | 0 V | common ground |
| iin | input | vdd | current input near 0.8 V; drive it with zero DC (under 1 uA) and at most 2 IB/(Q w) peak |
| iout | output | vdd | current output with zero DC, into a load held between 0.7 and 1.8 V |
| pd | input | vdd_logic | high powers the IP down |
| fsel[2:0] | input | vdd_logic | function, table below |
| qsel[2:0] | input | vdd_logic | Q setting 1 to 7; 0 reads as 1 |
| trim[5:0] | input | vdd_logic | f0 trim, IB = (86 + code)/110 of I_PTAT; code 24 is the untrimmed centre |

| fsel | Function | Input weights w1, w2, w3 |
|---|---|---|
| 000 | LP | 0, w, 0 |
| 001 | HP | 1, w, 1 |
| 010 | BP | 1, 0, 0 |
| 011 | BR | 1, 0, 1 |
| 100 | AP | 2, 0, 1 |
| 101 to 111 | off | 0, 0, 0 |

The LP and HP weight w is 1 at Q 1 and 2 at every other setting.

## Results

The table below was typed out by doc/results_table.py from the sign-off run of commit 28e32aa, made by `.ci/run` in a clean clone on 2026-12-24 (SIGNOFF OPEN, 25 minutes on 8 cores). Every figure is from the schematics, since no block is drawn yet. Rows with a range give the least and greatest value over the run's temperatures or mismatch samples at that corner. A pending row is listed in signoff/pending with its reason, and the rows without figures have no bench yet.

| Row | Limit | Unit | Typical | Slow | Fast | Verdict |
|---|---|---|---|---|---|---|
| f0_untrimmed | at least 8.025, at most 13.375 | MHz | 10.38 | 8.807 | 12.67 | met |
| f0_trimmed | at most 3 | % | 0.2171 to 2.268 | 0.1126 to 2.545 | 0.477 to 2.184 | met |
| wake_bias | at most 2 | us | 1.05 | 1.601 | 0.8268 | met |
| wake_bp | at most 2 | us | 1.308 | 1.869 | 1.028 | met |
| q_setting4 | at least 3.4, at most 4.6 |  | 4.249 | 4.376 | 4.21 | met |
| notch_depth | at least 25 | dB | 9.353 to 52.05 | 5.789 to 48.48 | 12.57 to 41.52 | pending |
| thd | at most 1 | % | 0.446 | 1.102 | 0.4947 | pending |
| power_active | at most 1.6 | mW | 1.484 |  |  | met |
| power_down | at most 1 | uA |  |  | 0.4985 | met |
| vce_max | at most 1.5 | V | 2.499 | 2.375 | 2.626 | pending |
| headroom | at least 0 | mV | -232.4 | -250.8 | -271.9 | pending |
| main_typical | at least -1, at most 1 | dB | -0.2165 |  |  | met |
| main_corners | at least 8 | dB | 15.5 | 18.64 | 11.6 | met |
| stability | at least 45 | deg | 84.16 to 180 | 84.61 to 180 | 84.12 to 180 | met |
| startup | at most 2 | us | 0.443 | 0.6128 | 0.3553 | met |
| model_f0 | at most 3 |  |  |  |  | pending |
| logic_bench | at most 0 |  |  |  |  | pending |
| logic_reset | at most 0 |  |  |  |  | pending |
| flow_slack_slow | at least 0 |  |  |  |  | pending |
| flow_slack_fast | at least 0 |  |  |  |  | pending |
| flow_violations | at most 0 |  |  |  |  | pending |
| flow_derate | at least 5 |  |  |  |  | pending |
| rule_latchup | at most 0 |  |  |  |  | pending |
| rule_wide_space | at most 0 |  |  |  |  | pending |
| xref_impedance | at most 30 | ohm | 29.08 | 37.23 | 23.08 | pending |
| poles_q7 | at least 0 |  | 0.1305 | 0.1272 | 0.1295 | met |
| f0_trimmed_stretch | at most 1 | % | 0.2171 to 2.268 | 0.1126 to 2.545 | 0.477 to 2.184 | reported, gates nothing |
| wake_bias_stretch | at most 1 | us | 1.05 | 1.601 | 0.8268 | reported, gates nothing |
| wake_bp_stretch | at most 1 | us | 1.308 | 1.869 | 1.028 | reported, gates nothing |
| noise_density | reported | pA/rtHz | 36.47 | 33.19 | 41.83 | reported, gates nothing |
| noise_total | reported | nA | 149 | 126.2 | 182 | reported, gates nothing |

## Building and testing

You need ngspice 45, xschem, Yosys (with read_slang), Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), and the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells, synthesises the decoder to the kit's stdcells and writes its SPICE netlist, then runs the main job: a mixer's IF through the whole IP at the typical corner (the function bench) |
| `make test` | runs the pytest tests of the measurement package, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what the project uses and calls `make test`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which every run prints.

## Sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ptat_core, bias_mirror, cccii_p, cccii_n, xref, splitter, level_shifter |
| spice/ | biquad_core.spice (the three conveyors, two references and the capacitors with their lead resistors) and motbiq.spice (the whole IP) |
| rtl/ | the decoder motbiq_ctrl.sv, its Yosys script and the generator of its SPICE netlist |
| tb/ | the benches, the mixer-like drive stage and the next-stage load |
| measure/ | the Python measurement package (f0, Q, notch depth, THD, gains, settling) |
| signoff/ | motbiq.toml, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | design review, design notes, attempts on open rows, and the script that types out the table above |

The decks tb/ptat_check.sp, tb/bias_check.sp, tb/level_shifter_check.sp, tb/ctrl_check.sp and tb/mixer_check.sp are designer's checks of single blocks, run by hand with a corner header; they are not part of the sign-off.
