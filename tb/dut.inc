* The IP in its AC testbench
* Set the pin parameters of pins.inc before the include.

.include tb/pins.inc
.include tb/next_stage.spice
.include spice/motbiq.spice

* supply, ramped for the power-up transient
Vdd vdd 0 dc {dcop*vdd} pwl(0 0 0.5u {vdd})

* input, a Norton source returned to the input's DC level
Iin 0 src dc 0 ac 1 sin(0 0 10.7e6)
.include tb/source.inc

XDUT vdd vdd_logic 0 iin iout pd fsel2 fsel1 fsel0 qsel2 qsel1 qsel0
+ trim5 trim4 trim3 trim2 trim1 trim0 motbiq

* next stage on the output, with a probe
Vout iout iout_l 0
XLOAD vdd 0 iout_l next_stage

* output current as a voltage for .noise, 1 V per A
Hsense sense 0 Vout 1
