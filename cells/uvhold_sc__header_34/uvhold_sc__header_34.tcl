# uvhold_sc__header_34 layout

# Set the finger count and sizes
set fingers 34
set discharge_width 0.42

if {$fingers < 1} {
    error "finger count $fingers is not a positive number"
}

# Place the finger columns: contact, gate, contact at a 0.43 um pitch
set pitch 0.43
set array_x 3.10
set gate_offset 0.225
set last_column [expr {$array_x + $fingers * $pitch}]
set right [expr {$last_column + 0.17 + 0.04}]
set sites [expr {int(ceil(($right + $template::edge_diff) / $template::site_width - 1e-9))}]

uv::start_double uvhold_sc__header_34 $sites
uv::supply_ports_double

set row $template::site_height
set vddc_low [uv::half_y bottom $template::vddc_y]
set vddc_high [uv::half_y top $template::vddc_y]

# Run each finger through the whole n-well, under the VPWR rail
set finger_low $template::pdiff_bottom
set finger_high [uv::half_y top $template::pdiff_bottom]
uv::diffusion p [expr {$array_x - 0.04}] $finger_low $right $finger_high

# Draw the gates, joined by a bar below the n-well
set bar_low 1.62
set bar_high 1.80
for {set k 0} {$k < $fingers} {incr k} {
    set x [expr {$array_x + $k * $pitch + $gate_offset}]
    uv::paint poly $x $bar_low [expr {$x + 0.15}] [expr {$finger_high + 0.13}]
    uv::paint pfethvt $x $finger_low [expr {$x + 0.15}] $finger_high
}
uv::paint poly 2.07 $bar_low [expr {$last_column - $pitch + $gate_offset + 0.15}] $bar_high

# Tie the sources to both VDDC tracks, and join the tracks over each source.
# A source column is cut where it meets the VPWR rail, with li1 0.17 um and
# met1 0.14 um clear of the rail on each side.
set rail_li [expr {$template::rail_li_width / 2.0}]
set rail_metal [expr {$template::rail_width / 2.0}]
set li_below [expr {$row - $rail_li - 0.17}]
set li_above [expr {$row + $rail_li + 0.17}]
set metal_below [expr {$row - $rail_metal - 0.14}]
set metal_above [expr {$row + $rail_metal + 0.14}]
set pieces [list \
    [expr {$finger_low - 0.02}] $li_below [expr {$finger_low + 0.06}] [expr {$li_below - 0.08}] \
        [expr {$finger_low + 0.04}] [expr {$metal_below - 0.04}] $vddc_low \
    $li_above [expr {$finger_high + 0.02}] [expr {$li_above + 0.08}] [expr {$finger_high - 0.06}] \
        [expr {$metal_above + 0.04}] [expr {$finger_high - 0.04}] $vddc_high]
for {set k 0} {$k <= $fingers} {incr k 2} {
    set x [expr {$array_x + $k * $pitch}]
    set centre [expr {$x + 0.085}]
    foreach {li_low li_high contact_low contact_high metal_low metal_high via} $pieces {
        uv::paint pdiffc $x $contact_low [expr {$x + 0.17}] $contact_high
        uv::paint locali $x $li_low [expr {$x + 0.17}] $li_high
        uv::paint metal1 [expr {$x - 0.03}] $metal_low [expr {$x + 0.20}] $metal_high
        uv::paint viali $x [expr {$metal_low + 0.06}] [expr {$x + 0.17}] [expr {$metal_high - 0.06}]
        uv::via1_tall $centre $via
    }
    uv::paint metal2 [expr {$centre - 0.13}] $vddc_low [expr {$centre + 0.13}] $vddc_high
}

# Tie the drains straight through to the VPWR rail over li1 and met1
for {set k 1} {$k <= $fingers} {incr k 2} {
    set x [expr {$array_x + $k * $pitch}]
    uv::diffusion_contact p $x $finger_low $finger_high
    uv::paint viali $x [expr {$finger_low + 0.10}] [expr {$x + 0.17}] [expr {$metal_below - 0.06}]
    uv::paint viali $x [expr {$metal_above + 0.06}] [expr {$x + 0.17}] [expr {$finger_high - 0.10}]
    uv::paint metal1 [expr {$x - 0.03}] [expr {$finger_low + 0.04}] [expr {$x + 0.20}] [expr {$finger_high - 0.04}]
}

# Draw the SLEEP buffer in the bottom row: two inverters, each a pfet over an nfet
set n_low 0.36
set n_high 1.01
set p_low $template::pdiff_bottom
set p_high [expr {$p_low + 1.0}]
foreach {left source gate drain} {0.35 0.39 0.615 0.82 1.30 1.34 1.565 1.77} {
    set diff_right [expr {$drain + 0.21}]
    uv::diffusion n $left $n_low $diff_right $n_high
    uv::diffusion p $left $p_low $diff_right $p_high
    uv::gate nfet $gate 0.15 $n_low $n_high
    uv::gate pfethvt $gate 0.15 $p_low $p_high
    uv::paint poly $gate [expr {$n_high + 0.13}] [expr {$gate + 0.15}] [expr {$p_low - 0.13}]
    foreach x [list $source $drain] {
        uv::diffusion_contact n $x $n_low $n_high
        uv::diffusion_contact p $x $p_low $p_high
    }

    # Tie the sources to VGND and to the lower VDDC track
    uv::paint locali $source 0 [expr {$source + 0.17}] [expr {$n_low + 0.04}]
    uv::paint locali $source $p_low [expr {$source + 0.17}] [expr {$vddc_low + 0.17}]
    uv::mcon [expr {$source + 0.085}] $vddc_low
    uv::via1 [expr {$source + 0.085}] $vddc_low

    # Join the drain's two halves
    uv::paint locali $drain [expr {$n_high + 0.02}] [expr {$drain + 0.17}] [expr {$p_low - 0.02}]
}

# Take SLEEP through a poly contact on the first gate
uv::paint poly 0.35 1.365 0.765 1.695
uv::poly_contact 0.485 1.53
uv::paint locali 0.145 1.365 0.57 1.695
uv::pin SLEEP 0 4 input

# Drive the second gate from the first drain
uv::paint poly 1.355 1.205 1.715 1.535
uv::poly_contact 1.49 1.37
uv::paint locali 0.82 1.285 1.575 1.455

# Drive the gate bar from the second drain, which is also SLEEP_ACK
uv::paint poly 2.07 1.59 2.34 1.92
uv::poly_contact 2.205 1.755
uv::paint locali 1.77 1.67 2.29 1.955
uv::pin SLEEP_ACK 4 5 output

# Draw the discharge device beside the buffer, its gate a line from the bar
set d_high [expr {$n_low + $discharge_width}]
uv::diffusion n 2.285 $n_low 2.965 $d_high
uv::gate nfet 2.55 0.15 $n_low $d_high
uv::paint poly 2.55 $d_high 2.70 $bar_high
uv::diffusion_contact n 2.325 $n_low $d_high
uv::diffusion_contact n 2.755 $n_low $d_high

# Tie its source down to VGND and its drain up to the VPWR rail
uv::paint locali 2.325 0 2.495 $d_high
uv::paint locali 2.755 $n_low 2.925 $row
