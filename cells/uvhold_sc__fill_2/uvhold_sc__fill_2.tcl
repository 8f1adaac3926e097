# uvhold_sc__fill_2 layout

uv::start uvhold_sc__fill_2 2
uv::supply_ports
