kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "spur"
figure = "spur.spur_dbc"
max = -40
unit = "dBc"

[[spec]]
name = "spur_stretch"
figure = "spur.spur_dbc"
max = -45
unit = "dBc"
stretch = true

[[spec]]
name = "duty"
figure = "buffer.duty_pct"
min = 47
max = 53
unit = "%"
samples = 2
