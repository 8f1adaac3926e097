# inv_1's nfet drain cut to 0.245 um, just under the rule
cell = "uvhold_sc__inv_1"
fail = true
length = 0.245

[[edit]]
layer = "65/20"
remove = [[1.01, 0.36, 1.03, 1.01]]
