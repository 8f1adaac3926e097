# Well pins of a Magic LEF

# Read the LEF named on the command line
set path [lindex $argv 0]
if {$path eq "" || ![file readable $path]} {
    puts stderr "lef_wells: cannot read LEF '$path'"
    exit 2
}
set handle [open $path]
set lines [split [read $handle] "\n"]
close $handle

# Split the macro into its header, PIN blocks and the rest
set head {}
set tail {}
set pins [dict create]
set state head
foreach line $lines {
    if {$state ne "pin" && [regexp {^  PIN (\S+)} $line -> name]} {
        set state pin
        set body [list $line]
        continue
    }
    switch $state {
        head {
            lappend head $line
        }
        pin {
            lappend body $line
            if {[regexp "^  END $name\$" $line]} {
                dict set pins $name $body
                set state tail
            }
        }
        tail {
            if {[regexp {^  PIN } $line]} {
                puts stderr "lef_wells: unexpected PIN layout in $path"
                exit 1
            }
            lappend tail $line
        }
    }
}
if {[dict size $pins] == 0} {
    puts stderr "lef_wells: no PIN found in $path"
    exit 1
}

# Take the well layer groups out of each pin that is not the well's own
proc take_layer {body layer} {
    set kept {}
    set taken {}
    set inside 0
    foreach line $body {
        if {[regexp {^      LAYER (\S+) ;} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {![regexp {^        } $line]} {
            set inside 0
        }
        if {$inside} {
            lappend taken $line
        } else {
            lappend kept $line
        }
    }
    return [list $kept $taken]
}

# Move the well shapes under their own pins. Magic writes one PIN a net, so
# in the tap, whose wells are tied to VDDC and VGND, VPB and VNB vanish.
foreach {well layer use} {VPB nwell POWER VNB pwell GROUND} {
    if {[dict exists $pins $well]} {
        continue
    }
    set shapes {}
    dict for {name body} $pins {
        lassign [take_layer $body $layer] kept taken
        if {[llength $taken] > 0} {
            dict set pins $name $kept
            set shapes [concat $shapes $taken]
        }
    }
    if {[llength $shapes] == 0} {
        puts stderr "lef_wells: no $layer shape for $well in $path"
        exit 1
    }
    dict set pins $well [concat [list "  PIN $well" "    DIRECTION INOUT ;" "    USE $use ;" "    PORT"] \
        $shapes [list "    END" "  END $well"]]
    puts "lef_wells: moved $layer shapes to PIN $well in $path"
}

# Write the pins back in the schematic's alphabetical order
set handle [open $path w]
puts -nonewline $handle [join $head "\n"]
puts $handle ""
foreach name [lsort [dict keys $pins]] {
    puts $handle [join [dict get $pins $name] "\n"]
}
puts -nonewline $handle [join $tail "\n"]
close $handle
