# Cell boundary missing
cell = "uvhold_sc__fill_1"
fail = ["boundary", "height gds", "width gds", "lef size", "met1 rail bottom", "met1 rail top", "li1 rail bottom", "li1 rail top", "vddc track", "nwell", "nsdm", "psdm", "hvtp"]

[[edit]]
layer = "235/4"
clear = true
