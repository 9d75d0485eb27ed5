Rhimex model bench: stator separation while the kick switches pull inp down, transistors or model
.include header.spice
.include cells.spice
.include dut.spice

vdd vdd 0 {vdd}
iref vdd iref dc 1u
vcms vcmsource 0 1.1
rcm vcmsource vcm 10k
vclk clk 0 0

* SENSOR AT REST
vrotor rotor 0 {1.1+vrotor}
c1 rotor inp 1p
c2 rotor inn 1p
cs1 inp 0 {cstator}
cs2 inn 0 {cstator}

* KICK
* kick_p rises at 1 us with a 20 ns edge and stays high to the end, kick_n stays low.
vkickp kick_p 0 pulse(0 {vdd} 1u 20n 20n 1 2)
vkickn kick_n 0 0
xkick vdd 0 inp inn kick_p kick_n vcm kick

xdut vdd 0 iref vcm clk inp inn outp outn demp demn dut

.nodeset v(inp)=1.1 v(inn)=1.1 v(outp)=1.1 v(outn)=1.1

.control
save v(inp) v(inn) v(outp) v(outn) v(demp) v(demn)
op
tran 10n 6u 0 20n
meas tran outp_max max v(outp)
meas tran outn_max max v(outn)
meas tran outp_min min v(outp)
meas tran outn_min min v(outn)
meas tran demp_max max v(demp)
meas tran demn_max max v(demn)
let last = length(time) - 1
let separation = abs(v(inp)[last] - v(inn)[last])
let outp = v(outp)[last]
let outn = v(outn)[last]
echo "separation_v = $&separation" > kick.values
echo "outp_v = $&outp" >> kick.values
echo "outn_v = $&outn" >> kick.values
echo "outp_max_v = $&outp_max" >> kick.values
echo "outn_max_v = $&outn_max" >> kick.values
echo "outp_min_v = $&outp_min" >> kick.values
echo "outn_min_v = $&outn_min" >> kick.values
echo "demp_max_v = $&demp_max" >> kick.values
echo "demn_max_v = $&demn_max" >> kick.values
.endc
.end
