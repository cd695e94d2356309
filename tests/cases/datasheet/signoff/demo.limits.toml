kind = "models"
kit = "nokit"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.8
temp = 27
params = { vddh = 5.0 }

[[corner]]
name = "slow"
process = "ss"
vdd = 1.5
temp = -40
res = "high"
params = { vddh = 4.5 }

[[spec]]
name = "delay"
figure = "delay.tpd_ns"
max = 6
unit = "ns"
at = { vdd = 1.5 }

[[spec]]
name = "slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["typ"]

[[spec]]
name = "spread"
figure = "mismatch.tpd_max_ns"
max = 10
unit = "ns"
samples = 3
corners = ["slow"]

[[spec]]
name = "swing"
figure = "toggle.missed"
max = 0
unit = "half periods"

[[spec]]
name = "agreement"
figure = "model.delay_error_pct"
max = 15
unit = "%"

[[spec]]
name = "leakage"
figure = "idle.ivddl_ua"
unit = "uA"
corners = ["slow"]
stretch = true
