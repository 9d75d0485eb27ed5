Rhimex sequencing: logic-side outputs of the readout while vddl is absent, then ramped with the logic in reset
.include ../circuit/core.spice
.include ../circuit/channel.spice
.include ../circuit/readout.spice
.include references.spice
.include rest.spice

* SUPPLIES
* vdd is up from the start, and vddl follows 20 ms later, long enough for a latch without a
* preferred state to leak into either one at 85 C.
vdd vdd 0 {vdd}
vrp rotp 0 {1.1+vrotor}
vrn rotn 0 {1.1+vrotor}
vddl vddl 0 pwl(0 0 20m 0 20.01m {vddl})

* LOGIC IN RESET
* Every output of the logic is low in reset, and low while the logic is unpowered.
rdrive 0 drive 100
rdriveen 0 drive_en 100
rclk 0 demclk 100
rkickp 0 kick_p 100
rkickn 0 kick_n 100
rcmpen 0 cmp_en 100

xreadout vdd vddl 0 iref vcm inp inn outp outn demp demn drive drive_en demclk kick_p kick_n cmp_en ring
+ drive_out drive_en_out readout

.nodeset v(inp)=1.1 v(inn)=1.1 v(outp)=1.1 v(outn)=1.1

.control
save v(xreadout.kick_gate_p) v(xreadout.kick_gate_n) v(xreadout.enable) v(xreadout.clk)
+ v(drive_out) v(drive_en_out)

* The circuit is static, so the step may grow, but no further than 20 us so that a leak
* over the 20 ms is followed.
tran 1u 20.5m 0 20u

meas tran kick_gate_p_max max v(xreadout.kick_gate_p)
meas tran kick_gate_n_max max v(xreadout.kick_gate_n)
meas tran enable_max max v(xreadout.enable)
meas tran clk_max max v(xreadout.clk)
meas tran drive_out_max max v(drive_out)
meas tran drive_en_out_max max v(drive_en_out)
.endc
.end
