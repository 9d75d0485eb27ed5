Rhimex finder search: the channel model with the transistor comparator through a find, on the schedule that the logic wrote
.include header.spice
.include cells.spice
.include channel_fit.spice
.include references.spice
.include case.spice
.include schedule.spice
.param rotor={1.1+vrotor} vdrive=0.5 rdrive=49.5k
.csparam period={1/fdrive}

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* SENSOR
nsensor inp inn springa springb cmon mems_model
cs1 inp 0 {cstator}
cs2 inn 0 {cstator}

* LORENTZ DRIVE
bdrivea drivea 0 v={rotor} + {vdrive}*v(drive_en_out)/{vdd}*(2*v(drive_out)/{vdd} - 1)
bdriveb driveb 0 v={rotor} - {vdrive}*v(drive_en_out)/{vdd}*(2*v(drive_out)/{vdd} - 1)
rdrivea drivea springa {rdrive}
rdriveb driveb springb {rdrive}

* READOUT
* The fitted channel model stands in for the channel, and the kick switches and the comparator
* are the transistor cells, wired as in the readout. The level shifters are ideal level changes
* here. On transistors the seven of them took two thirds of each time step, and their few ns of
* delay is small beside the comparator's 110 to 310 ns.
nchannel vdd 0 iref vcm clk inp inn outp outn demp demn bufp bufn channel_fit
bclock clk 0 v={vdd}*v(demclk)/{vddl}
bkickp kick_gate_p 0 v={vdd}*v(kick_p)/{vddl}
bkickn kick_gate_n 0 v={vdd}*v(kick_n)/{vddl}
xkick vdd 0 inp inn kick_gate_p kick_gate_n vcm kick
bdrive drive_out 0 v={vdd}*v(drive)/{vddl}
bdriveen drive_en_out 0 v={vdd}*v(drive_en)/{vddl}

* RING COMPARATOR
* The offset source adds to bufp - bufn as the comparator reads it.
benable enable 0 v={vdd}*v(cmp_en)/{vddl}
voffset sensep bufp dc {offset}
xcomparator vdd 0 sensep bufn enable ring_high comparator
bring ring 0 v={vddl}*v(ring_high)/{vdd}

.nodeset v(inp)=1.1 v(inn)=1.1 v(outp)=1.1 v(outn)=1.1

.control
save v(cmon) v(outp) v(outn) v(demp) v(demn) v(ring) i(vdd)
let sample = period / 256
let ceiling = period / 512
set sample = "$&sample"
set ceiling = "$&ceiling"
set finish = "$&finish"

* Q = 1000 needs a bounded step, or the ring's frequency drifts
tran $sample $finish 0 $ceiling

* The ring's edges are kept at the simulator's own time points.
let ring = v(ring)
set wr_singlescale
set wr_vecnames
set numdgt = 15
wrdata ring.wave ring

let cmon = v(cmon)
let outp = v(outp)
let outn = v(outn)
let vdem = v(demp) - v(demn)
let idd = -1e6 * i(vdd)
linearize cmon outp outn vdem idd
wrdata finder.wave cmon outp outn vdem idd
.endc
.end
