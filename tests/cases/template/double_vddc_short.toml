# Header whose lower VDDC track stops short of the left side
cell = "uvhold_sc__header_34"
fail = ["vddc track bottom"]

[[edit]]
layer = "69/20"
remove = [[0.0, 2.99, 0.005, 3.47]]
