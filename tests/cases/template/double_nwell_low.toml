# Header whose n-well reaches below the lower row's well edge
cell = "uvhold_sc__header_34"
fail = ["nwell"]

[[edit]]
layer = "64/20"
add = [[0.0, 2.035, 18.4, 2.04]]
