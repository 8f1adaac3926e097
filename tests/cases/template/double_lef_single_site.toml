# Header whose LEF names the single site
cell = "uvhold_sc__header_34"
fail = ["lef site"]

[lef]
site = "uvhold_site"
