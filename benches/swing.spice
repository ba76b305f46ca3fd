* op-amp output and input swing

* supply; each op-amp takes its own bias
VSUPPLY vdd 0 {vdd}
IBIASA vdd ibiasa 20u
IBIASB vdd ibiasb 20u

* A: inverting gain of one about 0.9 V, its input swept so that OUTA spans
* the supply; the open-loop gain is the output's slope over INNA's
VSWEEP sweep 0 0.9
VMID mid 0 0.9
RIN sweep inna 100k
RFB inna outa 100k
XA vdd 0 mid inna outa ibiasa opamp

* B: follower, its input swept over the supply
VFOLLOW inb 0 0.9
XB vdd 0 inb outb outb ibiasb opamp

* each sweep point starts from the one before, which on the extraction needs
* more than the default iterations at the clipping edges
.options itl2=300

.control
set num_threads=1


* output swing: from 0.9 V outward, the levels at which the open-loop gain
* falls 6 dB below its value at 0.9 V out; VSWEEP below 0.9 V puts OUTA high
dc vsweep 0 1.8 10m
let gain = abs(deriv(v(outa))/deriv(v(inna)))
meas dc gain_mid find gain when v(outa)=0.9
let relative = gain/gain_mid
meas dc out_high find v(outa) when relative=0.5 cross=last from=0 to=0.9
meas dc out_low find v(outa) when relative=0.5 cross=1 from=0.9 to=1.8
let out_min_v = out_low
let out_max_v = out_high
print out_min_v out_max_v

* input swing: from 0.9 V outward, the input levels at which the follower's
* error departs by 1 mV from its value at 0.9 V, or the supply's ends where
* it never does
dc vfollow 0 1.8 10m
let error = v(outb) - v(inb)
meas dc error_mid find error at=0.9
let departure = abs(error - error_mid)
let below = vecmax(departure*(v(inb) lt 0.9))
let above = vecmax(departure*(v(inb) gt 0.9))
if below < 1m
  let cm_min_v = 0
else
  meas dc cm_low when departure=1m cross=last from=0 to=0.9
  let cm_min_v = cm_low
end
if above < 1m
  let cm_max_v = 1.8
else
  meas dc cm_high when departure=1m cross=1 from=0.9 to=1.8
  let cm_max_v = cm_high
end
print cm_min_v cm_max_v
.endc
.end
