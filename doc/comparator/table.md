| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock edge to a valid decision, worst of 0.4 mV either way about 0.9 V and 200 mV with the sampled input at 0.7 V and at 1.1 V | at most 3 | 2.0618 | ns | ss_m40 | 1.0494 | 2.0618 | met |
| input offset sigma over 40 fixed-seed mismatch samples | at most 3 |  | mV |  |  |  | not measured |
| input-referred noise, rms | at most 450 |  | uV |  |  |  | not measured |
| supply energy for each decision | at most 300 | 1287.5 | fJ | fs_125 | 924.63 | 1287.5 | missed (stretch) |
| largest disturbance of the 2 pF input node during a decision | no limit | 33.796 | mV | tt_m40 | 14.492 | 51.212 | measured (stretch) |
| clock edge to a valid decision, worse of 0.4 mV either way about 0.9 V | no limit | 1.6815 | ns | tt_m40 | 1.3215 | 2.0618 | measured (stretch) |
| clock edge to a valid decision, 200 mV with INP at 0.7 V | no limit | 1.5421 | ns | tt_m40 | 1.187 | 1.8979 | measured (stretch) |
| clock edge to a valid decision, 200 mV with INP at 1.1 V | no limit | 1.2964 | ns | tt_m40 | 1.0494 | 1.5909 | measured (stretch) |
