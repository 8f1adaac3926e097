# uvhold_sc__fill_8 layout

uv::start uvhold_sc__fill_8 8
uv::supply_ports
