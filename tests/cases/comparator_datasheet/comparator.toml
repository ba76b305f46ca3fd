include = "comparator.limits.toml"

[[spec]]
name = "delay_small"
figure = "decide.delay_small_ns"
unit = "ns"
about = "clock edge to a valid decision, 0.4 mV either way"
cell = "comparator"
stretch = true
