# Header with a gap in its middle VPWR rail
cell = "uvhold_sc__header_34"
fail = ["met1 rail middle"]

[[edit]]
layer = "68/20"
remove = [[0.5, 3.84, 0.6, 4.32]]
