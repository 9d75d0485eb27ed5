Rhimex start-up: outputs after a 10 us supply ramp
.include ../circuit/core.spice
.include ../circuit/channel.spice
.include rest.spice
.param period={1/fdrive}

* RAMPED SUPPLY AND REFERENCES
* The reference current and the rotor bias rise with the supply, and the clock starts after it.
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref pwl(0 0 10u 1u)
vcms vcmsource 0 pwl(0 0 10u 1.1)
rcm vcmsource vcm 10k
vclk clksource 0 pulse(0 {vdd} 10u 20n 20n {period/2-20n} {period})
rclk clksource clk 1k
vrp rotp 0 pwl(0 0 10u {1.1+vrotor})
vrn rotn 0 pwl(0 0 10u {1.1+vrotor})

xchannel vdd 0 iref vcm clk inp inn outp outn demp demn bufp bufn channel

.control
save v(outp) v(outn) v(vcm)
tran 50n 400u 0 200n
let count = length(time)
let finalp = v(outp)[count - 1]
let finaln = v(outn)[count - 1]
let level = v(vcm)[count - 1]

* settling to within 20 mV of the final values
let errorp = abs(v(outp) - finalp)
let errorn = abs(v(outn) - finaln)
let error = (errorp + errorn + abs(errorp - errorn)) / 2
* Counted from the start of the ramp, so a channel that settles within it still shows its time.
meas tran last_out when error=0.02 cross=last
let settle = last_out * 1e6

* A stuck output has settled too, so each must also end at vcm.
* The allowance covers the CMFB error and the offset at every corner and sample.
let endp = 1000 * (finalp - level)
let endn = 1000 * (finaln - level)
echo "end_outp_mv = $&endp"
echo "end_outn_mv = $&endn"
* An output that ends outside the allowance never settled, so the whole run is reported.
let outside = (abs(endp) gt 100) + (abs(endn) gt 100)
if outside gt 0
  let settle = time[count - 1] * 1e6
  echo "startup: an output ended more than 100 mV from vcm"
end
echo "settle_us = $&settle"
.endc
.end
