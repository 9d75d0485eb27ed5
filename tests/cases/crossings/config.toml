include = "limits.toml"

[[corner]]
name = "cold"
process = "ss"
vdd = 3.0
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "hot"
process = "ss"
vdd = 3.0
temp = 85
res = "bcs"
cap = "bcs"

[[spec]]
name = "phase_margin_dm_schematic"
figure = "loop.pm_dm_deg"
min = 60
unit = "deg"
