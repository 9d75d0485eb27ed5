Rhimex model bench: gain and noise of the channel model with the sensor at rest
.include header.spice
.include dut.spice

vdd vdd 0 {vdd}
iref vdd iref dc 1u
vcms vcmsource 0 1.1
rcm vcmsource vcm 10k
vclk clk 0 0
vfdrive fdrive 0 {fdrive}

* SENSOR AT REST
* Half a femtofarad on each plate in antiphase, 1 fF of C1 - C2.
vrp rotp 0 dc {1.1+vrotor} ac {vrotor*0.5e-3}
vrn rotn 0 dc {1.1+vrotor} ac {vrotor*0.5e-3} 180
c1 rotp inp 1p
c2 rotn inn 1p
cs1 inp 0 {cstator}
cs2 inn 0 {cstator}

xdut vdd 0 iref vcm clk inp inn outp outn demp demn dut

* HELD LOW-PASS OUTPUT
* With the clock running the low-pass output holds its baseband value, so at the carrier
* and its harmonics the crossbar input sees the low-pass resistors to a quiet node.
cholddp demp 0 1
cholddn demn 0 1

* LOW-PASS ALONE
* Noiseless sources at the follower level hold the crossbar inputs of a second model.
vlowp lowp 0 2
vlown lown 0 2
nlowpass vdd 0 irefalone vcm 0 alonep alonen aloneoutp aloneoutn lpp lpn lowp lown channel_fit

.control
op
let f1 = v(fdrive)
let flast = 199 * f1
set f1 = "$&f1"
set flast = "$&flast"

* GAIN
* The demodulator crosses while the sensor current is positive, so the in-phase part of the
* crossbar input is the part along -j times the plate drive.
ac lin 1 $f1 $f1
let gain = mag(v(outp) - v(outn))
let crossbar = v(xdut.bufp) - v(xdut.bufn)
let inphase = -imag(crossbar)
echo "gain_v_per_ff = $&gain" > noise.values
echo "crossbar_gain_v_per_ff = $&inphase" >> noise.values

* CROSSBAR INPUT NOISE
noise v(xdut.bufp, xdut.bufn) vrp lin 100 $f1 $flast
setplot noise1
let k = 0
while k < 100
  let spot = onoise_spectrum[k]
  let harmonic = 2 * k + 1
  echo "crossbar_noise_v_h$&harmonic = $&spot" >> noise.values
  let k = k + 1
end

noise v(outp, outn) vrp lin 1 $f1 $f1
setplot noise3
let spot = onoise_spectrum
echo "onoise_v = $&spot" >> noise.values

noise v(lpp, lpn) vrp lin 1 10 10
setplot noise4
let lowpass = onoise_spectrum
echo "lowpass_noise_v = $&lowpass" >> noise.values
.endc
.end
