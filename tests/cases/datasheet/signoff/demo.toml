include = "signoff/demo.limits.toml"

[[cell]]
name = "demo_cell_a"
layout = "build/layout/demo_cell_a.gds"

[[spec]]
name = "follow"
figure = "ramp.follow_ns"
max = 500
unit = "ns"
