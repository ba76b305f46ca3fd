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

[[corner]]
name = "ff_m40"
process = "ff"
vdd = 1.8
temp = -40

[[corner]]
name = "fs_125"
process = "fs"
vdd = 1.8
temp = 125

[[spec]]
name = "noise_1mhz"
figure = "noise.vn_1mhz_nv"
max = 20
unit = "nV/rtHz"
about = "input-referred noise density at 1 MHz"
cell = "opamp"
stretch = true
corners = ["tt_27", "ss_125"]
reason = "a test case"

[[spec]]
name = "out_min"
figure = "swing.out_min_v"
unit = "V"
about = "lowest output level"
cell = "opamp"
stretch = true
corners = ["tt_27", "ss_125"]
reason = "a test case"
