* behavioural comparator with a known input noise and offset
.param reference_sigma=300e-6 reference_offset=1.5e-3

.subckt comparator VDD VSS INP INN CLK OUTP OUTN
* a stand-in for the pair, tail and nfet latch, which the hand figure reads; nothing reads their drains
XM0 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM1 XP INP TAIL VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XM2 XN INN TAIL VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XM3 LP LN XP VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XM4 LN LP XN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
RLP VDD LP 20k
RLN VDD LN 20k

* a draw of the noise every 0.7 ns, so each decision takes its own, with the steps 30 ps off the bench's
* clock corners, which all lie on 0.1 ns; where a step met the clock's fall, ngspice's time step collapsed
VNOISE NOISE VSS dc 0 trrandom(2 0.7n 0.23n {reference_sigma} 0)
BINPUT A VSS V = v(INP, INN) + v(NOISE, VSS) - {reference_offset}

* the input is held from the rising clock edge, and only the held value is decided, to keep the steps finite
BCLOCKB CLKB VSS V = v(VDD, VSS) - v(CLK, VSS)
SHOLD A AH CLKB VSS hold
.model hold sw(vt=0.9 vh=0.05 ron=10 roff=1e12)
CHOLD AH VSS 10f

BSP SP VSS V = 0.5 * (1 + tanh(1e9 * v(AH, VSS))) * v(CLK, VSS)
BSN SN VSS V = 0.5 * (1 - tanh(1e9 * v(AH, VSS))) * v(CLK, VSS)
BOUTP OUTP VSS V = v(SP, VSS)
BOUTN OUTN VSS V = v(SN, VSS)
.ends
