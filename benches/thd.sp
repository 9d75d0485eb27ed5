Rhimex THD: 1.0 V peak differential at the OTA outputs through linear plate capacitors
.include ../circuit/core.spice
.include ../circuit/channel.spice
.include references.spice
.include rest.spice
.param period={1/fdrive} rotor={1.1+vrotor}

vdd vdd 0 {vdd}
vclk clksource 0 pulse(0 {vdd} 0 20n 20n {period/2-20n} {period})
rclk clksource clk 1k
vfdrive fdrive 0 {fdrive}
vrotor rotor 0 {rotor}

* PLATE DRIVE
* Antiphase cosines on the two plates put the output in phase with clk.
* The amplitude is set from the corner's own gain before the transient.
vrp rotp 0 dc {rotor} ac 1 sin({rotor} 0 {fdrive} 0 0 270)
vrn rotn 0 dc {rotor} ac 1 180 sin({rotor} 0 {fdrive} 0 0 90)

xchannel vdd 0 iref vcm clk inp inn outp outn demp demn bufp bufn channel

* The input and output common mode is a hint for the operating point at the cold corner.
.nodeset v(inp)=1.1 v(inn)=1.1 v(outp)=1.1 v(outn)=1.1
+ v(bufp)=2 v(bufn)=2 v(xchannel.xbufp.follower)=2 v(xchannel.xbufn.follower)=2
+ v(xchannel.xdemod.filterp)=2 v(xchannel.xdemod.filtern)=2

.control
save v(outp) v(outn) v(bufp) v(bufn) v(demp) v(demn) v(fdrive) v(rotor)
op
let frequency = v(fdrive)
let period = 1 / frequency
let level = v(rotor)
set frequency = "$&frequency"
set level = "$&level"
let sample = period / 256
let finish = 10 * period
set sample = "$&sample"
set finish = "$&finish"

* drive for 1.0 V peak differential
ac lin 1 $frequency $frequency
let drive = 1.0 / mag(v(outp) - v(outn))
let small = drive / 10
set drive = "$&drive"
set small = "$&small"
echo "drive_v = $&drive"
alter @vrp[sin] = [ $level $drive $frequency 0 0 270 ]
alter @vrn[sin] = [ $level $drive $frequency 0 0 90 ]

tran $sample $finish 0 $sample
let vout = v(outp) - v(outn)
let vbuf = v(bufp) - v(bufn)
let vdem = v(demp) - v(demn)
linearize vout vbuf vdem
set wr_singlescale
set wr_vecnames
set numdgt = 15
wrdata thd.wave vout vbuf vdem

* REFERENCE AT ONE TENTH OF FULL SCALE
* The band limit carries the crossbar's own edges, so the full-scale demodulated gain is
* compared with the small-signal gain rather than with the crossbar input.
alter @vrp[sin] = [ $level $small $frequency 0 0 270 ]
alter @vrn[sin] = [ $level $small $frequency 0 0 90 ]
tran $sample $finish 0 $sample
let vout = v(outp) - v(outn)
let vdem = v(demp) - v(demn)
linearize vout vdem
wrdata thd_small.wave vout vdem
.endc
.end
