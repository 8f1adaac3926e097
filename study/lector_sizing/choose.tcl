# LECTOR sizing choice

source [file join [file dirname [file normalize [info script]]] .. .. tech template.tcl]

namespace eval lector {
    # Keep LT1 to one finger of the template's p-diffusion window
    variable one_finger [format %.3f [expr {$::template::pdiff_top - $::template::pdiff_bottom}]]
    variable limit 1.1
    variable corners {tt ss}
    variable corner tt
    variable load 20f
}

# Return a figure from the results, raising an error unless it is a positive number
proc lector::figure {results keys index} {
    if {![dict exists $results {*}$keys]} {
        error "no figure for [join $keys { }] in the results"
    }
    set figures [dict get $results {*}$keys]
    if {$index >= [llength $figures]} {
        error "[join $keys { }] holds '$figures', too few figures"
    }
    set value [lindex $figures $index]
    if {![string is double -strict $value] || [string trim $value] ne $value
            || !($value > 0 && $value < Inf)} {
        error "[join $keys { }] figure $index is '$value', not a positive number"
    }
    return $value
}

# Return the mean leakage of A=0 and A=1 at one point
proc lector::mean_leakage {results corner point} {
    set a0 [figure $results [list $corner leak $point] 0]
    set a1 [figure $results [list $corner leak $point] 1]
    expr {($a0 + $a1) / 2.0}
}

# Return the least mean leakage over the points at one corner
proc lector::least_leakage {results points corner} {
    if {![llength $points]} {
        error "no points to choose from"
    }
    set least {}
    foreach point $points {
        set value [mean_leakage $results $corner $point]
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return $least
}

# Return the one-finger point with the least settling time within the leakage limit
proc lector::choose {results points} {
    variable one_finger
    variable limit
    variable corners
    variable corner
    variable load

    # Find the least mean leakage at each corner
    set floor {}
    foreach name $corners {
        dict set floor $name [least_leakage $results $points $name]
    }

    # Keep the fastest eligible point
    set best {}
    set fastest {}
    foreach point $points {
        set width [lindex $point 1]
        if {![string is double -strict $width]} {
            error "LT1 width '$width' of point '$point' is not a number"
        }
        set eligible [expr {$width <= $one_finger}]
        foreach name $corners {
            if {[mean_leakage $results $name $point] > $limit * [dict get $floor $name]} {
                set eligible 0
            }
        }
        set t90 [figure $results [list $corner tran [concat $point $load]] 2]
        if {$eligible && ($best eq "" || $t90 < $fastest)} {
            set best $point
            set fastest $t90
        }
    }
    return $best
}
