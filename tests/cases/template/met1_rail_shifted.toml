# VPWR rail one step high
cell = "uvhold_sc__inv_1"
fail = ["met1 rail top"]

[[edit]]
layer = "68/20"
remove = [[0.0, 3.84, 1.38, 3.845]]
add = [[0.0, 4.32, 1.38, 4.325]]
