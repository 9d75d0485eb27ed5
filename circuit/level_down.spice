.subckt level_down vdd vddl vss in out

* Both inverters run on vddl, and vdd is not connected. The first takes the full vdd swing
* at its gates, which the hv devices are rated for, and holds its PMOS hard off while in is high.
xinp in_b in vddl vddl sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, one gate load
xinn in_b in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutp out in_b vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives a standard-cell input in under 3 ns
xoutn out in_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends level_down
