* op-amp follower step response, 0.7 V to 1.1 V and back

* supply and bias
VSUPPLY vdd 0 {vdd}
IBIAS vdd ibias 20u

* follower, edges start at 10 ns and 150 ns
VIN inp 0 PWL(0 0.7 10n 0.7 10.1n 1.1 150n 1.1 150.1n 0.7 292n 0.7)
XDUT vdd 0 inp out out ibias opamp

* load topped up to 2 pF
VTOP top 0 0.9
XLOAD out out out out out out out top 0 cdac6
CTOPUP out 0 0.35p

* a second array on a source of its own is measured at 1 MHz, so that the load
* can be set before the step runs at the same corner
XSAMPLE sample sample sample sample sample sample sample top 0 cdac6
VSAMPLE sample 0 DC 0 AC 1

.control
set num_threads=1

* array capacitance and top-up
ac lin 1 1meg 1meg
let array_f = imag(-i(vsample))/(2*pi*1e6)
if array_f > 2e-12
  echo "Error: the cdac6 array alone is $&array_f F, above the 2 pF load"
  quit 1
end
if array_f <= 0
  echo "Error: the cdac6 array shows $&array_f F, not a capacitance"
  quit 1
end
let topup_f = 2e-12 - array_f
alter ctopup = topup_f

* the run ends 2 ns after the last plateau, because a measure exactly at the
* end of a run finds nothing. Each plateau lasts 140 ns, more than twice the
* settling row. Steps of up to 0.75 ns placed each edge's settling within
* 0.04 ns of steps of 0.1 ns on the extracted op-amp, but read the rising
* overshoot at tt_27 as 3.99 mV against 2.41 mV. Steps of up to 0.2 ns put
* every overshoot within 0.04 mV of steps of 0.1 ns at tt_27, ss_125 and
* ff_m40 with res and cap high, in about 60% of the time.
tran 0.1n 292n 0 0.2n

* levels before the first edge and at the end of each plateau
meas tran out_start find v(out) at=10n
meas tran out_high find v(out) at=150n
meas tran out_low find v(out) at=290n
meas tran in_high find v(inp) at=150n
meas tran in_low find v(inp) at=290n

* last exit from 0.4 mV of the final value, from each edge's start
let miss_high = abs(v(out) - out_high)
let miss_low = abs(v(out) - out_low)
meas tran rise_end when miss_high=0.4m cross=last from=10n to=150n
meas tran fall_end when miss_low=0.4m cross=last from=150n to=290n
let rise_ns = (rise_end - 10n)*1e9
let fall_ns = (fall_end - 150n)*1e9
print rise_ns fall_ns
if rise_ns > fall_ns
  let settle_ns = rise_ns
else
  let settle_ns = fall_ns
end
print settle_ns

* slew from 10% to 90% of each output step
let rise_step = out_high - out_start
let fall_step = out_high - out_low
let rise_10 = out_start + 0.1*rise_step
let rise_90 = out_start + 0.9*rise_step
let fall_90 = out_low + 0.9*fall_step
let fall_10 = out_low + 0.1*fall_step
meas tran rise_10_s when v(out)=rise_10 rise=1 from=10n
meas tran rise_90_s when v(out)=rise_90 rise=1 from=10n
meas tran fall_90_s when v(out)=fall_90 fall=1 from=150n
meas tran fall_10_s when v(out)=fall_10 fall=1 from=150n
let slew_rise_vus = 0.8*rise_step/(rise_90_s - rise_10_s)/1e6
let slew_fall_vus = 0.8*fall_step/(fall_10_s - fall_90_s)/1e6
print slew_rise_vus
print slew_fall_vus

* static error at both ends
let error_low_mv = (out_low - in_low)*1e3
let error_high_mv = (out_high - in_high)*1e3
print error_low_mv
print error_high_mv

* overshoot past each edge's final value, under names apart from the binned
* report's own peak measures
meas tran rise_top max v(out) from=10n to=150n
meas tran fall_bottom min v(out) from=150n to=290n
let overshoot_rise_mv = (rise_top - out_high)*1e3
let overshoot_fall_mv = (out_low - fall_bottom)*1e3
print overshoot_rise_mv
print overshoot_fall_mv
.endc
.end
