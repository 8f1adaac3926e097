# N-well edge one step low
cell = "uvhold_sc__inv_1"
fail = ["nwell"]

[[edit]]
layer = "64/20"
add = [[-0.19, 2.035, 1.57, 2.04]]
