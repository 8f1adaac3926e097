# Met2 pad one step clear of the VDDC track
cell = "uvhold_sc__inv_1"
fail = []

[[edit]]
layer = "69/20"
add = [[0.5, 3.475, 0.8, 3.8]]
