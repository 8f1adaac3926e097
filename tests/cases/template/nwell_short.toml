# N-well overhang one step short on the right
cell = "uvhold_sc__fill_4"
fail = ["nwell"]

[[edit]]
layer = "64/20"
remove = [[2.025, 2.04, 2.03, 4.27]]
