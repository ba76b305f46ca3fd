include = "tests/cases/stretch/opamp.toml"
name = "stretch"

[[spec]]
name = "noise_1mhz_sweep"
figure = "noise.vn_1mhz_nv"
unit = "nV/rtHz"
about = "input-referred noise density at 1 MHz, every corner"
cell = "opamp"
stretch = true

[[spec]]
name = "out_min_sweep"
figure = "swing.out_min_v"
unit = "V"
about = "lowest output level, every corner"
cell = "opamp"
stretch = true
