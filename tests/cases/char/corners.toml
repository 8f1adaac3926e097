# Test corners

kind = "cells"
kit = "sky130"

[spice]
options = "gmin=1e-18"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["build/test_char/lib/test_lector__tt_025C_1v80.lib"]

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100

[[spec]]
name = "leakage"
figure = "leakage.total"
max = 1.0
