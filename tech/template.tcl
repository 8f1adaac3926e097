# uvhold cell template

namespace eval template {
    # Sites
    variable site_name      uvhold_site
    variable site_width     0.46
    variable site_height    4.08
    variable site2_name     uvhold_site_2x
    variable site2_height   8.16

    # Routing tracks
    variable htrack_count   12
    variable htrack_pitch   0.34
    variable htrack_first   0.17
    variable vtrack_pitch   0.46
    variable vtrack_first   0.23

    # Supply rails (met1, with li1 and mcon below)
    variable rail_width     0.48
    variable rail_li_width  0.17
    variable mcon_size      0.17
    variable mcon_pitch     0.46

    # Always-on supply track (met2)
    variable vddc_y         3.23
    variable vddc_width     0.48

    # Wells and implants
    variable nwell_y        2.04
    variable nwell_overhang 0.19
    variable implant_y      2.04
    variable implant_overhang 0.19
    variable hvtp_y         2.04

    # P-diffusion window of a single finger: the n-well edge plus its 0.18 um
    # enclosure, up to where a contact's li1 stays 0.17 um below the VPWR rail's
    variable pdiff_bottom   2.22
    variable pdiff_top      3.75

    # Least distance from a cell side, half of each layer's spacing
    variable edge_diff      0.135
    variable edge_poly      0.105
    variable edge_li        0.085
    variable edge_met1      0.07

    # Tap cell p-tap island top and tap pitch
    variable tap_ptap_top   1.02
    variable tap_pitch_sites 56
}

# Return the y centre of horizontal track INDEX (0 at the bottom)
proc template::track_y {index} {
    variable htrack_first
    variable htrack_pitch
    return [expr {$htrack_first + $index * $htrack_pitch}]
}

# Return the x centre of vertical track INDEX (0 at the left)
proc template::track_x {index} {
    variable vtrack_first
    variable vtrack_pitch
    return [expr {$vtrack_first + $index * $vtrack_pitch}]
}

# Return the width of a cell of SITES sites
proc template::cell_width {sites} {
    variable site_width
    return [expr {$sites * $site_width}]
}

# Print every value as NAME=VALUE for other tools
proc template::dump {} {
    foreach name [lsort [info vars ::template::*]] {
        puts "[namespace tail $name]=[set $name]"
    }
}
