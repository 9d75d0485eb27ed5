.subckt demod vdd vss inp inn clk outp outn

* CLOCK INPUT
xclockbp clock_b clk vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long L against shoot-through
xclockbn clock_b clk vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclockp clock clock_b vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclockn clock clock_b vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CROSSED PHASE, ACTIVE WHILE CLK IS HIGH
xcnorp1 crossed_pull clock_b vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, double width
xcnorp2 crossed_nor straight_late crossed_pull vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcnorn1 crossed_nor clock_b vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcnorn2 crossed_nor straight_late vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcinvp1 crossed_b crossed_nor vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcinvn1 crossed_b crossed_nor vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcinvp2 crossed crossed_b vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcinvn2 crossed crossed_b vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STRAIGHT PHASE, ACTIVE WHILE CLK IS LOW
xsnorp1 straight_pull clock vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsnorp2 straight_nor crossed_late straight_pull vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsnorn1 straight_nor clock vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsnorn2 straight_nor crossed_late vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsinvp1 straight_b straight_nor vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsinvn1 straight_b straight_nor vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsinvp2 straight straight_b vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsinvn2 straight straight_b vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NON-OVERLAP DELAY
* A slow inverter holds each phase off until the other has ended, for 12 ns of dead time.
* Taking it from the complement keeps the loop short enough for the operating point to converge.
xsdelp1 straight_late straight_b vdd vdd sg13_hv_pmos w=0.6u l=12u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long L sets the delay
xsdeln1 straight_late straight_b vss vss sg13_hv_nmos w=0.3u l=12u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcdelp1 crossed_late crossed_b vdd vdd sg13_hv_pmos w=0.6u l=12u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcdeln1 crossed_late crossed_b vss vss sg13_hv_nmos w=0.3u l=12u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BAND LIMIT
* With each follower's 25 kOhm of rppd, 20 pF across the inputs puts one differential pole
* near 100 kHz, so the amplifier noise near the loop crossover does not fold down with the
* carrier harmonics. Across the inputs it needs a quarter of the capacitance to ground.
xband1 inp inn cap_cmim w=54.8u l=54.8u ; 4 x 4.5 pF, plates alternated
xband2 inn inp cap_cmim w=54.8u l=54.8u
xband3 inp inn cap_cmim w=54.8u l=54.8u
xband4 inn inp cap_cmim w=54.8u l=54.8u
* Across the inputs alone the common mode is free, and the crossbar's switch charge then kicks
* both amplifier outputs by about 50 mV peak to peak through the follower gates. 4 pF from
* each input to ground holds the kick under 2 mV and adds the last 2 pF of the differential 20 pF.
xbandcmp inp vss cap_cmim w=51.6u l=51.6u ; 4 pF
xbandcmn inn vss cap_cmim w=51.6u l=51.6u

* CROSSBAR
xstraightpn filterp straight inp vss sg13_hv_nmos w=4.5u l=0.45u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; lower end of the swing
xstraightpp filterp straight_b inp vdd sg13_hv_pmos w=15u l=0.4u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u ; gate near 0.75 kOhm over 1.1-2.6 V, 1 % of rppd
xstraightnn filtern straight inn vss sg13_hv_nmos w=4.5u l=0.45u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xstraightnp filtern straight_b inn vdd sg13_hv_pmos w=15u l=0.4u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xcrossedpn filtern crossed inp vss sg13_hv_nmos w=4.5u l=0.45u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xcrossedpp filtern crossed_b inp vdd sg13_hv_pmos w=15u l=0.4u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xcrossednn filterp crossed inn vss sg13_hv_nmos w=4.5u l=0.45u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xcrossednp filterp crossed_b inn vdd sg13_hv_pmos w=15u l=0.4u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u

* LOW-PASS
xrp filterp outp vss rppd w=0.5u l=144u b=0 m=1 ; 75 kOhm, sets the noise after the demodulator
xrn filtern outn vss rppd w=0.5u l=144u b=0 m=1
* Alternate the plates so that both outputs see the same bottom-plate load.
xc1 outp outn cap_cmim w=57.7u l=57.7u ; 10 x 5 pF for a 21 kHz corner
xc2 outn outp cap_cmim w=57.7u l=57.7u
xc3 outp outn cap_cmim w=57.7u l=57.7u
xc4 outn outp cap_cmim w=57.7u l=57.7u
xc5 outp outn cap_cmim w=57.7u l=57.7u
xc6 outn outp cap_cmim w=57.7u l=57.7u
xc7 outp outn cap_cmim w=57.7u l=57.7u
xc8 outn outp cap_cmim w=57.7u l=57.7u
xc9 outp outn cap_cmim w=57.7u l=57.7u
xc10 outn outp cap_cmim w=57.7u l=57.7u

.ends demod
