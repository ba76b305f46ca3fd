[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 1.8
temp = -40

[[corner]]
name = "ff_125"
process = "ff"
vdd = 1.8
temp = 125

[[spec]]
name = "delay"
figure = "decide.delay_ns"
max = 3
unit = "ns"
about = "clock edge to a valid decision"
cell = "comparator"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 3
unit = "mV"
about = "input offset sigma over 40 fixed-seed mismatch samples"
cell = "comparator"
samples = 40
statistic = "sigma"
corners = ["tt_27", "ff_125"]
reason = "mismatch at two corners of the test case"

[[spec]]
name = "noise"
figure = "cnoise.noise_uv"
max = 450
unit = "uV"
about = "input-referred noise, rms"
cell = "comparator"
corners = ["tt_27", "ss_m40"]
reason = "noise at two corners of the test case"

[[spec]]
name = "output_high"
figure = "decide.output_high_v"
min = 1.7
unit = "V"
about = "level of the high output after a decision"
cell = "comparator"

[[spec]]
name = "energy"
figure = "decide.energy_fj"
max = 300
unit = "fJ"
about = "supply energy for each decision"
cell = "comparator"
stretch = true

[[spec]]
name = "kickback"
figure = "decide.kickback_mv"
unit = "mV"
about = "largest disturbance of the 2 pF input node during a decision"
cell = "comparator"
stretch = true
