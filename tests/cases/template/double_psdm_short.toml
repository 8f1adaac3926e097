# Header whose p implant stops short of the upper row's implant edge
cell = "uvhold_sc__header_34"
fail = ["psdm"]

[[edit]]
layer = "94/20"
remove = [[0.0, 6.115, 18.4, 6.12]]
