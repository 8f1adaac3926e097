# uvhold_sc__tap_1 layout

uv::start uvhold_sc__tap_1 1 tap
uv::supply_ports

# Tie the p-well to VGND
uv::paint psubdiff 0.145 0.34 0.315 0.88
uv::paint psubdiffcont 0.145 0.46 0.315 0.76
uv::paint locali 0.145 0.0 0.315 0.84

# Tie the n-well to VDDC
uv::paint nsubdiff 0.145 2.30 0.315 3.70
uv::paint nsubdiffcont 0.145 2.42 0.315 3.58
uv::paint locali 0.145 2.34 0.315 3.66
uv::mcon 0.23 3.23
uv::via1 0.23 3.23
