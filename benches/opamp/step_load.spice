* op-amp follower step response into a plain load capacitance, 0.7 V to 1.1 V and back

* supply and bias
VSUPPLY vdd 0 {vdd}
IBIAS vdd ibias 20u

* follower, edges start at 10 ns and 150 ns
VIN inp 0 PWL(0 0.7 10n 0.7 10.1n 1.1 150n 1.1 150.1n 0.7 292n 0.7)
XDUT vdd 0 inp out out ibias opamp

* the cdac6 array alone is about 1.65 pF, so the load is a capacitor alone
CLOAD out 0 {cload}

.control
set num_threads=1

* time grid and plateaus as the step bench
tran 0.1n 292n 0 0.2n

meas tran out_start find v(out) at=10n
meas tran out_high find v(out) at=150n
meas tran out_low find v(out) at=290n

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

* overshoot past each edge's final value
meas tran rise_top max v(out) from=10n to=150n
meas tran fall_bottom min v(out) from=150n to=290n
let overshoot_rise_mv = (rise_top - out_high)*1e3
let overshoot_fall_mv = (out_low - fall_bottom)*1e3
print overshoot_rise_mv
print overshoot_fall_mv
.endc
.end
