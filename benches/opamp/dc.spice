* op-amp follower offset and supply current

* supply and bias
VSUPPLY vdd 0 {vdd}
IBIAS vdd ibias 20u

* follower
VIN inp 0 0.9
XDUT vdd 0 inp out out ibias opamp

* load; a capacitance changes nothing at DC, so the array is not measured here
VTOP top 0 0.9
XLOAD out out out out out out out top 0 cdac6
CTOPUP out 0 0.35p

* On the extraction Newton fails at every point of the sweep and gmin stepping
* finds it, so the first operating point goes straight to gmin stepping and each
* later point gives up after 10 iterations. That halves the iterations of a run
* and moved no offset by more than 0.04 uV at tt_27, fs_m40 and ss_125 with res
* and cap low.
.option noopiter itl2=10

.control
set num_threads=1

* the three input levels in one sweep, each point starting from the one before
dc vin 0.7 1.1 0.2
let vos = (v(out) - v(inp))*1e3
let supply = -i(vsupply)*1e6
if length(vos) <> 3
  echo "Error: the sweep gave $&length(vos) points, not 3"
  quit 1
end

* -i(vsupply) includes the bias source, which draws from the same supply

* the offset statistic takes one value a run, so vos_mv is the offset at
* 0.9 V and the two ends print under names of their own
let vos_low_mv = vos[0]
let idd_ua = supply[0]
print vos_low_mv
print idd_ua
let vos_mv = vos[1]
let idd_ua = supply[1]
print vos_mv
print idd_ua
let vos_high_mv = vos[2]
let idd_ua = supply[2]
print vos_high_mv
print idd_ua
.endc
.end
