.subckt buffer vdd vss in out vbp

* FOLLOWER
* A larger gate lowers the offset further but carries more of the crossbar's chopped load back
* to the amplifier outputs through its capacitance, about 5 dB of THD for every doubling.
xin vss in follower follower sg13_hv_pmos w=30u l=1u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; 30 um2 for offset, wide for headroom

* CURRENT SOURCE
* Six units of the bias reference (w=2u l=4u at 0.5 uA) give 3 uA, the peak current of the band limit at full scale.
xsrc1 follower vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrc2 follower vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrc3 follower vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrc4 follower vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrc5 follower vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrc6 follower vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BAND LIMIT
* The capacitor of the band limit lies across the two follower outputs, in the demodulator.
xbandr follower out vss rppd w=0.5u l=48u b=0 m=1 ; 25 kOhm, small against the 75 kOhm crossbar load

.ends buffer
