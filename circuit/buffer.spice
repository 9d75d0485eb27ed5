.subckt buffer vdd vss in out vbp

* FOLLOWER
xin vss in follower follower sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 10 um2, since the band limit spoils the bootstrap of a larger gate at the loop crossover

* CURRENT SOURCE
* Six units of the bias reference (w=2u l=4u at 0.5 uA) give 3 uA, the peak current of the band limit at full scale.
xsrc1 follower vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrc2 follower vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrc3 follower vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrc4 follower vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrc5 follower vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrc6 follower vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BAND LIMIT
* One pole near 100 kHz keeps the amplifier noise near the loop crossover from folding down
* with the carrier harmonics. The capacitors also take the crossbar's switch charge, which
* would otherwise kick back through the follower gates to the amplifier outputs.
xbandr follower out vss rppd w=0.5u l=48u b=0 m=1 ; 25 kOhm, small against the 75 kOhm crossbar load
xbandc1 out vss cap_cmim w=57.7u l=57.7u ; 8 x 5 pF
xbandc2 out vss cap_cmim w=57.7u l=57.7u
xbandc3 out vss cap_cmim w=57.7u l=57.7u
xbandc4 out vss cap_cmim w=57.7u l=57.7u
xbandc5 out vss cap_cmim w=57.7u l=57.7u
xbandc6 out vss cap_cmim w=57.7u l=57.7u
xbandc7 out vss cap_cmim w=57.7u l=57.7u
xbandc8 out vss cap_cmim w=57.7u l=57.7u

.ends buffer
