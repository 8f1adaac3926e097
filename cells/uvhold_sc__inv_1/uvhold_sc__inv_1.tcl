# uvhold_sc__inv_1 layout

uv::start uvhold_sc__inv_1 3
uv::supply_ports

# Place the NMOS and PMOS
uv::diffusion n 0.35 0.36 1.03 1.01
uv::diffusion p 0.35 2.40 1.03 3.40
uv::gate nfet 0.615 0.15 0.36 1.01
uv::gate pfethvt 0.615 0.15 2.40 3.40
uv::paint poly 0.615 1.01 0.765 2.40

# Contact sources and drains
foreach {kind y1 y2} {n 0.36 1.01 p 2.40 3.40} {
    uv::diffusion_contact $kind 0.39 $y1 $y2
    uv::diffusion_contact $kind 0.82 $y1 $y2
}

# Tie sources to the rails
uv::paint locali 0.39 0.0 0.56 0.40
uv::paint locali 0.39 3.38 0.56 4.08

# Take A through a poly contact
uv::paint poly 0.35 1.365 0.765 1.695
uv::poly_contact 0.485 1.53
uv::paint locali 0.145 1.365 0.57 1.695
uv::pin A 0 4 input

# Join the drains into Y
uv::paint locali 0.82 1.00 0.99 2.42
uv::paint locali 0.82 1.70 1.235 2.04
uv::pin Y 2 5 output
