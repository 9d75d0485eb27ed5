.subckt bias vdd vss iref vbn vbp vcn vcp

* NMOS MIRROR
* Units of w=0.5u l=4u, each its own instance so that each takes its own mismatch draw.
* The layout places them in one row between dummies. As units xm2 mirrors exactly half of
* xm1, about 3 % more than a w=1u device beside a w=2u one, and every bias current follows.
xm1a iref iref vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; four units, 1 uA at 2 uA per square
xm1b iref iref vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm1c iref iref vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm1d iref iref vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2a vbp iref vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two units, 0.5 uA into the PMOS reference
xm2b vbp iref vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm3 vcp iref vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.25 uA into the vcp diode
xm7 vbn vbn vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tail unit, 2 uA per square like the reference

* PMOS MIRROR
* xm4 stays one device of the followers' unit size. Drawn as two units of w=1u it mirrors
* 3.7 % less into a w=2u follower unit at the slow corner, under the 0.5 uA it needs.
xm4 vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.5 uA, unit of every PMOS source
xm5 vbn vbp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.25 uA into the tail diode
xm6 vcn vbp vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.25 uA into the vcn diode

* CASCODE DIODES
xm8 vcn vcn vss vss sg13_hv_nmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.3 V over the cascode VGS, sinks at VDS near 0.3 V
xm9 vcp vcp vdd vdd sg13_hv_pmos w=0.5u l=4.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.35 V under the cascode VSG

.ends bias
