Rhimex bias: mirrored currents of the drawn bias generator against iref
.include ../circuit/bias.spice

vdd vdd 0 {vdd}
iref vdd iref dc 1u
xbias vdd 0 iref vbn vbp vcn vcp bias

* LOADS
* One current unit of a follower, its drain at the follower's level, and the OTA tail with
* its drain where the input pair holds it.
xunit unitdrain vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vunit unitdrain 0 dc 2
xtail taildrain vbn 0 0 sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
vtail taildrain 0 dc 0.4

.control
op
let unit_ua = i(vunit) * 1e6
let unit_ratio = i(vunit) / 0.5e-6
let tail_ua = -i(vtail) * 1e6
let tail_ratio = -i(vtail) / 6e-6
let vbp_v = v(vbp)
let vbn_v = v(vbn)
print unit_ua unit_ratio tail_ua tail_ratio vbp_v vbn_v
.endc
.end
