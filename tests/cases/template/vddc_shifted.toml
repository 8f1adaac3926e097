# VDDC track one step high in the tap
cell = "uvhold_sc__tap_1"
fail = ["vddc track"]

[[edit]]
layer = "69/20"
remove = [[0.0, 2.99, 0.46, 2.995]]
add = [[0.0, 3.47, 0.46, 3.475]]
