| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain, by the loop-gain probe | at least 66 | 67.144 | dB | sf_m40 | 67.144 | 74.606 | met |
| unity loop-gain frequency | at least 40 | 43.103 | MHz | fs_m40 | 43.103 | 142.36 | met |
| phase margin by a loop-gain probe | at least 55 | 59.746 | deg | ss_125_rc_low | 59.746 | 85.679 | met |
| 0.4 V step settles to within 0.4 mV | at most 60 | 43.532 | ns | ss_125_rc_high | 32.426 | 43.532 | met |
| input offset sigma over 40 fixed-seed mismatch samples | at most 2.5 | 1.7169 | mV | ff_125, sigma of 40 samples | 1.6729 | 1.7169 | met |
| supply current, bias current included | at most 600 | 531.73 | uA | sf_125_rc_low | 453.41 | 531.73 | met |
| input offset without mismatch | at least -0.3, at most 0.3 | -0.15354 | mV | sf_m40 | -0.15354 | -0.11905 | met (stretch) |
| input-referred noise density at 1 MHz | at most 20 | 16.16 | nV/rtHz | fs_125 | 12.691 | 16.16 | met (stretch) |
| power-supply rejection at 1 MHz | no limit | 39.665 | dB | tt_27 | 36.841 | 40.828 | measured (stretch) |
| common-mode rejection at 1 MHz | no limit | 69.752 | dB | tt_27 | 65.013 | 74.751 | measured (stretch) |
| op-amp layout area | at most 20000 | 10840 | um2 | the bounding box of opamp | 10840 | 10840 | met (stretch) |
| rising slew rate | no limit | 69.349 | V/us | tt_m40 | 53.51 | 76.37 | measured (stretch) |
| falling slew rate | no limit | 41.582 | V/us | tt_m40 | 36.684 | 49.35 | measured (stretch) |
| lowest output level | no limit | 0.26221 | V | tt_27 | 0.23221 | 0.30765 | measured (stretch) |
| highest output level | no limit | 1.5204 | V | tt_27 | 1.4893 | 1.5401 | measured (stretch) |
| lowest follower input level | no limit | 0.6119 | V | tt_27 | 0.58837 | 0.67496 | measured (stretch) |
| highest follower input level | no limit | 1.3403 | V | tt_27 | 1.1942 | 1.5202 | measured (stretch) |
| time from supply ramp to a settled output | no limit | 1002.5 | ns | tt_27 | 1002.2 | 1004.9 | measured (stretch) |
| input offset without mismatch, at 0.7 V | at least -0.3, at most 0.3 | -0.89712 | mV | fs_m40 | -0.89712 | -0.26778 | missed (stretch) |
| input offset without mismatch, at 1.1 V | at least -0.3, at most 0.3 | -0.27776 | mV | sf_m40 | -0.27776 | -0.12969 | met (stretch) |
| time from supply ramp to a settled output, IBIAS ramping after VDD | no limit | 1378.8 | ns | tt_m40 | 1367.6 | 1497 | measured (stretch) |
| greater distance of the two start-up orders' final outputs from 0.9 V | at most 1 | 0.1535 | mV | sf_m40 | 0.119 | 0.1535 | met |
| input offset sigma at 0.7 V over 40 fixed-seed mismatch samples | at most 2.5 | 1.9591 | mV | fs_m40, sigma of 40 samples | 1.7411 | 1.9591 | met |
| input offset sigma at 1.1 V over 40 fixed-seed mismatch samples | at most 2.5 | 1.7017 | mV | ff_125, sigma of 40 samples | 1.6598 | 1.7017 | met |
