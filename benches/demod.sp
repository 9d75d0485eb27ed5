Rhimex demodulator: demodulated gain of a carrier at fdrive through the follower's source impedance
.include ../circuit/demod.spice
.param period={1/fdrive} amplitude=0.25

vdd vdd 0 {vdd}
vfdrive fdrive 0 {fdrive}
vamplitude level 0 {amplitude}

* The crossbar goes straight while clk is low, so a sine that starts positive with clk low
* is wholly in phase.
vclk clksource 0 pulse(0 {vdd} {period/2} 20n 20n {period/2-20n} {period})
rclk clksource clk 1k

* FOLLOWER OUTPUTS
* Antiphase sines around the followers' 2 V, each through the follower's 25 kOhm of rppd.
vsp sourcep 0 sin(2 {amplitude} {fdrive})
vsn sourcen 0 sin(2 {-amplitude} {fdrive})
xsourcep sourcep inp 0 rppd w=0.5u l=48u b=0 m=1
xsourcen sourcen inn 0 rppd w=0.5u l=48u b=0 m=1

xdemod vdd 0 inp inn clk outp outn demod

.nodeset v(outp)=2 v(outn)=2 v(xdemod.filterp)=2 v(xdemod.filtern)=2

.control
save v(outp) v(outn) v(inp) v(inn) v(fdrive) v(level)
op
let period = 1 / v(fdrive)
let amplitude = 2 * v(level)
let ceiling = period / 256
let start = 6 * period
let finish = 8 * period
set ceiling = "$&ceiling"
set period = "$&period"
set amplitude = "$&amplitude"
set start = "$&start"
set finish = "$&finish"

* Six periods settle the low-pass (7.5 us differential time constant), and the last two
* are averaged whole so that the ripple at twice fdrive cancels.
tran $ceiling $finish 0 $ceiling
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let phase = 2 * pi * time / $period
let inphase_part = vin * sin(phase)
meas tran vout_mean avg vout from=$start to=$finish
meas tran inphase_mean avg inphase_part from=$start to=$finish
let gain = vout_mean / $amplitude
let crossbar = 2 * inphase_mean
let crossbar_ratio = vout_mean / crossbar
let ideal = 2 / pi
let error = 100 * (crossbar_ratio / ideal - 1)
print gain
echo "crossbar_inphase_v = $&crossbar"
echo "crossbar_gain = $&crossbar_ratio"
echo "crossbar_error_pct = $&error"
.endc
.end
