[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27
params = { vrotor = 3.0, fdrive = 28.3e3, cstator = 2e-12 }

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
params = { vrotor = 3.0, fdrive = 28.3e3, cstator = 2e-12 }

[[spec]]
name = "gain"
figure = "frontend.gain_mv_per_ff"
min = 1.6
max = 4.0
unit = "mV/fF"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 40
unit = "uA"
corners = ["typical"]

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -30
max = 30
unit = "mV"
samples = 3
statistic = "3sigma"

[[spec]]
name = "psrr"
figure = "supply.psrr_db"
min = 60
unit = "dB"
samples = 3
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.demod_error_pct"
min = -5
max = 5
unit = "%"
corners = ["typical"]

[[spec]]
name = "dynamic_range"
figure = "model.dr_db"
unit = "dB"
corners = ["typical"]
stretch = true
