Rhimex model fit: demodulator low-pass with the crossbar held straight
.include header.spice
.include cells.spice
.include level.spice

vdd vdd 0 {vdd}
vclk clk 0 0
vinp inp 0 {level}
vinn inn 0 {level}
xdemod vdd 0 inp inn clk outp outn demod
iinjp 0 outp dc 0 ac 0.5
iinjn 0 outn dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
op
ac dec 10 10 100meg
let z = v(outp, outn) / 0.5
let z_re = real(z)
let z_im = imag(z)
wrdata demod_output.data z_re z_im
.endc
.end
