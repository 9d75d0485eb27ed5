.subckt channel vdd vss iref vcm clk inp inn outp outn demp demn bufp bufn

xbias vdd vss iref vbn vbp vcn vcp bias
xcore vdd vss inp inn outp outn outp outn vcm vbn vbp vcn vcp core
xbufp vdd vss outp bufp vbp buffer
xbufn vdd vss outn bufn vbp buffer
xdemod vdd vss bufp bufn clk demp demn demod

.ends channel
