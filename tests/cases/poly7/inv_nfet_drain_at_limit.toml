# inv_1's nfet drain cut to 0.25 um, the rule itself
cell = "uvhold_sc__inv_1"
fail = false

[[edit]]
layer = "65/20"
remove = [[1.015, 0.36, 1.03, 1.01]]
