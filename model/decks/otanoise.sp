Rhimex model fit: OTA input noise as a unity-gain follower
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
iref vdd iref dc 1u
vcms vcmsource 0 1.1
rcm vcmsource vcm 10k
xbias vdd 0 iref vbn vbp vcn vcp bias
* With its feedback net on its own inputs, the core follows, so its output noise is en.
xcore vdd 0 ap an ap an ap an vcm vbn vbp vcn vcp core
vfdrive fdrive 0 {fdrive}
vnoisein noisein 0 dc 0 ac 1
rnoisein noisein 0 1k

.nodeset v(ap)=1.1 v(an)=1.1

.control
op
let f1 = v(fdrive)
let f0 = f1 / 10
set f1 = "$&f1"
set f0 = "$&f0"
noise v(ap, an) vnoisein lin 1 $f0 $f0
setplot noise1
let low = onoise_spectrum
echo "en_decade_below_v = $&low" > otanoise.values
echo "decade_below_hz = $f0" >> otanoise.values
noise v(ap, an) vnoisein lin 1 $f1 $f1
setplot noise2
let high = onoise_spectrum
echo "en_fdrive_v = $&high" >> otanoise.values
echo "fdrive_hz = $f1" >> otanoise.values
.endc
.end
