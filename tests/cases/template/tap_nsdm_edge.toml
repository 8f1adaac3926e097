# Tap n-tap NSDM island one step short at the top
cell = "uvhold_sc__tap_1"
fail = ["nsdm"]

[[edit]]
layer = "93/44"
remove = [[0.0, 3.885, 0.46, 3.89]]
