# HVTP band missing
cell = "uvhold_sc__inv_1"
fail = ["hvtp"]

[[edit]]
layer = "78/44"
clear = true
