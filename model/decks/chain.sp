Rhimex model bench: sensor model around the channel, transistors or model
.include header.spice
.include cells.spice
.include dut.spice
.include drive.spice
.param period={1/fdrive} rotor={1.1+vrotor} vdrive={idrive*50k} rdrive=49.5k

vdd vdd 0 {vdd}
iref vdd iref dc 1u
vcms vcmsource 0 1.1
rcm vcmsource vcm 10k
vclk clksource 0 pulse(0 {vdd} 0 20n 20n {period/2-20n} {period})
rclk clksource clk 1k
vfdrive fdrive 0 {fdrive}

* SENSOR
* The square-wave drive through 100 kOhm in all gives idrive, and the model starts on its orbit.
.model mems_model mems idrive={idrive}
vdrivea drivea 0 pulse({rotor-vdrive} {rotor+vdrive} 0 20n 20n {period/2-20n} {period})
vdriveb driveb 0 pulse({rotor+vdrive} {rotor-vdrive} 0 20n 20n {period/2-20n} {period})
rdrivea drivea springa {rdrive}
rdriveb driveb springb {rdrive}
nsensor inp inn springa springb cmon mems_model
cs1 inp 0 {cstator}
cs2 inn 0 {cstator}

xdut vdd 0 iref vcm clk inp inn outp outn demp demn dut

.nodeset v(inp)=1.1 v(inn)=1.1 v(outp)=1.1 v(outn)=1.1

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
