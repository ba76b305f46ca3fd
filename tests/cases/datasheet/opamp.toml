include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "offset_sigma_low"
figure = "dc.vos_low_mv"
max = 2.5
unit = "mV"
about = "input offset sigma at 0.7 V over 40 fixed-seed mismatch samples"
cell = "opamp"
samples = 40
statistic = "sigma"
corners = ["tt_27", "ss_125"]
