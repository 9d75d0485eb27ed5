[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "phase_margin_dm"
figure = "loop.pm_dm_deg"
min = 55
unit = "deg"

[[spec]]
name = "phase_margin_cm"
figure = "loop.pm_cm_deg"
min = 55
unit = "deg"
