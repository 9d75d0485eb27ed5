Rhimex finder: the readout's transistors through a find, on the schedule that the logic wrote
.include header.spice
.include cells.spice
.include channel.spice
.include readout.spice
.include references.spice
.include sensor.spice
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
* Antiphase square wave about the rotor while drive_en is high, as in the chain bench.
bdrivea drivea 0 v={rotor} + {vdrive}*v(drive_en_out)/{vdd}*(2*v(drive_out)/{vdd} - 1)
bdriveb driveb 0 v={rotor} - {vdrive}*v(drive_en_out)/{vdd}*(2*v(drive_out)/{vdd} - 1)
rdrivea drivea springa {rdrive}
rdriveb driveb springb {rdrive}

xreadout vdd vddl 0 iref vcm inp inn outp outn demp demn drive drive_en demclk kick_p kick_n cmp_en ring
+ drive_out drive_en_out readout

* The input and output common mode is a hint for the operating point at the cold corner.
.nodeset v(inp)=1.1 v(inn)=1.1 v(outp)=1.1 v(outn)=1.1

.control
save v(cmon) v(outp) v(outn) v(ring) i(vdd)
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
let idd = -1e6 * i(vdd)
linearize cmon outp outn idd
wrdata finder.wave cmon outp outn idd
.endc
.end
