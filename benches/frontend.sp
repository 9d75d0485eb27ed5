Rhimex front end: transresistance gain and input-referred noise at fdrive
.include ../circuit/core.spice
.include ../circuit/channel.spice
.include references.spice
.include rest.spice

vdd vdd 0 {vdd}
* The clock stays low until the transient.
vclk clksource 0 pulse(0 0 0 20n 20n 1u 2u)
rclk clksource clk 1k
vfdrive fdrive 0 {fdrive}
vlevel level 0 {vrotor}

* PLATE SIGNAL
* Half a femtofarad on each plate in antiphase, 1 fF of C1 - C2.
* The sine stays at zero until the transient.
vrp rotp 0 dc {1.1+vrotor} ac {vrotor*0.5e-3} sin({1.1+vrotor} 0 {fdrive} 0 0 270)
vrn rotn 0 dc {1.1+vrotor} ac {vrotor*0.5e-3} 180 sin({1.1+vrotor} 0 {fdrive} 0 0 90)

xchannel vdd 0 iref vcm clk inp inn outp outn demp demn bufp bufn channel

* HELD LOW-PASS OUTPUT
* With the clock running, the low-pass output holds its baseband value, so at the carrier
* and its harmonics the crossbar input sees rppd to a quiet node, not the low-pass capacitors.
* These hold demp and demn for .ac and .noise and are cut to 1 aF for the transient.
cholddp demp 0 1
cholddn demn 0 1

* The input and output common mode is a hint for the operating point at the cold corner.
.nodeset v(inp)=1.1 v(inn)=1.1 v(outp)=1.1 v(outn)=1.1 v(ap)=1.1 v(an)=1.1 v(demp)=2 v(demn)=2 v(lpp)=2 v(lpn)=2
+ v(bufp)=2 v(bufn)=2 v(xchannel.xbufp.follower)=2 v(xchannel.xbufn.follower)=2
+ v(xchannel.xdemod.filterp)=2 v(xchannel.xdemod.filtern)=2

* OTA ALONE
* A second core with its feedback net on its own inputs is a unity-gain follower,
* so its output noise is the OTA input noise.
irefalone vdd irefalone dc 1u
xbiasalone vdd 0 irefalone vbnalone vbpalone vcnalone vcpalone bias
xcorealone vdd 0 ap an ap an ap an vcm vbnalone vbpalone vcnalone vcpalone core

* FOLLOWER ALONE
* A follower held at the amplifier's common mode shows the level at which the channel's
* followers must sit, so an operating point with a follower off fails the bench.
vfollowin followin 0 1.1
xbufalone vdd 0 followin bufalone vbpalone buffer

* LOW-PASS ALONE
* Noiseless sources at the buffer level hold the inputs of a second demodulator.
vlowp lowp 0 2.1
vlown lown 0 2.1
xdemodalone vdd 0 lowp lown 0 lpp lpn demod

* RESISTOR NOISE CHECK
* RF's rhigh alone, from a current source, must give 4kT/R.
irhigh 0 rhigh dc 0 ac 1
xrhigh rhigh 0 0 rhigh w=0.5u l=1513u b=0 m=1
btemperature temperature 0 v=temper

.control
op
let f1 = v(fdrive)
let flast = 199 * f1
let supply = v(vdd)
set f1 = "$&f1"
set flast = "$&flast"
set supply = "$&supply"
let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"

* OPERATING POINT
let outp_level = v(outp)
let outn_level = v(outn)
let bufp_level = v(bufp)
let bufn_level = v(bufn)
let alone_level = v(bufalone)
echo "outp_level_v = $&outp_level" > frontend.values
echo "outn_level_v = $&outn_level" >> frontend.values
echo "bufp_level_v = $&bufp_level" >> frontend.values
echo "bufn_level_v = $&bufn_level" >> frontend.values
echo "follower_alone_level_v = $&alone_level" >> frontend.values

* GAIN
* The demodulator crosses while the sensor current is positive, so the in-phase part of the
* crossbar input is the part along -j times the plate drive.
ac lin 1 $f1 $f1
let gain = mag(v(outp) - v(outn))
let crossbar = v(bufp) - v(bufn)
let inphase = -imag(crossbar)
let quadrature = real(crossbar)
echo "gain_v_per_ff = $&gain" >> frontend.values
echo "crossbar_gain_v_per_ff = $&inphase" >> frontend.values
echo "crossbar_quadrature_v_per_ff = $&quadrature" >> frontend.values

* CROSSBAR INPUT NOISE
* Every odd harmonic to the 199th, far past the loop crossover at every corner.
noise v(bufp,bufn) vrp lin 100 $f1 $flast
setplot noise1
let k = 0
while k < 100
  let spot = onoise_spectrum[k]
  let harmonic = 2 * k + 1
  echo "crossbar_noise_v_h$&harmonic = $&spot" >> frontend.values
  let k = k + 1
end

* a single-frequency noise run leaves one plot and scalar vectors
noise v(outp,outn) vrp lin 1 $f1 $f1
setplot noise3
let spot = onoise_spectrum
echo "onoise_v = $&spot" >> frontend.values

noise v(ap,an) vrp lin 1 $f1 $f1
setplot noise4
let en = onoise_spectrum
echo "en_v = $&en" >> frontend.values

noise v(lpp,lpn) vrp lin 1 10 10
setplot noise5
let lowpass = onoise_spectrum
echo "lowpass_noise_v = $&lowpass" >> frontend.values

* RESISTOR NOISE CHECK
ac lin 1 1 1
let resistance = mag(v(rhigh))
set resistance = "$&resistance"
noise v(rhigh) irhigh lin 1 $f1 $f1
setplot noise6
let ratio = inoise_spectrum^2 * $resistance / (4 * boltz * $kelvin)
echo "rhigh_noise_ratio = $&ratio"

* DEMODULATED GAIN
* 100 fF peak of C1 - C2, as in the chain bench, keeps the outputs well inside their range.
setplot const
let level = op1.v(level)
let plate = level + 1.1
let drive = 50e-3 * level
let sample = 1 / (256 * $f1)
let finish = 8 / $f1
let period = 1 / $f1
let half = period / 2 - 20e-9
set plate = "$&plate"
set drive = "$&drive"
set sample = "$&sample"
set finish = "$&finish"
set half = "$&half"
set period = "$&period"
echo "demod_drive_ff = 100" >> frontend.values
alter cholddp = 1e-18
alter cholddn = 1e-18
alter @vrp[sin] = [ $plate $drive $f1 0 0 270 ]
alter @vrn[sin] = [ $plate $drive $f1 0 0 90 ]
alter @vclk[pulse] = [ 0 $supply 0 20n 20n $half $period ]
save v(demp) v(demn) v(clk)
tran $sample $finish 0 $sample
let vdem = v(demp) - v(demn)
let vclk = v(clk)
linearize vdem vclk
set wr_singlescale
set wr_vecnames
set numdgt = 15
wrdata frontend.wave vdem vclk
.endc
.end
