.subckt level_up vdd vddl vss in out

* INPUT INVERTER ON VDDL
xinp in_b in vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; hv thresholds leave about 0.3 V of drive at 1.08 V
xinn in_b in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum length for the same reason

* CROSS-COUPLED LATCH ON VDD
* The pull-downs see only vddl at their gates, so the pull-ups are long and narrow enough
* to lose by a factor of ten at the slow corner.
xpullset set_b reset vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 7 uA against 67 uA at slow
xpullreset reset set_b vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdownset set_b in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide and short for the 1.08 V gate drive
xdownreset reset in_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOW OUTPUT WITHOUT VDDL
* With vddl absent both pull-downs are off and leakage alone holds the latch. The leaker
* outleaks the set pull-down at every process corner, so set_b drifts up from a high-output
* state, and the preference device pulls reset down while set_b is high, so the low-output
* state is the only one that lasts. Once the latch has settled, neither draws more than leakage.
xleak set_b vdd vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; off, twice the set pull-down's leakage at fs 85 C, 0.35 nA from vdd at ff 85 C
xprefer reset set_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; thirty times the reset pull-up's W/L, so it wins once set_b passes its threshold

* OUTPUT INVERTER
xoutp out set_b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a few ns into the clock and switch gates
xoutn out set_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends level_up
