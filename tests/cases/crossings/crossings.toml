kind = "models"
kit = "sky130"

[[corner]]
name = "cold"
process = "sf"
vdd = 1.5
temp = -40
params = { vddh = 5.5 }

[[corner]]
name = "hot"
process = "ff"
vdd = 1.95
temp = 125
res = "high"
cap = "high"
params = { vddh = 5.5 }

[[spec]]
name = "delay_rise"
figure = "delay.tpd_rise_ns"
max = 6
unit = "ns"
at = { vdd = 1.5 }

[[spec]]
name = "delay_fall"
figure = "delay.tpd_fall_ns"
max = 6
unit = "ns"
at = { vdd = 1.5 }

[[spec]]
name = "swing_25mhz"
figure = "toggle.missed_half_periods"
max = 0
unit = "half periods"

[[spec]]
name = "device_voltage"
figure = "toggle.device_v_max"
max = 5.5
unit = "V"
