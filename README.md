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

## Results

RESULTS_TABLE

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
| doc/ | design review and design notes |
