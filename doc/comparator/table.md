| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock edge to a valid decision, worst of 0.4 mV either way about 0.9 V and 200 mV with the sampled input at 0.7 V and at 1.1 V | at most 3 | 2.0597 | ns | ss_m40 | 1.0522 | 2.0597 | met |
| input offset sigma over 40 fixed-seed mismatch samples | at most 3 | 1.4796 | mV | ss_125, sigma of 40 samples | 1.3656 | 1.4796 | met |
| input-referred noise, rms | at most 450 | 256.93 | uV | ss_125 | 230.78 | 256.93 | met |
| supply energy for each decision | at most 300 | 1287.3 | fJ | fs_125 | 923.19 | 1287.3 | missed (stretch) |
| largest disturbance of the 2 pF input node during a decision | no limit | 33.829 | mV | tt_m40 | 14.508 | 51.218 | measured (stretch) |
| clock edge to a valid decision, worse of 0.4 mV either way about 0.9 V | no limit | 1.6782 | ns | tt_m40 | 1.325 | 2.0597 | measured (stretch) |
| clock edge to a valid decision, 200 mV with INP at 0.7 V | no limit | 1.5495 | ns | tt_m40 | 1.1969 | 1.9112 | measured (stretch) |
| clock edge to a valid decision, 200 mV with INP at 1.1 V | no limit | 1.296 | ns | tt_m40 | 1.0522 | 1.5885 | measured (stretch) |
