# uvhold_sc__fill_1 layout

uv::start uvhold_sc__fill_1 1
uv::supply_ports
