# Cell one step too high in the GDS and the LEF
cell = "uvhold_sc__inv_1"
fail = ["height gds", "height lef"]

[[edit]]
layer = "235/4"
add = [[0.0, 4.08, 1.38, 4.085]]

[lef]
size = [1.38, 4.085]
