| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock edge to a valid decision | at most 3 | 2.06 | ns | ss_m40 | 1.05 | 2.06 | met |
| input offset sigma over 40 fixed-seed mismatch samples | at most 3 | 1.91 | mV | ff_125, sigma of 40 samples | 1.68 | 1.91 | met |
| input-referred noise, rms | at most 450 |  | uV |  |  |  | not measured |
| level of the high output after a decision | at least 1.7 | 1.74 | V | ss_m40 | 1.74 | 1.79 | met |
| supply energy for each decision | at most 300 | 310 | fJ | ff_125 | 240 | 310 | missed (stretch) |
| largest disturbance of the 2 pF input node during a decision | no limit | 27 | mV | tt_27 | 14.5 | 51.2 | measured (stretch) |
| clock edge to a valid decision, 0.4 mV either way | no limit | 1.62 | ns | tt_27 | 1.32 | 2.06 | measured (stretch) |
