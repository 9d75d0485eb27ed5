.subckt kick vdd vss inp inn kick_p kick_n vcm

* STATOR SWITCHES
* Each stator goes to vss during its own kick and to vcm during the other one. Without the
* vcm switch the released stator follows its saturated output down to about 0.6 V, and the
* differential drive falls to half. vdd is not connected.
xdownp inp kick_p vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 30 kOhm on, 0.35 pA off at 85 C where L=0.45u leaks 7 pA
xdownn inn kick_n vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdp inp kick_n vcm vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same size, both ends sit at 1.1 V in operation
xholdn inn kick_p vcm vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends kick
