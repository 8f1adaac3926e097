# Datasheet generator

source [file join [file dirname [file normalize [info script]]] verilog.tcl]

namespace eval char::datasheet {
    namespace import ::char::libread::fail

    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1 k 1e3}
}

proc char::datasheet::usage {} {
    return "usage: tclsh char/datasheet.tcl SETUP TT_LIB SS_LIB OUT_DIR"
}

# Read the cells and domains of a setup file
proc char::datasheet::load_setup {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: no such setup file"
    }
    set setup [char::read_setup $path {domains cells}]

    # Check each cell's about line and domain
    dict for {name cell} [dict get $setup cells] {
        if {[catch {dict size $cell}]} {
            fail "$path: the entry of cell $name is not a list of keys and values"
        }
        if {![dict exists $cell about] || [string trim [dict get $cell about]] eq ""} {
            fail "$path: cell $name has no 'about' line"
        }
        if {[dict exists $cell domain] && ![dict exists $setup domains [dict get $cell domain]]} {
            fail "$path: cell $name has domain '[dict get $cell domain]', which 'domains' does not name"
        }
    }
    return $setup
}

# Scale a unit such as 1ns or 1pf to its base unit
proc char::datasheet::scale {text where} {
    variable prefixes
    if {![regexp -nocase {^([0-9.]+)\s*([fpnumk]?)([a-z]+)$} $text -> count prefix base]
            || ![string is double -strict $count]} {
        fail "$where: cannot read the unit '$text'"
    }
    return [expr {$count * [dict get $prefixes [string tolower $prefix]]}]
}

# Read the units of a library as factors to ns, fF, pW and fJ
proc char::datasheet::units {library} {
    set where [char::libread::where $library]
    set time [scale [char::libread::attribute $library time_unit] $where]
    set voltage [scale [char::libread::attribute $library voltage_unit] $where]
    set leakage [scale [char::libread::attribute $library leakage_power_unit] $where]
    set load [lindex [char::libread::complex $library capacitive_load_unit] 0]
    if {[llength $load] != 2 || ![string is double -strict [lindex $load 0]]} {
        fail "$where: capacitive_load_unit is '[join $load {, }]', not a count and a unit"
    }
    set capacitance [expr {[lindex $load 0] * [scale 1[lindex $load 1] $where]}]
    return [dict create time [expr {$time / 1e-9}] capacitance [expr {$capacitance / 1e-15}] \
        leakage [expr {$leakage / 1e-12}] energy [expr {$capacitance * $voltage * $voltage / 1e-15}]]
}

# Format a figure to four digits
proc char::datasheet::show {value {factor 1}} {
    set text [format %.4g [expr {$value * $factor}]]
    return [expr {$text eq "-0" ? "0" : $text}]
}

# Write a Markdown table
proc char::datasheet::table {headers rows} {
    set lines [list "| [join $headers { | }] |"]
    lappend lines "|[join [lmap header $headers {string cat ---}] |]|"
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# Name a threshold pair, as one figure when rise and fall agree
proc char::datasheet::threshold {library name} {
    set rise [char::libread::number $library ${name}_rise]
    set fall [char::libread::number $library ${name}_fall]
    if {$rise == $fall} {
        return "[show $rise]%"
    }
    return "[show $rise]% (rising) or [show $fall]% (falling)"
}

# Read a table at a slew and load position, with the slew and load themselves
proc char::datasheet::point {library group slew_position load_position where} {
    set table [char::libread::table $library $group]
    lassign [char::verilog::axes $table $where] slew_axis load_axis
    set slews [dict get $table index_$slew_axis]
    set loads [dict get $table index_$load_axis]
    if {$slew_position >= [llength $slews] || $load_position >= [llength $loads]} {
        fail "$where: table [dict get $table template] is too small for the stated point"
    }
    set row [expr {$slew_axis == 1 ? $slew_position : $load_position}]
    set column [expr {$slew_axis == 1 ? $load_position : $slew_position}]
    return [list [char::libread::entry $table $row $column] [lindex $slews $slew_position] [lindex $loads $load_position]]
}

# Read the one table of a kind in a group
proc char::datasheet::single {group kind where} {
    set tables [char::libread::children $group $kind]
    if {[llength $tables] != 1} {
        fail "$where has [llength $tables] $kind tables, not one"
    }
    return [lindex $tables 0]
}

# Count the loads of a cell's first table
proc char::datasheet::load_count {library pin where} {
    set timing [lindex [char::libread::timings $pin] 0]
    set table [char::libread::table $library [single $timing cell_rise $where]]
    lassign [char::verilog::axes $table $where] slew_axis load_axis
    return [llength [dict get $table index_$load_axis]]
}

# Find the timing or internal_power group of an arc
proc char::datasheet::arc_group {pin kind related where} {
    foreach group [char::libread::children $pin $kind] {
        if {[char::libread::attribute $group related_pin ""] eq $related} {
            return $group
        }
    }
    fail "$where has no $kind group from $related"
}

# Write the sheet of a cell without logic
proc char::datasheet::plain_sheet {name about corners sources} {
    set tt [lindex $corners 0]
    set cell [dict get $tt cell]
    set lines [list "<!-- Generated by char/datasheet.tcl from [join $sources { and }]; do not edit. -->" "# $name" "" $about ""]
    if {[char::libread::attribute $cell dont_use false] eq "true"} {
        lappend lines "Liberty marks the cell dont_use and dont_touch, so synthesis and optimisation leave it alone." ""
    }
    lappend lines "## Area" ""
    lappend lines "The cell covers [char::libread::number $cell area] \u00b5m\u00b2,\
        as the Liberty file [lindex $sources 0] states." ""
    lappend lines "## Supply pins" ""
    lappend lines [supply_table $cell] ""
    return [join $lines \n]
}

# List the supply pins and their types
proc char::datasheet::supply_table {cell} {
    set rows {}
    foreach pg_pin [char::libread::children $cell pg_pin] {
        lappend rows [list [char::libread::name $pg_pin] [char::libread::attribute $pg_pin pg_type]]
    }
    return [table {Pin Type} $rows]
}

# Write the sheet of a logic cell
proc char::datasheet::logic_sheet {name setup_cell domains corners sources} {
    set slew_position $::char::verilog::slew_position
    set load_position $::char::verilog::load_position
    set tt [lindex $corners 0]
    set cell [dict get $tt cell]
    set outputs {}
    set inputs {}
    foreach pin [char::libread::children $cell pin] {
        set direction [char::libread::attribute $pin direction]
        if {$direction eq "output"} {
            lappend outputs [char::libread::name $pin]
        } else {
            lappend inputs [char::libread::name $pin]
        }
    }

    # State the function and the domain
    set about [string trimright [dict get $setup_cell about] .]
    set lines [list "<!-- Generated by char/datasheet.tcl from [join $sources { and }]; do not edit. -->" "# $name" "" "$about." ""]
    set functions [lmap output $outputs {
        string cat "`$output = [char::libread::attribute [char::libread::pin $cell $output] function]`"
    }]
    set power [char::libread::attribute [char::libread::pin $cell [lindex $outputs 0]] related_power_pin]
    set domain [dict get $setup_cell domain]
    if {[dict get $domains $domain] ne $power} {
        fail "[dict get $setup_cell setup] puts $name in domain $domain ([dict get $domains $domain]),\
            and [dict get $tt source] relates it to $power"
    }
    set text "The cell computes [join $functions { and }]. It belongs to the $domain domain and is powered from $power"
    if {[char::libread::attribute $cell always_on false] eq "true"} {
        set switched [lsearch -all -inline -exact -not [dict values $domains] $power]
        append text ", so its [expr {[llength $outputs] > 1 ? "outputs keep" : "output keeps"}] working while\
            [join $switched { and }] is off. The power-aware Verilog model (USE_POWER_PINS) drives X only\
            when $power is off or VGND is not 0."
    } else {
        append text ". While $power is off, you must treat the output as undefined, and the power-aware\
            Verilog model (USE_POWER_PINS) drives it to X."
    }
    lappend lines $text ""
    lappend lines "The figures come from the Liberty files [join $sources { and }], which `make lib` writes\
        with char/char.tcl from ngspice runs on the netlists that `signoff extract` writes.\
        Their committed copies are in lib/, and CI rebuilds them and holds them to those copies at every commit." ""

    # List the pins
    set headers {Pin Direction {Related power pin}}
    foreach corner $corners {
        lappend headers "Capacitance at [dict get $corner name] (fF)"
    }
    set rows {}
    foreach pin_name [concat $inputs $outputs] {
        set pin [char::libread::pin $cell $pin_name]
        set row [list $pin_name [char::libread::attribute $pin direction] [char::libread::attribute $pin related_power_pin]]
        foreach corner $corners {
            set other [char::libread::pin [dict get $corner cell] $pin_name]
            set value [char::libread::attribute $other capacitance ""]
            lappend row [expr {$value eq "" ? "" : [show $value [dict get $corner units capacitance]]}]
        }
        lappend rows $row
    }
    lappend lines "## Pins" "" [table $headers $rows] ""
    lappend lines "## Supply pins" "" [supply_table $cell] ""
    lappend lines "## Area" "" "The cell covers [char::libread::number $cell area] \u00b5m\u00b2." ""

    # Give delay and transition at the smallest, middle and largest load
    lappend lines "## Delay and output transition" ""
    set library [dict get $tt library]
    lappend lines "The table gives each arc at the [lindex $::char::verilog::ordinals $slew_position] input slew\
        of the cell's index, which is the slew of the Verilog model's path delays,\
        and at the smallest, middle and largest load of its tables. You can find every other point in the Liberty files.\
        A delay runs from [threshold $library input_threshold_pct] of the input swing\
        to [threshold $library output_threshold_pct] of the output swing, and a transition\
        from [threshold $library slew_lower_threshold_pct] to [threshold $library slew_upper_threshold_pct]." ""
    set rows {}
    foreach output $outputs {
        set pin [char::libread::pin $cell $output]
        foreach timing [char::libread::timings $pin] {
            set related [char::libread::attribute $timing related_pin]
            set arc "$related to $output"
            foreach corner $corners {
                set where "[dict get $corner source]: $name arc $arc"
                set other [arc_group [char::libread::pin [dict get $corner cell] $output] timing $related $where]
                set count [load_count [dict get $corner library] [char::libread::pin [dict get $corner cell] $output] $where]
                foreach position [lsort -unique -integer [list 0 [expr {$count / 2}] [expr {$count - 1}]]] {
                    set figures {}
                    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                        lassign [point [dict get $corner library] [single $other $kind $where] $slew_position $position "$where $kind"] \
                            value slew load
                        lappend figures [show $value [dict get $corner units time]]
                    }
                    lappend rows [list $arc [dict get $corner name] [show $slew [dict get $corner units time]] \
                        [show $load [dict get $corner units capacitance]] {*}$figures]
                }
            }
        }
    }
    lappend lines [table {Arc Corner {Slew (ns)} {Load (fF)} {Rise delay (ns)} {Fall delay (ns)} \
        {Rise transition (ns)} {Fall transition (ns)}} $rows] ""

    # Give the output limits
    lappend lines "## Output limits" ""
    set rows {}
    foreach output $outputs {
        foreach corner $corners {
            set pin [char::libread::pin [dict get $corner cell] $output]
            lappend rows [list $output [dict get $corner name] \
                [show [char::libread::number $pin max_capacitance] [dict get $corner units capacitance]] \
                [show [char::libread::number $pin max_transition] [dict get $corner units time]]]
        }
    }
    lappend lines [table {Output Corner {Max capacitance (fF)} {Max transition (ns)}} $rows] ""
    if {[dict exists $setup_cell settle]} {
        foreach output $outputs {
            set pin [char::libread::pin $cell $output]
            set count [load_count $library $pin "[dict get $tt source]: $name/$output"]
            lassign [point $library [single [lindex [char::libread::timings $pin] 0] cell_rise $name/$output] 0 [expr {$count - 1}] $name/$output] \
                value slew largest
            lappend lines "The max_transition of $output is not a slew like the table entries. It is the time\
                from the input crossing 50% until a rising $output reaches 90% of the supply, at [dict get $tt name]\
                and the largest load ([show $largest [dict get $tt units capacitance]] fF),\
                and char/char.tcl writes that one figure at every corner.\
                $output passes its 50% point within the delays above, but you should allow this time\
                before you rely on its full high level." ""
        }
    }

    # Give the leakage of every input state
    lappend lines "## Leakage" ""
    set headers [list {Input state}]
    foreach corner $corners {
        lappend headers "[dict get $corner name] (pW)"
    }
    set rows {}
    foreach group [char::libread::children $cell leakage_power] {
        set when [char::libread::attribute $group when ""]
        set row [list [expr {$when eq "" ? "any" : "`$when`"}]]
        foreach corner $corners {
            set found ""
            foreach other [char::libread::children [dict get $corner cell] leakage_power] {
                if {[char::libread::attribute $other when ""] eq $when} {
                    set found [char::libread::number $other value]
                }
            }
            if {$found eq ""} {
                fail "[dict get $corner source]: $name has no leakage_power when '$when'"
            }
            lappend row [show $found [dict get $corner units leakage]]
        }
        lappend rows $row
    }
    set row [list "Mean of the states"]
    foreach corner $corners {
        lappend row [show [char::libread::number [dict get $corner cell] cell_leakage_power] [dict get $corner units leakage]]
    }
    lappend rows $row
    lappend lines [table $headers $rows] ""

    # Give the internal energy at the reference point
    lappend lines "## Internal energy" ""
    lappend lines "The internal energy of each arc is given at the point where the Verilog model takes its path delays,\
        the [lindex $::char::verilog::ordinals $slew_position] slew and the [lindex $::char::verilog::ordinals $load_position] load\
        of the cell's index. It is the energy drawn from the supplies less leakage and, for a rising output,\
        less the load capacitance times VDD times the output swing. Charge coupled back into the supplies\
        can make a small figure negative." ""
    set rows {}
    foreach output $outputs {
        set pin [char::libread::pin $cell $output]
        foreach energy [char::libread::children $pin internal_power] {
            set related [char::libread::attribute $energy related_pin]
            foreach corner $corners {
                set where "[dict get $corner source]: $name internal_power of $related to $output"
                set other [arc_group [char::libread::pin [dict get $corner cell] $output] internal_power $related $where]
                set figures {}
                foreach kind {rise_power fall_power} {
                    lassign [point [dict get $corner library] [single $other $kind $where] $slew_position $load_position "$where $kind"] \
                        value slew load
                    lappend figures [show $value [dict get $corner units energy]]
                }
                lappend rows [list "$related to $output" [dict get $corner name] [show $slew [dict get $corner units time]] \
                    [show $load [dict get $corner units capacitance]] {*}$figures]
            }
        }
    }
    lappend lines [table {Arc Corner {Slew (ns)} {Load (fF)} {Output rise (fJ)} {Output fall (fJ)}} $rows] ""
    return [join $lines \n]
}

proc char::datasheet::main {arguments} {
    if {[llength $arguments] != 4} {
        fail "expected a setup file, two Liberty files and an output folder\n[usage]"
    }
    lassign $arguments setup_path tt_path ss_path out_dir
    set setup [load_setup $setup_path]

    # Read both corners
    set corners {}
    set sources {}
    foreach path [list $tt_path $ss_path] {
        set library [char::libread::load $path]
        set name [char::libread::attribute $library default_operating_conditions [char::libread::name $library]]
        lappend corners [dict create library $library name $name source $path units [units $library]]
        lappend sources [file tail $path]
    }
    if {[dict get [lindex $corners 0] name] eq [dict get [lindex $corners 1] name]} {
        fail "$tt_path and $ss_path are both for corner [dict get [lindex $corners 0] name]"
    }
    set names [char::libread::cells [dict get [lindex $corners 0] library]]
    if {![llength $names]} {
        fail "$tt_path holds no cell"
    }
    if {[lsort $names] ne [lsort [char::libread::cells [dict get [lindex $corners 1] library]]]} {
        fail "$tt_path and $ss_path hold different cells"
    }
    foreach name [dict keys [dict get $setup cells]] {
        if {$name ni $names} {
            fail "$setup_path names cell $name, which $tt_path does not hold"
        }
    }
    puts "datasheet: [join $sources { and }], [llength $names] [expr {[llength $names] == 1 ? "cell" : "cells"}]"

    # Build every sheet before writing any
    set sheets {}
    foreach name $names {
        if {![dict exists $setup cells $name]} {
            fail "$tt_path holds cell $name, which $setup_path does not name"
        }
        set setup_cell [dict get $setup cells $name]
        dict set setup_cell setup $setup_path
        set cell_corners [lmap corner $corners {
            dict set corner cell [char::libread::cell [dict get $corner library] $name]
        }]
        set pins [char::libread::pins [dict get [lindex $cell_corners 0] cell]]
        if {[llength $pins]} {
            if {![dict exists $setup_cell domain]} {
                fail "$setup_path: cell $name has pins but no domain"
            }
            dict set sheets $name [logic_sheet $name $setup_cell [dict get $setup domains] $cell_corners $sources]
        } else {
            dict set sheets $name [plain_sheet $name "[string trimright [dict get $setup_cell about] .]." $cell_corners $sources]
        }
    }

    dict for {name text} $sheets {
        set path [file join $out_dir $name $name.md]
        char::spill $path $text
        puts "datasheet: wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::datasheet::main $argv} message options]} {
        if {[dict get $options -errorcode] eq "CHAR"} {
            puts stderr "datasheet: error: $message"
        } else {
            puts stderr "datasheet: internal error: $::errorInfo"
        }
        exit 1
    }
}
