Rhimex finder: a whole find on the readout's transistors with the finder logic in Icarus
.include ../circuit/core.spice
.include ../circuit/channel.spice
.include ../circuit/readout.spice
.include references.spice
.param period={1/fdrive} rotor={1.1+vrotor} vdrive=0.5 rdrive=49.5k
.param request={2*period}
.csparam period={1/fdrive}

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* SENSOR
* No field, so only the kick moves the rotor. The resonance lies 1.5 % above nominal so that the
* word must move.
.model mems_model mems bfield=0 f0={1.015*fdrive}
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

* RESET AND START
* Reset is asserted by an edge at 20 ns: a level held from time zero gives the logic no edge.
vreset rst_n 0 pwl(0 {vddl} 20n {vddl} 21n 0 1u 0 1.01u {vddl})
vstart start 0 pwl(0 0 {request} 0 {request+10n} {vddl} {request+1u} {vddl} {request+1.01u} 0)

* FINDER LOGIC
* The bridges stand for the logic's input and output cells, with their thresholds and edges.
* The 4 MHz reference runs inside Icarus. As an analog source it cut the time step at each of
* its edges, and as an XSPICE clock its edges moved when ngspice rejected a step.
ainputs [rst_n start ring] [logic_reset logic_start logic_ring] cell_in
afinder [logic_reset logic_start logic_ring]
+ [logic_drive logic_drive_en logic_demclk logic_kick_p logic_kick_n logic_cmp_en logic_done logic_fail
+  w23 w22 w21 w20 w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] finder
aout [logic_drive logic_drive_en logic_demclk logic_kick_p logic_kick_n logic_cmp_en logic_done logic_fail]
+ [drive drive_en demclk kick_p kick_n cmp_en done fail] cell_out
aword [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23]
+ [word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15
+  word16 word17 word18 word19 word20 word21 word22 word23] cell_out
.model cell_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n
.model cell_out dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=5n t_fall=5n
.model finder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/finder_cosim.vvp"]

* The input and output common mode is a hint for the operating point at the cold corner.
.nodeset v(inp)=1.1 v(inn)=1.1 v(outp)=1.1 v(outn)=1.1

.control
save v(cmon) v(outp) v(outn) v(ring) v(start) v(kick_p) v(kick_n) v(cmp_en) v(done) v(fail) i(vdd)
set columns = ( cmon outp outn ring start kickp kickn cmpen done fail idd )
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  save v(word$bit)
  set columns = ( $columns word$bit )
end
* No op before tran: a second analysis starts a second Icarus, which finds no ports.
let sample = period / 256
let ceiling = period / 512
let finish = 78 * period
set sample = "$&sample"
set ceiling = "$&ceiling"
set finish = "$&finish"

* Q = 1000 needs a bounded step, or the ring's frequency drifts
tran $sample $finish 0 $ceiling
let cmon = v(cmon)
let outp = v(outp)
let outn = v(outn)
let ring = v(ring)
let start = v(start)
let kickp = v(kick_p)
let kickn = v(kick_n)
let cmpen = v(cmp_en)
let done = v(done)
let fail = v(fail)
let idd = -1e6 * i(vdd)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let word$bit = v(word$bit)
end
linearize $columns
set wr_singlescale
set wr_vecnames
set numdgt = 15
wrdata finder.wave $columns
.endc
.end
