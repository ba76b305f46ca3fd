* behavioural comparator with a known offset, delays, kickback and supply charge
*
* INP - INN - {offset} is sampled as CLK rises through 30% of the supply, and
* the offset is {cold_offset} more until the first evaluation. A timer counts
* 1 V a nanosecond from the clock's mid-point. Each output starts to move as
* the timer passes its delay in ns, moves at its full 18 V/ns 40 ps later, and
* so crosses half a 1.8 V supply 70 ps after its delay. The delays are set for
* a positive and a negative decision at 200 mV of overdrive and grow by
* {regeneration} ns for every e-fold of less overdrive. The outputs hold
* through the reset phase.
*
* X falls by {swing_pos} (positive decision) or {swing_neg} volts over the
* first 0.1 ns of the timer and couples onto INP through {kick_cap}. The
* supply charges {supply_cap} to VDD in every reset phase, and {flip_cap} as
* well in an evaluation that turns the outputs over.
.subckt comparator VDD VSS INP INN CLK OUTP OUTN

* clock phases
Btrack track VSS V = 1 - min(max((v(clk, vss) - 0.25*v(vdd, vss))/(0.05*v(vdd, vss)), 0), 1)
Brun run VSS V = min(max((v(clk, vss) - 0.4*v(vdd, vss))/(0.2*v(vdd, vss)), 0), 1)
Bupdate update VSS V = min(max((v(clk, vss) - 0.5*v(vdd, vss))/(0.05*v(vdd, vss)), 0), 1)
Bevaluate evaluate VSS V = min(max((v(clk, vss) - 0.6*v(vdd, vss))/(0.05*v(vdd, vss)), 0), 1)
Bprecharge precharge VSS V = 1 - min(max((v(clk, vss) - 0.35*v(vdd, vss))/(0.05*v(vdd, vss)), 0), 1)

* the offset is {cold_offset} more until the first evaluation
Bwarm VSS warm I = 0.5m*(1 - v(warm, vss))*v(evaluate, vss)
Cwarm warm VSS 10f
Rwarm warm VSS 1e12
Bthreshold threshold VSS V = {offset} + {cold_offset}*(1 - v(warm, vss))

* sampled decision and overdrive
Bdecision VSS decision I = 0.5m*(tanh((v(inp, inn) - v(threshold, vss))/1u) - v(decision, vss))*v(track, vss)
Cdecision decision VSS 10f
Rdecision decision VSS 1e12
Boverdrive VSS overdrive I = 0.5m*(abs(v(inp, inn) - v(threshold, vss)) - v(overdrive, vss))*v(track, vss)
Coverdrive overdrive VSS 10f
Roverdrive overdrive VSS 1e12

* timer
Btimer VSS timer I = 1m*v(run, vss) - 10m*v(timer, vss)*v(precharge, vss)
Ctimer timer VSS 1p
Rtimer timer VSS 1e12

* delay of each output
Bstretch stretch VSS V = {regeneration}*ln(0.2/max(v(overdrive, vss), 1u))
Bdelay_p delay_p VSS V = (({rise_pos} - {fall_neg})*v(decision, vss) + {rise_pos} + {fall_neg})/2 + v(stretch, vss)
Bdelay_n delay_n VSS V = (({fall_pos} - {rise_neg})*v(decision, vss) + {fall_pos} + {rise_neg})/2 + v(stretch, vss)

* output state, and its copy from the last decision
Bstate_p VSS state_p I = 0.18m*tanh((v(vdd, vss)*(1 + v(decision, vss))/2 - v(state_p, vss))/0.1)
+ *v(update, vss)*min(max((v(timer, vss) - v(delay_p, vss))/0.04, 0), 1)
Bstate_n VSS state_n I = 0.18m*tanh((v(vdd, vss)*(1 - v(decision, vss))/2 - v(state_n, vss))/0.1)
+ *v(update, vss)*min(max((v(timer, vss) - v(delay_n, vss))/0.04, 0), 1)
Cstate_p state_p VSS 10f
Cstate_n state_n VSS 10f
Rstate_p state_p VSS 1e12
Rstate_n state_n VSS 1e12
Blast VSS last I = 0.5m*(v(state_p, vss) - v(last, vss))*v(track, vss)
Clast last VSS 10f
Rlast last VSS 1e12
BOUTP OUTP VSS V = v(state_p, vss)
BOUTN OUTN VSS V = v(state_n, vss)

* kickback
Bx x VSS V = v(vdd, vss) - (({swing_pos} - {swing_neg})*v(decision, vss) + {swing_pos} + {swing_neg})/2
+ *min(max(v(timer, vss)/0.1, 0), 1)
Ckick x INP {kick_cap}

* supply charge, settling with time constants of 200 ps
Bsupply VDD supply I = {supply_cap/200p}*(v(vdd, vss) - v(supply, vss))*v(precharge, vss)
Bsupply_drain supply VSS I = {supply_cap/200p}*v(supply, vss)*v(evaluate, vss)
Csupply supply VSS {supply_cap}
Rsupply supply VSS 1e12
Bflip VDD flip I = {flip_cap/200p}*(abs(v(state_p, vss) - v(last, vss)) - v(flip, vss))*v(evaluate, vss)
Bflip_drain flip VSS I = {flip_cap/200p}*v(flip, vss)*v(precharge, vss)
Cflip flip VSS {flip_cap}
Rflip flip VSS 1e12
.ends comparator
