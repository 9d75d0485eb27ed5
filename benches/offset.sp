Rhimex offset: differential output offset and zero-input output of the channel from a mismatch sample
.include ../circuit/core.spice
.include ../circuit/channel.spice
.include references.spice
.include rest.spice
.param period={1/fdrive} rotor={1.1+vrotor}

vdd vdd 0 {vdd}
vclk clksource 0 pulse(0 0 0 20n 20n {period/2-20n} {period})
rclk clksource clk 1k
vfdrive fdrive 0 {fdrive}
vlevel level 0 {vrotor}

* PLATE SIGNAL
* Zero until the clocked run, which switches it on after six periods for the demodulated gain.
vrp rotp 0 dc {rotor} sin({rotor} 0 {fdrive} {6*period} 0 270)
vrn rotn 0 dc {rotor} sin({rotor} 0 {fdrive} {6*period} 0 90)

xchannel vdd 0 iref vcm clk inp inn outp outn demp demn bufp bufn channel

* The input and output common mode is a hint for the operating point at the cold corner.
* The demodulator's clock nets are hinted at their state with clk low, because without them the
* extracted demodulator needs ngspice's transient fallback in some mismatch samples.
.nodeset v(inp)=1.1 v(inn)=1.1 v(outp)=1.1 v(outn)=1.1
+ v(bufp)=2 v(bufn)=2 v(xchannel.xbufp.follower)=2 v(xchannel.xbufn.follower)=2
+ v(xchannel.xdemod.filterp)=2 v(xchannel.xdemod.filtern)=2
+ v(xchannel.xdemod.clock_b)=3.3 v(xchannel.xdemod.straight)=3.3 v(xchannel.xdemod.straight_nor)=3.3
+ v(xchannel.xdemod.straight_late)=3.3 v(xchannel.xdemod.straight_pull)=3.3
+ v(xchannel.xdemod.crossed_b)=3.3 v(xchannel.xdemod.crossed_pull)=3.3 v(xchannel.xdemod.clock)=0
+ v(xchannel.xdemod.straight_b)=0 v(xchannel.xdemod.crossed)=0 v(xchannel.xdemod.crossed_nor)=0
+ v(xchannel.xdemod.crossed_late)=0

.control
save v(bufp) v(bufn) v(outp) v(outn) v(demp) v(demn) v(fdrive) v(vdd) v(level)

* OFFSET
* The inputs settle through RF in about 40 us, and a transient avoids a false operating
* point of the non-overlap latch.
tran 100n 200u
let vos = 1000 * (v(bufp) - v(bufn))
let vosota = 1000 * (v(outp) - v(outn))
meas tran vos_mv avg vos from=180u to=200u
meas tran vos_ota_mv avg vosota from=180u to=200u

* ZERO-INPUT OUTPUT
* The clock runs from the start. Periods 3 to 6 give the output with no signal, and periods
* 7 to 10 the output with 100 fF peak of C1 - C2, as in the chain bench.
let frequency = v(fdrive)[0]
let period = 1 / frequency
let supply = v(vdd)[0]
let plate = v(level)[0] + 1.1
let drive = 50e-3 * v(level)[0]
let half = period / 2 - 20e-9
let sample = period / 256
let finish = 10 * period
let zerostart = 3 * period
let zeroend = 6 * period
let gainstart = 7 * period
let delay = 6 * period
set frequency = "$&frequency"
set period = "$&period"
set supply = "$&supply"
set plate = "$&plate"
set drive = "$&drive"
set half = "$&half"
set sample = "$&sample"
set finish = "$&finish"
set zerostart = "$&zerostart"
set zeroend = "$&zeroend"
set gainstart = "$&gainstart"
set delay = "$&delay"
alter @vclk[pulse] = [ 0 $supply 0 20n 20n $half $period ]
alter @vrp[sin] = [ $plate $drive $frequency $delay 0 270 ]
alter @vrn[sin] = [ $plate $drive $frequency $delay 0 90 ]
tran $sample $finish 0 $sample
let vdem = 1000 * (v(demp) - v(demn))
meas tran demod_zero_mv avg vdem from=$zerostart to=$zeroend
meas tran demod_signal_mv avg vdem from=$gainstart to=$finish
let gain = (demod_signal_mv - demod_zero_mv) / 100
let zero = 1000 * demod_zero_mv / gain
echo "demod_gain_mv_per_ff = $&gain"
echo "demod_zero_zf = $&zero"
.endc
.end
