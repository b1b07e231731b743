* Next stage input load

.subckt next_stage vdd vss in

* reference
* The resistor is rppd rather than rhigh, because rhigh spreads by about a third over the corners.
xref ref ref vdd vdd sg13_hv_pmos w=10u l=1u ng=2
xrref ref vss vss rppd w=0.5u l=174u

* feed into the input diode
xfeed in ref vdd vdd sg13_hv_pmos w=10u l=1u ng=2
xdiode in in vss vss sg13_hv_nmos w=10u l=1u ng=2

.ends next_stage
