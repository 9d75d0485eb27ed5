Rhimex model fit: demodulator low-pass and band limit with the crossbar held straight
.include header.spice
.include cells.spice
.include level.spice

vdd vdd 0 {vdd}
vclk clk 0 0
vinp inp 0 dc {level} ac 0
vinn inn 0 dc {level} ac 0
xdemod vdd 0 inp inn clk outp outn demod
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
op

* OUTPUT IMPEDANCE
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 10 10 100meg
let z = v(outp, outn) / 0.5
let z_re = real(z)
let z_im = imag(z)
wrdata demod_output.data z_re z_im
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* INPUT ADMITTANCE
* A differential drive with the outputs free, so the low-pass hangs on the band limit as in the channel.
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 10 10 100meg
let y = -i(vinp) / v(inp, inn)
let y_re = real(y)
let y_im = imag(y)
wrdata demod_input.data y_re y_im
.endc
.end
