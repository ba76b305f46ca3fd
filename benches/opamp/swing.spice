* op-amp output and input swing

* supply; each op-amp takes its own bias
VSUPPLY vdd 0 {vdd}
IBIASA vdd ibiasa 20u
IBIASB vdd ibiasb 20u

* A: open loop about the follower's own operating point. LLOOP closes the loop
* at DC and CLOOP couples VDRIVE onto INNA, so that after the operating point
* VDRIVE alone moves INNA: down to -1 mV in the first 0.25 ms, which takes OUTA
* high, then up to +1 mV over 8 ms, which takes OUTA down across the supply
* slowly beside the open loop's dominant pole (some 10 us)
VMIDA mida 0 0.9
XA vdd 0 mida inna outa ibiasa opamp
LLOOP outa inna 1e9
CLOOP inna drive 1e3
VDRIVE drive 0 PWL(0 0 0.25m -1m 8.25m 1m)

* B: follower, its input taken from 0.9 V down to 0 V in the first 0.25 ms,
* then up to 1.8 V over 8 ms
VFOLLOW inb 0 PWL(0 0.9 0.25m 0 8.25m 1.8)
XB vdd 0 inb outb outb ibiasb opamp

.control
set num_threads=1

* a DC sweep falls to gmin stepping at every point in the kit's compatibility
* mode, so both sweeps are slow transients; on the schematic at tt_27 a sweep
* four times slower moves no output edge by 2 mV and no input edge by 0.1 mV
tran 16u 8.25m 0 16u

* both sweeps are read from 0.4 ms on, clear of the first segment's turn
let late = time gt 0.4m

* output swing: from 0.9 V outward, the levels at which the open-loop gain
* falls 6 dB below its value at 0.9 V out; OUTA falls as VDRIVE rises
let gain = abs(deriv(v(outa))/deriv(v(drive)))
meas tran out_mid when v(outa)=0.9 fall=1 from=0.4m
meas tran gain_mid find gain at=$&out_mid
let relative = gain/gain_mid
meas tran out_high find v(outa) when relative=0.5 cross=last from=0.4m to=$&out_mid
meas tran out_low find v(outa) when relative=0.5 cross=1 from=$&out_mid
let out_min_v = out_low
let out_max_v = out_high
print out_min_v out_max_v

* input swing: from 0.9 V outward, the input levels at which the follower's
* error departs by 1 mV from its value at 0.9 V, or the supply's ends where
* it never does
let error = v(outb) - v(inb)
meas tran cm_mid when v(inb)=0.9 rise=1 from=0.4m
meas tran error_mid find error at=$&cm_mid
let departure = abs(error - error_mid)
let below = vecmax(departure*late*(v(inb) lt 0.9))
let above = vecmax(departure*late*(v(inb) gt 0.9))
if below < 1m
  let cm_min_v = 0
else
  meas tran cm_low find v(inb) when departure=1m cross=last from=0.4m to=$&cm_mid
  let cm_min_v = cm_low
end
if above < 1m
  let cm_max_v = 1.8
else
  meas tran cm_high find v(inb) when departure=1m cross=1 from=$&cm_mid
  let cm_max_v = cm_high
end
print cm_min_v cm_max_v
.endc
.end
