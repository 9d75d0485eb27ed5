Rhimex buffer: in-phase gain of one follower at fdrive into its load in the channel
.include ../circuit/buffer.spice

vdd vdd 0 {vdd}
vfdrive fdrive 0 {fdrive}

* BIAS REFERENCE
* vbp comes from a diode-connected unit at 0.5 uA, as in the bias generator.
ibias vbp 0 dc 0.5u
xref vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* AMPLIFIER OUTPUT
* 37 kOhm is the magnitude of the closed-loop amplifier's output impedance at fdrive (typical).
vsource source 0 dc 1.1 ac 1
rsource source in 37k

xdut vdd 0 in out vbp buffer

* BAND LIMIT
* For the differential signal each follower sees twice the 18 pF across the two outputs,
* plus its own 4 pF to ground.
xbandacross out 0 cap_cmim w=155u l=155u
xbandground out 0 cap_cmim w=51.6u l=51.6u

* CROSSBAR AND LOW-PASS
* The crossbar connects the follower to 75 kOhm of rppd whose far end carries the demodulated
* output. Chopped back through the crossbar, that output returns 8/pi^2 of the in-phase
* fundamental, so the far end is driven with 0.8106 of the output about its held DC level.
* The returned carrier harmonics, which reduce the load further, are left out, so the bench
* reads a little low against a clocked demodulator.
rheld out held 1g
cheld held 0 1
ereturn return held out held 0.8106
xlowpass out return 0 rppd w=0.5u l=144u b=0 m=1

.nodeset v(out)=2 v(xdut.follower)=2 v(held)=2

.control
op
let f1 = v(fdrive)
set f1 = "$&f1"
let level = v(out) - v(in)
set level = "$&level"
ac lin 1 $f1 $f1
let ratio = v(out) / v(in)
let gain = mag(ratio)
let inphase = real(ratio)
let phase = cph(ratio) * 180 / pi
echo "shift_v = $level"
echo "gain = $&gain"
echo "phase_deg = $&phase"
echo "gain_inphase = $&inphase"
.endc
.end
