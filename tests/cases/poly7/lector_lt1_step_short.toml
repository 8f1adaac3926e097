# lector_inv_1's node a diffusion above MP cut to 0.245 um beside LT1's gate,
# short along part of the gate's side only
cell = "uvhold_sc__lector_inv_1"
fail = true
length = 0.245

[[edit]]
layer = "65/20"
remove = [[0.84, 3.22, 0.845, 3.72]]
