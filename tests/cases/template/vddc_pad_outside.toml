# Met2 pad reaching one step above the VDDC track
cell = "uvhold_sc__inv_1"
fail = ["vddc track"]

[[edit]]
layer = "69/20"
add = [[0.5, 3.2, 0.8, 3.475]]
