* op-amp follower start-up: VDD and IBIAS ramp from 0 in 1 us, first together and then IBIAS after VDD

* supply ramps over the first microsecond
VSUPPLY vdd 0 PWL(0 0 1u {vdd})

* A: the bias current ramps with the supply
IBIASA vdd ibiasa PWL(0 0 1u 20u)
XA vdd 0 mid outa outa ibiasa opamp

* B: the bias current ramps over the second microsecond, once the supply stands
IBIASB vdd ibiasb PWL(0 0 1u 0 2u 20u)
XB vdd 0 mid outb outb ibiasb opamp

* both followers hold 0.9 V
VMID mid 0 0.9

* each drives the 2 pF load as the dc bench takes it
VTOP top 0 0.9
XLOADA outa outa outa outa outa outa outa top 0 cdac6
CTOPUPA outa 0 0.35p
XLOADB outb outb outb outb outb outb outb top 0 cdac6
CTOPUPB outb 0 0.35p

.control
set num_threads=1

* the run starts from zero and ends 3 us on, 1 us after the later ramp; a
* step of 10 ns holds each start within 1 ns of a run at 2 ns at tt_27
tran 10n 3u 0 10n uic

* the last exit from 1 mV of each final value, from the start of the ramps
meas tran outa_final find v(outa) at=2.99u
meas tran outb_final find v(outb) at=2.99u
let miss_a = abs(v(outa) - outa_final)
let miss_b = abs(v(outb) - outb_final)
meas tran a_end when miss_a=1m cross=last
meas tran b_end when miss_b=1m cross=last
let start_ns = a_end*1e9
let start_late_ns = b_end*1e9
print start_ns start_late_ns

* each must reach its operating point: the greater of the two final
* departures from 0.9 V, which the systematic offset alone leaves under 1 mV
let final_a_mv = (outa_final - 0.9)*1e3
let final_b_mv = (outb_final - 0.9)*1e3
print final_a_mv final_b_mv
let reached_mv = abs(final_a_mv)
if abs(final_b_mv) > reached_mv
  let reached_mv = abs(final_b_mv)
end
print reached_mv
.endc
.end
