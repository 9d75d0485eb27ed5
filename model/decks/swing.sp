Rhimex model fit: largest output current of the core with its outputs held at vcm, and its output range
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

* FREE OUTPUTS
* A second core on the same inputs, each drain joined to its feedback net as in the channel,
* runs out to the ends of its output range. It has its own reference current.
ireffree vdd reffree dc 1u
xbiasfree vdd 0 reffree vbnfree vbpfree vcnfree vcpfree bias
xcorefree vdd 0 inp inn freep freen freep freen vcm vbnfree vbpfree vcnfree vcpfree core

* 0.5 V across the inputs steers the weak-inversion pair fully.
vinp inp 0 1.35
vinn inn 0 0.85

.nodeset v(freep)=1.1 v(freen)=1.1

.control
op
let ip = i(voutp)
let in = i(voutn)
echo "ip_positive_a = $&ip" > swing.values
echo "in_positive_a = $&in" >> swing.values
let freep = v(freep)
let freen = v(freen)
echo "freep_positive_v = $&freep" >> swing.values
echo "freen_positive_v = $&freen" >> swing.values
alter vinp dc = 0.85
alter vinn dc = 1.35
op
let ip = i(voutp)
let in = i(voutn)
echo "ip_negative_a = $&ip" >> swing.values
echo "in_negative_a = $&in" >> swing.values
let freep = v(freep)
let freen = v(freen)
echo "freep_negative_v = $&freep" >> swing.values
echo "freen_negative_v = $&freen" >> swing.values
.endc
.end
