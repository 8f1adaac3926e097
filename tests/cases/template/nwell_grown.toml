# N-well one step past its overhang on three sides
cell = "uvhold_sc__inv_1"
fail = []

[[edit]]
layer = "64/20"
add = [[-0.195, 2.04, 1.575, 4.275]]
