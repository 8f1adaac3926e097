# Extra li1 joined to the VGND rail
cell = "uvhold_sc__fill_2"
fail = []

[[edit]]
layer = "67/20"
add = [[0.2, 0.085, 0.5, 0.6]]
