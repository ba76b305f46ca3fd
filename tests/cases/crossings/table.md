| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain, by the loop-gain probe | at least 66 | 67.147 | dB | sf_m40 | 67.147 | 74.073 | met |
| unity loop-gain frequency | at least 40 | 43.104 | MHz | fs_m40 | 43.104 | 142.35 | met |
| phase margin by a loop-gain probe | at least 55 | 59.749 | deg | ss_125_rc_low | 59.749 | 85.691 | met |
| 0.4 V step settles to within 0.4 mV | at most 60 | 43.535 | ns | ss_125_rc_high | 32.418 | 43.535 | met |
| rising slew rate | no limit | 63.075 | V/us | ff_m40_rc_high | 53.353 | 76.121 | measured (stretch) |
| falling slew rate | no limit | 37.671 | V/us | ff_m40_rc_high | 36.708 | 49.318 | measured (stretch) |
