# Via landing pad inside the VDDC track
cell = "uvhold_sc__inv_1"
fail = []

[[edit]]
layer = "69/20"
add = [[0.5, 2.99, 0.8, 3.47]]
