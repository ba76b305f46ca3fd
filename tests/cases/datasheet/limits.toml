kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_125"
process = "ss"
vdd = 1.8
temp = 125

[[spec]]
name = "dc_gain"
figure = "loop.gain_db"
min = 66
unit = "dB"
about = "open-loop DC gain, by the loop-gain probe"
cell = "opamp"

[[spec]]
name = "gbw"
figure = "loop.gbw_mhz"
min = 40
unit = "MHz"
about = "unity loop-gain frequency"
cell = "opamp"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "phase margin by a loop-gain probe"
cell = "opamp"

[[spec]]
name = "settling"
figure = "step.settle_ns"
max = 60
unit = "ns"
about = "0.4 V step settles to within 0.4 mV"
cell = "opamp"

[[spec]]
name = "offset_sigma"
figure = "dc.vos_mv"
max = 2.5
unit = "mV"
about = "input offset sigma over 40 fixed-seed mismatch samples"
cell = "opamp"
samples = 40
statistic = "sigma"
corners = ["tt_27", "ss_125"]

[[spec]]
name = "systematic_offset"
figure = "dc.vos_mv"
min = -0.3
max = 0.3
unit = "mV"
about = "input offset without mismatch"
cell = "opamp"
stretch = true

[[spec]]
name = "area"
figure = "opamp.area_um2"
max = 20000
unit = "um2"
about = "op-amp layout area"
stretch = true

[[spec]]
name = "slew_rise"
figure = "step.slew_rise_vus"
unit = "V/us"
about = "rising slew rate"
cell = "opamp"
stretch = true
