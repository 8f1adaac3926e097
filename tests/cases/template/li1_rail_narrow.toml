# VPWR li1 rail one step too narrow
cell = "uvhold_sc__fill_1"
fail = ["li1 rail top"]

[[edit]]
layer = "67/20"
remove = [[0.0, 3.995, 0.46, 4.0]]
