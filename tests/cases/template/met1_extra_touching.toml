# Extra met1 touching the VGND rail
cell = "uvhold_sc__inv_1"
fail = ["met1 rail bottom"]

[[edit]]
layer = "68/20"
add = [[0.5, 0.24, 0.8, 0.6]]
