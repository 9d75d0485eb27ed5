Rhimex model fit: core with its follower load, three .ac runs
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
iref vdd iref dc 1u
vcms vcmsource 0 1.1
rcm vcmsource vcm 10k
vclk clk 0 0
xbias vdd 0 iref vbn vbp vcn vcp bias
xcore vdd 0 inp inn outp outn fbp fbn vcm vbn vbp vcn vcp core
xbufp vdd 0 fbp bufp vbp buffer
xbufn vdd 0 fbn bufn vbp buffer
xdemod vdd 0 bufp bufn clk demp demn demod

* The joins carry the feedback-network drive, the output sources the impedance drive.
vjoinp outp fbp dc 0 ac 0
vjoinn outn fbn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
vinp inp 0 dc 1.1 ac 0
vinn inn 0 dc 1.1 ac 0
* 1 F holds the outputs for the input-capacitance run and is cut to 1 aF for the others.
cholp fbp 0 1e-18
choln fbn 0 1e-18

.nodeset v(outp)=1.1 v(outn)=1.1 v(bufp)=2 v(bufn)=2

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
op
let level = v(outp)
echo "out_level_v = $&level" > core.values

* FEEDBACK NETWORK
* With both inputs held, the current into vinp is RF and CF driven from fbp.
alter @vjoinp[acmag] = 0.5
alter @vjoinn[acmag] = 0.5
alter @vjoinn[acphase] = 180
ac dec 10 10 100meg
let y = i(vinp) / v(fbp)
let y_re = real(y)
let y_im = imag(y)
wrdata core_feedback.data y_re y_im
alter @vjoinp[acmag] = 0
alter @vjoinn[acmag] = 0

* OUTPUT IMPEDANCE
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 10 10 100meg
let z = v(outp) / 0.5
let z_re = real(z)
let z_im = imag(z)
wrdata core_output.data z_re z_im
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* INPUT DRIVE
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 10 10 100meg
let v_re = real(v(outp))
let v_im = imag(v(outp))
wrdata core_drive.data v_re v_im

* INPUT CAPACITANCE
* Outputs held, so the input current is the shunt load plus RF and CF to ground.
alter cholp = 1
alter choln = 1
ac dec 10 10 100meg
let i_re = real(-i(vinp))
let i_im = imag(-i(vinp))
wrdata core_input.data i_re i_im
.endc
.end
