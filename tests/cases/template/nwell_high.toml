# N-well edge one step high
cell = "uvhold_sc__inv_1"
fail = ["nwell"]

[[edit]]
layer = "64/20"
remove = [[-0.19, 2.04, 1.57, 2.045]]
