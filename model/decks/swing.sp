Rhimex model fit: largest output current of the core, outputs held at vcm
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
iref vdd iref dc 1u
vcms vcmsource 0 1.1
rcm vcmsource vcm 10k
xbias vdd 0 iref vbn vbp vcn vcp bias
xcore vdd 0 inp inn outp outn fbp fbn vcm vbn vbp vcn vcp core

* The drains and the CMFB sense are held apart, so the drain sources carry the OTA alone.
voutp outp 0 1.1
voutn outn 0 1.1
vfbp fbp 0 1.1
vfbn fbn 0 1.1

* 0.5 V across the inputs steers the weak-inversion pair fully.
vinp inp 0 1.35
vinn inn 0 0.85

.control
op
let ip = i(voutp)
let in = i(voutn)
echo "ip_positive_a = $&ip" > swing.values
echo "in_positive_a = $&in" >> swing.values
alter vinp dc = 0.85
alter vinn dc = 1.35
op
let ip = i(voutp)
let in = i(voutn)
echo "ip_negative_a = $&ip" >> swing.values
echo "in_negative_a = $&in" >> swing.values
.endc
.end
