# uvhold layout procedures

source [file join [file dirname [info script]] .. tech template.tcl]

namespace eval uv {
    variable cell  ""
    variable width 0.0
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

# Label the recorded ports, numbered in alphabetical order as the schematic lists them
proc uv::label_ports {} {
    variable ports
    set index 0
    foreach entry [lsort -index 0 $ports] {
        lassign $entry name layer x1 y1 x2 y2 use direction
        uv::box $x1 $y1 $x2 $y2
        magic::label $name c $layer
        magic::port make [incr index]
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

# Start a cell of SITES sites and draw its template frame
proc uv::start {name sites {implants row}} {
    variable cell
    variable width
    variable hints
    variable ports
    variable units_per_um
    set cell $name
    set width [template::cell_width $sites]
    set hints {}
    set ports {}

    magic::drc off
    magic::snap internal
    magic::load $name -force
    magic::box 0um 0um 1um 1um
    set units_per_um [lindex [magic::box values] 2]
    uv::frame $implants
}

# Draw rails, the VDDC track, wells and implants across the cell
proc uv::frame {implants} {
    variable width
    set height $template::site_height
    set rail [expr {$template::rail_width / 2.0}]
    set li [expr {$template::rail_li_width / 2.0}]
    set mcon [expr {$template::mcon_size / 2.0}]

    # Paint rails on met1 and li1
    foreach y [list 0.0 $height] {
        uv::paint metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
        uv::paint locali 0 [expr {$y - $li}] $width [expr {$y + $li}]
        for {set x $template::vtrack_first} {$x < $width} {set x [expr {$x + $template::mcon_pitch}]} {
            uv::paint viali [expr {$x - $mcon}] [expr {$y - $mcon}] [expr {$x + $mcon}] [expr {$y + $mcon}]
        }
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

# Write the mag, GDS and LEF views of the cell into DIRECTORY
proc uv::finish {directory} {
    variable cell
    variable width
    variable hints

    uv::label_ports

    # Set the abutment box and LEF properties
    uv::box 0 0 $width $template::site_height
    magic::property FIXED_BBOX [magic::box values]
    magic::property LEFclass CORE
    magic::property LEFsite $template::site_name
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
