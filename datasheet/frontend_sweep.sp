Rhimex front-end curves: transresistance and input-referred noise against frequency
.include ../circuit/core.spice
.include ../circuit/channel.spice
.include ../benches/references.spice
.include ../benches/rest.spice

vdd vdd 0 {vdd}
vclk clksource 0 0
rclk clksource clk 1k
vfdrive fdrive 0 {fdrive}

* PLATE SIGNAL
* Half a femtofarad on each plate in antiphase, 1 fF of C1 - C2.
vrp rotp 0 dc {1.1+vrotor} ac {vrotor*0.5e-3}
vrn rotn 0 dc {1.1+vrotor} ac {vrotor*0.5e-3} 180

xchannel vdd 0 iref vcm clk inp inn outp outn demp demn bufp bufn channel

* HELD LOW-PASS OUTPUT
* As in the front-end bench, the low-pass outputs hold their baseband value at the carrier.
cholddp demp 0 1
cholddn demn 0 1

* The input and output common mode is a hint for the operating point at the cold corner.
.nodeset v(inp)=1.1 v(inn)=1.1 v(outp)=1.1 v(outn)=1.1 v(demp)=2 v(demn)=2
+ v(bufp)=2 v(bufn)=2 v(xchannel.xbufp.follower)=2 v(xchannel.xbufn.follower)=2
+ v(xchannel.xdemod.filterp)=2 v(xchannel.xdemod.filtern)=2

.control
op
let f1 = v(fdrive)
set f1 = "$&f1"

set wr_singlescale
set wr_vecnames
set numdgt = 15

* TRANSRESISTANCE
ac dec 20 100 10meg
let output = v(outp) - v(outn)
let gain_mv = 1e3 * mag(output)
let phase_deg = cph(output) * 180 / pi
meas ac gain_mv_per_ff find gain_mv at=$f1
meas ac phase_at_fdrive_deg find phase_deg at=$f1
wrdata transresistance.wave gain_mv phase_deg

* INPUT-REFERRED NOISE
* .noise refers to vrp alone, so the output noise is divided by the gain of the .ac above.
noise v(outp,outn) vrp dec 20 100 10meg
setplot noise1
let onoise_v = onoise_spectrum
let gain_v = mag(ac1.v(outp) - ac1.v(outn))
wrdata noise.wave onoise_v gain_v

* a single-frequency noise run leaves one plot and scalar vectors
noise v(outp,outn) vrp lin 1 $f1 $f1
setplot noise3
let noise_zf = 1e9 * onoise_spectrum / ac1.gain_mv_per_ff
echo "noise_zf = $&noise_zf"
.endc
.end
