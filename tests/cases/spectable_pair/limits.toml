# Limits of the spectable pair: a min row, a max row, a mismatch row of 2 samples, a stretch row,
# a row with schematic values only and a row with none
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {iref_scale = 1.0}

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 14
unit = "dB"

[[spec]]
name = "loss"
figure = "sp.s11_max_db"
max = -10
unit = "dB"

[[spec]]
name = "imbalance_mc"
figure = "sp.gain_imbalance_db"
max = 0.5
unit = "dB"
samples = 2

[[spec]]
name = "ip3"
figure = "twotone.iip3_dbm"
min = -8
unit = "dBm"
stretch = true

[[spec]]
name = "vce"
figure = "op.vce_max_v"
max = 1.5
unit = "V"

[[spec]]
name = "mu"
figure = "sp.mu_min"
min = 1
