# Extra met1 one step clear of the VGND rail
cell = "uvhold_sc__inv_1"
fail = []

[[edit]]
layer = "68/20"
add = [[0.5, 0.245, 0.8, 0.6]]
