[[spec]]
name = "noise_demod_held"
max = 237 zF
