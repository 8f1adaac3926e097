# NSDM edge one step into the PSDM
cell = "uvhold_sc__inv_1"
fail = ["nsdm"]

[[edit]]
layer = "93/44"
add = [[0.0, 2.04, 1.38, 2.045]]
