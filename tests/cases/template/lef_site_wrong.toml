# LEF naming the double-height site
cell = "uvhold_sc__fill_1"
fail = ["lef site"]

[lef]
site = "uvhold_site_2x"
