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

The datasheet, with every row at each corner, the curves and the integration notes, is doc/datasheet.rst.

## Results

The figures below come from the clean-clone `.ci/run` of commit 5d97eb3 (`CI=true`), which ran for 15 minutes on 8 cores (make test 871 s) and ended SIGNOFF OPEN, with signoff/core.toml SIGNOFF PASS; every planted fault was caught. "mixed" means that every bench that simulates the whole IP ran on the placed core biquad_core as extracted from its layout (the three conveyors, both x-port references and the capacitor bank, with the wiring between them), and every other block (the splitter, the bias, the keeper and the logic) as its schematic; the stability and xref benches take single conveyors and references as extracted. "model" marks the Verilog-A model, whose parameters the model bench takes from block runs at the same corner and compares with the f0 bench on the whole IP. "configured" marks a command that no corner bears on. A row marked pending stands in signoff/pending with its figure and reason, which every run prints. The datasheet gives the same table with the worst margin of each row.

| Row | Limit | Unit | Typical | Slow | Fast | Netlist | Verdict |
|---|---|---|---|---|---|---|---|
| f0_untrimmed | at least 8.025, at most 13.375 | MHz | 10.09 | 8.332 | 12.42 | mixed | met |
| f0_trimmed | at most 3 | % | 0.1148 to 1.417 | 0.2998 to 1.768 | 0.3778 to 1.579 | mixed | met |
| wake_bias | at most 2 | us | 0.6562 | 0.8141 | 0.5347 | mixed | met |
| wake_bp | at most 2 | us | 0.7477 | 1.121 | 0.5607 | mixed | met |
| q_setting4 | at least 3.4, at most 4.6 |  | 4.092 | 3.974 | 4.311 | mixed | met |
| notch_depth | at least 25 |  |  |  |  |  | pending |
| thd | at most 1 | % | 1.567 | 1.917 | 1.331 | mixed | pending |
| power_active | at most 1.6 | mW | 1.535 |  |  | mixed | met |
| power_down | at most 1 | uA |  |  | 0.164 | mixed | met |
| vce_max | at most 1.5 | V | 2.139 | 1.916 | 2.416 | mixed | pending |
| headroom | at least 0 | mV | -295 | -441.6 | -396.2 | mixed | pending |
| main_typical | at least -1, at most 1 | dB | -0.5062 |  |  | mixed | met |
| main_corners | at least 8 | dB | 16.89 | 16.26 | 13.38 | mixed | met |
| stability | at least 45 | deg | 78.77 | 79.73 | 77.6 | mixed | met |
| startup | at most 2 | us | 0.753 | 0.997 | 0.599 | mixed | met |
| model_f0 | at most 3 | % | 0.233 | 0.181 | 0.274 | model (mixed) | met |
| logic_bench | at most 0 |  | 0 |  |  | mixed | met |
| logic_reset | at most 0 |  | 0 |  |  | mixed | met |
| flow_slack_slow | at least 0 | ns | 0.4965 |  |  | configured | met |
| flow_slack_fast | at least 0 | ns | 0.2164 |  |  | configured | met |
| flow_violations | at most 0 |  | 0 |  |  | configured | met |
| flow_derate | at least 5 | % | 5 |  |  | configured | met |
| rule_latchup | at most 0 |  | 0 |  |  | configured | met |
| rule_wide_space | at most 0 |  | 0 |  |  | configured | met |
| xref_impedance | at most 30 | ohm | 13.37 | 17.67 | 10.92 | mixed | met |
| iin_dc | at least -1, at most 1 | uA | -1.714e-08 | -4.688e-08 | 1.395e-07 | mixed | met |
| iout_dc_bp | at least -1, at most 1 | uA | 0.4185 | -0.1728 | 1.322 | mixed | pending |
| iout_dc_br | at least -1, at most 1 | uA | 0.4807 | -0.1367 | 1.436 | mixed | pending |
| lp_gain | at least -1, at most 1 | dB | -0.08144 | -0.07733 | -0.05946 | mixed | met |
| hp_gain | at least -1, at most 1 | dB | -2.299 | -2.237 | -2.493 | mixed | pending |
| ap_flatness | at most 1 | dB | 2.209 | 2.134 | 2.393 | mixed | pending |
| poles_q7 | at least 0 |  |  |  |  |  | pending |
| f0_trimmed_stretch | at most 1 | % | 0.1148 to 1.417 | 0.2998 to 1.768 | 0.3778 to 1.579 | mixed | reported, gates nothing |
| wake_bias_stretch | at most 1 | us | 0.6562 | 0.8141 | 0.5347 | mixed | reported, gates nothing |
| wake_bp_stretch | at most 1 | us | 0.7477 | 1.121 | 0.5607 | mixed | reported, gates nothing |
| model_drift | reported | % | 1.264 | 1.723 | 0.95 | model (mixed) | reported, gates nothing |
| today_drift | reported | % | 19.61 | 20.08 | 19.33 | model (mixed) | reported, gates nothing |
| noise_density | reported | pA/rtHz | 31.95 | 27.52 | 37.65 | mixed | reported, gates nothing |
| noise_total | reported | nA | 118.9 | 96.32 | 148.2 | mixed | reported, gates nothing |
| hp_rejection | reported | dB | 40.41 | 42.84 | 35.78 | mixed | reported, gates nothing |

The notch row gave a value in 58 of its 60 samples: the worst samples reach 18.4 dB at typical, 16.2 dB at slow and 15.4 dB at fast, with 9, 7 and 9 samples under 25 dB, and the nominal notch is 56.5, 33.5 and 27.7 dB. Slow samples 9 and 10 found no operating point after their power-up. These samples are other draws than those of earlier runs, because the bias mirror's parallel units are now kit devices with m (Bench time, in the design notes). At Q setting 7 the fast corner ended its power-up in a held cycle, so poles_q7 has no value there. The headroom figure is still set by a switched-off branch of the splitter (S4 in the design review).

Run with `--release`, signoff/core.toml passes and signoff/motbiq.toml fails on the open rows (doc/release.rst).

The trim search chose codes 31, 59 and 7 at typical, slow and fast, so the slow corner leaves only four codes of range for mismatch. The model agrees with the transistors' f0 within 0.28 % at every corner, and its trimmed drift (1.26 % at typical) is printed beside the 19.6 % of the same filter with a constant bias current. The decoder passes all 8192 input codes and the reset test, and the stock OpenROAD flow routes it with no violation and 0.50 ns and 0.22 ns of slack at the slow and fast logic corners, both set by hold.

### Drawn core

CCCII3's cell cccii_d is drawn from the same procedures as the other conveyors. The five drawn cells are placed in one layout, biquad_core, which passes DRC, LVS and the own layout rules in signoff/core.toml. Every bench that simulates the whole IP now runs on the placed core's flat extraction, with the wiring between the cells; the stability and xref benches, which take single cells, run on the cells' own extractions. The table gives the typical figures of three benches for each netlist, from `signoff sim signoff/motbiq.toml BENCH --corner typical --samples 0` on the layouts of commit ba71393. The schematic row adds `--schematic`, the row before cccii_d was drawn uses the configuration of commit 83b845e, and the placed core row a copy of the configuration that lists biquad_core, as signoff/motbiq.toml now does.

| Netlist | f0 (MHz) | q_setting4 | Nominal notch (dB) |
|---|---|---|---|
| schematic | 10.23 | 3.741 | 20.2 |
| drawn cells extracted, cccii_d as schematic | 10.12 | 4.064 | 37.1 |
| drawn cells extracted, cccii_d included | 10.11 | 4.071 | 39.2 |
| placed core extracted | 10.08 | 4.087 | 43.6 |

![The placed filter core: the capacitor bank on the left, the channel of Metal3 buses, and from the bottom up XR2, cccii_p, cccii_d, cccii_n and XR1](doc/layout.png)

## Pins and codes

| Pin | Direction | Domain | Use |
|---|---|---|---|
| vdd | supply | 2.375 to 2.625 V | analog supply |
| vdd_logic | supply | 1.08 to 1.32 V | decoder supply; with it absent the IP stays powered down |
| vss | ground | 0 V | common ground |
| iin | input | vdd | current input near 0.8 V; drive it with zero DC (under 1 uA) and at most 2 IB/(Q w) peak |
| iout | output | vdd | current output whose DC is not zero (rows iout_dc_bp and iout_dc_br), into a load held between 0.7 and 1.8 V |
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

## Building and testing

You need ngspice 45, OpenVAF, xschem, Magic, KLayout (its Python module through `$PYTHON_EXE`), Yosys (with read_slang), Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), and the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells, synthesises the decoder to the kit's stdcells and writes its SPICE netlist, compiles the model, writes the layouts, then runs the main job: a mixer's IF through the whole IP at the typical corner (the function bench) |
| `make test` | runs the pytest tests (measurement package, layout rules, headroom bench, crossings configuration, logic bench, flow readers and the model's parameter extraction), then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what the project uses and calls `make test`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which every run prints.

## Sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ptat_core, bias_mirror, cccii_p, cccii_n, cccii_d (CCCII3), xref, splitter, keeper, level_shifter, capbank; ptat_core, bias_mirror, cccii_p, cccii_n, cccii_d and xref are typed out by the scripts beside them |
| spice/ | biquad_core.spice (the three conveyors, two references and the capacitor bank) and motbiq.spice (the whole IP) |
| layout/ | Magic Tcl scripts of the drawn cells (capbank, xref, and cccii_p, cccii_n and cccii_d from one common part) and of the placed core biquad_core, their shared procedures, the KLayout PCell writer and the own rule script for LU.b and wide-metal spacing |
| rtl/ | the decoder motbiq_ctrl.sv, its Yosys script and the generator of its SPICE netlist |
| model/ | the Verilog-A model motbiq.va, compiled by OpenVAF at build time, and the model bench with its block decks |
| flow/ | the decoder's configuration and constraints for the stock OpenROAD flow, and the script that runs it and times the routed gates at the slow and fast logic corners |
| tb/ | the benches (tb/logic holds the decoder's self-checking testbench and its reset test in Icarus), the mixer-like drive stage, the next-stage load, the input source, and the crossings configuration (tb/crossings) |
| measure/ | the Python measurement package (f0, Q, notch depth, THD, gains, settling, loop margins) |
| signoff/ | motbiq.toml, core.toml (the drawn cells and the placed core), the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | the datasheet with its plots, model records, the release runs, design review, design notes, notch budget, power budget, crossings, untrimmed f0 under mismatch, attempts on open rows, the script that types out the results tables, the script that plots the wake and noise runs, and the layout picture with the script that draws it (`make layout-picture`) |

`make model-records` runs the model bench at typical and records the model's sweeps (Q settings, trim law, temperature, THD against amplitude, the five functions) in doc/model_records.rst with their plots. `make datasheet-plots` runs the wake and noise benches at typical and plots them for the datasheet. Both need matplotlib.

`make mismatch` runs the f0 bench over 20 mismatch samples at each corner and writes doc/mismatch.rst (last run on commit c2e9de6: about 9 % sigma of the untrimmed f0 at every corner, and 9 of the 45 samples measured need a trim code outside the range). `make -j 2 crossings` runs each bench once at each crossing of the specification's ranges (the configuration tb/crossings/crossings.toml is written from signoff/motbiq.toml by every `make`), outside CI, and tabulates the figures; doc/crossings.rst holds the last record. `signoff sim tb/crossings/crossings.toml BENCH --corner NAME` runs one bench at one crossing.

The decks tb/ptat_check.sp, tb/bias_check.sp, tb/level_shifter_check.sp, tb/ctrl_check.sp and tb/mixer_check.sp are designer's checks of single blocks, run by hand with a corner header; they are not part of the sign-off.
