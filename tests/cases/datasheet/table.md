| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain, by the loop-gain probe | at least 66 | 67.147 | dB | ss_125 | 67.147 | 72.105 | met |
| unity loop-gain frequency | at least 40 | 52.308 | MHz | ss_125 | 52.308 | 99.134 | met |
| phase margin by a loop-gain probe | at least 55 | 58.438 | deg | ss_125 | 58.438 | 70.214 | met |
| 0.4 V step settles to within 0.4 mV | at most 60 | 44.294 | ns | tt_27 | 40.893 | 44.294 | met |
| input offset sigma over 40 fixed-seed mismatch samples | at most 2.5 | 1.7091 | mV | ss_125, sigma of 40 samples | 1.6767 | 1.7091 | met |
| input offset without mismatch | at least -0.3, at most 0.3 | -0.13608 | mV | tt_27 | -0.13608 | 0.12104 | met (stretch) |
| op-amp layout area | at most 20000 | 10840 | um2 | the bounding box of opamp | 10840 | 10840 | met (stretch) |
| rising slew rate | no limit | 64.523 | V/us | tt_27 | 59.486 | 64.523 | measured (stretch) |
| input offset sigma at 0.7 V over 40 fixed-seed mismatch samples | at most 2.5 | 1.959 | mV | ss_125, sigma of 40 samples | 1.7411 | 1.959 | met |
