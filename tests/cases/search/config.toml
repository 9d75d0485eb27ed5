[[spec]]
name = "noise_demod_held"
figure = "frontend.noise_demod_zf"
max = 237
unit = "zF/rtHz"

[[spec]]
name = "finder_search_residual"
figure = "finder_search.residual_abs_ff"
max = 3.8
unit = "fF"

[[spec]]
name = "finder_search_error"
figure = "finder_search.worst_error_hz"
min = -1
max = 1
unit = "Hz"

[[spec]]
name = "twice"
figure = "finder_search.ring_min_ff"
min = 50

[[spec]]
name = "twice"
figure = "finder_search.ring_max_ff"
max = 120

[[spec]]
name = "flagged"
figure = "finder_search.find_time_ms"
max = true

[[spec]]
name = "negative"
figure = "finder_search.residual_ff"
max = -3.8
