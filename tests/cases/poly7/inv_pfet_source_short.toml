# inv_1's pfet source cut to 0.245 um, just under the rule
cell = "uvhold_sc__inv_1"
fail = true
length = 0.245

[[edit]]
layer = "65/20"
remove = [[0.35, 2.40, 0.37, 3.40]]
