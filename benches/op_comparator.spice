* comparator evaluating with its inputs equal, the balanced point at which every device of the pair and the latch conducts
XDUT VDD 0 INP INN CLK OUTP OUTN comparator
VDD VDD 0 1.8
VCLK CLK 0 1.8
VINP INP 0 0.9
VINN INN 0 0.9
