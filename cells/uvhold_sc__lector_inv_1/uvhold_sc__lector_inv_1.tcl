# uvhold_sc__lector_inv_1 layout

# Size the leakage-control transistors, as chosen in doc/lector.rst
set lt1_width 1.5
set lt2_length 1.0

# Place the columns: source, A gate, middle node, LT2 gate, drain
set source_x 0.39
set gate_x 0.615
set middle_x 0.82
set lt2_x 1.045
set bottom_drain_x [expr {$lt2_x + $lt2_length + 0.055}]

# Start LT1's taller diffusion 0.075 um clear of MP's poly end (poly.4), and
# set LT1's gate 0.25 um into it (poly.7)
set lt1_diff_x [expr {$gate_x + 0.15 + 0.075}]
set lt1_x [expr {$lt1_diff_x + 0.25}]
set top_drain_x [expr {$lt1_x + 0.15 + 0.055}]
set right [expr {$bottom_drain_x + 0.17 + 0.04}]
set sites [expr {int(ceil(($right + 0.135) / $template::site_width - 1e-9))}]

uv::start uvhold_sc__lector_inv_1 $sites
uv::supply_ports

# Place the pull-down MN and LT2 on one diffusion
set n_bottom 0.36
set n_top 1.01
uv::diffusion n 0.35 $n_bottom $right $n_top
uv::gate nfet $gate_x 0.15 $n_bottom $n_top
uv::gate nfet $lt2_x $lt2_length $n_bottom $n_top
foreach x [list $source_x $middle_x $bottom_drain_x] {
    uv::diffusion_contact n $x $n_bottom $n_top
}

# Place the pull-up MP and the wider LT1
set p_bottom $template::pdiff_bottom
set mp_top [expr {$p_bottom + 1.0}]
set lt1_top [expr {$p_bottom + $lt1_width}]
if {$lt1_width < 1.0 || $lt1_top > $template::pdiff_top + 1e-9} {
    error "LT1 width $lt1_width does not fit one finger above MP's 1.0 um"
}
uv::diffusion p 0.35 $p_bottom [expr {$middle_x + 0.21}] $mp_top
uv::diffusion p $lt1_diff_x $p_bottom [expr {$top_drain_x + 0.21}] $lt1_top
uv::gate pfethvt $gate_x 0.15 $p_bottom $mp_top
uv::gate pfethvt $lt1_x 0.15 $p_bottom $lt1_top
uv::diffusion_contact p $source_x $p_bottom $mp_top
uv::diffusion_contact p $middle_x $p_bottom $mp_top
uv::diffusion_contact p $top_drain_x $p_bottom $lt1_top

# Tie MN to VGND and MP to the VDDC track, never to the VPWR rail
uv::paint locali $source_x 0.0 [expr {$source_x + 0.17}] 0.40
uv::paint locali $source_x $p_bottom [expr {$source_x + 0.17}] [expr {$template::vddc_y + 0.17}]
uv::mcon 0.475 $template::vddc_y
uv::via1 0.475 $template::vddc_y

# Take A through a poly contact
uv::paint poly $gate_x [expr {$n_top + 0.13}] [expr {$gate_x + 0.15}] [expr {$p_bottom - 0.13}]
uv::paint poly 0.35 1.365 0.765 1.695
uv::poly_contact 0.485 1.53
uv::paint locali 0.145 1.365 0.57 1.695
uv::pin A 0 4 input

# Drive LT1's gate from node b
uv::paint poly $lt1_x 1.695 [expr {$lt1_x + 0.15}] [expr {$p_bottom - 0.13}]
uv::poly_contact 1.12 1.86
uv::paint locali $middle_x [expr {$n_top + 0.02}] [expr {$middle_x + 0.17}] 2.025
uv::paint locali $middle_x 1.695 1.205 2.025

# Drive LT2's gate from node a over a met1 jumper
uv::paint poly 1.165 [expr {$n_top + 0.13}] 1.435 1.485
uv::poly_contact 1.30 1.32
uv::mcon [expr {$middle_x + 0.085}] 2.65
uv::mcon 1.30 1.32
uv::paint metal1 0.76 1.205 1.05 2.765
uv::paint metal1 0.76 1.205 1.445 1.435

# Join the drains into Y on the nearest track to the right
set column [expr {int(ceil(($bottom_drain_x + 0.085 - $template::vtrack_first) / $template::vtrack_pitch - 1e-9))}]
set pin_x [template::track_x $column]
uv::paint locali $bottom_drain_x [expr {$n_top + 0.02}] [expr {$bottom_drain_x + 0.17}] 2.455
uv::paint locali $top_drain_x 2.285 [expr {$bottom_drain_x + 0.17}] 2.455
uv::paint locali $bottom_drain_x 1.785 [expr {$pin_x + 0.085}] 1.955
uv::pin Y $column 5 output
