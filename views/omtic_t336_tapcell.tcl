# Tap pitch from LU_a, LU_b = 20.0 um and the tap's tie inset 0.24 um
set tap_cell tap
set tap_max_gap 39.36
