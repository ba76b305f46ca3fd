* comparator input offset by bisection
.include cells.spice
VSUPPLY vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 2n 100p 100p 3.8n 6n)
VLEVEL level 0 DC 0.7
RLEVEL level inp 60
VCM cm 0 0.85
RCM cm inn 40
XDUT vdd 0 inp inn clk outp outn comparator
.end
