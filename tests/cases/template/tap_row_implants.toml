# Tap drawn with row implants
cell = "uvhold_sc__tap_1"
fail = ["nsdm", "psdm"]

[[edit]]
layer = "93/44"
clear = true
add = [[0.0, -0.19, 0.46, 2.04]]

[[edit]]
layer = "94/20"
clear = true
add = [[0.0, 2.04, 0.46, 4.27]]
