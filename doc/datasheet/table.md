| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain, by the loop-gain probe | at least 66 | 67.147 | dB | sf_m40 | 67.147 | 74.607 | met |
| unity loop-gain frequency | at least 40 | 43.104 | MHz | fs_m40 | 43.104 | 142.35 | met |
| phase margin by a loop-gain probe | at least 55 | 59.749 | deg | ss_125_rc_low | 59.749 | 85.691 | met |
| 0.4 V step settles to within 0.4 mV | at most 60 | 43.535 | ns | ss_125_rc_high | 32.418 | 43.535 | met |
| input offset sigma over 40 fixed-seed mismatch samples | at most 2.5 | 1.7169 | mV | ff_125, sigma of 40 samples | 1.6729 | 1.7169 | met |
| supply current, bias current included | at most 600 | 531.73 | uA | sf_125_rc_low | 453.42 | 531.73 | met |
| input offset without mismatch | at least -0.3, at most 0.3 | -0.1554 | mV | sf_m40 | -0.1554 | -0.121 | met (stretch) |
| input-referred noise density at 1 MHz | at most 20 | 16.16 | nV/rtHz | fs_125 | 12.691 | 16.16 | met (stretch) |
| power-supply rejection at 1 MHz | no limit | 40.736 | dB | tt_m40 | 36.841 | 41.984 | measured (stretch) |
| common-mode rejection at 1 MHz | no limit | 69.337 | dB | tt_m40 | 65.032 | 74.777 | measured (stretch) |
| op-amp layout area | at most 20000 | 10840 | um2 | the bounding box of opamp | 10840 | 10840 | met (stretch) |
| rising slew rate | no limit | 69.203 | V/us | tt_m40 | 53.353 | 76.121 | measured (stretch) |
| falling slew rate | no limit | 41.587 | V/us | tt_m40 | 36.708 | 49.318 | measured (stretch) |
| lowest output level | no limit | 0.23262 | V | tt_m40 | 0.23004 | 0.30763 | measured (stretch) |
| highest output level | no limit | 1.5397 | V | tt_m40 | 1.4893 | 1.5438 | measured (stretch) |
| lowest follower input level | no limit | 0.64552 | V | tt_m40 | 0.54558 | 0.67486 | measured (stretch) |
| highest follower input level | no limit | 1.2827 | V | tt_m40 | 1.1942 | 1.5203 | measured (stretch) |
| time from supply ramp to a settled output | no limit | 1002.2 | ns | tt_m40 | 1001.7 | 1004.9 | measured (stretch) |
| input offset without mismatch, at 0.7 V | at least -0.3, at most 0.3 | -0.89776 | mV | fs_m40 | -0.89776 | -0.26943 | missed (stretch) |
| input offset without mismatch, at 1.1 V | at least -0.3, at most 0.3 | -0.27957 | mV | sf_m40 | -0.27957 | -0.13165 | met (stretch) |
| time from supply ramp to a settled output, IBIAS ramping after VDD | no limit | 1378.8 | ns | tt_m40 | 1367.6 | 1496.7 | measured (stretch) |
| greater distance of the two start-up orders' final outputs from 0.9 V | at most 1 | 0.1554 | mV | sf_m40 | 0.121 | 0.1554 | met |
| input offset sigma at 0.7 V over 40 fixed-seed mismatch samples | at most 2.5 | 1.959 | mV | fs_m40, sigma of 40 samples | 1.7411 | 1.959 | met |
| input offset sigma at 1.1 V over 40 fixed-seed mismatch samples | at most 2.5 | 1.7017 | mV | ff_125, sigma of 40 samples | 1.6598 | 1.7017 | met |
