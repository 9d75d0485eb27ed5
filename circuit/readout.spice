.subckt readout vdd vddl vss iref vcm inp inn outp outn demp demn drive drive_en demclk kick_p kick_n cmp_en ring drive_out drive_en_out

* CHANNEL
xchannel vdd vss iref vcm clk inp inn outp outn demp demn bufp bufn channel
xclock vdd vddl vss demclk clk level_up

* KICK
xkickp vdd vddl vss kick_p kick_gate_p level_up
xkickn vdd vddl vss kick_n kick_gate_n level_up
xkick vdd vss inp inn kick_gate_p kick_gate_n vcm kick

* RING COMPARATOR
xenable vdd vddl vss cmp_en enable level_up
xcomparator vdd vss bufp bufn enable ring_high comparator
xring vdd vddl vss ring_high ring level_down

* SENSOR DRIVE
xdrive vdd vddl vss drive drive_out level_up
xdriveen vdd vddl vss drive_en drive_en_out level_up

.ends readout
