Rhimex model fit: follower and its band-limit resistor, unloaded
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
iref vdd iref dc 1u
xbias vdd 0 iref vbn vbp vcn vcp bias
xbuffer vdd 0 in out vbp buffer
vin in 0 dc 1.1 ac 0
iinj 0 out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
op
let level = v(out)
let input = v(in)
echo "out_level_v = $&level" > follower.values
echo "in_level_v = $&input" >> follower.values

alter @vin[acmag] = 1
ac dec 10 10 100meg
let g_re = real(v(out))
let g_im = imag(v(out))
wrdata follower_gain.data g_re g_im
alter @vin[acmag] = 0

alter @iinj[acmag] = 1
ac dec 10 10 100meg
let z_re = real(v(out))
let z_im = imag(v(out))
wrdata follower_output.data z_re z_im
.endc
.end
