# Cell drawn one step past a whole site
cell = "uvhold_sc__fill_1"
fail = ["width gds", "width lef"]

[[edit]]
layer = "235/4"
add = [[0.46, 0.0, 0.465, 4.08]]

[[edit]]
layer = "68/20"
add = [[0.46, -0.24, 0.465, 0.24], [0.46, 3.84, 0.465, 4.32]]

[[edit]]
layer = "67/20"
add = [[0.46, -0.085, 0.465, 0.085], [0.46, 3.995, 0.465, 4.165]]

[[edit]]
layer = "69/20"
add = [[0.46, 2.99, 0.465, 3.47]]

[[edit]]
layer = "64/20"
add = [[0.65, 2.04, 0.655, 4.27]]

[[edit]]
layer = "93/44"
add = [[0.46, -0.19, 0.465, 2.04]]

[[edit]]
layer = "94/20"
add = [[0.46, 2.04, 0.465, 4.27]]

[[edit]]
layer = "78/44"
add = [[0.46, 2.04, 0.465, 4.08]]

[lef]
size = [0.465, 4.08]
