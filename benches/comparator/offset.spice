* comparator input offset by bisection

* supply and clock, evaluating from 5 ns in every 10 ns cycle
VSUPPLY vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)

* INP is sampled onto 2 pF from 0.2 ns to 4.5 ns of each cycle and floats
* while the comparator evaluates. A trial is a decision at 0.7 V and then one
* at the trial's difference from INN. The first decision leaves the comparator
* as it is in operation. Trials from the operating point, whose floating tail
* stood at 0.73 V against 0.38 V after a decision, put the offset of the
* schematic StrongARM at tt_27 at 2.47 mV against -0.66 mV.
.param difference=0
VLEVEL level 0 PWL(0 0.7 10.5n 0.7 10.6n {0.9 + difference})
VSAMPLE sample 0 PULSE(1 0 4.5n 10p 10p 5.68n 10n)
SSAMPLE level inp sample 0 sampler
.model sampler sw vt=0.5 vh=0 ron=10 roff=1e12
CTOP inp 0 2p

* INN at the common mode
VCM cm 0 0.9
RCM cm inn 50

XDUT vdd 0 inp inn clk outp outn comparator

* On the schematic StrongARM at tt_27, ss_27 and ff_27 the offset at reltol
* 1e-4 with steps of up to 0.2 ns was within one final bracket (0.05 mV) of
* steps of up to 2 ps, in a twelfth of the time. At the default reltol the
* same steps put it up to 0.29 mV off.
.option reltol=1e-4

.control
set num_threads=1

* The bracket's ends are tried first and must decide opposite ways. Ten
* halvings then leave it 50 mV/1024 wide, and its middle is the offset.
let low = -25m
let high = 25m
let trial = 0
while trial < 12
  if trial eq 0
    let trial_difference = low
  else
    if trial eq 1
      let trial_difference = high
    else
      let trial_difference = (low + high)/2
    end
  end
  alterparam difference = $&trial_difference
  reset
  tran 0.2n 20n

  * decision at the end of the second evaluation, from valid levels only
  let last = length(time) - 1
  let supply = v(vdd)[last]
  let outp_end = v(outp)[last]
  let outn_end = v(outn)[last]
  let positive = (outp_end gt 0.9*supply) and (outn_end lt 0.1*supply)
  let negative = (outn_end gt 0.9*supply) and (outp_end lt 0.1*supply)
  if (positive or negative) eq 0
    echo "Error: at $&trial_difference V the outputs end the evaluation at $&outp_end V and $&outn_end V"
    quit 1
  end

  if trial eq 0
    if positive
      echo "Error: INP 25 mV below INN decides positive, so the offset is outside the bracket"
      quit 1
    end
  else
    if trial eq 1
      if negative
        echo "Error: INP 25 mV above INN decides negative, so the offset is outside the bracket"
        quit 1
      end
    else
      if positive
        let high = trial_difference
      else
        let low = trial_difference
      end
    end
  end
  let trial = trial + 1
end

let vos_mv = (low + high)/2*1e3
print vos_mv
.endc
.end
