* comparator decision delay, energy and kickback

* supply and clock, evaluating from 5 ns in every 10 ns cycle
VSUPPLY vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)

* INP is sampled onto 2 pF from 0.2 ns to 4.5 ns of each cycle and floats
* while the comparator evaluates. The levels of the ten cycles are 0.7 V to
* set the outputs, 1.1 V, 0.7 V, 0.9004 V, 1.1 V, 0.9004 V, 0.7 V, 0.8996 V,
* 1.1 V and 0.8996 V.
VLEVEL level 0 PWL(0 0.7 10.5n 0.7 10.6n 1.1 20.5n 1.1 20.6n 0.7 30.5n 0.7 30.6n 0.9004
+ 40.5n 0.9004 40.6n 1.1 50.5n 1.1 50.6n 0.9004 60.5n 0.9004 60.6n 0.7 70.5n 0.7 70.6n 0.8996
+ 80.5n 0.8996 80.6n 1.1 90.5n 1.1 90.6n 0.8996)
VSAMPLE sample 0 PULSE(1 0 4.5n 10p 10p 5.68n 10n)
SSAMPLE level inp sample 0 sampler
.model sampler sw vt=0.5 vh=0 ron=10 roff=1e12
CTOP inp 0 2p

* INN at the common mode
VCM cm 0 0.9
RCM cm inn 50

XDUT vdd 0 inp inn clk outp outn comparator

* On the schematic StrongARM at tt_27, steps of up to 20 ps at the default
* reltol put the 0.4 mV delays up to 6 ps short of steps of up to 2 ps at
* reltol 1e-4. On the extracted comparator at tt_27, ss_m40 and sf_125,
* reltol 1e-4 with steps of up to 100 ps moved no delay by more than 13 ps
* from reltol 1e-5 and took a quarter less time.
.option reltol=1e-4

.control
set num_threads=1

* ten cycles and a clock period after the last evaluating edge
tran 10p 105.1n 0 100p

let half = v(vdd)[0]/2
let power = -v(vdd)*i(vsupply)
let flipped = vector(10)*0
let delay = vector(10)*0
let energy = vector(10)*0
let kick = vector(10)*0
let window = vector(10)*0

foreach cycle 1 2 3 5 7 9
  let start = $cycle*10n + 5n
  let stop = start + 5n

  * decision before and after the evaluation: 1 positive, -1 negative, 0 neither
  meas tran outp_before find v(outp) at=$&start
  meas tran outn_before find v(outn) at=$&start
  meas tran outp_after find v(outp) at=$&stop
  meas tran outn_after find v(outn) at=$&stop
  let before = (outp_before gt half) - (outn_before gt half)
  let after = (outp_after gt half) - (outn_after gt half)
  let flipped[$cycle] = (before*after) eq -1

  * supply energy over the period from the clock's mid-point
  meas tran edge when v(clk)=half rise=1 from=$&start
  let period_end = edge + 10n
  meas tran drawn integ power from=$&edge to=$&period_end
  let energy[$cycle] = drawn*1e15
  let window[$cycle] = (stop - edge)*1e9

  * largest excursion of INP from its sampled level
  meas tran sampled find v(inp) at=$&start
  let excursion = abs(v(inp) - sampled)
  meas tran excursion_max max excursion from=$&start to=$&stop
  let kick[$cycle] = excursion_max*1e3

  * The later of the two outputs' last crossings of half the supply. A measure
  * missed a crossing in the step that ended exactly at its window's end, so
  * the window ends 1 ps after the evaluation.
  if flipped[$cycle]
    let crossing_end = stop + 1p
    meas tran outp_cross when v(outp)=half cross=last from=$&start to=$&crossing_end
    meas tran outn_cross when v(outn)=half cross=last from=$&start to=$&crossing_end
    if outp_cross gt outn_cross
      let delay[$cycle] = (outp_cross - edge)*1e9
    else
      let delay[$cycle] = (outn_cross - edge)*1e9
    end
  end
end

* The cases in print order are 0.9004 V, 0.8996 V, 0.7 V and 1.1 V. A 0.4 mV
* case takes its run after the decision of the other sign, or the other run
* where the offset turned the decision. Where neither run flips, the delay is
* longer than the evaluation, and the case prints the whole evaluation, from
* the clock's mid-point to the clock's fall, so that its row fails rather than
* losing the run.
compose expected values 3 9 2 1
compose other values 5 7 2 1
let chosen = expected
foreach case 0 1 2 3
  let run = expected[$case]
  if flipped[run] eq 0
    let run = other[$case]
  end
  if flipped[run] eq 0
    let run = expected[$case]
    echo "case $case: neither run turns the outputs over within the evaluation"
    let delay[run] = window[run]
  end
  let chosen[$case] = run
end

foreach case 0 1 2 3
  let run = chosen[$case]
  let delay_ns = delay[run]
  let energy_fj = energy[run]
  let kickback_mv = kick[run]
  print delay_ns
  print energy_fj
  print kickback_mv
end

let small_plus = delay[chosen[0]]
let small_minus = delay[chosen[1]]
if small_plus gt small_minus
  let delay_small_ns = small_plus
else
  let delay_small_ns = small_minus
end
let delay_low_ns = delay[chosen[2]]
let delay_high_ns = delay[chosen[3]]
print delay_small_ns
print delay_low_ns
print delay_high_ns
.endc
.end
