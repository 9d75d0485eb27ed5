Rhimex core loop gain: Tian probes between the drawn core's drains and its feedback net
.include ../circuit/core.spice
.include ../circuit/bias.spice
.include ../circuit/buffer.spice
.include ../circuit/demod.spice
.include references.spice
.include rest.spice

vdd vdd 0 {vdd}
vrp rotp 0 {1.1+vrotor}
vrn rotn 0 {1.1+vrotor}

xbias vdd 0 iref vbn vbp vcn vcp bias
xcore vdd 0 inp inn outp outn fbp fbn vcm vbn vbp vcn vcp core

* BUFFER LOAD
* The followers carry the demodulator, whose inputs hold the band-limit capacitors, with the
* crossbar held in one phase.
xbufp vdd 0 fbp bufp vbp buffer
xbufn vdd 0 fbn bufn vbp buffer
xdemod vdd 0 bufp bufn 0 demp demn demod

* The common mode of the amplifier and the followers is a hint for the operating point at the cold corner.
.nodeset v(inp)=1.1 v(inn)=1.1 v(outp)=1.1 v(outn)=1.1 v(fbp)=1.1 v(fbn)=1.1
+ v(bufp)=2 v(bufn)=2 v(xbufp.follower)=2 v(xbufn.follower)=2 v(xdemod.filterp)=2 v(xdemod.filtern)=2

* PROBES
vprobep fbp outp dc 0 ac 0
vproben fbn outn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

.control
op

* differential voltage and current injection
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 20 10 200meg
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 20 10 200meg

* in-phase voltage and current injection
alter @iproben[acphase] = 0
ac dec 20 10 200meg
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 0
ac dec 20 10 200meg

* return ratios, T = (Tv*Ti - 1)/(Tv + Ti + 2)
let tvdm = -(ac1.v(outp) - ac1.v(outn)) / (ac1.v(fbp) - ac1.v(fbn))
let feeddm = -(ac2.i(vprobep) - ac2.i(vproben))
let tidm = (2 - feeddm) / feeddm
let tdm = (tvdm * tidm - 1) / (tvdm + tidm + 2)
let tvcm = -(ac4.v(outp) + ac4.v(outn)) / (ac4.v(fbp) + ac4.v(fbn))
let feedcm = -(ac3.i(vprobep) + ac3.i(vproben))
let ticm = (2 - feedcm) / feedcm
let tcm = (tvcm * ticm - 1) / (tvcm + ticm + 2)

let dm_db = db(tdm)
let dm_margin = 180 + cph(tdm) * 180 / pi
let cm_db = db(tcm)
let cm_margin = 180 + cph(tcm) * 180 / pi
meas ac fc_dm_hz when dm_db=0 cross=last
meas ac pm_dm_deg find dm_margin at=fc_dm_hz
meas ac fc_cm_hz when cm_db=0 cross=last
meas ac pm_cm_deg find cm_margin at=fc_cm_hz
.endc
.end
