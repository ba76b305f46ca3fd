include = "tests/cases/stretch/limits.toml"

[[bench]]
name = "noise"
deck = "benches/opamp/noise.spice"

[[bench]]
name = "swing"
deck = "benches/opamp/swing.spice"

[[spec]]
name = "startup_late"
figure = "startup.start_late_ns"
unit = "ns"
about = "time from supply ramp to a settled output, IBIAS ramping after VDD"
cell = "opamp"
stretch = true
