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

The figures below come from the clean-clone `.ci/run` of commit fb55d3d, whose benches had reached these rows when the figures were read (the rest of that run, and so its verdict, is not recorded here). The capacitor bank and both x-port references are simulated as extracted from their layout, and every other block as its schematic. The last sign-off run that finished, on the first cut (commit 28e32aa), ended SIGNOFF OPEN. Rows not met stand in signoff/pending with their figures and reasons, which every run prints.

| Row | Limit | Unit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| f0_untrimmed | 8.025 to 13.375 | MHz | 9.909 | 8.173 | 12.20 |
| f0_trimmed | at most 3 | % | 0.21 to 1.84 | 0.087 at 27 C | 0.42 to 1.30 |
| trim code chosen at 27 C | 0 to 63 | | 33 | 63 | 9 |
| q_setting4 | 3.4 to 4.6 | | 4.386 | 4.244 | 4.437 |
| wake_bias | at most 2 | us | 1.050 | 1.428 | 0.818 |
| wake_bp | at most 2 | us | 1.308 | 1.682 | 0.841 |
| iout_peak_ua after release (reported) | | uA | 193 | 164 | 133 |
| iout_dc_bp | -1 to 1 | uA | 0.754 | 0.024 | 2.22 |
| notch_depth, 20 samples | at least 25 | dB | 6.7 to 36.0 in the first 14 samples | | |

At the slow corner the untrimmed f0 needs the top trim code, so the trim range has no margin left there for mismatch.

## Building and testing

You need ngspice 45, xschem, Magic, KLayout's Python module (through `$PYTHON_EXE`), Yosys (with read_slang), Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), and the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells, synthesises the decoder to the kit's stdcells and writes its SPICE netlist, then runs the main job: a mixer's IF through the whole IP at the typical corner (the function bench) |
| `make test` | runs the pytest tests of the measurement package, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what the project uses and calls `make test`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which every run prints.

## Sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ptat_core, bias_mirror, cccii_p, cccii_n, cccii_d (CCCII3), xref, splitter, keeper, level_shifter, capbank; ptat_core, bias_mirror and cccii_d are typed out by the scripts beside them |
| spice/ | biquad_core.spice (the three conveyors, two references and the capacitor bank) and motbiq.spice (the whole IP) |
| layout/ | Magic Tcl scripts of the drawn cells (capbank, xref, and cccii_p and cccii_n from one common part), their shared procedures, the KLayout PCell writer and the own rule script for LU.b and wide-metal spacing |
| rtl/ | the decoder motbiq_ctrl.sv, its Yosys script and the generator of its SPICE netlist |
| tb/ | the benches, the mixer-like drive stage, the next-stage load, the input source, and the crossings configuration (tb/crossings) |
| measure/ | the Python measurement package (f0, Q, notch depth, THD, gains, settling, loop margins) |
| signoff/ | motbiq.toml, core.toml (the drawn cells), the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | design review, design notes, notch budget, power budget, attempts on open rows, the script that types out the results table, and the layout picture with the script that draws it (`make layout-picture`) |

`make mismatch` runs the f0 bench over 20 mismatch samples at each corner and writes doc/mismatch.rst (not run on this revision yet). `signoff sim tb/crossings/crossings.toml BENCH --corner NAME` runs a bench at the crossings of the specification's ranges, outside CI.

The decks tb/ptat_check.sp, tb/bias_check.sp, tb/level_shifter_check.sp, tb/ctrl_check.sp and tb/mixer_check.sp are designer's checks of single blocks, run by hand with a corner header; they are not part of the sign-off.
