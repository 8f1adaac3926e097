# OpenSTA pg_pin probe

# Print one record for the check
proc record {args} {
    puts [linsert $args 0 probe]
}

# Name the OpenSTA version
record version [sta::version]

# Read the library
if {[catch {read_liberty $liberty_path} message]} {
    record error "read_liberty failed: $message"
    return
}
set libraries [get_libs *]
if {[llength $libraries] != 1} {
    record error "OpenSTA holds [llength $libraries] libraries after reading $liberty_path, expected 1"
    return
}
set library_name [get_name [lindex $libraries 0]]
set library [sta::find_liberty $library_name]
record library $library_name

# Write the library back out to learn each pg_type
# OpenSTA has no command or property that gives a pg_pin's type, but its
# Liberty writer prints pg_type and voltage_name for every pg_pin it holds.
if {[catch {sta::write_liberty $library_name $written_path} message]} {
    record error "write_liberty: $message"
    return
}
set file [open $written_path]
set written [read $file]
close $file

# Collect the pg_pin groups of the written copy
set pg_types {}
set cell ""
set pg_pin ""
set number 0
foreach line [split $written \n] {
    incr number
    if {$pg_pin eq ""} {
        if {[regexp {^\s*cell \("([^"]+)"\) \{\s*$} $line -> cell]} {
            continue
        }
        if {[regexp {^\s*pg_pin\("([^"]+)"\) \{\s*$} $line -> pg_pin]} {
            dict set pg_types $cell $pg_pin {}
        }
        continue
    }
    if {[regexp {^\s*(pg_type|voltage_name) : "([^"]*)";\s*$} $line -> key value]} {
        dict set pg_types $cell $pg_pin $key $value
    } elseif {[regexp {^\s*\}\s*$} $line]} {
        set pg_pin ""
    } else {
        record error "line $number of OpenSTA's written Liberty is not understood inside pg_pin $cell/$pg_pin: [string trim $line]"
        return
    }
}

# Report every port of every cell
set voltage_names {}
foreach cell_object [get_lib_cells $library_name/*] {
    set cell [get_name $cell_object]
    set liberty_cell [$library find_liberty_cell $cell]
    record cell $cell
    set iterator [$liberty_cell liberty_port_iterator]
    while {[$iterator has_next]} {
        set port [$iterator next]
        set name [get_name $port]
        set direction [sta::liberty_port_direction $port]
        if {[$port is_bus] || [$port is_bundle]} {
            record error "$cell/$name is a bus or bundle, which the check does not handle"
            continue
        }
        if {[$port is_pwr_gnd]} {
            set written_pin [expr {[dict exists $pg_types $cell $name] ? [dict get $pg_types $cell $name] : {}}]
            set type [expr {[dict exists $written_pin pg_type] ? [dict get $written_pin pg_type] : ""}]
            set voltage_name [expr {[dict exists $written_pin voltage_name] ? [dict get $written_pin voltage_name] : ""}]
            record pg_pin $cell $name $direction $type $voltage_name
            dict set voltage_names $voltage_name 1
        } else {
            record pin $cell $name $direction
        }
    }
    $iterator finish
}

# Look up each voltage_name in the voltage_map
foreach voltage_name [dict keys $voltage_names] {
    record voltage_map $voltage_name [sta::liberty_supply_exists $voltage_name]
}

record end
