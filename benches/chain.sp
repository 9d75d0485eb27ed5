Rhimex chain: sensor model, whole channel and demodulated output per fF
.include ../circuit/core.spice
.include ../circuit/channel.spice
.include references.spice
.param period={1/fdrive} rotor={1.1+vrotor} vdrive=0.5 rdrive=49.5k

vdd vdd 0 {vdd}
vclk clksource 0 pulse(0 {vdd} 0 20n 20n {period/2-20n} {period})
rclk clksource clk 1k
vfdrive fdrive 0 {fdrive}

* SENSOR
* 10 uA square-wave drive, in phase with clk, gives about 100 fF peak of C1 - C2.
* The model starts on the orbit of exactly this drive.
.model mems_model mems idrive=10u
vdrivea drivea 0 pulse({rotor-vdrive} {rotor+vdrive} 0 20n 20n {period/2-20n} {period})
vdriveb driveb 0 pulse({rotor+vdrive} {rotor-vdrive} 0 20n 20n {period/2-20n} {period})
rdrivea drivea springa {rdrive}
rdriveb driveb springb {rdrive}
nsensor inp inn springa springb cmon mems_model
cs1 inp 0 {cstator}
cs2 inn 0 {cstator}

xchannel vdd 0 iref vcm clk inp inn outp outn demp demn bufp bufn channel

* The common mode of the amplifier and the followers is a hint for the operating point at the cold corner.
.nodeset v(inp)=1.1 v(inn)=1.1 v(outp)=1.1 v(outn)=1.1
+ v(bufp)=2 v(bufn)=2 v(xchannel.xbufp.follower)=2 v(xchannel.xbufn.follower)=2
+ v(xchannel.xdemod.filterp)=2 v(xchannel.xdemod.filtern)=2

.control
save v(demp) v(demn) v(cmon) v(clk) v(fdrive)
op
let period = 1 / v(fdrive)
let sample = period / 256
let ceiling = period / 512
let finish = 16 * period
set sample = "$&sample"
set ceiling = "$&ceiling"
set finish = "$&finish"

* Q = 1000 needs a bounded step, or the orbit drifts
tran $sample $finish 0 $ceiling
let vdem = v(demp) - v(demn)
let dc = v(cmon)
let vclk = v(clk)
linearize vdem dc vclk
set wr_singlescale
set wr_vecnames
set numdgt = 15
wrdata chain.wave vdem dc vclk
.endc
.end
