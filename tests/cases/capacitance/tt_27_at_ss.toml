[[corner]]
name = "tt_27"
process = "ss"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_m40"
process = "ff"
vdd = 1.8
temp = -40
