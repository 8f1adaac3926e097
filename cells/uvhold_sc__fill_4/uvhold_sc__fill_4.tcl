# uvhold_sc__fill_4 layout

uv::start uvhold_sc__fill_4 4
uv::supply_ports
