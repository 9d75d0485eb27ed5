.subckt comparator vdd vss inp inn enable out

* ENABLE
xenablep enable_b enable vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives two gates
xenablen enable_b enable vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* REFERENCE
* The preamplifier loads are rhigh like the reference, so its DC drop and gain hold over
* the resistor corners while the current follows them.
xswitch top enable_b vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; in series with 8.8 MOhm, size is not critical
xref top nbias vss rhigh w=0.5u l=340u b=7 m=1 ; 8.8 MOhm, 0.3 uA at typical
xdiode nbias nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit of every sink, long for matching
xhold nbias enable_b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds the sinks off

* PREAMPLIFIER
xtail1a tail1 nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two units, 0.6 uA
xtail1b tail1 nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp prep inp tail1 vss sg13_hv_nmos w=20u l=5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 100 um2 for 3 mV of mismatch at 3 sigma, W/L of 4 for weak inversion
xinn pren inn tail1 vss sg13_hv_nmos w=20u l=5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xloadp vdd prep vss rhigh w=0.5u l=308u b=1 m=1 ; 2 MOhm, a gain near 14 with a swing bounded at 1.2 V
xloadn vdd pren vss rhigh w=0.5u l=308u b=1 m=1

* SECOND STAGE
xtail2a tail2 nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two units, 0.6 uA
xtail2b tail2 nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpairp decide prep tail2 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gate on the preamplifier outputs, mismatch divided by its gain
xpairn mirror pren tail2 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmirror mirror mirror vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, decide carries the only large swing before the output
xsource decide mirror vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OFF STATE
* Both nodes are held high, not low. A low decide would draw current from the mirror diode
* through the second pair, whose gates the idle preamplifier leaves at vdd.
xholddecide decide enable vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, no current to hold
xholdswing swing enable vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* THIRD STAGE
xgain swing decide vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the mirror, so it trips at the balance of the second stage
xsinka swing nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two units, 0.6 uA only while swing is high
xsinkb swing nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT
xoutp out swing vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter into the level shifter
xoutn out swing vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends comparator
