Rhimex supply: idle current of the clocked readout and rejection of supply ripple
.include ../circuit/core.spice
.include ../circuit/channel.spice
.include ../circuit/readout.spice
.include references.spice
.include rest.spice
.param period={1/fdrive}

vdd vdd 0 dc {vdd} ac 1
vddl vddl 0 dc {vddl}
vrp rotp 0 {1.1+vrotor}
vrn rotn 0 {1.1+vrotor}
vfdrive fdrive 0 {fdrive}

* IDLE FINDER
* Only demclk runs, on the logic side of its level shifter.
vclk clksource 0 pulse(0 {vddl} 0 2n 2n {period/2-2n} {period})
rclk clksource demclk 100
rdrive 0 drive 100
rdriveen 0 drive_en 100
rkickp 0 kick_p 100
rkickn 0 kick_n 100
rcmpen 0 cmp_en 100

xreadout vdd vddl 0 iref vcm inp inn outp outn demp demn drive drive_en demclk kick_p kick_n cmp_en ring drive_out drive_en_out readout

* The input and output common mode is a hint for the operating point at the cold corner.
* The demodulator's clock nets are hinted at their state with clk low, because without them the
* extracted demodulator needs ngspice's transient fallback in some mismatch samples.
.nodeset v(inp)=1.1 v(inn)=1.1 v(outp)=1.1 v(outn)=1.1
+ v(xreadout.xchannel.xdemod.clock_b)=3.3 v(xreadout.xchannel.xdemod.straight)=3.3
+ v(xreadout.xchannel.xdemod.straight_nor)=3.3 v(xreadout.xchannel.xdemod.straight_late)=3.3
+ v(xreadout.xchannel.xdemod.straight_pull)=3.3 v(xreadout.xchannel.xdemod.crossed_b)=3.3
+ v(xreadout.xchannel.xdemod.crossed_pull)=3.3 v(xreadout.xchannel.xdemod.clock)=0
+ v(xreadout.xchannel.xdemod.straight_b)=0 v(xreadout.xchannel.xdemod.crossed)=0
+ v(xreadout.xchannel.xdemod.crossed_nor)=0 v(xreadout.xchannel.xdemod.crossed_late)=0

.control
save v(outp) v(outn) i(vdd) v(fdrive)
op
let frequency = v(fdrive)
let period = 1 / frequency
let sample = period / 256
let finish = 3 * period
let start = 1 * period
set frequency = "$&frequency"
set sample = "$&sample"
set finish = "$&finish"
set start = "$&start"

* ripple at fdrive on vdd against the differential output
ac lin 1 $frequency $frequency
let ripple = mag(v(outp) - v(outn))
let rejection = -db(ripple)
echo "psrr_db = $&rejection"

* idle current over two whole clock periods, iref included
tran $sample $finish 0 $sample
let idd = -1e6 * i(vdd)
meas tran idd_ua avg idd from=$start to=$finish
.endc
.end
