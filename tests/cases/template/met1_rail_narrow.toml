# VGND rail one step too narrow
cell = "uvhold_sc__inv_1"
fail = ["met1 rail bottom"]

[[edit]]
layer = "68/20"
remove = [[0.0, 0.235, 1.38, 0.24]]
