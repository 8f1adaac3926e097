# uvhold layout procedures

source [file join [file dirname [info script]] .. tech template.tcl]

namespace eval uv {
    variable cell  ""
    variable width 0.0
    variable height 0.0
    variable site ""
    variable hints {}
    variable ports {}
    variable units_per_um 0
}

# Draw a box in microns. Magic's commands are called as magic::NAME
# throughout, because the global names return an empty error inside a
# namespace procedure.
proc uv::box {x1 y1 x2 y2} {
    magic::box ${x1}um ${y1}um ${x2}um ${y2}um
}

# Paint LAYER over a box in microns
proc uv::paint {layer x1 y1 x2 y2} {
    uv::box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# Convert microns to internal units
proc uv::internal {value} {
    variable units_per_um
    return [expr {round($value * $units_per_um)}]
}

# Add a mask-hint rectangle for a generated layer (NSDM, PSDM, HVTP)
proc uv::hint {layer x1 y1 x2 y2} {
    variable hints
    foreach value [list $x1 $y1 $x2 $y2] {
        dict lappend hints $layer [uv::internal $value]
    }
}

# Record a port on LAYER over a box, with its use and direction
proc uv::port {name layer x1 y1 x2 y2 use direction} {
    variable ports
    lappend ports [list $name $layer $x1 $y1 $x2 $y2 $use $direction]
}

# Label the recorded ports, numbered in alphabetical order as the schematic
# lists them. A port drawn in several pieces keeps one number, so that Magic
# writes it as one LEF pin.
proc uv::label_ports {} {
    variable ports
    set index 0
    set numbers [dict create]
    foreach entry [lsort -index 0 $ports] {
        lassign $entry name layer x1 y1 x2 y2 use direction
        if {![dict exists $numbers $name]} {
            dict set numbers $name [incr index]
        }
        uv::box $x1 $y1 $x2 $y2
        magic::label $name c $layer
        magic::port make [dict get $numbers $name]
        magic::port use $use
        magic::port class $direction
    }
}

# Label a signal pin of 0.17 um square on li1, centred on track crossing
proc uv::pin {name column row direction} {
    set x [template::track_x $column]
    set y [template::track_y $row]
    set half 0.085
    uv::port $name locali [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}] signal $direction
}

# Paint a rail across the cell at height Y: met1 over li1, with mcons between
proc uv::rail {y} {
    variable width
    set rail [expr {$template::rail_width / 2.0}]
    set li [expr {$template::rail_li_width / 2.0}]
    set mcon [expr {$template::mcon_size / 2.0}]
    uv::paint metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
    uv::paint locali 0 [expr {$y - $li}] $width [expr {$y + $li}]
    for {set x $template::vtrack_first} {$x < $width} {set x [expr {$x + $template::mcon_pitch}]} {
        uv::paint viali [expr {$x - $mcon}] [expr {$y - $mcon}] [expr {$x + $mcon}] [expr {$y + $mcon}]
    }
}

# Open cell NAME of SITES sites on a site of HEIGHT, named SITE_NAME
proc uv::open {name sites row_height site_name} {
    variable cell
    variable width
    variable hints
    variable ports
    variable units_per_um
    variable height
    variable site
    set cell $name
    set width [template::cell_width $sites]
    set height $row_height
    set site $site_name
    set hints {}
    set ports {}

    magic::drc off
    magic::snap internal
    magic::load $name -force
    magic::box 0um 0um 1um 1um
    set units_per_um [lindex [magic::box values] 2]
}

# Start a cell of SITES sites and draw its template frame
proc uv::start {name sites {implants row}} {
    uv::open $name $sites $template::site_height $template::site_name
    uv::frame $implants
}

# Draw rails, the VDDC track, wells and implants across the cell
proc uv::frame {implants} {
    variable width
    set height $template::site_height

    # Paint rails on met1 and li1
    foreach y [list 0.0 $height] {
        uv::rail $y
    }

    # Paint the VDDC track on met2
    set half [expr {$template::vddc_width / 2.0}]
    uv::paint metal2 0 [expr {$template::vddc_y - $half}] $width [expr {$template::vddc_y + $half}]

    # Paint the n-well from its edge past the top
    set over $template::nwell_overhang
    uv::paint nwell [expr {-$over}] $template::nwell_y [expr {$width + $over}] [expr {$height + $over}]

    # Paint the p-well below it, for the VNB label
    uv::paint pwell 0 0 $width $template::nwell_y

    # Add implant hints, with islands around the well ties in a tap
    set over $template::implant_overhang
    set top [expr {$height + $over}]
    if {$implants eq "tap"} {
        set ptap $template::tap_ptap_top
        set ntap [expr {$height - $over}]
        uv::hint NSDM 0 [expr {-$over}] $width $over
        uv::hint PSDM 0 $over $width $ptap
        uv::hint NSDM 0 $ptap $width $ntap
        uv::hint PSDM 0 $ntap $width $top
    } else {
        uv::hint NSDM 0 [expr {-$over}] $width $template::implant_y
        uv::hint PSDM 0 $template::implant_y $width $top
    }

    # Add the high-threshold band
    uv::hint HVTP 0 $template::hvtp_y $width $height
}

# Start a cell of SITES sites on the double site: an R0 row under a flipped
# one, so VGND lies on both long edges and VPWR in the middle
proc uv::start_double {name sites} {
    uv::open $name $sites $template::site2_height $template::site2_name
    uv::frame_double
}

# Return the y in a double cell of a feature at height Y of a single row, in
# the bottom row or in the flipped top row
proc uv::half_y {half y} {
    if {$half eq "bottom"} {
        return $y
    }
    return [expr {$template::site2_height - $y}]
}

# Draw the rails, both VDDC tracks, the wells and implants of a double cell
proc uv::frame_double {} {
    variable width
    set row $template::site_height
    set top $template::site2_height

    # Paint the rails on met1 and li1
    foreach y [list 0.0 $row $top] {
        uv::rail $y
    }

    # Paint the VDDC tracks on met2
    set half [expr {$template::vddc_width / 2.0}]
    foreach side {bottom top} {
        set y [uv::half_y $side $template::vddc_y]
        uv::paint metal2 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }

    # Paint one n-well over the middle and the p-wells along the edges
    set over $template::nwell_overhang
    set low [uv::half_y bottom $template::nwell_y]
    set high [uv::half_y top $template::nwell_y]
    uv::paint nwell [expr {-$over}] $low [expr {$width + $over}] $high
    uv::paint pwell 0 0 $width $low
    uv::paint pwell 0 $high $width $top

    # Add the implant and high-threshold hints
    set over $template::implant_overhang
    set middle_low [uv::half_y bottom $template::implant_y]
    set middle_high [uv::half_y top $template::implant_y]
    uv::hint NSDM 0 [expr {-$over}] $width $middle_low
    uv::hint PSDM 0 $middle_low $width $middle_high
    uv::hint NSDM 0 $middle_high $width [expr {$top + $over}]
    uv::hint HVTP 0 [uv::half_y bottom $template::hvtp_y] $width [uv::half_y top $template::hvtp_y]
}

# Label the supply ports of a double cell
proc uv::supply_ports_double {} {
    variable width
    set row $template::site_height
    set top $template::site2_height
    set rail [expr {$template::rail_width / 2.0}]
    set half [expr {$template::vddc_width / 2.0}]
    uv::port VPWR metal1 0 [expr {$row - $rail}] $width [expr {$row + $rail}] power inout
    foreach y [list 0.0 $top] {
        uv::port VGND metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}] ground inout
    }
    foreach side {bottom top} {
        set y [uv::half_y $side $template::vddc_y]
        uv::port VDDC metal2 0 [expr {$y - $half}] $width [expr {$y + $half}] power inout
    }

    # Keep the well labels clear of the rail labels, since Magic sets a port's
    # use and class only where one label lies under the box
    uv::port VPB nwell 0.0 [expr {$row - 1.68}] 0.17 [expr {$row - 1.51}] power inout
    uv::port VNB pwell 0.0 0.30 0.17 0.47 ground inout
    uv::port VNB pwell 0.0 [expr {$top - 0.47}] 0.17 [expr {$top - 0.30}] ground inout
}

# Label the supply ports of the frame
proc uv::supply_ports {} {
    variable width
    set height $template::site_height
    set rail [expr {$template::rail_width / 2.0}]
    set half [expr {$template::vddc_width / 2.0}]
    uv::port VGND metal1 0 [expr {-$rail}] $width $rail ground inout
    uv::port VPWR metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}] power inout
    uv::port VDDC metal2 0 [expr {$template::vddc_y - $half}] $width [expr {$template::vddc_y + $half}] power inout
    uv::port VPB nwell 0.0 [expr {$height - 0.17}] 0.17 $height power inout
    uv::port VNB pwell 0.0 0.0 0.17 0.17 ground inout
}

# Paint a diffusion of KIND (n or p) over a box
proc uv::diffusion {kind x1 y1 x2 y2} {
    uv::paint ${kind}diff $x1 $y1 $x2 $y2
}

# Paint a gate of length L at X across diffusion Y1 to Y2
proc uv::gate {device x length y1 y2} {
    set x2 [expr {$x + $length}]
    uv::paint poly $x [expr {$y1 - 0.13}] $x2 [expr {$y2 + 0.13}]
    uv::paint $device $x $y1 $x2 $y2
}

# Paint a diffusion contact column at X across diffusion Y1 to Y2
proc uv::diffusion_contact {kind x y1 y2} {
    set x2 [expr {$x + 0.17}]
    uv::paint ${kind}diffc $x [expr {$y1 + 0.06}] $x2 [expr {$y2 - 0.06}]
    uv::paint locali $x [expr {$y1 - 0.02}] $x2 [expr {$y2 + 0.02}]
}

# Paint a poly contact centred at X Y with its poly and li1 pads
proc uv::poly_contact {x y} {
    set x1 [expr {$x - 0.085}]
    set y1 [expr {$y - 0.085}]
    set x2 [expr {$x + 0.085}]
    set y2 [expr {$y + 0.085}]
    uv::paint poly [expr {$x1 - 0.05}] [expr {$y1 - 0.08}] [expr {$x2 + 0.05}] [expr {$y2 + 0.08}]
    uv::paint locali $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
    uv::paint polycont $x1 $y1 $x2 $y2
}

# Paint an mcon centred at X Y with its met1 pad
proc uv::mcon {x y} {
    uv::paint metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    uv::paint viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Paint a via1 centred at X Y with its met1 and met2 pads
proc uv::via1 {x y} {
    uv::paint metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    uv::paint metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]

    # Paint the cut with its 0.055 um border, which Magic draws as part of via1
    uv::paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Paint a via1 centred at X Y, its pads long in y, for a column of 0.43 um pitch
proc uv::via1_tall {x y} {
    uv::paint metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    uv::paint metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    uv::paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Write the mag, GDS and LEF views of the cell into DIRECTORY
proc uv::finish {directory} {
    variable cell
    variable width
    variable height
    variable site
    variable hints

    uv::label_ports

    # Set the abutment box and LEF properties
    uv::box 0 0 $width $height
    magic::property FIXED_BBOX [magic::box values]
    magic::property LEFclass CORE
    magic::property LEFsite $site
    magic::property LEFsymmetry "X Y"
    dict for {layer values} $hints {
        magic::property MASKHINTS_$layer [join $values " "]
    }

    # Write the views from inside the mag folder, since Magic names the cell after the path it is saved to
    set directory [file normalize $directory]
    foreach sub {mag gds lef} {
        file mkdir [file join $directory $sub]
    }
    cd [file join $directory mag]
    magic::save $cell
    magic::gds write [file join $directory gds $cell.gds]
    magic::lef write [file join $directory lef $cell.lef]
}
