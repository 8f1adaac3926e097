# Cell boundary one step too high
cell = "uvhold_sc__inv_1"
fail = ["height gds", "lef size"]

[[edit]]
layer = "235/4"
add = [[0.0, 4.08, 1.38, 4.085]]
