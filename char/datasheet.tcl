# Datasheet generator

source [file join [file dirname [file normalize [info script]]] verilog.tcl]

namespace eval char::datasheet {
    namespace import ::char::libread::fail

    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1 k 1e3}

    # Bench figures of a switch cell, each with its unit and label, in the order the sheet gives them
    variable bench_figures {
        ron_ohm {unit ohm label "On-resistance, VDDC to VPWR"}
        droop_mv {unit mV label "Droop, VDDC less the lowest VPWR"}
        off_leakage_na {unit nA label "VDDC current of the whole stand-in bench with SLEEP high, not the cell's own leakage (see Leakage)"}
        wake_ns {unit ns label "Wake time, SLEEP falling to VPWR at 90%"}
        inrush_ma {unit mA label "Inrush, peak VDDC current at wake"}
        discharge_us {unit us label "Discharge time, SLEEP rising to VPWR below 5%"}
    }

    # Clock-load bench figures of a retention flip-flop. A partial figure may be left
    # out at some corners, and the sheet then says which.
    variable clock_figures {
        clk_cap_ratio {unit 1 label "CLK capacitance over dfrtp_1's"}
        energy_per_cycle_fj {unit fJ label "Energy a cycle, D held low" partial 1}
        kit_energy_per_cycle_fj {unit fJ label "dfrtp_1's energy a cycle, D held low" partial 1}
    }

    # Pins that a retention cell's setup entry names
    variable roles {clock data output save restore}

    # Timing checks of a retention flip-flop: the pin and related pin by role,
    # timing_type, table and label, in the order the sheet gives them
    variable retention_checks {
        setup_rise {pin data related clock type setup_rising table rise_constraint label "@data@ rising, setup before @clock@ rises"}
        setup_fall {pin data related clock type setup_rising table fall_constraint label "@data@ falling, setup before @clock@ rises"}
        hold_rise {pin data related clock type hold_rising table rise_constraint label "@data@ rising, hold after @clock@ rises"}
        hold_fall {pin data related clock type hold_rising table fall_constraint label "@data@ falling, hold after @clock@ rises"}
        clock_high {pin clock related clock type min_pulse_width table rise_constraint label "@clock@ high pulse"}
        clock_low {pin clock related clock type min_pulse_width table fall_constraint label "@clock@ low pulse"}
        save_pulse {pin save related save type min_pulse_width table rise_constraint label "@save@ high pulse"}
        restore_pulse {pin restore related restore type min_pulse_width table rise_constraint label "@restore@ high pulse"}
        save_setup {pin save related clock type setup_rising table fall_constraint label "@save@ falling, before @clock@ rises"}
        restore_recovery {pin restore related clock type recovery_rising table fall_constraint label "@restore@ falling, before @clock@ rises (recovery)"}
        restore_hold {pin restore related clock type hold_falling table rise_constraint label "@restore@ rising, after @clock@ falls"}
    }

    # Kit flip-flop that a retention sheet is set beside, and its Liberty files under PDK_ROOT
    variable kit_cell sky130_fd_sc_hd__dfrtp_1
    variable kit_liberty {sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__@corner@.lib}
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
        set kind [expr {[dict exists $cell kind] ? [dict get $cell kind] : ""}]
        if {$kind in {switch retention} && ![dict exists $cell figures]} {
            fail "$path: $kind cell $name names no 'figures' file"
        }
        if {$kind eq "retention"} {
            check_roles $path $name $cell
        }
    }
    return $setup
}

# Check that a retention cell's entry gives a pin to each role and puts each pin in a domain
proc char::datasheet::check_roles {path name cell} {
    variable roles
    foreach key {roles domains} {
        if {![dict exists $cell $key] || [catch {dict size [dict get $cell $key]}]} {
            fail "$path: retention cell $name has no '$key' list of keys and values"
        }
    }
    foreach role $roles {
        if {![dict exists $cell roles $role]} {
            fail "$path: retention cell $name gives no pin the role '$role'"
        }
    }
    set members [concat {*}[dict values [dict get $cell domains]]]
    foreach pin [concat [dict values [dict get $cell roles]] balloon] {
        if {$pin ni $members} {
            fail "$path: retention cell $name puts $pin in no domain"
        }
    }
}

# Read a cell's bench figures: each figure of the catalogue at each corner, with its unit and run
#
# The file is TOML with a '# Generated by SCRIPT' or '# Printed by SCRIPT' comment above its first table and one
# [[figure]] table for each figure and corner, holding name, corner, value (a number),
# unit and run (the command and commit that made the figure), the others as strings.
proc char::datasheet::read_figures {path corner_names catalogue} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: no such figures file"
    }
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    # Sort the lines into the generator comment and [[figure]] tables
    set generator ""
    set tables {}
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$generator eq "" && ![llength $tables] && $current eq ""
                    && [regexp {^#\s*(?:Generated|Printed) by ([^\s,;]+)} $line -> found]} {
                set generator $found
            }
            continue
        }
        if {$line eq {[[figure]]}} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current [dict create line $number]
            continue
        }
        if {[string index $line 0] eq "\["} {
            fail "$path:$number: '$line' is not a \[\[figure\]\] table"
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*("[^"\\]*"|[^\s#"]+)\s*(#.*)?$} $line -> key value]} {
            fail "$path:$number: cannot read '$line'"
        }
        if {$current eq ""} {
            fail "$path:$number: '$key' stands before the first \[\[figure\]\] table"
        }
        if {$key ni {name corner value unit run}} {
            fail "$path:$number: a figure has no key '$key'; the keys are name, corner, value, unit and run"
        }
        if {[dict exists $current $key]} {
            fail "$path:$number: '$key' is given twice in one figure"
        }
        if {$key eq "value"} {
            if {![regexp {^[+-]?[0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $value]} {
                fail "$path:$number: value must be a number, not $value"
            }
        } elseif {![regexp {^"(.*)"$} $value -> text] || [string trim $text] eq ""} {
            fail "$path:$number: $key must be a quoted string that is not empty, not $value"
        } else {
            set value $text
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend tables $current
    }
    if {$generator eq ""} {
        fail "$path: no '# Generated by SCRIPT' or '# Printed by SCRIPT' comment above the figures"
    }

    # Check each figure against the ones the sheet gives
    set figures {}
    foreach table $tables {
        set at "$path:[dict get $table line]"
        foreach key {name corner value unit run} {
            if {![dict exists $table $key]} {
                fail "$at: the figure has no '$key'"
            }
        }
        set name [dict get $table name]
        set corner [dict get $table corner]
        if {![dict exists $catalogue $name]} {
            fail "$at: '$name' is not one of the figures [join [dict keys $catalogue] {, }]"
        }
        if {[dict get $table unit] ne [dict get $catalogue $name unit]} {
            fail "$at: $name is in [dict get $table unit], not [dict get $catalogue $name unit]"
        }
        if {$corner ni $corner_names} {
            fail "$at: $name names corner $corner, which is not one of [join $corner_names { and }]"
        }
        if {[dict exists $figures $name $corner]} {
            fail "$at: $name at $corner is given twice"
        }
        dict set figures $name $corner [dict create value [dict get $table value] run [dict get $table run]]
    }
    foreach name [dict keys $catalogue] {
        set partial [expr {[dict exists $catalogue $name partial] && [dict exists $figures $name]}]
        foreach corner $corner_names {
            if {![dict exists $figures $name $corner] && !$partial} {
                fail "$path has no $name at $corner"
            }
        }
    }
    return [dict create generator $generator figures $figures]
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
    lappend lines "## Pins" "" [pin_table $cell $corners [concat $inputs $outputs]] ""
    lappend lines "## Supply pins" "" [supply_table $cell] ""
    lappend lines "## Area" "" "The cell covers [char::libread::number $cell area] \u00b5m\u00b2." ""

    # Give delay and transition at the smallest, middle and largest load
    lappend lines "## Delay and output transition" ""
    set library [dict get $tt library]
    lappend lines [delay_text $library] ""
    lappend lines [delay_table $name $cell $corners $outputs] ""

    # Give the output limits
    lappend lines "## Output limits" ""
    lappend lines [limit_table $corners $outputs] ""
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
    lappend lines [leakage_table $name $cell $corners] ""

    # Give the internal energy at the reference point
    lappend lines "## Internal energy" ""
    lappend lines "The internal energy of each arc is given at the point where the Verilog model takes its path delays,\
        the [lindex $::char::verilog::ordinals $slew_position] slew and the [lindex $::char::verilog::ordinals $load_position] load\
        of the cell's index. It is the energy drawn from the supplies less leakage and, for a rising output,\
        less the load capacitance times VDD times the output swing. Charge coupled back into the supplies\
        can make a small figure negative." ""
    lappend lines [energy_table $name $cell $corners $outputs] ""
    return [join $lines \n]
}

# Write the sheet of a power switch, with its switching sequence and bench figures
proc char::datasheet::switch_sheet {name setup_cell domains corners sources figures_path figures} {
    variable bench_figures
    set slew_position $::char::verilog::slew_position
    set load_position $::char::verilog::load_position
    set tt [lindex $corners 0]
    set cell [dict get $tt cell]
    set where "[dict get $tt source]: $name"

    # Find the switched supply, the supply it passes, the ground and the control pin
    set switched [lmap pg_pin [char::libread::children $cell pg_pin] {
        expr {[char::libread::has $pg_pin switch_function] ? $pg_pin : [continue]}
    }]
    if {[llength $switched] != 1} {
        fail "$where has [llength $switched] pg_pins with a switch_function, not one"
    }
    set switched [lindex $switched 0]
    set supply [char::libread::name $switched]
    set source [char::libread::attribute $switched pg_function]
    set control [char::libread::attribute $switched switch_function]
    set grounds [lmap pg_pin [char::libread::children $cell pg_pin] {
        expr {[char::libread::attribute $pg_pin pg_type ""] eq "primary_ground" ? [char::libread::name $pg_pin] : [continue]}
    }]
    if {[llength $grounds] != 1} {
        fail "$where has [llength $grounds] primary_ground pg_pins, not one"
    }
    set ground [lindex $grounds 0]
    set inputs {}
    set outputs {}
    foreach pin [char::libread::children $cell pin] {
        lappend [expr {[char::libread::attribute $pin direction] eq "output" ? "outputs" : "inputs"}] [char::libread::name $pin]
    }
    if {[llength $inputs] != 1} {
        fail "$where has inputs [join $inputs {, }]; the generator writes switch sheets for one control pin"
    }
    set pin [lindex $inputs 0]
    set domain [dict get $setup_cell domain]
    foreach output $outputs {
        set power [char::libread::attribute [char::libread::pin $cell $output] related_power_pin]
        if {[dict get $domains $domain] ne $power || $power ne $source} {
            fail "[dict get $setup_cell setup] puts $name in domain $domain ([dict get $domains $domain]),\
                and [dict get $tt source] relates $output to $power and gives $supply pg_function $source"
        }
    }

    # Work out each level of the control pin: the switch's state and each output's level
    set levels {}
    foreach level {0 1} {
        set state [dict create $pin $level]
        set off [char::evaluate $control $inputs $state]
        set acknowledged [lmap output $outputs {
            char::evaluate [char::libread::attribute [char::libread::pin $cell $output] function] $inputs $state
        }]
        dict set levels $level [dict create off $off outputs $acknowledged]
    }
    if {[dict get $levels 0 off] == [dict get $levels 1 off]} {
        fail "$where: the switch_function '$control' of $supply does not depend on $pin"
    }
    set on_level [expr {[dict get $levels 0 off] ? 1 : 0}]
    set on_word [expr {$on_level ? "high" : "low"}]
    set off_word [expr {$on_level ? "low" : "high"}]

    # Describe the switch
    set about [string trimright [dict get $setup_cell about] .]
    set functions [lmap output $outputs {
        string cat "`$output = [char::libread::attribute [char::libread::pin $cell $output] function]`"
    }]
    set lines [list "<!-- Generated by char/datasheet.tcl from [join $sources { and }], and [file tail $figures_path]; do not edit. -->" \
        "# $name" "" "$about." ""]
    lappend lines "The cell is a coarse-grain power switch of [char::libread::number $cell area] \u00b5m\u00b2.\
        It passes $source to $supply while $pin is $on_word, and while $pin is $off_word it cuts $supply off and pulls it to $ground.\
        [join $functions { and }] comes from the net that drives the switch, so you can chain switches from one\
        [join $outputs { and }] to the next $pin. The signal pins are in the $domain domain, powered from $source.\
        The power-aware Verilog model (USE_POWER_PINS) drives $supply to $source while $pin is $on_level, to 0 while it is\
        [expr {!$on_level}], and to X otherwise or while $source is not 1 or $ground not 0." ""
    if {[char::libread::attribute $cell dont_use false] eq "true"} {
        lappend lines "Liberty marks the cell dont_use and dont_touch, so synthesis and the resizer never use it as a buffer.\
            The block's power-switch insertion places it." ""
    }
    lappend lines "Timing, leakage and energy come from [join $sources { and }], which `make lib` writes from ngspice runs\
        on the extracted netlists with no source on $supply. The bench figures come from\
        $figures_path ([dict get $figures generator])." ""

    # Give the switching sequence
    lappend lines "## Switching sequence" ""
    set rows {}
    foreach level [list $on_level [expr {!$on_level}]] {
        set off [dict get $levels $level off]
        set edges [lmap value [dict get $levels [expr {!$level}] outputs] {expr {$value ? "rises" : "falls"}}]
        lappend rows [list $level [join [dict get $levels $level outputs] { and }] [expr {$off ? "off" : "on"}] \
            [expr {$off ? "on" : "off"}] [expr {$off ? "at $ground" : "at $source less the droop"}]]
        lappend rows [list "to [expr {!$level}]" "[join $edges { and }] after the delay below" \
            [expr {$off ? "turn on" : "turn off"}] [expr {$off ? "turns off" : "turns on"}] \
            [expr {$off ? "rises to $source within wake_ns, drawing up to inrush_ma" : "falls to $ground within discharge_us"}]]
    }
    lappend lines [table [list $pin [join $outputs { and }] Fingers {Discharge device} $supply] $rows] ""

    # Give the bench figures and the runs that made them
    lappend lines "## Bench figures" ""
    lassign [figure_rows $bench_figures $figures $corners] rows runs
    lappend lines [table [concat Figure [lmap corner $corners {dict get $corner name}]] $rows] ""
    lappend lines {*}[run_lines $runs] ""

    # List the pins
    lappend lines "## Pins" "" [pin_table $cell $corners [concat $inputs $outputs]] ""
    set supplies [lmap pg_pin [char::libread::children $cell pg_pin] {
        string cat [char::libread::name $pg_pin] " ([char::libread::attribute $pg_pin pg_type])"
    }]
    lappend lines "The supply pins are [join [lrange $supplies 0 end-1] {, }] and [lindex $supplies end]." ""

    # Give the timing and output limits from Liberty
    set library [dict get $tt library]
    lappend lines "## Delay and output transition" ""
    lappend lines "Arcs are given at the [lindex $::char::verilog::ordinals $slew_position] input slew, the slew of the Verilog\
        model's path delays, and at the smallest and largest load. Delays run from [threshold $library input_threshold_pct]\
        to [threshold $library output_threshold_pct] and transitions from [threshold $library slew_lower_threshold_pct]\
        to [threshold $library slew_upper_threshold_pct] of the swing." ""
    lappend lines [delay_table $name $cell $corners $outputs {smallest largest}] ""
    foreach output $outputs {
        lappend lines [rating $corners $output] ""
    }

    # Give the leakage and energy from Liberty
    lappend lines "## Leakage and internal energy" ""
    lappend lines "With nothing on $supply but the cell, the leakage with $pin $off_word is that of the fingers that are off.\
        Internal energy, at the [lindex $::char::verilog::ordinals $slew_position] slew and\
        [lindex $::char::verilog::ordinals $load_position] load, includes charging the finger gates and,\
        as the switch turns on, the cell's own $supply node." ""
    lappend lines [leakage_table $name $cell $corners] ""
    lappend lines [energy_table $name $cell $corners $outputs] ""
    return [join $lines \n]
}

# Give the bench figures of a catalogue at each corner, each with the number of its run
proc char::datasheet::figure_rows {catalogue figures corners} {
    set runs {}
    set rows {}
    dict for {figure entry} $catalogue {
        set unit [dict get $entry unit]
        set row [list [expr {$unit eq "1" ? [dict get $entry label] : "[dict get $entry label] ($unit)"}]]
        foreach corner $corners {
            if {![dict exists $figures figures $figure [dict get $corner name]]} {
                lappend row "not given"
                continue
            }
            set found [dict get $figures figures $figure [dict get $corner name]]
            set run [dict get $found run]
            if {$run ni $runs} {
                lappend runs $run
            }
            lappend row "[show [dict get $found value]] \[[expr {[lsearch -exact $runs $run] + 1}]\]"
        }
        lappend rows $row
    }
    return [list $rows $runs]
}

# List the runs that the figure rows number
proc char::datasheet::run_lines {runs} {
    set index 0
    return [lmap run $runs {string cat "- \[[incr index]\] `$run`"}]
}

# Say what an output is rated for at each corner
proc char::datasheet::rating {corners output} {
    set limits [lmap corner $corners {
        set other [char::libread::pin [dict get $corner cell] $output]
        string cat [show [char::libread::number $other max_capacitance] [dict get $corner units capacitance]] " fF and " \
            [show [char::libread::number $other max_transition] [dict get $corner units time]] " ns at " [dict get $corner name]
    }]
    return "$output is rated for [join $limits {, and }] (max_capacitance and max_transition)."
}

# Read a table at a point given by its variables, interpolating between index entries
proc char::datasheet::interpolate {table values where} {
    set weights {}
    foreach key {1 2} {
        set index [dict get $table index_$key]
        if {![llength $index]} {
            lappend weights {0 0 0}
            continue
        }
        set variable [dict get $table variable_$key]
        if {![dict exists $values $variable]} {
            fail "$where: table [dict get $table template] has variable '$variable', not one of [join [dict keys $values] { and }]"
        }
        set value [dict get $values $variable]
        set last [expr {[llength $index] - 1}]
        if {$value < [lindex $index 0] * (1 - 1e-9) || $value > [lindex $index end] * (1 + 1e-9)} {
            fail "$where: $variable [show $value] lies outside the index of table [dict get $table template]"
        }
        set low 0
        while {$low < $last - 1 && $value > [lindex $index $low+1]} {
            incr low
        }
        set high [expr {min($low + 1, $last)}]
        set span [expr {double([lindex $index $high] - [lindex $index $low])}]
        set share [expr {$span > 0 ? min(max(($value - [lindex $index $low]) / $span, 0.0), 1.0) : 0.0}]
        lappend weights [list $low $high $share]
    }

    # Take the row from index_1 and the column from index_2, or the one row of a single index
    if {![llength [dict get $table index_2]]} {
        set weights [list {0 0 0} [lindex $weights 0]]
    }
    lassign $weights rows columns
    lassign $rows row_low row_high row_share
    lassign $columns column_low column_high column_share
    set result 0.0
    foreach row [list $row_low $row_high] row_weight [list [expr {1 - $row_share}] $row_share] {
        foreach column [list $column_low $column_high] column_weight [list [expr {1 - $column_share}] $column_share] {
            if {$row_weight * $column_weight != 0} {
                set result [expr {$result + $row_weight * $column_weight * [char::libread::entry $table $row $column]}]
            }
        }
    }
    return $result
}

# Give a table's fastest slews, the first entry of each index, by variable
proc char::datasheet::fastest {table} {
    set values {}
    foreach key {1 2} {
        if {[llength [dict get $table index_$key]]} {
            dict set values [dict get $table variable_$key] [lindex [dict get $table index_$key] 0]
        }
    }
    return $values
}

# Join words as a list in a sentence
proc char::datasheet::listing {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Find a pin's timing group of a timing_type from a related pin
proc char::datasheet::timing_group {pin related type where} {
    foreach timing [char::libread::timings $pin $related] {
        if {[char::libread::attribute $timing timing_type ""] eq $type} {
            return $timing
        }
    }
    fail "$where has no timing group with timing_type $type from $related"
}

# Read one timing check of a corner's cell at the fastest slews of its own table, or at given slews
proc char::datasheet::check_value {corner name check pins {slews {}}} {
    set pin [dict get $pins [dict get $check pin]]
    set related [dict get $pins [dict get $check related]]
    set where "[dict get $corner source]: $name pin $pin"
    set timing [timing_group [char::libread::pin [dict get $corner cell] $pin] $related [dict get $check type] $where]
    set kind [dict get $check table]
    set where "$where, [dict get $check type] timing from $related,"
    set table [char::libread::table [dict get $corner library] [single $timing $kind $where]]
    if {![llength $slews]} {
        set slews [fastest $table]
    }
    return [list [expr {[interpolate $table $slews "$where $kind"] * [dict get $corner units time]}] $slews]
}

# Read the kit flip-flop from the kit's Liberty file of each corner
proc char::datasheet::kit_corners {corners} {
    variable kit_cell
    variable kit_liberty
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
        fail "PDK_ROOT does not hold sky130A, and a retention sheet reads $kit_cell from the kit's Liberty files there"
    }
    set kit {}
    foreach corner $corners {
        set path [file join $::env(PDK_ROOT) {*}[string map [list @corner@ [dict get $corner name]] $kit_liberty]]
        puts "datasheet: reading $kit_cell from [file tail $path]"
        set library [char::libread::load $path]
        set name [char::libread::attribute $library default_operating_conditions [char::libread::name $library]]
        if {$name ne [dict get $corner name]} {
            fail "$path is for corner $name, not [dict get $corner name]"
        }

        # Keep only the kit cell, since the library holds hundreds
        set cell [char::libread::cell $library $kit_cell]
        dict set library groups [lmap group [dict get $library groups] {
            expr {[dict get $group kind] eq "cell" ? [continue] : $group}
        }]
        lappend kit [dict create library $library name $name source $path units [units $library] cell $cell]
    }
    return $kit
}

# Write the sheet of a retention flip-flop, set beside the kit's flip-flop
proc char::datasheet::retention_sheet {name setup_cell domains corners sources figures_path figures kit} {
    variable clock_figures
    variable retention_checks
    variable kit_cell
    variable roles
    set slew_position $::char::verilog::slew_position
    set load_position $::char::verilog::load_position
    set tt [lindex $corners 0]
    set cell [dict get $tt cell]
    set library [dict get $tt library]
    set where "[dict get $tt source]: $name"
    set pins [dict get $setup_cell roles]
    set map {}
    dict for {role pin} $pins {
        lappend map @$role@ $pin
    }
    foreach role $roles {
        set $role [dict get $pins $role]
    }

    # Hold each pin to the supply of its domain
    set supply_of {}
    dict for {domain members} [dict get $setup_cell domains] {
        if {![dict exists $domains $domain]} {
            fail "[dict get $setup_cell setup]: retention cell $name has domain '$domain', which 'domains' does not name"
        }
        foreach member $members {
            dict set supply_of $member [dict get $domains $domain]
            if {$member eq "balloon"} {
                continue
            }
            set power [char::libread::attribute [char::libread::pin $cell $member] related_power_pin]
            if {$power ne [dict get $domains $domain]} {
                fail "[dict get $setup_cell setup] puts $member of $name in domain $domain ([dict get $domains $domain]),\
                    and [dict get $tt source] relates it to $power"
            }
        }
    }
    set power [dict get $supply_of $output]
    set backup [dict get $supply_of balloon]

    # Check the state element and the retention pins that the function rests on
    set state [char::libread::children $cell ff]
    if {[llength $state] != 1} {
        fail "$where has [llength $state] ff groups, not one"
    }
    set state [lindex $state 0]
    foreach {attribute pin} [list clocked_on $clock next_state $data] {
        set given [char::libread::attribute $state $attribute ""]
        if {$given ne $pin} {
            fail "$where: the ff group has $attribute '$given', not $pin"
        }
    }
    foreach attribute {clear preset} {
        if {[char::libread::has $state $attribute]} {
            fail "$where: the ff group has a $attribute; the generator writes retention sheets for flip-flops without set or reset"
        }
    }
    foreach role {save restore} {
        set pin [dict get $pins $role]
        set given [lindex [char::libread::complex [char::libread::pin $cell $pin] retention_pin] 0 0]
        if {$given ne $role} {
            fail "$where: pin $pin has no retention_pin ($role, ...)"
        }
    }

    # Describe the cell
    set about [string trimright [dict get $setup_cell about] .]
    set lines [list "<!-- Generated by char/datasheet.tcl from [join $sources { and }], and [file tail $figures_path]; do not edit. -->" \
        "# $name" "" "$about." ""]
    set groups {}
    dict for {domain members} [dict get $setup_cell domains] {
        set members [lmap member $members {expr {$member eq "balloon" ? "the balloon" : $member}}]
        set verb [expr {[llength $groups] ? "" : [llength $members] > 1 ? " are" : " is"}]
        lappend groups "[listing $members]$verb in the $domain domain ([dict get $domains $domain])"
    }
    lappend lines "The cell is a positive-edge flip-flop on $power with a balloon latch on $backup, so it keeps its state\
        while $power is off. It has no set or reset. [join $groups {, and }]. Liberty gives it retention_cell\
        [char::libread::attribute $cell retention_cell], an ff on $clock and $data for timing, and retention_pin on $save and $restore.\
        doc/retention.rst describes the circuit." ""
    lappend lines "Timing, leakage and energy come from [join $sources { and }], which `make lib` writes with char/char.tcl\
        from ngspice runs on the extracted netlist. The clock-load bench figures come from $figures_path\
        ([dict get $figures generator]), and those of $kit_cell from the kit's own Liberty files." ""

    # List the pins
    set inputs {}
    set outputs {}
    foreach pin [char::libread::children $cell pin] {
        lappend [expr {[char::libread::attribute $pin direction] eq "output" ? "outputs" : "inputs"}] [char::libread::name $pin]
    }
    lappend lines "## Pins" "" [pin_table $cell $corners [concat $inputs $outputs]] ""
    set supplies [lmap pg_pin [char::libread::children $cell pg_pin] {
        string cat [char::libread::name $pg_pin] " ([char::libread::attribute $pg_pin pg_type])"
    }]
    lappend lines "The supply pins are [join [lrange $supplies 0 end-1] {, }] and [lindex $supplies end].\
        The cell covers [char::libread::number $cell area] \u00b5m\u00b2." ""

    # Give the function
    lappend lines "## Function" ""
    set rows [list \
        [list rises "0 or 1" 0 0 "$data's level at the edge" kept] \
        [list "0, 1 or falls" any 0 0 kept kept] \
        [list any any 1 0 "as with $save low" "follows $output"] \
        [list 0 any 0 1 "takes the balloon's value" kept] \
        [list 1 any any 1 "not allowed" "not allowed"] \
        [list any any 1 1 "not allowed" "not allowed"]]
    lappend lines [table [list $clock $data $save $restore $output Balloon] $rows] ""
    lappend lines "$save and $restore must never be high together, and $restore may be high only while $clock is low,\
        because with $clock high the master and the balloon drive the slave at once. While $power is off, $output is undefined,\
        and the balloon keeps the state as long as $backup is on and $save and $restore are low." ""

    # Give the delays at the reference point
    lappend lines "## Delay and output transition" ""
    lappend lines "Each arc is given at the [lindex $::char::verilog::ordinals $slew_position] input slew and the\
        [lindex $::char::verilog::ordinals $load_position] load of the cell's tables, where the library's Verilog models take\
        their path delays. Delays run from [threshold $library input_threshold_pct] to [threshold $library output_threshold_pct]\
        and transitions from [threshold $library slew_lower_threshold_pct] to [threshold $library slew_upper_threshold_pct]\
        of the swing." ""
    lappend lines [delay_table $name $cell $corners $outputs reference] ""
    foreach pin $outputs {
        lappend lines [rating $corners $pin] ""
    }

    # Give the timing checks at the fastest slews
    lappend lines "## Timing constraints" ""
    set rows {}
    set firsts {}
    set values {}
    dict for {key check} $retention_checks {
        set row [list [string map $map [dict get $check label]] "`[dict get $check type]` [dict get $check table]"]
        foreach corner $corners {
            lassign [check_value $corner $name $check $pins] value slews
            dict set values $key [dict get $corner name] [dict create value $value slews $slews]
            lappend firsts {*}[lmap slew [dict values $slews] {expr {$slew * [dict get $corner units time]}}]
            lappend row [show $value]
        }
        lappend rows $row
    }
    set firsts [lsort -real -unique $firsts]
    set slew_text [expr {[llength $firsts] == 1 ? "the fastest slew of every index, [show [lindex $firsts 0]] ns"
        : "the fastest slews of each table's index, [show [lindex $firsts 0]] to [show [lindex $firsts end]] ns"}]
    lappend lines "Each figure is at $slew_text. A setup or recovery time is the least time from the pin's edge to\
        the $clock edge, and a hold time the least time from the $clock edge to the pin's edge. A negative figure lets\
        the pin's edge come on the other side of the $clock edge. Pulses are timed between their\
        [threshold $library input_threshold_pct] points." ""
    lappend lines [table [concat Constraint Liberty [lmap corner $corners {string cat [dict get $corner name] " (ns)"}]] $rows] ""
    lappend lines "$save must fall at least its setup time before $clock rises, and $restore may rise only its hold time after $clock falls. Where a table holds -1 ns, the search found no failure down to that bound, so the cell meets it there." ""

    # Give the save and restore sequence
    lappend lines "## Save and restore sequence" ""
    lappend lines "Follow the steps below to keep the state while $power is off. The block's state machine runs them once per sleep." ""
    set rows [list \
        [list 1 "rises for the last write, then falls" 0 0 on "the slave"] \
        [list 2 0 "1 for at least the $save high pulse, then 0" 0 on "the slave, and the balloon from $save rising on"] \
        [list 3 0 0 0 "turned off, then back on" "the balloon, on $backup alone"] \
        [list 4 0 0 "1 for at least the $restore high pulse, then 0" on "the balloon, which drives the slave and $output"] \
        [list 5 "may rise once the recovery time after $restore falls has passed" 0 0 on "the slave"]]
    lappend lines [table [list Step $clock $save $restore $power {Value held in}] $rows] ""
    lappend lines "$clock must stay low from $save rising until $restore has fallen. $save and $restore must never be high\
        together, and both must be low while $power is off. $restore may rise only once $power is back.\
        The pulse widths and the recovery time are in the constraints table above." ""

    # Set the Liberty figures beside the kit's, at the same slews and loads
    lappend lines "## Set beside $kit_cell" ""
    lappend lines "The kit's figures come from its own Liberty files,\
        [join [lmap corner $kit {file tail [dict get $corner source]}] { and }], in\
        `\$PDK_ROOT/[join [lrange $::char::datasheet::kit_liberty 0 end-1] /]`. They are interpolated in the kit's tables\
        at this cell's slews and loads, those of the delay and constraints tables above. The kit made them with other device\
        models than the characteriser runs, and its inv_1 and nand2_1 tables lie up to 30% from the characteriser's\
        (doc/characterisation.rst), so you should read these rows as a rough guide. The kit's leakage is not compared\
        for the same reason." ""
    set headers [list Figure]
    foreach corner $corners {
        lappend headers "This cell, [dict get $corner name]" "[string map {sky130_fd_sc_hd__ ""} $kit_cell], [dict get $corner name]"
    }
    set rows {}
    foreach {kind label} [list cell_rise "$clock to $output rise delay (ns)" cell_fall "$clock to $output fall delay (ns)"] {
        set row [list $label]
        foreach corner $corners kit_corner $kit {
            set own "[dict get $corner source]: $name arc $clock to $output"
            set timing [timing_group [char::libread::pin [dict get $corner cell] $output] $clock rising_edge $own]
            set table [char::libread::table [dict get $corner library] [single $timing $kind $own]]
            lassign [char::verilog::axes $table $own] slew_axis load_axis
            set point [dict create input_net_transition [lindex [dict get $table index_$slew_axis] $slew_position] \
                total_output_net_capacitance [lindex [dict get $table index_$load_axis] $load_position]]
            set theirs "[dict get $kit_corner source]: $kit_cell pin $output"
            set other [timing_group [char::libread::pin [dict get $kit_corner cell] $output] $clock rising_edge $theirs]
            set other [char::libread::table [dict get $kit_corner library] [single $other $kind "$theirs, rising_edge timing from $clock,"]]
            lappend row [show [interpolate $table $point "$own $kind"] [dict get $corner units time]] \
                [show [interpolate $other [scaled $point [dict get $corner units] [dict get $kit_corner units]] "$theirs $kind"] \
                    [dict get $kit_corner units time]]
        }
        lappend rows $row
    }
    foreach key {setup_rise setup_fall hold_rise hold_fall clock_high clock_low} {
        set check [dict get $retention_checks $key]
        set row [list "[string map $map [dict get $check label]] (ns)"]
        foreach corner $corners kit_corner $kit {
            set own [dict get $values $key [dict get $corner name]]
            set slews [scaled [dict get $own slews] [dict get $corner units] [dict get $kit_corner units]]
            lappend row [show [dict get $own value]] [show [lindex [check_value $kit_corner $kit_cell $check $pins $slews] 0]]
        }
        lappend rows $row
    }
    set row [list "$clock capacitance (fF)"]
    foreach corner $corners kit_corner $kit {
        foreach side [list $corner $kit_corner] {
            lappend row [show [char::libread::number [char::libread::pin [dict get $side cell] $clock] capacitance] \
                [dict get $side units capacitance]]
        }
    }
    lappend rows $row
    lappend lines [table $headers $rows] ""

    # Give the clock-load bench figures and the runs that made them
    lappend lines "benches/clock_load.sp drives the $clock of the extracted cell and of $kit_cell in one deck, with $data\
        held low, so these figures compare the two on the same models. The $clock capacitance is the charge over the swing,\
        and the energy a cycle is what the cell's own supplies deliver, leakage included." ""
    lassign [figure_rows $clock_figures $figures $corners] rows runs
    set row [list "Energy a cycle over dfrtp_1's, from the rows above"]
    foreach corner $corners {
        set found [lmap figure {energy_per_cycle_fj kit_energy_per_cycle_fj} {
            expr {[dict exists $figures figures $figure [dict get $corner name]]
                ? [dict get $figures figures $figure [dict get $corner name] value] : [continue]}
        }]
        lappend row [expr {[llength $found] == 2 ? [show [expr {double([lindex $found 0]) / [lindex $found 1]}]] : "not given"}]
    }
    lappend rows $row
    lappend lines [table [concat Figure [lmap corner $corners {dict get $corner name}]] $rows] ""
    foreach corner $corners {
        set missing [lmap figure [dict keys $clock_figures] {
            expr {[dict exists $figures figures $figure [dict get $corner name]] ? [continue] : "`$figure`"}
        }]
        if {[llength $missing]} {
            lappend lines "[file tail $figures_path] gives no [join $missing { or }] at [dict get $corner name],\
                so the sheet leaves [expr {[llength $missing] == 1 ? "that figure" : "those figures"}] out there." ""
        }
    }
    lappend lines {*}[run_lines $runs] ""

    # Give the leakage and energy from Liberty
    lappend lines "## Leakage and internal energy" ""
    lappend lines "Leakage is given for each `when` state of the Liberty files, and as their mean. Internal energy is given at the\
        [lindex $::char::verilog::ordinals $slew_position] slew and, for $output, the\
        [lindex $::char::verilog::ordinals $load_position] load of the cell's tables. The $clock to $output row is the rising\
        $clock edge that toggles $output, and an input's row is an edge that leaves $output alone, so the $clock row\
        is a $clock edge with $data held." ""
    lappend lines [leakage_table $name $cell $corners] ""
    lappend lines [energy_table $name $cell $corners $outputs] ""
    lappend lines [input_energy_table $name $cell $corners $inputs] ""
    return [join $lines \n]
}

# Convert a point from one library's units to another's
proc char::datasheet::scaled {point from to} {
    set result {}
    dict for {variable value} $point {
        set unit [expr {$variable eq "total_output_net_capacitance" ? "capacitance" : "time"}]
        dict set result $variable [expr {$value * [dict get $from $unit] / [dict get $to $unit]}]
    }
    return $result
}

# Give each input pin's internal energy at the reference slew
proc char::datasheet::input_energy_table {name cell corners inputs} {
    set slew_position $::char::verilog::slew_position
    set rows {}
    foreach pin $inputs {
        foreach corner $corners {
            set where "[dict get $corner source]: $name pin $pin"
            set energy [char::libread::children [char::libread::pin [dict get $corner cell] $pin] internal_power]
            if {[llength $energy] != 1} {
                fail "$where has [llength $energy] internal_power groups, not one"
            }
            set figures {}
            foreach kind {rise_power fall_power} {
                set table [char::libread::table [dict get $corner library] [single [lindex $energy 0] $kind "$where internal_power"]]
                set slews [dict get $table index_1]
                if {[dict get $table variable_1] ne "input_transition_time" || [llength [dict get $table index_2]]} {
                    fail "$where: internal_power table [dict get $table template] is not one of input_transition_time alone"
                }
                if {$slew_position >= [llength $slews]} {
                    fail "$where: internal_power table [dict get $table template] is too small for the stated slew"
                }
                lappend figures [show [char::libread::entry $table 0 $slew_position] [dict get $corner units energy]]
            }
            lappend rows [list $pin [dict get $corner name] [show [lindex $slews $slew_position] [dict get $corner units time]] {*}$figures]
        }
    }
    return [table {Input Corner {Slew (ns)} {Input rise (fJ)} {Input fall (fJ)}} $rows]
}

# List signal pins with their direction, related power pin and capacitance at each corner
proc char::datasheet::pin_table {cell corners pins} {
    set headers {Pin Direction {Related power pin}}
    foreach corner $corners {
        lappend headers "Capacitance at [dict get $corner name] (fF)"
    }
    set rows {}
    foreach pin_name $pins {
        set pin [char::libread::pin $cell $pin_name]
        set row [list $pin_name [char::libread::attribute $pin direction] [char::libread::attribute $pin related_power_pin]]
        foreach corner $corners {
            set other [char::libread::pin [dict get $corner cell] $pin_name]
            set value [char::libread::attribute $other capacitance ""]
            lappend row [expr {$value eq "" ? "" : [show $value [dict get $corner units capacitance]]}]
        }
        lappend rows $row
    }
    return [table $headers $rows]
}

# Say where the delay table's points lie and how delay and transition are measured
proc char::datasheet::delay_text {library} {
    return "The table gives each arc at the [lindex $::char::verilog::ordinals $::char::verilog::slew_position] input slew\
        of the cell's index, which is the slew of the Verilog model's path delays,\
        and at the smallest, middle and largest load of its tables. You can find every other point in the Liberty files.\
        A delay runs from [threshold $library input_threshold_pct] of the input swing\
        to [threshold $library output_threshold_pct] of the output swing, and a transition\
        from [threshold $library slew_lower_threshold_pct] to [threshold $library slew_upper_threshold_pct]."
}

# Give each arc's delay and transition at the reference slew and the named loads
# (smallest, middle, largest or reference)
proc char::datasheet::delay_table {name cell corners outputs {loads {smallest middle largest}}} {
    set slew_position $::char::verilog::slew_position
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
                set places [dict create smallest 0 middle [expr {$count / 2}] largest [expr {$count - 1}] \
                    reference $::char::verilog::load_position]
                set positions [lmap load $loads {dict get $places $load}]
                foreach position [lsort -unique -integer $positions] {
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
    return [table {Arc Corner {Slew (ns)} {Load (fF)} {Rise delay (ns)} {Fall delay (ns)} \
        {Rise transition (ns)} {Fall transition (ns)}} $rows]
}

# Give each output's max capacitance and max transition at each corner
proc char::datasheet::limit_table {corners outputs} {
    set rows {}
    foreach output $outputs {
        foreach corner $corners {
            set pin [char::libread::pin [dict get $corner cell] $output]
            lappend rows [list $output [dict get $corner name] \
                [show [char::libread::number $pin max_capacitance] [dict get $corner units capacitance]] \
                [show [char::libread::number $pin max_transition] [dict get $corner units time]]]
        }
    }
    return [table {Output Corner {Max capacitance (fF)} {Max transition (ns)}} $rows]
}

# Give the leakage of every input state and their mean at each corner
proc char::datasheet::leakage_table {name cell corners} {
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
    return [table $headers $rows]
}

# Give each arc's internal energy at the reference slew and load
proc char::datasheet::energy_table {name cell corners outputs} {
    set slew_position $::char::verilog::slew_position
    set load_position $::char::verilog::load_position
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
    return [table {Arc Corner {Slew (ns)} {Load (fF)} {Output rise (fJ)} {Output fall (fJ)}} $rows]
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
        set switch [expr {[dict exists $setup_cell kind] && [dict get $setup_cell kind] eq "switch"}]
        set coarse [expr {[char::libread::attribute [dict get [lindex $cell_corners 0] cell] switch_cell_type ""] eq "coarse_grain"}]
        if {$switch != $coarse} {
            fail "$setup_path [expr {$switch ? "makes" : "does not make"}] $name a switch,\
                and $tt_path [expr {$coarse ? "gives" : "does not give"}] it switch_cell_type coarse_grain"
        }
        set retention [expr {[dict exists $setup_cell kind] && [dict get $setup_cell kind] eq "retention"}]
        set balloon [char::libread::has [dict get [lindex $cell_corners 0] cell] retention_cell]
        if {$retention != $balloon} {
            fail "$setup_path [expr {$retention ? "makes" : "does not make"}] $name a retention cell,\
                and $tt_path [expr {$balloon ? "gives" : "does not give"}] it retention_cell"
        }
        if {$retention} {
            set figures_path [dict get $setup_cell figures]
            set figures [read_figures [file join $::char::root $figures_path] [lmap corner $corners {dict get $corner name}] \
                $::char::datasheet::clock_figures]
            if {![info exists kit]} {
                set kit [kit_corners $corners]
            }
            dict set sheets $name [retention_sheet $name $setup_cell [dict get $setup domains] $cell_corners $sources \
                $figures_path $figures $kit]
        } elseif {$switch} {
            set figures_path [dict get $setup_cell figures]
            set figures [read_figures [file join $::char::root $figures_path] [lmap corner $corners {dict get $corner name}] \
                $::char::datasheet::bench_figures]
            dict set sheets $name [switch_sheet $name $setup_cell [dict get $setup domains] $cell_corners $sources $figures_path $figures]
        } elseif {[llength $pins]} {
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
    char::command datasheet char::datasheet::main $argv
}
