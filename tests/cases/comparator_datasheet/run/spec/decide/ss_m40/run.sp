* comparator decision delay, energy and kickback
.include cells.spice
VSUPPLY vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 6n 50p 50p 5.95n 12n)
VSAMPLE sample 0 PULSE(1 0 4.5n 10p 10p 5.68n 12n)
SSAMPLE level inp sample 0 sampler
CTOP inp 0 1.5p
VCM cm 0 0.85
RCM cm inn 40
XDUT vdd 0 inp inn clk outp outn comparator
.end
