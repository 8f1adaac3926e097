# Kit cell RC extraction

proc say {text} {
    puts "kit_rc: $text"
    flush stdout
}

proc fail {text} {
    puts "kit_rc: error: $text"
    flush stdout
    exit 1
}

# Read a SPICE file as logical lines, joining continuations
proc spice_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Return the ports and body lines of one subcircuit, or an empty list
proc subcircuit {path cell} {
    set ports {}
    set body {}
    set inside 0
    set found 0
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {!$inside && $key eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
            set found 1
        } elseif {$inside && $key eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {!$found} { return {} }
    return [list $ports $body]
}

# Describe a transistor by model, nets and geometry, with the resistor pieces folded back to their net
proc transistor_key {line} {
    set words [regexp -all -inline {\S+} $line]
    set nets {}
    foreach net [lrange $words 1 4] {
        lappend nets [regsub {(\.|__)[tn][0-9]+$} $net ""]
    }
    lassign $nets drain gate source bulk
    set model [lindex $words 5]
    array set value {}
    foreach pair [lrange $words 6 end] {
        lassign [split $pair =] name number
        set value([string tolower $name]) $number
    }
    foreach name {w l ad pd as ps} {
        if {![info exists value($name)]} { return "" }
    }
    set ends [lsort [list "$drain $value(ad) $value(pd)" "$source $value(as) $value(ps)"]]
    return "$model g=$gate b=$bulk w=$value(w) l=$value(l) [join $ends { / }]"
}

proc transistor_keys {body} {
    set keys {}
    foreach line $body {
        if {[string match -nocase "x*" $line]} {
            set key [transistor_key $line]
            if {$key eq ""} { fail "unparsed transistor line: $line" }
            lappend keys $key
        }
    }
    return [lsort $keys]
}

# Read a SPICE value with its scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+0-9.eE]+?)(t|g|meg|k|m|u|n|p|f|a)?$} $text -> mantissa suffix] || ![string is double -strict $mantissa]} {
        fail "unparsed value: $text"
    }
    if {$suffix eq ""} { return $mantissa }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Add up the capacitors of a netlist body, in fF
proc capacitance {body} {
    set total 0.0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase "c*" [lindex $words 0]]} {
            set total [expr {$total + [spice_number [lindex $words 3]] * 1e15}]
        }
    }
    return $total
}

if {[catch {
    crashbackups stop
    drc off

    # Check the inputs
    foreach name {PDK_ROOT KIT_RC_CELL KIT_RC_OUT KIT_RC_REFERENCE} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    }
    set cell $::env(KIT_RC_CELL)
    set out [file normalize $::env(KIT_RC_OUT)]
    set references [lmap path $::env(KIT_RC_REFERENCE) { file normalize $path }]
    set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
    set gds $kit/gds/sky130_fd_sc_hd.gds
    set kit_spice $kit/spice/sky130_fd_sc_hd.spice
    foreach path [concat [list $gds $kit_spice] $references] {
        if {![file readable $path]} { fail "$path not found" }
    }
    file mkdir $out

    # Take the port order from the kit's netlist
    set entry [subcircuit $kit_spice $cell]
    if {$entry eq ""} { fail "no .subckt $cell in $kit_spice" }
    set kit_ports [lindex $entry 0]
    say "$cell: kit ports $kit_ports"

    # Read the kit's layout of the cell
    gds readonly true
    gds read $gds
    if {[cellname list exists $cell] eq 0} { fail "$cell is not in $gds" }
    load $cell
    select top cell
    expand

    # Check the layout's ports against the kit's, then number them in the kit's order
    set layout_ports {}
    set index [port first]
    while {$index != -1} {
        lappend layout_ports [port $index name]
        set index [port $index next]
    }
    if {[lsort $layout_ports] ne [lsort $kit_ports]} {
        fail "$cell: layout ports {$layout_ports} differ from the kit's {$kit_ports}"
    }
    set index 1
    foreach name $kit_ports {
        port $name index $index
        incr index
    }

    # Extract with resistance in the output folder
    cd $out
    say "$cell: extracting with resistance into $out"
    extract do local
    extract all
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $cell.magic.spice

    # Read Magic's netlist
    set entry [subcircuit $out/$cell.magic.spice $cell]
    if {$entry eq ""} { fail "no .subckt $cell in $out/$cell.magic.spice" }
    lassign $entry ports body
    if {$ports ne $kit_ports} { fail "$cell: extracted ports {$ports} are not in the kit's order {$kit_ports}" }

    # Rename the resistor pieces NET.tN to NET__tN, as signoff names them in the header
    set kept {}
    set names {}
    array set renamed {}
    set resistors 0
    set capacitors 0
    set dropped 0
    foreach line $body {
        set words [regexp -all -inline {\S+} [regsub {\$.*$} $line ""]]
        if {[llength $words] == 0 || [string match "\\**" [lindex $words 0]]} { continue }
        set kind [string tolower [string index [lindex $words 0] 0]]
        switch -- $kind {
            x { set count 4 }
            r - c { set count 2 }
            default { fail "$cell: unexpected line in Magic's netlist: $line" }
        }
        if {$kind eq "c" && [llength $words] != 4} { fail "$cell: unparsed capacitor line: $line" }
        if {$kind eq "r" && [llength $words] != 4} { fail "$cell: unparsed resistor line: $line" }

        # Drop capacitors of zero, as signoff does
        if {$kind eq "c" && [lindex $words 3] in {0 0f 0.0}} {
            incr dropped
            continue
        }
        for {set k 1} {$k <= $count} {incr k} {
            set net [lindex $words $k]
            set new [string map {. __} $net]
            if {[info exists renamed($new)] && $renamed($new) ne $net} { fail "$cell: nets $net and $renamed($new) both become $new" }
            set renamed($new) $net
            lset words $k $new
            lappend names $new
        }
        if {$kind eq "r"} { incr resistors }
        if {$kind eq "c"} { incr capacitors }
        lappend kept [join $words " "]
    }

    # Check the resistors, the ports and the transistors
    if {$resistors == 0} { fail "$cell: Magic wrote no resistors" }
    foreach name $ports {
        if {$name ni $names} { fail "$cell: port $name reaches no element" }
    }
    set keys [transistor_keys $kept]
    if {[llength $keys] == 0} { fail "$cell: no transistors extracted" }
    foreach reference $references {
        set entry [subcircuit $reference $cell]
        if {$entry eq ""} { fail "no .subckt $cell in $reference" }
        lassign $entry reference_ports reference_body
        if {$reference_ports ne $ports} { fail "$cell: ports {$ports} differ from {$reference_ports} in $reference" }
        set reference_keys [transistor_keys $reference_body]
        if {$keys ne $reference_keys} {
            set missing [lmap key $reference_keys { if {$key in $keys} continue; set key }]
            set extra [lmap key $keys { if {$key in $reference_keys} continue; set key }]
            fail "$cell: transistors differ from $reference, [llength $keys] against [llength $reference_keys]; missing {[lrange $missing 0 2]}, extra {[lrange $extra 0 2]}"
        }
    }
    say "$cell: [llength $keys] transistors match the C-only netlist, $resistors resistors, $capacitors capacitors ($dropped of zero dropped)"

    # Check that every reference holds the same capacitors
    set reference_body [lindex [subcircuit [lindex $references 0] $cell] 1]
    set reference_caps [lsearch -all -inline -regexp $reference_body {^[Cc]}]
    foreach reference [lrange $references 1 end] {
        set other [lsearch -all -inline -regexp [lindex [subcircuit $reference $cell] 1] {^[Cc]}]
        if {$other ne $reference_caps} { fail "$cell: the capacitors differ between [lindex $references 0] and $reference" }
    }

    # Weigh each piece of a split net by the capacitance that Magic gave it
    array set weight {}
    foreach line $kept {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase "c*" [lindex $words 0]]} { continue }
        foreach net [lrange $words 1 2] {
            if {![info exists weight($net)]} { set weight($net) 0.0 }
            set weight($net) [expr {$weight($net) + [spice_number [lindex $words 3]]}]
        }
    }

    # Put each C-only capacitor on its net's own node or, where Magic split the net, on its heaviest piece.
    # Magic's extresist moves coupling capacitance to the substrate, keeps it again between kept nets and
    # drops a split net's own substrate capacitance, so this second netlist holds the resistors alone.
    array set anchor {}
    set lumped {}
    foreach line $reference_caps {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} { fail "$cell: unparsed capacitor line in the reference: $line" }
        for {set k 1} {$k <= 2} {incr k} {
            set net [lindex $words $k]
            if {![info exists anchor($net)]} {
                if {$net in $names} {
                    set anchor($net) $net
                } else {
                    set best ""
                    set heaviest -1.0
                    foreach piece [lsort -unique [lsearch -all -inline -glob $names "${net}__*"]] {
                        set load [expr {[info exists weight($piece)] ? $weight($piece) : 0.0}]
                        if {$load > $heaviest} {
                            set best $piece
                            set heaviest $load
                        }
                    }
                    if {$best eq ""} { fail "$cell: net $net of the reference is not in the RC netlist" }
                    set anchor($net) $best
                }
            }
            lset words $k $anchor($net)
        }
        lappend lumped [join $words " "]
    }
    set devices [lsearch -all -inline -regexp $kept {^[XxRr]}]
    set lumped [concat $devices $lumped]
    say "$cell: capacitance [format %.2f [capacitance $reference_caps]] fF C-only, [format %.2f [capacitance $kept]] fF as Magic writes it with resistance"

    # Write the subcircuit
    set handle [open $out/$cell.spice w]
    puts $handle "* $cell, extracted by Magic with resistance"
    puts $handle ".subckt $cell [join $ports { }]"
    foreach line $kept { puts $handle $line }
    puts $handle ".ends $cell"
    close $handle
    say "$cell: wrote $out/$cell.spice"

    # Write the resistors with the C-only capacitors
    set handle [open $out/$cell.lumped.spice w]
    puts $handle "* $cell, extracted by Magic with resistance, C-only capacitors"
    puts $handle ".subckt $cell [join $ports { }]"
    foreach line $lumped { puts $handle $line }
    puts $handle ".ends $cell"
    close $handle
    say "$cell: wrote $out/$cell.lumped.spice"
} problem]} {
    fail "$problem"
}
exit 0
