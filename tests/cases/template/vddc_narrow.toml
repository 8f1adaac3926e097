# VDDC track one step too narrow
cell = "uvhold_sc__inv_1"
fail = ["vddc track"]

[[edit]]
layer = "69/20"
remove = [[0.0, 3.465, 1.38, 3.47]]
