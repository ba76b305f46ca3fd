* op-amp follower offset and supply current

* supply and bias
VSUPPLY vdd 0 {vdd}
IBIAS vdd ibias 20u

* follower
VIN inp 0 0.9
XDUT vdd 0 inp out out ibias opamp

* load topped up to 2 pF
VTOP top 0 0.9
XLOAD out out out out out out out top 0 cdac6
CTOPUP out 0 0.35p

* a second array on a source of its own is measured at 1 MHz, so that the load
* is set as in the other benches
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

* -i(vsupply) includes the bias source, which draws from the same supply

* the offset statistic takes one value a run, so vos_mv is the offset at
* 0.9 V and the two ends print under names of their own
alter vin dc = 0.7
op
let vos_low_mv = (v(out) - v(inp))*1e3
let idd_ua = -i(vsupply)*1e6
print vos_low_mv
print idd_ua

alter vin dc = 0.9
op
let vos_mv = (v(out) - v(inp))*1e3
let idd_ua = -i(vsupply)*1e6
print vos_mv
print idd_ua

alter vin dc = 1.1
op
let vos_high_mv = (v(out) - v(inp))*1e3
let idd_ua = -i(vsupply)*1e6
print vos_high_mv
print idd_ua
.endc
.end
