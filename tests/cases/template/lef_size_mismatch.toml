# LEF SIZE two sites wide for a one-site cell
cell = "uvhold_sc__fill_1"
fail = ["lef size"]

[lef]
size = [0.92, 4.08]
