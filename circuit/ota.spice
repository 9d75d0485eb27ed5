.subckt ota vdd vss inp inn outp outn cmc vbn vbp vcn vcp

* INPUT PAIR
* Four unit devices a side for a common-centroid array: 3 uA a side,
* W/L near 100 keeps them in weak inversion, 200 um2 a side keeps flicker down
xm1a foldp inp tail vss sg13_hv_nmos w=36u l=1.4u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
xm1b foldp inp tail vss sg13_hv_nmos w=36u l=1.4u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
xm1c foldp inp tail vss sg13_hv_nmos w=36u l=1.4u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
xm1d foldp inp tail vss sg13_hv_nmos w=36u l=1.4u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
xm2a foldn inn tail vss sg13_hv_nmos w=36u l=1.4u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
xm2b foldn inn tail vss sg13_hv_nmos w=36u l=1.4u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
xm2c foldn inn tail vss sg13_hv_nmos w=36u l=1.4u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
xm2d foldn inn tail vss sg13_hv_nmos w=36u l=1.4u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u

* TAIL
xm3 tail vbn vss vss sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u ; 6 uA at the bias density of 2 uA per square

* FOLDING SOURCES
xm4 foldp vbp vdd vdd sg13_hv_pmos w=18u l=4u ng=2 as=6.12p ad=3.42p ps=37.4u pd=18.8u ; 4.5 uA, nine times the bias diode, 0.25 V overdrive
xm5 foldn vbp vdd vdd sg13_hv_pmos w=18u l=4u ng=2 as=6.12p ad=3.42p ps=37.4u pd=18.8u

* CASCODES
xm6 outp vcp foldp vdd sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; short, for the folding-node pole
xm7 outn vcp foldn vdd sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm8 outp vcn sinkp vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; weak inversion, low saturation voltage
xm9 outn vcn sinkn vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* FOLDING SINKS
xm10 sinkp cmc vss vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u ; 1.5 uA at 0.15 V overdrive, noise weight near 0.2
xm11 sinkn cmc vss vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

.ends ota
