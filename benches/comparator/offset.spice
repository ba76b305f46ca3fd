* comparator input offset by bisection

* supply and clock, evaluating from 2 ns in every 6 ns cycle
VSUPPLY vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 2n 100p 100p 3.8n 6n)

* Both inputs come from 50 ohm, so that the kickback of a decision, which a
* floating INP and a driven INN turn into a few mV of offset that moves with
* the timing, stays out of the mismatch figure. VLEVEL is altered at the end
* of each evaluation and reaches INP before the next one.
VLEVEL level 0 DC 0.7
RLEVEL level inp 50
VCM cm 0 0.9
RCM cm inn 50

XDUT vdd 0 inp inn clk outp outn comparator

* On the extracted comparator at tt_27 the offset at reltol 1e-4 with steps
* of up to 0.2 ns agreed with 2 ps steps within one final bracket, and the
* default reltol moved it by 0.9 mV.
.option reltol=1e-4

.control
set num_threads=1

* One transient holds every trial, each a cycle: it stops at the end of each
* evaluation, reads the decision and sets the next level. The first cycle, at
* 0.7 V, leaves the comparator as it is in operation, because a decision from
* the operating point starts with the tail node well above its level after a
* decision. Eight halvings of the 25 mV bracket leave it 0.1 mV wide, and its
* middle is the offset; a bracket whose end never moved held no decision of
* that side, so the offset lies outside it.
let low = -12.5m
let high = 12.5m
let halvings = 8
let cycle = 1
while cycle le halvings + 1
  let stop_at = cycle*6n - 0.15n
  stop when time = $&stop_at
  let cycle = cycle + 1
end
tran 0.2n 54n

let trial = 0
let low_moved = 0
let high_moved = 0
while trial le halvings
  let last = length(time) - 1
  let supply = v(vdd)[last]
  let outp_end = v(outp)[last]
  let outn_end = v(outn)[last]
  let positive = (outp_end gt 0.9*supply) and (outn_end lt 0.1*supply)
  let negative = (outn_end gt 0.9*supply) and (outp_end lt 0.1*supply)
  let width = high - low

  * A trial that no output leaves undecided lies so near the trip point that
  * the comparator had not resolved it by the end of the evaluation, and its
  * level is the offset. Within 0.4 mV the delay row already holds the
  * comparator to 3 ns, so an undecided trial in a wider bracket, or at 0.7 V,
  * is a comparator that does not decide.
  if (positive or negative) eq 0
    if (trial eq 0) or (width gt 0.4m)
      echo "Error: the outputs end evaluation $&trial at $&outp_end V and $&outn_end V, no valid decision"
      quit 1
    end
    echo "evaluation $&trial ends undecided at $&outp_end V and $&outn_end V, at the trip point"
    let low = (low + high)/2
    let high = low
    let low_moved = 1
    let high_moved = 1
    let trial = halvings + 1
  else
    if trial eq 0
      if positive
        echo "Error: INP 200 mV below INN decides positive"
        quit 1
      end
    else
      if positive
        let high = (low + high)/2
        let high_moved = 1
      else
        let low = (low + high)/2
        let low_moved = 1
      end
    end
    let trial = trial + 1
  end
  if trial le halvings
    let next_level = 0.9 + (low + high)/2
    alter vlevel dc = $&next_level
    resume
  end
end

if (low_moved and high_moved) eq 0
  echo "Error: every trial decided one way, so the offset lies outside INN +-12.5 mV"
  quit 1
end
let vos_mv = (low + high)/2*1e3
print vos_mv
.endc
.end
