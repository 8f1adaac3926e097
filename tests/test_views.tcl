# Liberty reader and view generator tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases views]
set work [file join $root build test_views]
set tclsh [info nameofexecutable]
set tt_lib [file join $root lib uvhold_sc__tt_025C_1v80.lib]
set ss_lib [file join $root lib uvhold_sc__ss_100C_1v60.lib]
set setup [file join $root char uvhold.tcl]
set verilog [file join $root char verilog.tcl]
set datasheet [file join $root char datasheet.tcl]
set ordinals {first second third fourth fifth sixth seventh eighth ninth tenth}
set passed 0
set failed 0

source [file join $root char libread.tcl]

# Report one case
proc check {name ok detail} {
    if {$ok} {
        incr ::passed
        puts "PASS $name: $detail"
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
    flush stdout
}

# Run a command, returning its exit status and its output with stderr
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 127}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Read a whole file
proc slurp {path} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Apply FROM TO replacements to a text, each of which must find its FROM
proc edited {text edits what} {
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "$what has no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# Find the first line of a file that holds some text
proc line_of {path text} {
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string first $text $line] >= 0} {
            return $number
        }
    }
    error "$path holds no line with '$text'"
}

# Expect a generator to fail with a message and to write nothing
proc expect_refusal {name out pattern detail args} {
    file delete -force $out
    lassign [run $::tclsh {*}$args $out] status output
    set ok [expr {$status == 1 && [string match $pattern $output] && ![file exists $out]}]
    check $name $ok "$detail, exit $status: [string map {\n " | "} [string trim $output]]"
}

# Run one Icarus compile and, if given, the simulation, returning status and output
proc icarus {folder name flags files {simulate 0}} {
    file mkdir $folder
    set program [file join $folder $name.vvp]
    lassign [run iverilog -g2012 -Wall {*}$flags -o $program {*}$files] status output
    if {$status || !$simulate} {
        return [list $status $output]
    }
    return [run vvp -n $program]
}

file delete -force $work
file mkdir $work

puts "tools"

# Check the simulator, since the model cases need it
foreach tool {iverilog vvp} {
    check tool_$tool [expr {[auto_execok $tool] ne ""}] "$tool on PATH"
}

puts "libread.tcl"

# Read the committed tt library
if {[catch {char::libread::load $tt_lib} library]} {
    check read_tt 0 "reading $tt_lib raised '$library'"
    set library {}
} else {
    set cells [char::libread::cells $library]
    check read_tt [expr {[lrange $cells 0 6] eq {uvhold_sc__tap_1 uvhold_sc__fill_1 uvhold_sc__fill_2 uvhold_sc__fill_4 uvhold_sc__fill_8 uvhold_sc__inv_1 uvhold_sc__lector_inv_1}}] \
        "cells [join $cells]"

    set inverter [char::libread::cell $library uvhold_sc__inv_1]
    set found [list [char::libread::pins $inverter] [char::libread::pg_pins $inverter] [char::libread::attribute $inverter area]]
    check inverter_pins [expr {$found eq {{A Y} {VDDC VGND VNB VPB VPWR} 5.6304}}] "pins, pg_pins and area [join $found { / }]"

    set output [char::libread::pin $inverter Y]
    set found [list [char::libread::attribute $output function] [char::libread::attribute $output related_power_pin] \
        [char::libread::attribute [char::libread::pg_pin $inverter VDDC] pg_type]]
    check inverter_attributes [expr {$found eq {!A VPWR backup_power}}] "function, related power and VDDC type [join $found { / }]"

    set timing [lindex [char::libread::timings $output A] 0]
    set table [char::libread::table $library [lindex [char::libread::children $timing cell_rise] 0]]
    set rows [dict get $table values]
    set found [list [llength $rows] [llength [lindex $rows 0]] [lindex $rows 0 0] [lindex $rows end end] [lindex [dict get $table index_2] 2]]
    check inverter_table [expr {$found eq {7 7 0.024484 2.05497 0.00356533}}] "cell_rise rows, columns, corners and third load [join $found { / }]"

    set lector [char::libread::cell $library uvhold_sc__lector_inv_1]
    set found [list [char::libread::attribute $lector always_on] [char::libread::attribute [char::libread::pin $lector A] related_power_pin] \
        [char::libread::attribute [char::libread::pin $lector Y] max_transition]]
    check lector_attributes [expr {$found eq {true VDDC 2503.54}}] "always_on, related power and max_transition [join $found { / }]"

    set tap [char::libread::cell $library uvhold_sc__tap_1]
    set found [list [llength [char::libread::pins $tap]] [lmap entry [dict get $tap attributes] {lindex $entry 0}] [llength [char::libread::pg_pins $tap]]]
    check tap_attributes [expr {$found eq {0 {area dont_use dont_touch} 5}}] "pins, attributes and pg_pins [join $found { / }]"

    # Find the tap's line, which the error must name
    set tap_line 0
    set number 0
    foreach text [split [slurp $tt_lib] \n] {
        incr number
        if {[string match {*cell ("uvhold_sc__tap_1")*} $text]} {
            set tap_line $number
            break
        }
    }
    set code [catch {char::libread::attribute $tap function} message]
    check attribute_missing [expr {$tap_line > 0 && $code == 1 && [string match "*:$tap_line: cell uvhold_sc__tap_1 has no attribute 'function'" $message]}] \
        "asking the tap for a function raised '$message'"

    set found [lmap entry [char::libread::complex $library voltage_map] {join $entry =}]
    check voltage_map [expr {$found eq {VPWR=1.8 VDDC=1.8 VPB=1.8 VGND=0 VNB=0}}] "voltage_map [join $found]"
}

# Read comments, continuations and one-line groups
set forms [file join $cases forms.lib]
if {[catch {char::libread::load $forms} small]} {
    check read_forms 0 "reading $forms raised '$small'"
} else {
    set found [list [char::libread::attribute $small comment] [lindex [char::libread::complex $small capacitive_load_unit] 0]]
    check forms_attributes [expr {$found eq {{one string over two lines} {1 pf}}}] "continued string and complex attribute [join $found { / }]"
    set cell [char::libread::cell $small forms_inv]
    set found [list [char::libread::attribute $cell area] [char::libread::attribute [char::libread::pin $cell A] capacitance] \
        [dict get [char::libread::pin $cell A] line]]
    check forms_one_line_group [expr {$found eq {1.5 0.002 17}}] "area, capacitance and line of pin A [join $found { / }]"
    set timing [lindex [char::libread::timings [char::libread::pin $cell Y] A] 0]
    set table [char::libread::table $small [lindex [char::libread::children $timing cell_rise] 0]]
    set found [list [dict get $table index_1] [dict get $table index_2] [dict get $table values]]
    check forms_table [expr {$found eq {{0.1 0.2} {0.001 0.002} {{1 2} {3 4}}}}] "indexes from the template and continued values [join $found { / }]"
}

# Refuse garbled and truncated files, naming the line
foreach {name file phrase marker} {
    truncated truncated.lib "the pg_pin (VNB) group opened here is never closed*" {pg_pin ("VNB")}
    missing_semicolon missing_semicolon.lib "attribute 'area' does not end in ';'" {area : 1.8768}
    open_comment open_comment.lib "the comment opened here is never closed" {/* primary supply}
    open_string open_string.lib "the string opened here runs past the end of line *" {"backup_power;}
} {
    set path [file join $cases $file]
    set line [line_of $path $marker]
    set code [catch {char::libread::load $path} message]
    check read_$name [expr {$code == 1 && [string match "$path:$line: $phrase" $message]}] "raised '$message'"
}
set path [file join $cases extra_brace.lib]
set line [llength [split [string trimright [slurp $path]] \n]]
set code [catch {char::libread::load $path} message]
check read_extra_brace [expr {$code == 1 && [string match "$path:$line: '\}' closes no group*" $message]}] "raised '$message'"
set code [catch {char::libread::load [file join $work absent.lib]} message]
check read_missing [expr {$code == 1 && [string match "*absent.lib: no such Liberty file" $message]}] "raised '$message'"

puts "verilog.tcl"

# Generate the models of the committed library
set models [file join $work verilog]
lassign [run $tclsh $verilog $tt_lib $models] status output
check verilog_runs [expr {$status == 0}] "exit $status: [lindex [split [string trim $output] \n] end]"
set names [expr {$library eq {} ? {} : [char::libread::cells $library]}]
foreach name $names {
    set path [file join $models $name $name.v]
    if {![file exists $path]} {
        check model_$name 0 "no $path"
        continue
    }
    set text [slurp $path]
    set ok [string match "// Generated by char/verilog.tcl from uvhold_sc__tt_025C_1v80.lib; do not edit.\n*" $text]
    check model_${name}_header $ok "first line '[lindex [split $text \n] 0]'"

    # Compile each form of the model
    foreach {form flags} {plain {} functional {-DFUNCTIONAL} power {-DUSE_POWER_PINS} power_functional {-DUSE_POWER_PINS -DFUNCTIONAL}} {
        lassign [icarus [file join $work compile $form] $name $flags [list $path]] status output
        check compile_${name}_$form [expr {$status == 0 && [string trim $output] eq ""}] \
            "iverilog $flags: exit $status[expr {[string trim $output] eq "" ? "" : ": [string trim $output]"}]"
    }

    # Keep the path delays out of the functional form
    lassign [run iverilog -g2012 -DFUNCTIONAL -E -o [file join $work compile $name.functional.v] $path] status output
    set functional [expr {$status ? "" : [slurp [file join $work compile $name.functional.v]]}]
    set logic [expr {[llength [char::libread::pins [char::libread::cell $library $name]]] > 0}]
    set specify [regexp {\mspecify\M} $functional]
    set assign [regexp {\massign\M} $functional]
    check functional_${name} [expr {$status == 0 && !$specify && $assign == $logic}] \
        "preprocessed with FUNCTIONAL: exit $status, specify [expr {$specify ? "present" : "absent"}], assign [expr {$assign ? "present" : "absent"}]"
}

# Read the path delays back and hold them to the tables at the stated point
foreach name {uvhold_sc__inv_1 uvhold_sc__lector_inv_1} {
    set path [file join $models $name $name.v]
    if {![file exists $path] || $library eq {}} {
        check specify_$name 0 "no model or no library to compare"
        continue
    }
    set text [slurp $path]
    if {![regexp {the (\w+) input slew\s*//\s*\(([0-9.e+-]+) ns\) and the (\w+) output load \(([0-9.e+-]+) pF\)} $text -> slew_word slew load_word load]} {
        check specify_$name 0 "the header states no reference point"
        continue
    }
    set paths [regexp -all -inline {\((\w+) ([-+]?=>) (\w+)\) = \(([^,]+), ([^)]+)\);} $text]
    if {![llength $paths]} {
        check specify_$name 0 "no path delay in the model"
        continue
    }
    set cell [char::libread::cell $library $name]
    foreach {-> related arrow output rise fall} $paths {
        set timing [lindex [char::libread::timings [char::libread::pin $cell $output] $related] 0]
        set sense [char::libread::attribute $timing timing_sense]
        set wanted {}
        foreach kind {cell_rise cell_fall} {
            set table [char::libread::table $library [lindex [char::libread::children $timing $kind] 0]]
            set row [lsearch -exact -real [dict get $table index_1] $slew]
            set column [lsearch -exact -real [dict get $table index_2] $load]
            lappend wanted [expr {$row < 0 || $column < 0 ? "off the grid" : [lindex [dict get $table values] $row $column]}]
            lappend positions [list $row $column]
        }
        set ok [expr {[lindex $wanted 0] eq $rise && [lindex $wanted 1] eq $fall
            && $arrow eq [dict get {negative_unate -=> positive_unate +=> non_unate =>} $sense]
            && $slew_word eq [lindex $ordinals [lindex $positions 0 0]]
            && $load_word eq [lindex $ordinals [lindex $positions 0 1]]}]
        check specify_${name}_${related}_$output $ok \
            "($related $arrow $output) = ($rise, $fall), tables hold ([join $wanted {, }]) at $slew ns and $load pF, $sense"
        unset positions
    }
}

# Watch Icarus apply the path delays
set bench [file join $cases delay_bench.v]
set files [list $bench [file join $models uvhold_sc__inv_1 uvhold_sc__inv_1.v] \
    [file join $models uvhold_sc__lector_inv_1 uvhold_sc__lector_inv_1.v]]
lassign [icarus [file join $work delay] delay -gspecify $files 1] status output
set measured {}
foreach {-> name edge delay} [regexp -all -inline -line {^DELAY (\S+) (rise|fall) ([0-9.]+)$} $output] {
    dict set measured $name $edge $delay
}
foreach name {uvhold_sc__inv_1 uvhold_sc__lector_inv_1} {
    set path [file join $models $name $name.v]
    set text [expr {[file exists $path] ? [slurp $path] : ""}]
    if {![regexp {\(A -=> Y\) = \(([^,]+), ([^)]+)\);} $text -> rise fall] || ![dict exists $measured $name fall]} {
        check icarus_delay_$name 0 "exit $status, no delay to compare: [string trim $output]"
        continue
    }
    set got [list [dict get $measured $name rise] [dict get $measured $name fall]]
    set ok [expr {abs([lindex $got 0] - $rise) <= 0.0005 + 1e-9 && abs([lindex $got 1] - $fall) <= 0.0005 + 1e-9}]
    check icarus_delay_$name $ok "with -gspecify Y rises after [lindex $got 0] ns and falls after [lindex $got 1] ns, model ($rise, $fall)"
}

# Power the inverters up and down
set bench [file join $cases power_bench.v]
set files [list $bench [file join $models uvhold_sc__inv_1 uvhold_sc__inv_1.v] \
    [file join $models uvhold_sc__lector_inv_1 uvhold_sc__lector_inv_1.v]]
set expected {
    on_a0 {1 1} on_a1 {0 0} vpwr_off_a1 {x 0} vpwr_off_a0 {x 1}
    both_off {x x} vddc_off {1 x} vgnd_high {x x} on_again {1 1}
}
foreach {form flags} {timed {-DUSE_POWER_PINS -gspecify} functional {-DUSE_POWER_PINS -DFUNCTIONAL}} {
    lassign [icarus [file join $work power $form] power $flags $files 1] status output
    set states {}
    foreach {-> state switched always_on} [regexp -all -inline -line {^STATE (\S+) inv_1=(\S+) lector_inv_1=(\S+)$} $output] {
        dict set states $state [list $switched $always_on]
    }
    if {$status || [dict size $states] != [dict size $expected]} {
        check power_$form 0 "exit $status, [dict size $states] states: [string trim $output]"
        continue
    }
    dict for {state levels} $expected {
        check power_${form}_$state [expr {[dict get $states $state] eq $levels}] \
            "inv_1 Y=[lindex [dict get $states $state] 0] lector_inv_1 Y=[lindex [dict get $states $state] 1], want [join $levels { and }]"
    }
}

# Write the same models from a copy elsewhere
set copy [file join $work copy]
file mkdir $copy
file copy -force $tt_lib $ss_lib $copy
lassign [run $tclsh $verilog [file join $copy [file tail $tt_lib]] [file join $work verilog_again]] status output
set differ {}
foreach name $names {
    set first [file join $models $name $name.v]
    set second [file join $work verilog_again $name $name.v]
    if {![file exists $first] || ![file exists $second] || [slurp $first] ne [slurp $second]} {
        lappend differ $name
    }
}
check verilog_repeatable [expr {$status == 0 && ![llength $differ] && [llength $names]}] \
    "rebuilt from a copy in another folder: exit $status, differing [expr {[llength $differ] ? [join $differ] : "none"}]"

# Refuse bad Liberty files and leave no output
set out [file join $work refused]
expect_refusal verilog_missing $out "*verilog: error: *absent.lib: no such Liberty file*" "missing Liberty file" \
    $verilog [file join $work absent.lib]
foreach {name file phrase marker} {
    truncated truncated.lib "the pg_pin (VNB) group opened here is never closed*" {pg_pin ("VNB")}
    missing_semicolon missing_semicolon.lib "attribute 'area' does not end in ';'" {area : 1.8768}
    open_comment open_comment.lib "the comment opened here is never closed" {/* primary supply}
    open_string open_string.lib "the string opened here runs past the end of line *" {"backup_power;}
    no_timing no_timing.lib "uvhold_sc__inv_1/Y has no timing group*" {pin ("Y")}
} {
    set path [file join $cases $file]
    expect_refusal verilog_$name $out "*verilog: error: $path:[line_of $path $marker]: $phrase" $file $verilog $path
}
set path [file join $cases extra_brace.lib]
expect_refusal verilog_extra_brace $out "*verilog: error: $path:[llength [split [string trimright [slurp $path]] \n]]: '\}' closes no group*" \
    extra_brace.lib $verilog $path
expect_refusal verilog_usage $out "*verilog: error: expected a Liberty file and an output folder*usage:*" "one argument too many" \
    $verilog $tt_lib extra $setup
expect_refusal verilog_usage_short $out "*verilog: error: expected a Liberty file and an output folder*usage:*" "one argument short" \
    $verilog

puts "verilog.tcl on a header switch"

# Generate the header's model from its test Liberty
set header_tt [file join $cases header_tt.lib]
set header_ss [file join $cases header_ss.lib]
set header_library [char::libread::load $header_tt]
set header [lindex [char::libread::cells $header_library] 0]
set header_models [file join $work header_verilog]
lassign [run $tclsh $verilog $header_tt $header_models] status output
set header_model [file join $header_models $header $header.v]
set text [expr {[file exists $header_model] ? [slurp $header_model] : ""}]
check header_verilog_runs [expr {$status == 0 && $text ne ""}] "exit $status: [lindex [split [string trim $output] \n] end]"

# Declare VPWR as the model's output and the other supplies as inout
set declared [regexp -all -inline -line {^\s+(output|inout)\s+wire (V\w+),?$} $text]
set found [lmap {-> direction supply} $declared {string cat $supply = $direction}]
check header_supply_ports [expr {$found eq {VDDC=inout VGND=inout VNB=inout VPB=inout VPWR=output}}] "supplies [join $found]"

# Hold the path delay to the tables at the reference point
set timing [lindex [char::libread::timings [char::libread::pin [char::libread::cell $header_library $header] SLEEP_ACK] SLEEP] 0]
set wanted {}
foreach kind {cell_rise cell_fall} {
    set table [char::libread::table $header_library [lindex [char::libread::children $timing $kind] 0]]
    lappend wanted [lindex [dict get $table values] 2 2]
}
set path "(SLEEP +=> SLEEP_ACK) = ([join $wanted {, }]);"
check header_specify [expr {[string first $path $text] >= 0}] "model holds '$path'"

# Compile every form of the model without a warning
foreach {form flags} {plain {} functional {-DFUNCTIONAL} power {-DUSE_POWER_PINS} power_functional {-DUSE_POWER_PINS -DFUNCTIONAL}} {
    lassign [icarus [file join $work header_compile $form] $header $flags [list $header_model]] status output
    check header_compile_$form [expr {$status == 0 && [string trim $output] eq ""}] \
        "iverilog $flags: exit $status[expr {[string trim $output] eq "" ? "" : ": [string trim $output]"}]"
}

# Run the bench on each form: SLEEP_ACK's delays, and VPWR and SLEEP_ACK through SLEEP and supply states
set plain_states {awake 0 asleep 1 sleep_x x}
set power_states {
    awake {1 0} asleep {0 1} sleep_x {x x} sleep_z {x z} awake_vddc_off {x x}
    asleep_vddc_off {x x} vddc_x {x x} vgnd_high {x x} awake_again {1 0}
}
set bench [file join $cases header_bench.v]
foreach {form flags delays expected} [list \
        timed {-gspecify} $wanted $plain_states \
        functional {-DFUNCTIONAL} {0 0} $plain_states \
        power_timed {-DUSE_POWER_PINS -gspecify} $wanted $power_states \
        power_functional {-DUSE_POWER_PINS -DFUNCTIONAL} {0 0} $power_states] {
    lassign [icarus [file join $work header_bench $form] header [concat $flags -DHEADER=$header] [list $bench $header_model] 1] status output
    set measured {}
    foreach {-> edge delay} [regexp -all -inline -line {^DELAY (rise|fall) ([0-9.]+)$} $output] {
        dict set measured $edge $delay
    }
    set states {}
    foreach {-> state levels} [regexp -all -inline -line {^STATE (\S+) (.*)$} $output] {
        dict set states $state [lmap field $levels {lindex [split $field =] 1}]
    }
    if {$status || ![dict exists $measured rise] || ![dict exists $measured fall] || [dict size $states] != [dict size $expected]} {
        check header_bench_$form 0 "exit $status, delays '$measured', [dict size $states] states: [string trim $output]"
        continue
    }
    set got [list [dict get $measured rise] [dict get $measured fall]]
    set ok [expr {abs([lindex $got 0] - [lindex $delays 0]) <= 0.0005 + 1e-9 && abs([lindex $got 1] - [lindex $delays 1]) <= 0.0005 + 1e-9}]
    check header_bench_${form}_delay $ok "SLEEP_ACK rises after [lindex $got 0] ns and falls after [lindex $got 1] ns, want [join $delays { and }]"
    dict for {state levels} $expected {
        check header_bench_${form}_$state [expr {[dict get $states $state] eq $levels}] \
            "[dict get $states $state], want [join $levels { and }]"
    }
}

# Refuse a switch that the model could not drive, and leave no output
set header_text [slurp $header_tt]
set faults [file join $work header_faults]
file mkdir $faults
foreach {name from to phrase} {
    switch_unknown_pin {switch_function : "SLEEP";} {switch_function : "WAKE";} "*/VPWR switch_function 'WAKE': the function names 'WAKE', which is not an input of the cell"
    pg_function_unknown {pg_function : "VDDC";} {pg_function : "VDDX";} "*/VPWR has pg_function 'VDDX', which is not another pg_pin of the cell"
    pg_function_missing {            pg_function : "VDDC";
} {} "*/VPWR needs direction output, switch_function and pg_function together"
    type_missing {        switch_cell_type : coarse_grain;
} {} "*/VPWR has a switch_function or pg_function, but the cell has no switch_cell_type"
    type_fine {switch_cell_type : coarse_grain;} {switch_cell_type : fine_grain;} "*has switch_cell_type fine_grain; the generator models coarse_grain switches"
} {
    if {[string first $from $header_text] < 0} {
        check verilog_header_$name 0 "header_tt.lib has no '$from'"
        continue
    }
    set path [file join $faults $name.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $header_text]
    close $channel
    expect_refusal verilog_header_$name $out "*verilog: error: $path:*$phrase" $name $verilog $path
}
set path [file join $faults no_switch_pin.lib]
set channel [open $path w]
puts -nonewline $channel [string map [list {            direction : output;
            switch_function : "SLEEP";
            pg_function : "VDDC";
} {}] $header_text]
close $channel
expect_refusal verilog_header_no_switch_pin $out "*verilog: error: $path:*is a coarse_grain switch with no pg_pin that has a switch_function" \
    no_switch_pin $verilog $path

puts "verilog.tcl on the retention flip-flop"

# Write the models of the committed library with the committed setup
set retention uvhold_sc__retention_dff_1
set described_models [file join $work described_verilog]
lassign [run $tclsh $verilog $tt_lib $described_models $setup] status output
set retention_model [file join $described_models $retention $retention.v]
set text [expr {[file exists $retention_model] ? [slurp $retention_model] : ""}]
check retention_verilog_runs [expr {$status == 0 && $text ne ""}] "exit $status: [lindex [split [string trim $output] \n] end]"
check retention_header [string match "// Generated by char/verilog.tcl from uvhold_sc__tt_025C_1v80.lib; do not edit.\n*" $text] \
    "first line '[lindex [split $text \n] 0]'"
check retention_specify [expr {[regexp -line {^\s*specify$} $text] && [regexp -line {^\s*endspecify$} $text]
    && ![string match "*no specify block*" $text]}] "specify block present, and the header does not deny it"

# Leave every model as it is without the setup
set differ {}
foreach name $names {
    set first [file join $models $name $name.v]
    set second [file join $described_models $name $name.v]
    if {![file exists $first] || ![file exists $second] || [slurp $first] ne [slurp $second]} {
        lappend differ $name
    }
}
check retention_others_unchanged [expr {![llength $differ] && [llength $names]}] \
    "Liberty models with and without the setup, differing [expr {[llength $differ] ? [join $differ] : "none"}]"

# Take an entry of a pin's timing table: a delay or limit at the third slews, a width at the first
proc timing_entry {library pin related type kind} {
    if {$library eq {} || $::retention ni [char::libread::cells $library]} {
        return "none"
    }
    set cell [char::libread::cell $library $::retention]
    foreach timing [char::libread::timings [char::libread::pin $cell $pin] $related] {
        if {[char::libread::attribute $timing timing_type] eq $type} {
            set rows [dict get [char::libread::table $library [lindex [char::libread::children $timing $kind] 0]] values]
            return [expr {[llength $rows] == 1 ? [lindex $rows 0 0] : [lindex $rows 2 2]}]
        }
    }
    return "none"
}

# Hold the least CLK pulses to the committed Liberty
set high [timing_entry $library CLK CLK min_pulse_width rise_constraint]
set low [timing_entry $library CLK CLK min_pulse_width fall_constraint]
foreach {label line} [list minimum_high "localparam real MINIMUM_HIGH = $high;" minimum_low "localparam real MINIMUM_LOW = $low;"] {
    check retention_$label [expr {[string first $line $text] >= 0}] "model holds '$line'"
}

# Compile every form of the model without a warning
foreach {form flags} {plain {} functional {-DFUNCTIONAL} power {-DUSE_POWER_PINS} power_functional {-DUSE_POWER_PINS -DFUNCTIONAL}} {
    lassign [icarus [file join $work retention_compile $form] $retention $flags [list $retention_model]] status output
    check retention_compile_$form [expr {$status == 0 && [string trim $output] eq ""}] \
        "iverilog -Wall $flags: exit $status[expr {[string trim $output] eq "" ? "" : ": [string trim $output]"}]"
}

# Spoil Q with a 100 ps CLK pulse and one 2 ps short of the Liberty width, and keep it at the width
set expected {
    runt_high_100ps x recovered_high 1 high_full 0 high_short x
    runt_low_100ps x recovered_low 0 low_full 1 low_short x
}
set bench [file join $cases retention_width_bench.v]
foreach {form flags} {timed {-gspecify} functional {-DFUNCTIONAL}} {
    lassign [icarus [file join $work retention_width_committed $form] width [list {*}$flags -DHIGH=$high -DLOW=$low] \
        [list $bench $retention_model] 1] status output
    set states {}
    foreach {-> state level} [regexp -all -inline -line {^STATE (\S+) Q=(\S+)$} $output] {
        dict set states $state $level
    }
    if {$status || [dict keys $states] ne [dict keys $expected]} {
        check retention_width_$form 0 "exit $status, states [join [dict keys $states]]: [string trim $output]"
        continue
    }
    dict for {state level} $expected {
        check retention_width_${form}_$state [expr {[dict get $states $state] eq $level}] \
            "high $high ns, low $low ns: Q=[dict get $states $state], want $level"
    }
}

# Give the level of each fixed CLK pulse of the full bench, or X where it is short of its least width
proc pulse_states {high low} {
    set states {}
    foreach {state side width level} {
        runt_high_100ps high 0.1 1 runt_high_499ps high 0.499 0 high_500ps high 0.5 1 high_550ps high 0.55 0
        runt_low_100ps low 0.1 1 runt_low_499ps low 0.499 1 low_500ps low 0.5 0 low_550ps low 0.55 1
    } {
        dict set states $state [expr {$width < [set $side] - 0.0005 ? "x" : $level}]
    }
    return $states
}

# Expect capture, hold, save and restore, runt pulses against 0.5 ns and, with the supplies, power states
set logic_states {
    capture_1 1 capture_0 0 rise_1 1 fall_holds_1 1 low_holds_1 1 rise_0 0 fall_holds_0 0 low_holds_0 0
    overwritten_0 0 restored_1 1 overwritten_1 1 restored_0 0
    runt_high_100ps x recovered_high 1 runt_high_499ps x high_500ps 1 high_550ps 0
    runt_low_100ps x recovered_low 0 runt_low_499ps x low_500ps 0 low_550ps 1
}
set power_states [concat $logic_states {
    vpwr_off x vpwr_back x vpwr_recovered 0
    sleep_1 x wake_1 x wake_restored_1 1 sleep_0 x wake_0 x wake_restored_0 0
    vddc_off x vddc_back_0 0 vddc_restored x vgnd_high x vgnd_back_0 0 vgnd_restored x
}]

# Run the full bench on each form, its pulses judged against the Liberty widths
set pulses [pulse_states $high $low]
set bench [file join $cases retention_bench.v]
foreach {form flags expected} [list \
        timed {-gspecify} [dict merge $logic_states $pulses] \
        functional {-DFUNCTIONAL} [dict merge $logic_states $pulses] \
        power_timed {-DUSE_POWER_PINS -gspecify} [dict merge $power_states $pulses] \
        power_functional {-DUSE_POWER_PINS -DFUNCTIONAL} [dict merge $power_states $pulses]] {
    lassign [icarus [file join $work retention_bench_committed $form] retention $flags [list $bench $retention_model] 1] status output
    set states {}
    foreach {-> state level} [regexp -all -inline -line {^STATE (\S+) Q=(\S+)$} $output] {
        dict set states $state $level
    }
    set differ [lmap state [dict keys $expected] {
        if {[dict exists $states $state] && [dict get $states $state] eq [dict get $expected $state]} {
            continue
        }
        string cat $state " Q=" [expr {[dict exists $states $state] ? [dict get $states $state] : "none"}] " want " [dict get $expected $state]
    }]
    check retention_lib_bench_$form [expr {$status == 0 && ![llength $differ] && [dict keys $states] eq [dict keys $expected]}] \
        "high $high ns, low $low ns: exit $status, [dict size $states] states, differing [expr {[llength $differ] ? [join $differ {, }] : "none"}]"
}

puts "verilog.tcl on a retention flip-flop under models"

# Copy the committed tt Liberty without the retention flip-flop, as it stood before characterisation
set uncharacterised [file join $work uncharacterised]
file mkdir $uncharacterised
set models_lib [file join $uncharacterised [file tail $tt_lib]]
set lines [split [slurp $tt_lib] \n]
set first [lsearch -exact $lines "    cell (\"$retention\") \{"]
set last [expr {$first < 0 ? -1 : [lsearch -exact -start $first $lines "    \}"]}]
if {$first >= 0 && $last >= 0} {
    set lines [lreplace $lines [expr {[lindex $lines $first-1] eq "" ? $first - 1 : $first}] $last]
}
set channel [open $models_lib w]
fconfigure $channel -encoding utf-8
puts -nonewline $channel [join $lines \n]
close $channel
set kept [expr {[catch {char::libread::cells [char::libread::load $models_lib]} found] ? "unreadable: $found" : $found}]
check models_liberty_made [expr {$kept eq [lsearch -all -inline -exact -not $names $retention] && [llength $kept]}] \
    "[file tail $models_lib] without $retention holds [join $kept]"

# Write the committed setup with the retention flip-flop moved to 'models', its least pulse 0.5 ns
set models_setup [file join $uncharacterised [file tail $setup]]
if {[catch {
    set interp [interp create -safe]
    $interp eval [slurp $setup]
    set entry [dict get [$interp eval {set cells}] $retention]
    interp delete $interp
    set lines [split [slurp $setup] \n]
    set first [lsearch -exact $lines "    $retention \{"]
    set last [lsearch -exact -start $first $lines "    \}"]
    if {$first < 0 || $last < 0} {
        error "char/uvhold.tcl has no '    $retention \{' entry closed by '    \}'"
    }
    set model [list "set models \{" "    $retention \{"]
    foreach key {about kind roles domains} {
        lappend model "        $key [list [dict get $entry $key]]"
    }
    lappend model "        min_pulse_ns 0.5" "    \}" "\}"
    set setup_text [edited [join [lreplace $lines $first $last] \n] [list "set models {}" [join $model \n]] char/uvhold.tcl]
    set channel [open $models_setup w]
    puts -nonewline $channel $setup_text
    close $channel
} message]} {
    set setup_text ""
    check models_setup_made 0 $message
} else {
    check models_setup_made 1 "[file tail $models_setup] describes $retention under 'models' with min_pulse_ns 0.5"
}

# Write the models of the test Liberty and of the setup's described cells
set described_models [file join $work described_verilog_models]
lassign [run $tclsh $verilog $models_lib $described_models $models_setup] status output
set described_model [file join $described_models $retention $retention.v]
set text [expr {[file exists $described_model] ? [slurp $described_model] : ""}]
check retention_model_runs [expr {$status == 0 && $text ne ""}] "exit $status: [lindex [split [string trim $output] \n] end]"
check retention_model_header [string match "// Generated by char/verilog.tcl from uvhold.tcl; do not edit.\n*" $text] \
    "first line '[lindex [split $text \n] 0]'"
check retention_no_specify [expr {$text ne "" && ![regexp -line {^\s*specify\M} $text] && [string match "*no specify block*" $text]}] \
    "no specify block, and the header says so"
check retention_model_pulse [expr {[string first "localparam real MINIMUM_PULSE = 0.5;" $text] >= 0}] "model holds min_pulse_ns 0.5"

# Leave the Liberty cells' models as the committed library gives them without the setup
set differ {}
foreach name $kept {
    set first [file join $models $name $name.v]
    set second [file join $described_models $name $name.v]
    if {![file exists $first] || ![file exists $second] || [slurp $first] ne [slurp $second]} {
        lappend differ $name
    }
}
check retention_model_others_unchanged [expr {![llength $differ] && [llength $kept]}] \
    "Liberty models with the setup and the committed ones without, differing [expr {[llength $differ] ? [join $differ] : "none"}]"

# Compile every form of the model without a warning
foreach {form flags} {plain {} functional {-DFUNCTIONAL} power {-DUSE_POWER_PINS} power_functional {-DUSE_POWER_PINS -DFUNCTIONAL}} {
    lassign [icarus [file join $work retention_model_compile $form] $retention $flags [list $described_model]] status output
    check retention_model_compile_$form [expr {$status == 0 && [string trim $output] eq ""}] \
        "iverilog -Wall $flags: exit $status[expr {[string trim $output] eq "" ? "" : ": [string trim $output]"}]"
}

# Run the bench on each form, whose 499 ps pulses are runts against 0.5 ns
set bench [file join $cases retention_bench.v]
foreach {form flags expected} [list \
        timed {-gspecify} $logic_states \
        functional {-DFUNCTIONAL} $logic_states \
        power_timed {-DUSE_POWER_PINS -gspecify} $power_states \
        power_functional {-DUSE_POWER_PINS -DFUNCTIONAL} $power_states] {
    lassign [icarus [file join $work retention_bench $form] retention $flags [list $bench $described_model] 1] status output
    set states {}
    foreach {-> state level} [regexp -all -inline -line {^STATE (\S+) Q=(\S+)$} $output] {
        dict set states $state $level
    }
    if {$status || [dict keys $states] ne [dict keys $expected]} {
        check retention_bench_$form 0 "exit $status, states [join [dict keys $states]]: [string trim $output]"
        continue
    }
    dict for {state level} $expected {
        check retention_bench_${form}_$state [expr {[dict get $states $state] eq $level}] "Q=[dict get $states $state], want $level"
    }
}

# Write the test setup with edits
set model_setups [file join $work model_setups]
file mkdir $model_setups
proc model_setup {name edits} {
    set text [edited $::setup_text $edits "the test setup"]
    set path [file join $::model_setups $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Accept the least pulse width just above zero
if {[catch {model_setup pulse_small {"min_pulse_ns 0.5" "min_pulse_ns 0.001"}} path]} {
    check retention_pulse_small 0 $path
} else {
    set folder [file join $work pulse_small]
    lassign [run $tclsh $verilog $models_lib $folder $path] status output
    set model [file join $folder $retention $retention.v]
    set text [expr {[file exists $model] ? [slurp $model] : ""}]
    check retention_pulse_small [expr {$status == 0 && [string first "MINIMUM_PULSE = 0.001;" $text] >= 0}] \
        "min_pulse_ns 0.001: exit $status, [expr {$text eq "" ? "no model" : "model written"}]"
}

# Refuse a description that the generator cannot model, and leave no output
proc expect_model_refusal {name setup pattern detail {lib ""}} {
    set out $::out
    file delete -force $out
    lassign [run $::tclsh $::verilog [expr {$lib eq "" ? $::models_lib : $lib}] $out $setup] status output
    set ok [expr {$status == 1 && [string match $pattern $output] && ![file exists $out]}]
    check $name $ok "$detail, exit $status: [string map {\n " | "} [string trim $output]]"
}

set entry "    $retention \{"
foreach {name edits phrase} [list \
        in_liberty [list $entry "    uvhold_sc__inv_1 \{"] \
            "*describes uvhold_sc__inv_1 in 'models', and */uncharacterised/uvhold_sc__tt_025C_1v80.lib holds it; drop it from 'models' once it is characterised" \
        kind_unknown {"kind retention" "kind latch"} "*: model $retention is of kind 'latch'; the generator writes kind retention only" \
        role_missing {" restore RESTORE\}" "\}"} "*: model $retention gives no pin the role 'restore'" \
        role_unknown {"save SAVE" "save SAVE reset RESET_B"} "*: model $retention has role 'reset', which is not one of clock, data, output, save, restore" \
        role_twice {"data D" "data CLK"} "*: model $retention gives one pin two roles" \
        role_supply {"output Q" "output VPWR"} "*: model $retention gives the role 'output' to VPWR, which is a supply pin or the balloon" \
        pulse_zero {"min_pulse_ns 0.5" "min_pulse_ns 0"} "*: model $retention has min_pulse_ns '0'; it must be a number of ns above 0" \
        pulse_negative {"min_pulse_ns 0.5" "min_pulse_ns -0.5"} "*: model $retention has min_pulse_ns '-0.5'; it must be a number of ns above 0" \
        pulse_garbled {"min_pulse_ns 0.5" "min_pulse_ns 0.5ns"} "*: model $retention has min_pulse_ns '0.5ns'; it must be a number of ns above 0" \
        pulse_missing {"        min_pulse_ns 0.5\n" ""} "*: model $retention has no 'min_pulse_ns'" \
        key_unknown {"kind retention" "kind retention reset RESET_B"} "*: model $retention has 'reset', which is not one of about, kind, roles, domains and min_pulse_ns" \
        domain_unknown {"always_on \{SAVE" "retained \{SAVE"} "*: model $retention has domain 'retained', which 'domains' does not name" \
        domain_split {"\{CLK D Q\} always_on \{SAVE" "\{CLK D Q SAVE\} always_on \{"} \
            "*: model $retention: the generator models the clock, data and output on one supply, and save, restore and the balloon on another" \
        domain_missing {" balloon\}" "\}"} "*: model $retention puts balloon in no domain" \
        domain_odd {"domains \{switched" "domains \{spare switched"} "*: model $retention: domains is not a list of domains and members" \
        setup_garbled {"set models \{" "set models \{\{"} "*model_setups/setup_garbled.tcl: *"] {
    if {[catch {model_setup $name $edits} path]} {
        check verilog_model_$name 0 $path
        continue
    }
    expect_model_refusal verilog_model_$name $path "*verilog: error: $phrase" $name
}
expect_model_refusal verilog_model_no_pg_types [file join $cases header_setup.tcl] "*verilog: error: *header_setup.tcl does not set 'pg_types'" \
    "setup without pg_types"
expect_model_refusal verilog_model_no_setup [file join $work absent.tcl] "*verilog: error: *absent.tcl: no such setup file" \
    "missing setup file"

puts "verilog.tcl on a characterised retention flip-flop"

# Write the model from the test Liberty, with the setup's cell entry and without it
set retention_lib [file join $cases retention_tt.lib]
set retention_setup [file join $cases retention_setup.tcl]
set retention_library [char::libread::load $retention_lib]
set liberty_models [file join $work retention_liberty]
lassign [run $tclsh $verilog $retention_lib $liberty_models $retention_setup] status output
set liberty_model [file join $liberty_models $retention $retention.v]
set text [expr {[file exists $liberty_model] ? [slurp $liberty_model] : ""}]
check liberty_retention_runs [expr {$status == 0 && $text ne ""}] "exit $status: [lindex [split [string trim $output] \n] end]"
check liberty_retention_header [string match "// Generated by char/verilog.tcl from retention_tt.lib; do not edit.\n*" $text] \
    "first line '[lindex [split $text \n] 0]'"
lassign [run $tclsh $verilog $retention_lib [file join $work retention_liberty_alone]] status output
set alone [file join $work retention_liberty_alone $retention $retention.v]
check liberty_retention_alone [expr {$status == 0 && [file exists $alone] && [slurp $alone] eq $text}] \
    "without the setup: exit $status, [expr {[file exists $alone] && [slurp $alone] eq $text ? "same model" : "model differs or is missing"}]"

# Take an entry of the test Liberty's tables
proc retention_entry {pin related type kind} {
    return [timing_entry $::retention_library $pin $related $type $kind]
}

# Hold each specify entry and CLK pulse width to the Liberty entry it comes from
foreach {label line} [list \
        clk_to_q "(posedge CLK => (Q : D)) = ([retention_entry Q CLK rising_edge cell_rise], [retention_entry Q CLK rising_edge cell_fall]);" \
        restore_to_q "(RESTORE => Q) = ([retention_entry Q RESTORE combinational cell_rise], [retention_entry Q RESTORE combinational cell_fall]);" \
        d_rise "\$setuphold(posedge CLK, posedge D, [retention_entry D CLK setup_rising rise_constraint], [retention_entry D CLK hold_rising rise_constraint]);" \
        d_fall "\$setuphold(posedge CLK, negedge D, [retention_entry D CLK setup_rising fall_constraint], [retention_entry D CLK hold_rising fall_constraint]);" \
        save "\$setup(negedge SAVE, posedge CLK, [retention_entry SAVE CLK setup_rising fall_constraint]);" \
        restore_recovery "\$recovery(negedge RESTORE, posedge CLK, [retention_entry RESTORE CLK recovery_rising fall_constraint]);" \
        restore_hold "\$hold(negedge CLK, posedge RESTORE, [retention_entry RESTORE CLK hold_falling rise_constraint]);" \
        clk_high "\$width(posedge CLK, [retention_entry CLK CLK min_pulse_width rise_constraint]);" \
        clk_low "\$width(negedge CLK, [retention_entry CLK CLK min_pulse_width fall_constraint]);" \
        save_width "\$width(posedge SAVE, [retention_entry SAVE SAVE min_pulse_width rise_constraint]);" \
        restore_width "\$width(posedge RESTORE, [retention_entry RESTORE RESTORE min_pulse_width rise_constraint]);" \
        minimum_high "localparam real MINIMUM_HIGH = [retention_entry CLK CLK min_pulse_width rise_constraint];" \
        minimum_low "localparam real MINIMUM_LOW = [retention_entry CLK CLK min_pulse_width fall_constraint];"] {
    check liberty_retention_$label [expr {[string first $line $text] >= 0}] "model holds '$line'"
}

# Compile every form of the model without a warning
foreach {form flags} {plain {} functional {-DFUNCTIONAL} power {-DUSE_POWER_PINS} power_functional {-DUSE_POWER_PINS -DFUNCTIONAL}} {
    lassign [icarus [file join $work retention_liberty_compile $form] $retention $flags [list $liberty_model]] status output
    check liberty_retention_compile_$form [expr {$status == 0 && [string trim $output] eq ""}] \
        "iverilog -Wall $flags: exit $status[expr {[string trim $output] eq "" ? "" : ": [string trim $output]"}]"
}

# Spoil Q with a 100 ps CLK pulse and one 2 ps short of the Liberty width, and keep it at the width
set high [retention_entry CLK CLK min_pulse_width rise_constraint]
set low [retention_entry CLK CLK min_pulse_width fall_constraint]
set expected {
    runt_high_100ps x recovered_high 1 high_full 0 high_short x
    runt_low_100ps x recovered_low 0 low_full 1 low_short x
}
set bench [file join $cases retention_width_bench.v]
foreach {form flags} {timed {-gspecify} functional {-DFUNCTIONAL}} {
    lassign [icarus [file join $work retention_width $form] width [list {*}$flags -DHIGH=$high -DLOW=$low] [list $bench $liberty_model] 1] status output
    set states {}
    foreach {-> state level} [regexp -all -inline -line {^STATE (\S+) Q=(\S+)$} $output] {
        dict set states $state $level
    }
    if {$status || [dict keys $states] ne [dict keys $expected]} {
        check liberty_retention_width_$form 0 "exit $status, states [join [dict keys $states]]: [string trim $output]"
        continue
    }
    dict for {state level} $expected {
        check liberty_retention_width_${form}_$state [expr {[dict get $states $state] eq $level}] \
            "high $high ns, low $low ns: Q=[dict get $states $state], want $level"
    }
}

# Run the full bench too, whose 499 ps pulses pass the Liberty widths
set passed_runts {runt_high_499ps 0 runt_low_499ps 1}
set bench [file join $cases retention_bench.v]
foreach {form flags expected} [list \
        timed {-gspecify} [dict merge $logic_states $passed_runts] \
        power_timed {-DUSE_POWER_PINS -gspecify} [dict merge $power_states $passed_runts]] {
    lassign [icarus [file join $work retention_liberty_bench $form] retention $flags [list $bench $liberty_model] 1] status output
    set states {}
    foreach {-> state level} [regexp -all -inline -line {^STATE (\S+) Q=(\S+)$} $output] {
        dict set states $state $level
    }
    set differ [lmap state [dict keys $expected] {
        expr {[dict exists $states $state] && [dict get $states $state] eq [dict get $expected $state] ? [continue] : $state}
    }]
    check liberty_retention_bench_$form [expr {$status == 0 && ![llength $differ] && [dict size $states] == [dict size $expected]}] \
        "exit $status, [dict size $states] states, differing [expr {[llength $differ] ? [join $differ] : "none"}]"
}

# Write a faulted copy of the test Liberty without one timing group of a pin, or one table of it
set retention_text [slurp $retention_lib]
set retention_faults [file join $work retention_faults]
file mkdir $retention_faults
proc retention_fault {name pin type {kind ""}} {
    set lines [split $::retention_text \n]
    set first [lsearch -exact $lines "        pin (\"$pin\") \{"]
    set last [lsearch -exact -start $first $lines "        \}"]
    set cut {}
    foreach start [lsearch -all -exact [lrange $lines $first $last] "            timing () \{"] {
        set start [expr {$first + $start}]
        set end [lsearch -exact -start $start $lines "            \}"]
        if {"                timing_type : $type;" ni [lrange $lines $start $end]} {
            continue
        }
        set cut [list $start $end]
        if {$kind ne ""} {
            set table [lsearch -glob -start $start $lines "                $kind (*"]
            set cut [expr {$table < 0 || $table > $end ? {} : [list $table [lsearch -exact -start $table $lines "                \}"]]}]
        }
        break
    }
    if {$first < 0 || ![llength $cut]} {
        error "retention_tt.lib has no $type timing group [expr {$kind eq "" ? "" : "with a $kind table "}]on pin $pin"
    }
    set path [file join $::retention_faults $name.lib]
    set channel [open $path w]
    puts -nonewline $channel [join [lreplace $lines {*}$cut] \n]
    close $channel
    return $path
}

# Refuse a Liberty that lacks a group or table of the model, naming the cell, pin and group
foreach {name pin type kind phrase} {
    no_clock_pulse CLK min_pulse_width "" "pin CLK has no min_pulse_width timing group related to CLK"
    no_data_setup D setup_rising "" "pin D has no setup_rising timing group related to CLK"
    no_save_width SAVE min_pulse_width "" "pin SAVE has no min_pulse_width timing group related to SAVE"
    no_data_hold_fall D hold_rising fall_constraint "pin D, hold_rising timing group related to CLK, has no fall_constraint table"
} {
    if {[catch {retention_fault $name $pin $type $kind} path]} {
        check verilog_liberty_$name 0 $path
        continue
    }
    set line [expr {$kind eq "" ? [line_of $path "pin (\"$pin\")"] : "*"}]
    expect_refusal verilog_liberty_$name $out "*verilog: error: $path:$line: $retention $phrase" $name $verilog $path
}

# Refuse a setup that disagrees with the Liberty, or puts the cell where it does not belong
set path [file join $retention_faults swapped_roles.tcl]
set channel [open $path w]
puts -nonewline $channel [edited [slurp $retention_setup] {"clock CLK data D" "clock D data CLK"} retention_setup.tcl]
close $channel
expect_model_refusal verilog_liberty_swapped_roles $path \
    "*verilog: error: *swapped_roles.tcl: cell $retention gives the role 'clock' to D, and *retention_tt.lib:*: $retention by its Liberty gives it to CLK" \
    "setup with clock and data swapped" $retention_lib
expect_model_refusal verilog_liberty_not_characterised $retention_setup \
    "*verilog: error: *retention_setup.tcl gives $retention kind retention in 'cells', and */uncharacterised/uvhold_sc__tt_025C_1v80.lib does not hold it;*" \
    "cell entry with the test Liberty that lacks the cell"
expect_model_refusal verilog_liberty_still_a_model $models_setup \
    "*verilog: error: */uncharacterised/uvhold.tcl describes $retention in 'models', and *retention_tt.lib holds it; drop it from 'models' once it is characterised" \
    "test setup's models entry with the test Liberty that holds the cell" $retention_lib

puts "datasheet.tcl"

# Hold the setup to the cells of the committed libraries, since a cell added to the
# setup reaches lib/ only through make views, once its layout is drawn
set interp [interp create -safe]
$interp eval [slurp $setup]
set setup_domains [$interp eval {set domains}]
set setup_cells [$interp eval {set cells}]
interp delete $interp
set waiting [lmap name [dict keys $setup_cells] {expr {$name in $names ? [continue] : $name}}]
if {[llength $waiting]} {
    puts "datasheet: [join $waiting {, }] of char/uvhold.tcl not in lib/ yet, so left out of the cases on the committed libraries"
    set setup [file join $work committed_setup.tcl]
    set channel [open $setup w]
    puts $channel [list set domains $setup_domains]
    puts $channel [list set cells [dict filter $setup_cells script {name cell} {expr {$name ni $waiting}}]]
    close $channel
}

# Write the sheets of the committed libraries
set sheets [file join $work datasheet]
lassign [run $tclsh $datasheet $setup $tt_lib $ss_lib $sheets] status output
check datasheet_runs [expr {$status == 0}] "exit $status: [lindex [split [string trim $output] \n] end]"
set sources "uvhold_sc__tt_025C_1v80.lib and uvhold_sc__ss_100C_1v60.lib"
set interp [interp create -safe]
$interp eval [slurp $setup]
set about [$interp eval {set cells}]
interp delete $interp
foreach name $names {
    set path [file join $sheets $name $name.md]
    if {![file exists $path]} {
        check sheet_$name 0 "no $path"
        continue
    }
    set lines [split [slurp $path] \n]
    set origin "<!-- Generated by char/datasheet.tcl from $sources; do not edit. -->"
    if {[dict exists $about $name figures]} {
        set origin "<!-- Generated by char/datasheet.tcl from $sources, and figures.toml; do not edit. -->"
    }
    set ok [expr {[lindex $lines 0] eq $origin
        && [lindex $lines 1] eq "# $name" && [lindex $lines 3] eq "[dict get $about $name about]."}]
    check sheet_${name}_head $ok "opens with '[lindex $lines 0]', '[lindex $lines 1]', '[lindex $lines 3]'"
}

# Hold the inverter's sheet to the tables
set path [file join $sheets uvhold_sc__inv_1 uvhold_sc__inv_1.md]
if {[file exists $path] && $library ne {}} {
    set text [slurp $path]
    check sheet_run_named [string match "*The figures come from the Liberty files $sources, which `make lib` writes*" $text] \
        "names the Liberty files and the run"
    set ss [char::libread::load $ss_lib]
    set tt_cap [format %.4g [expr {[char::libread::attribute [char::libread::pin [char::libread::cell $library uvhold_sc__inv_1] A] capacitance] * 1000}]]
    set ss_cap [format %.4g [expr {[char::libread::attribute [char::libread::pin [char::libread::cell $ss uvhold_sc__inv_1] A] capacitance] * 1000}]]
    check sheet_capacitance [expr {[string first "| A | input | VPWR | $tt_cap | $ss_cap |" $text] >= 0}] "pin A row with $tt_cap and $ss_cap fF"
    set timing [lindex [char::libread::timings [char::libread::pin [char::libread::cell $library uvhold_sc__inv_1] Y] A] 0]
    set figures {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        set table [char::libread::table $library [lindex [char::libread::children $timing $kind] 0]]
        lappend figures [format %.4g [lindex [dict get $table values] 2 3]]
    }
    set row "| A to Y | tt_025C_1v80 | [format %.4g [lindex [dict get $table index_1] 2]] | [format %.4g [expr {[lindex [dict get $table index_2] 3] * 1000}]] | [join $figures { | }] |"
    check sheet_delay_row [expr {[string first $row $text] >= 0}] "row '$row'"
    set sections [regexp -all -inline -line {^## .*$} $text]
    check sheet_sections [expr {$sections eq {{## Pins} {## Supply pins} {## Area} {## Delay and output transition} {## Output limits} {## Leakage} {## Internal energy}}}] \
        "sections [join $sections {, }]"
} else {
    check sheet_inverter 0 "no sheet or no library to compare"
}

# Explain the LECTOR output limit, and keep the tap's sheet short
set path [file join $sheets uvhold_sc__lector_inv_1 uvhold_sc__lector_inv_1.md]
set text [expr {[file exists $path] ? [slurp $path] : ""}]
check sheet_lector_settling [regexp {max_transition of Y is not a slew.*reaches 90% of the supply, at tt_025C_1v80 and the largest load \(20 fF\)} $text] \
    "LECTOR sheet explains the settling-time limit"
set path [file join $sheets uvhold_sc__tap_1 uvhold_sc__tap_1.md]
set text [expr {[file exists $path] ? [slurp $path] : ""}]
set sections [regexp -all -inline -line {^## .*$} $text]
check sheet_tap_short [expr {$sections eq {{## Area} {## Supply pins}} && [string first "1.8768 \u00b5m\u00b2" $text] >= 0}] "tap sections [join $sections {, }]"

# Write the same sheets from copies elsewhere
lassign [run $tclsh $datasheet $setup [file join $copy [file tail $tt_lib]] [file join $copy [file tail $ss_lib]] [file join $work datasheet_again]] status output
set differ {}
foreach name $names {
    set first [file join $sheets $name $name.md]
    set second [file join $work datasheet_again $name $name.md]
    if {![file exists $first] || ![file exists $second] || [slurp $first] ne [slurp $second]} {
        lappend differ $name
    }
}
check datasheet_repeatable [expr {$status == 0 && ![llength $differ] && [llength $names]}] \
    "rebuilt from copies in another folder: exit $status, differing [expr {[llength $differ] ? [join $differ] : "none"}]"

# Refuse bad inputs and leave no output
expect_refusal datasheet_missing $out "*datasheet: error: *absent.lib: no such Liberty file*" "missing ss Liberty file" \
    $datasheet $setup $tt_lib [file join $work absent.lib]
foreach {name file phrase marker} {
    truncated truncated.lib "the pg_pin (VNB) group opened here is never closed*" {pg_pin ("VNB")}
    missing_semicolon missing_semicolon.lib "attribute 'area' does not end in ';'" {area : 1.8768}
    open_comment open_comment.lib "the comment opened here is never closed" {/* primary supply}
    open_string open_string.lib "the string opened here runs past the end of line *" {"backup_power;}
} {
    set path [file join $cases $file]
    expect_refusal datasheet_$name $out "*datasheet: error: $path:[line_of $path $marker]: $phrase" "$file as the tt file" \
        $datasheet $setup $path $ss_lib
}
set path [file join $cases extra_brace.lib]
expect_refusal datasheet_extra_brace $out "*datasheet: error: $path:[llength [split [string trimright [slurp $path]] \n]]: '\}' closes no group*" \
    "extra_brace.lib as the tt file" $datasheet $setup $path $ss_lib
set path [file join $cases truncated.lib]
expect_refusal datasheet_truncated_ss $out "*datasheet: error: $path:[line_of $path {pg_pin ("VNB")}]: *never closed*" \
    "truncated.lib as the ss file" $datasheet $setup $tt_lib $path
expect_refusal datasheet_no_setup $out "*datasheet: error: *absent.tcl: no such setup file*" "missing setup file" \
    $datasheet [file join $work absent.tcl] $tt_lib $ss_lib
expect_refusal datasheet_no_about $out "*datasheet: error: *no_about.tcl: cell uvhold_sc__inv_1 has no 'about' line*" \
    "setup cell without an about line" $datasheet [file join $cases no_about.tcl] $tt_lib $ss_lib
expect_refusal datasheet_wrong_domain $out "*datasheet: error: *wrong_domain.tcl puts uvhold_sc__lector_inv_1 in domain switched (VPWR), and *uvhold_sc__tt_025C_1v80.lib relates it to VDDC" \
    "LECTOR set in the switched domain" $datasheet [file join $cases wrong_domain.tcl] $tt_lib $ss_lib
expect_refusal datasheet_usage $out "*datasheet: error: expected a setup file*usage:*" "one argument short" \
    $datasheet $setup $tt_lib

puts "datasheet.tcl on a header switch"

# Write the header's sheet from its test setup, Liberty and bench figures
set header_setup [file join $cases header_setup.tcl]
set header_sheets [file join $work header_datasheet]
lassign [run $tclsh $datasheet $header_setup $header_tt $header_ss $header_sheets] status output
set path [file join $header_sheets $header $header.md]
set text [expr {[file exists $path] ? [slurp $path] : ""}]
check header_datasheet_runs [expr {$status == 0 && $text ne ""}] "exit $status: [lindex [split [string trim $output] \n] end]"
set lines [split $text \n]
set interp [interp create -safe]
$interp eval [slurp $header_setup]
set header_about [dict get [$interp eval {set cells}] $header about]
interp delete $interp
set ok [expr {[lindex $lines 0] eq "<!-- Generated by char/datasheet.tcl from header_tt.lib and header_ss.lib, and header_figures.toml; do not edit. -->"
    && [lindex $lines 1] eq "# $header" && [lindex $lines 3] eq "$header_about."}]
check header_sheet_head $ok "opens with '[lindex $lines 0]', '[lindex $lines 1]', '[lindex $lines 3]'"
set sections [regexp -all -inline -line {^## .*$} $text]
check header_sheet_sections [expr {$sections eq {{## Switching sequence} {## Bench figures} {## Pins} {## Delay and output transition} {## Leakage and internal energy}}}] \
    "sections [join $sections {, }]"

# Give the switching sequence from the switch_function and SLEEP_ACK's function
foreach {step row} {
    awake "| 0 | 0 | on | off | at VDDC less the droop |"
    sleeping "| to 1 | rises after the delay below | turn off | turns on | falls to VGND within discharge_us |"
    asleep "| 1 | 1 | off | on | at VGND |"
    waking "| to 0 | falls after the delay below | turn on | turns off | rises to VDDC within wake_ns, drawing up to inrush_ma |"
} {
    check header_sheet_sequence_$step [expr {[string first $row $text] >= 0}] "row '$row'"
}

# Give every bench figure at both corners with its run
foreach {figure label tt ss} {
    ron_ohm "On-resistance, VDDC to VPWR (ohm)" 11.8 15.9
    droop_mv "Droop, VDDC less the lowest VPWR (mV)" 12.3 17.6
    off_leakage_na "VDDC current of the whole stand-in bench with SLEEP high, not the cell's own leakage (see Leakage) (nA)" 0.052 0.94
    wake_ns "Wake time, SLEEP falling to VPWR at 90% (ns)" 41.5 63.2
    inrush_ma "Inrush, peak VDDC current at wake (mA)" 3.1 2.4
    discharge_us "Discharge time, SLEEP rising to VPWR below 5% (us)" 0.82 1.35
} {
    set row "| $label | $tt \[1\] | $ss \[2\] |"
    check header_sheet_$figure [expr {[string first $row $text] >= 0}] "row '$row'"
}
set runs [regexp -all -inline -line {^- \[\d\] `.*`$} $text]
check header_sheet_runs [expr {$runs eq [list \
    "- \[1\] `signoff sim signoff/uvhold.toml header --corner tt_025C_1v80 on commit abc1234`" \
    "- \[2\] `signoff sim signoff/uvhold.toml header --corner ss_100C_1v60 on commit abc1234`"]}] "runs [join $runs { / }]"
check header_sheet_source [expr {[string first "The bench figures come from tests/cases/views/header_figures.toml (made_up_figures.tcl)." $text] >= 0}] \
    "names the figures file and its generator"

# Take the pins, delays and leakage from the Liberty files
set header_ss_library [char::libread::load $header_ss]
set caps [lmap library [list $header_library $header_ss_library] {
    format %.4g [expr {[char::libread::attribute [char::libread::pin [char::libread::cell $library $header] SLEEP] capacitance] * 1000}]
}]
set row "| SLEEP | input | VDDC | [join $caps { | }] |"
check header_sheet_pins [expr {[string first $row $text] >= 0}] "row '$row'"
set timing [lindex [char::libread::timings [char::libread::pin [char::libread::cell $header_library $header] SLEEP_ACK] SLEEP] 0]
set figures {}
foreach kind {cell_rise cell_fall rise_transition fall_transition} {
    set table [char::libread::table $header_library [lindex [char::libread::children $timing $kind] 0]]
    lappend figures [format %.4g [lindex [dict get $table values] 2 end]]
}
set row "| SLEEP to SLEEP_ACK | tt_025C_1v80 | [format %.4g [lindex [dict get $table index_1] 2]] | [format %.4g [expr {[lindex [dict get $table index_2] end] * 1000}]] | [join $figures { | }] |"
check header_sheet_delay_row [expr {[string first $row $text] >= 0}] "row '$row'"
set leaks {}
foreach library [list $header_library $header_ss_library] {
    foreach group [char::libread::children [char::libread::cell $library $header] leakage_power] {
        if {[char::libread::attribute $group when] eq "SLEEP"} {
            lappend leaks [format %.4g [expr {[char::libread::attribute $group value] * 1000}]]
        }
    }
}
set row "| `SLEEP` | [join $leaks { | }] |"
check header_sheet_leakage [expr {[string first $row $text] >= 0}] "row '$row'"

# Keep the sheet to one page: prose wrapped at 100 characters, a line a table row, half a line a gap
set page 0
foreach line [lrange $lines 1 end] {
    if {[string trim $line] eq ""} {
        set page [expr {$page + 0.5}]
    } elseif {[string index $line 0] eq "|"} {
        set page [expr {$page + 1}]
    } else {
        set page [expr {$page + ([string length $line] + 99) / 100}]
    }
}
check header_sheet_one_page [expr {$page <= 70}] "$page printed lines, at most 70"

# Refuse a figures file that is missing, garbled or incomplete, and leave no output
set figures_base [slurp [file join $cases header_figures.toml]]
set figures_folder [file join $work figures]
file mkdir $figures_folder
set setup_base [slurp $header_setup]

# Write a setup that names a figures file, and that file from the sample with edits
proc figures_case {name edits {write 1}} {
    set text [edited $::figures_base $edits "the sample figures file"]
    set figures [file join $::figures_folder $name.toml]
    if {$write} {
        set channel [open $figures w]
        puts -nonewline $channel $text
        close $channel
    }
    set setup [file join $::figures_folder $name.tcl]
    set channel [open $setup w]
    puts -nonewline $channel [string map [list tests/cases/views/header_figures.toml $figures] $::setup_base]
    close $channel
    return $setup
}

set droop_tt "name = \"droop_mv\"\ncorner = \"tt_025C_1v80\"\nvalue = 12.3\nunit = \"mV\"\n"
set inrush_tt "\[\[figure\]\]\nname = \"inrush_ma\"\ncorner = \"tt_025C_1v80\"\nvalue = 3.1\nunit = \"mA\"\nrun = \"signoff sim signoff/uvhold.toml header --corner tt_025C_1v80 on commit abc1234\"\n\n"
set ss_start [string first "\[\[figure\]\]\nname = \"ron_ohm\"\ncorner = \"ss_100C_1v60\"" $figures_base]
set ss_tables [string range $figures_base $ss_start end]
foreach {name edits phrase} [list \
        value_garbled {"value = 12.3" "value = 12.3.4"} "*:*: value must be a number, not 12.3.4" \
        value_quoted {"value = 12.3" "value = \"12.3\""} "*:*: value must be a number, not \"12.3\"" \
        unit_bare {"unit = \"mV\"" "unit = mV"} "*:*: unit must be a quoted string that is not empty, not mV" \
        run_empty {"run = \"signoff sim signoff/uvhold.toml header --corner ss_100C_1v60 on commit abc1234\"\n" "run = \"\"\n"} "*:*: run must be a quoted string that is not empty, not \"\"" \
        no_equals {"unit = \"mV\"" "unit \"mV\""} "*:*: cannot read 'unit \"mV\"'" \
        key_unknown {"value = 12.3\n" "value = 12.3\nnote = \"peak\"\n"} "*:*: a figure has no key 'note'; the keys are name, corner, value, unit and run" \
        key_twice {"value = 12.3\n" "value = 12.3\nvalue = 12.4\n"} "*:*: 'value' is given twice in one figure" \
        table_other {"\[\[figure\]\]\nname = \"droop_mv\"" "\[figure\]\nname = \"droop_mv\""} "*:*: '\\\[figure\\\]' is not a \\\[\\\[figure\\\]\\\] table" \
        key_first {"# Generated by" "name = \"droop_mv\"\n# Generated by"} "*:*: 'name' stands before the first \\\[\\\[figure\\\]\\\] table" \
        generator_missing {"# Generated by" "# Written by"} "*/figures/generator_missing.toml: no '# Generated by SCRIPT' or '# Printed by SCRIPT' comment above the figures" \
        figure_unknown {"name = \"droop_mv\"\ncorner = \"tt" "name = \"droop_mV\"\ncorner = \"tt"} "*:*: 'droop_mV' is not one of the figures ron_ohm, droop_mv, *" \
        unit_wrong [list $droop_tt [string map {{"mV"} {"V"}} $droop_tt]] "*:*: droop_mv is in V, not mV" \
        corner_unknown [list $droop_tt [string map {tt_025C_1v80 ff_n40C_1v95} $droop_tt]] "*:*: droop_mv names corner ff_n40C_1v95, which is not one of tt_025C_1v80 and ss_100C_1v60" \
        figure_twice {"name = \"droop_mv\"\ncorner = \"ss_100C_1v60\"" "name = \"droop_mv\"\ncorner = \"tt_025C_1v80\""} "*:*: droop_mv at tt_025C_1v80 is given twice" \
        figure_missing [list $inrush_tt ""] "*figure_missing.toml has no inrush_ma at tt_025C_1v80" \
        corner_missing [list $ss_tables ""] "*corner_missing.toml has no ron_ohm at ss_100C_1v60" \
        key_missing {"value = 12.3\n" ""} "*:*: the figure has no 'value'" \
        cut_short [list $ss_tables [string range $ss_tables 0 [string first "unit =" $ss_tables]-1]] "*:*: the figure has no 'unit'"] {
    if {[catch {figures_case $name $edits} setup_path]} {
        check figures_$name 0 $setup_path
        continue
    }
    expect_refusal figures_$name $out "*datasheet: error: $phrase" "figures $name" $datasheet $setup_path $header_tt $header_ss
}
set setup_path [figures_case absent {} 0]
expect_refusal figures_absent $out "*datasheet: error: *absent.toml: no such figures file" "no figures file" \
    $datasheet $setup_path $header_tt $header_ss

# Refuse a switch that the setup and Liberty disagree on, or that names no figures file
set path [file join $figures_folder no_figures_key.tcl]
set channel [open $path w]
puts -nonewline $channel [string map {"        figures tests/cases/views/header_figures.toml\n" ""} $setup_base]
close $channel
expect_refusal datasheet_switch_no_figures $out "*datasheet: error: *no_figures_key.tcl: switch cell $header names no 'figures' file" \
    "switch without a figures key" $datasheet $path $header_tt $header_ss
set path [file join $figures_folder not_switch.tcl]
set channel [open $path w]
puts -nonewline $channel [string map {"kind switch drives VPWR off SLEEP " ""} $setup_base]
close $channel
expect_refusal datasheet_switch_setup_plain $out "*datasheet: error: *not_switch.tcl does not make $header a switch, and *header_tt.lib gives it switch_cell_type coarse_grain" \
    "setup without kind switch" $datasheet $path $header_tt $header_ss
set plain_tt [file join $faults type_missing_tt.lib]
set channel [open $plain_tt w]
puts -nonewline $channel [string map [list "        switch_cell_type : coarse_grain;\n" ""] $header_text]
close $channel
expect_refusal datasheet_switch_liberty_plain $out "*datasheet: error: *header_setup.tcl makes $header a switch, and *type_missing_tt.lib does not give it switch_cell_type coarse_grain" \
    "Liberty without switch_cell_type" $datasheet $header_setup $plain_tt $header_ss

# ---- Retention flip-flop datasheet: cases for char/datasheet.tcl's retention sheet ----

puts "datasheet.tcl on a retention flip-flop"

source [file join $root char datasheet.tcl]

# Interpolate in a table, inside its index only
set grid [dict create template grid line 1 variable_1 input_net_transition variable_2 total_output_net_capacitance \
    index_1 {1 2} index_2 {10 20} values {{1 2} {3 4}}]
set pulse [dict create template pulse line 1 variable_1 related_pin_transition variable_2 "" \
    index_1 {0 1 2} index_2 {} values {{0 10 40}}]
foreach {name table point expected} [list \
        middle $grid {input_net_transition 1.5 total_output_net_capacitance 15} 2.5 \
        corner $grid {input_net_transition 2 total_output_net_capacitance 20} 4 \
        edge $grid {input_net_transition 1 total_output_net_capacitance 12.5} 1.25 \
        single $pulse {related_pin_transition 1.5} 25] {
    set found [char::datasheet::interpolate $table $point "case $name"]
    check interpolate_$name [expr {abs($found - $expected) < 1e-12}] "[dict values $point]: $found, expected $expected"
}
foreach {name table point pattern} [list \
        below $grid {input_net_transition 0.5 total_output_net_capacitance 15} "case below: input_net_transition 0.5 lies outside the index of table grid" \
        above $pulse {related_pin_transition 2.5} "case above: related_pin_transition 2.5 lies outside the index of table pulse" \
        variable $pulse {constrained_pin_transition 1} "case variable: table pulse has variable 'related_pin_transition', not one of constrained_pin_transition"] {
    set status [catch {char::datasheet::interpolate $table $point "case $name"} message]
    check interpolate_refuses_$name [expr {$status == 1 && $message eq $pattern}] $message
}

# Stand the kit's Liberty files in under a PDK_ROOT of the test's own
set retention uvhold_sc__retention_dff_1
set retention_setup [file join $cases retention_sheet_setup.tcl]
set retention_tt [file join $cases retention_sheet_tt.lib]
set retention_ss [file join $cases retention_sheet_ss.lib]
set kit_root [file join $work kit_root]
set kit_folder [file join $kit_root sky130A libs.ref sky130_fd_sc_hd lib]
file mkdir $kit_folder
foreach {short corner} {tt tt_025C_1v80 ss ss_100C_1v60} {
    file copy -force [file join $cases kit_dfrtp_$short.lib] [file join $kit_folder sky130_fd_sc_hd__$corner.lib]
}

# Run a script with PDK_ROOT set to a folder, or unset if the folder is empty
proc with_pdk_root {folder script} {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
    if {$folder ne ""} {
        set ::env(PDK_ROOT) $folder
    }
    catch {uplevel 1 $script} result options
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved
    return -options $options $result
}

# Write the sheet from the test setup, Liberty, figures and kit stand-in
set retention_sheets [file join $work retention_datasheet]
with_pdk_root $kit_root {
    lassign [run $tclsh $datasheet $retention_setup $retention_tt $retention_ss $retention_sheets] status output
}
set path [file join $retention_sheets $retention $retention.md]
set text [expr {[file exists $path] ? [slurp $path] : ""}]
check retention_datasheet_runs [expr {$status == 0 && $text ne ""
    && [string match "*reading sky130_fd_sc_hd__dfrtp_1 from sky130_fd_sc_hd__ss_100C_1v60.lib*" $output]}] \
    "exit $status: [lindex [split [string trim $output] \n] end]"
set lines [split $text \n]
set interp [interp create -safe]
$interp eval [slurp $retention_setup]
set retention_about [dict get [$interp eval {set cells}] $retention about]
interp delete $interp
check retention_sheet_head [expr {[lindex $lines 0] eq "<!-- Generated by char/datasheet.tcl from retention_sheet_tt.lib and retention_sheet_ss.lib, and retention_figures.toml; do not edit. -->"
    && [lindex $lines 1] eq "# $retention" && [lindex $lines 3] eq "$retention_about."}] \
    "opens with '[lindex $lines 0]', '[lindex $lines 1]', '[lindex $lines 3]'"
set sections [regexp -all -inline -line {^## .*$} $text]
check retention_sheet_sections [expr {$sections eq [list {## Pins} {## Function} {## Delay and output transition} {## Timing constraints} \
    {## Save and restore sequence} {## Set beside sky130_fd_sc_hd__dfrtp_1} {## Leakage and internal energy}]}] "sections [join $sections {, }]"

# Read a figure of the test Liberty files at both corners, in the sheet's units and form
set retention_libraries [list [char::libread::load $retention_tt] [char::libread::load $retention_ss]]
proc both {script {factor 1}} {
    upvar 1 lib_at lib_at cell_at cell_at
    lmap lib_at $::retention_libraries {
        set cell_at [char::libread::cell $lib_at $::retention]
        format %.4g [expr {[uplevel 1 $script] * $factor}]
    }
}
proc entry_of {library group kind row column} {
    set table [char::libread::table $library [lindex [char::libread::children $group $kind] 0]]
    return [lindex [dict get $table values] $row $column]
}
proc timing_of {cell pin related type} {
    foreach timing [char::libread::timings [char::libread::pin $cell $pin] $related] {
        if {[char::libread::attribute $timing timing_type] eq $type} {
            return $timing
        }
    }
    error "no $type timing of $pin from $related"
}

# Give each pin its domain's supply and its capacitance at both corners
foreach {pin power} {CLK VPWR D VPWR RESTORE VDDC SAVE VDDC} {
    set row "| $pin | input | $power | [join [both {char::libread::attribute [char::libread::pin $cell_at $pin] capacitance} 1000] { | }] |"
    check retention_sheet_pin_$pin [expr {[string first $row $text] >= 0}] "row '$row'"
}

# Give the function and the save and restore sequence by the roles' pins
foreach {name row} {
    capture "| rises | 0 or 1 | 0 | 0 | D's level at the edge | kept |"
    save "| any | any | 1 | 0 | as with SAVE low | follows Q |"
    restore "| 0 | any | 0 | 1 | takes the balloon's value | kept |"
    restore_clock_high "| 1 | any | any | 1 | not allowed | not allowed |"
    save_restore "| any | any | 1 | 1 | not allowed | not allowed |"
    step_save "| 2 | 0 | 1 for at least the SAVE high pulse, then 0 | 0 | on | the slave, and the balloon from SAVE rising on |"
    step_restore "| 4 | 0 | 0 | 1 for at least the RESTORE high pulse, then 0 | on | the balloon, which drives the slave and Q |"
} {
    check retention_sheet_$name [expr {[string first $row $text] >= 0}] "row '$row'"
}

# Give CLK to Q and RESTORE to Q at the third slew and third load
foreach {related type} {CLK rising_edge RESTORE combinational} {
    foreach lib_at $retention_libraries corner {tt_025C_1v80 ss_100C_1v60} {
        set timing [timing_of [char::libread::cell $lib_at $retention] Q $related $type]
        set figures [lmap kind {cell_rise cell_fall rise_transition fall_transition} {format %.4g [entry_of $lib_at $timing $kind 2 2]}]
        set row "| $related to Q | $corner | 0.05313 | 3.565 | [join $figures { | }] |"
        check retention_sheet_delay_${related}_$corner [expr {[string first $row $text] >= 0}] "row '$row'"
    }
}

# Give every timing check at the fastest slews, the first entry of its table
foreach {name label pin related type kind} {
    setup_rise "D rising, setup before CLK rises" D CLK setup_rising rise_constraint
    setup_fall "D falling, setup before CLK rises" D CLK setup_rising fall_constraint
    hold_rise "D rising, hold after CLK rises" D CLK hold_rising rise_constraint
    hold_fall "D falling, hold after CLK rises" D CLK hold_rising fall_constraint
    clock_high "CLK high pulse" CLK CLK min_pulse_width rise_constraint
    clock_low "CLK low pulse" CLK CLK min_pulse_width fall_constraint
    save_pulse "SAVE high pulse" SAVE SAVE min_pulse_width rise_constraint
    restore_pulse "RESTORE high pulse" RESTORE RESTORE min_pulse_width rise_constraint
    save_setup "SAVE falling, before CLK rises" SAVE CLK setup_rising fall_constraint
    restore_recovery "RESTORE falling, before CLK rises (recovery)" RESTORE CLK recovery_rising fall_constraint
    restore_hold "RESTORE rising, after CLK falls" RESTORE CLK hold_falling rise_constraint
} {
    set values [both {entry_of $lib_at [timing_of $cell_at $pin $related $type] $kind 0 0}]
    set row "| $label | `$type` $kind | [join $values { | }] |"
    check retention_sheet_check_$name [expr {[string first $row $text] >= 0}] "row '$row'"
}
check retention_sheet_fastest [expr {[string first "Each figure is at the fastest slew of every index, 0.01 ns." $text] >= 0}] \
    "states the fastest slew"

# Set the kit's figures beside, interpolated at this cell's point: the stand-in's
# tables are linear in slew and load, so each figure follows from its formula
set slew 0.0531329
set load 0.00356533
set own [both {entry_of $lib_at [timing_of $cell_at Q CLK rising_edge] cell_rise 2 2}]
set kit [lmap scale {1.0 1.6} {format %.4g [expr {$scale * (0.28 + 0.3 * $slew + 6.1 * $load)}]}]
set row "| CLK to Q rise delay (ns) | [lindex $own 0] | [lindex $kit 0] | [lindex $own 1] | [lindex $kit 1] |"
check retention_sheet_kit_delay [expr {[string first $row $text] >= 0}] "row '$row'"
set own [both {entry_of $lib_at [timing_of $cell_at D CLK setup_rising] fall_constraint 0 0}]
set kit [lmap scale {1.0 1.6} {format %.4g [expr {$scale * 0.107 - 0.15 * 0.01 + 0.2 * 0.01}]}]
set row "| D falling, setup before CLK rises (ns) | [lindex $own 0] | [lindex $kit 0] | [lindex $own 1] | [lindex $kit 1] |"
check retention_sheet_kit_setup [expr {[string first $row $text] >= 0}] "row '$row'"
set own [both {entry_of $lib_at [timing_of $cell_at CLK CLK min_pulse_width] fall_constraint 0 0}]
set kit [lmap scale {1.0 1.6} {format %.4g [expr {$scale * 0.21 + 0.5 * 0.01}]}]
set row "| CLK low pulse (ns) | [lindex $own 0] | [lindex $kit 0] | [lindex $own 1] | [lindex $kit 1] |"
check retention_sheet_kit_pulse [expr {[string first $row $text] >= 0}] "row '$row'"
set own [both {char::libread::attribute [char::libread::pin $cell_at CLK] capacitance} 1000]
set kit [lmap scale {1.0 1.6} {format %.4g [expr {[format %.10f [expr {0.0017880 / sqrt($scale)}]] * 1000}]}]
set row "| CLK capacitance (fF) | [lindex $own 0] | [lindex $kit 0] | [lindex $own 1] | [lindex $kit 1] |"
check retention_sheet_kit_capacitance [expr {[string first $row $text] >= 0}] "row '$row'"
check retention_sheet_kit_source [expr {[string first "in `\$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`" $text] >= 0
    && [string first $kit_root $text] < 0 && [string first "the kit's leakage is not compared" [string tolower $text]] >= 0}] \
    "names the kit's Liberty under \$PDK_ROOT, not the test's folder, and leaves its leakage out"

# Give the bench figures, leaving out those missing at a corner and saying so
foreach {name row} {
    clk_cap_ratio "| CLK capacitance over dfrtp_1's | 0.9 \[1\] | 0.91 \[2\] |"
    energy "| Energy a cycle, D held low (fJ) | 40 \[1\] | not given |"
    kit_energy "| dfrtp_1's energy a cycle, D held low (fJ) | 32 \[1\] | not given |"
    ratio "| Energy a cycle over dfrtp_1's, from the rows above | 1.25 | not given |"
    missing "retention_figures.toml gives no `energy_per_cycle_fj` or `kit_energy_per_cycle_fj` at ss_100C_1v60, so the sheet leaves those figures out there."
} {
    check retention_sheet_bench_$name [expr {[string first $row $text] >= 0}] "line '$row'"
}
set runs [regexp -all -inline -line {^- \[\d\] `.*`$} $text]
check retention_sheet_bench_runs [expr {$runs eq [list \
    "- \[1\] `signoff sim signoff/uvhold.toml clock_load --corner tt_025C_1v80 on commit abc1234`" \
    "- \[2\] `signoff sim signoff/uvhold.toml clock_load --corner ss_100C_1v60 on commit abc1234`"]}] "runs [join $runs { / }]"

# Give the leakage of each state, and the energy of CLK to Q and of each input at the reference point
set values [lmap lib_at $retention_libraries {
    foreach group [char::libread::children [char::libread::cell $lib_at $retention] leakage_power] {
        if {[char::libread::attribute $group when] eq "CLK&!D&Q"} {
            set found [format %.4g [expr {[char::libread::attribute $group value] * 1000}]]
        }
    }
    set found
}]
set row "| `CLK&!D&Q` | [join $values { | }] |"
check retention_sheet_leakage [expr {[string first $row $text] >= 0}] "row '$row'"
set lib_at [lindex $retention_libraries 0]
set cell_at [char::libread::cell $lib_at $retention]
set energy [lindex [char::libread::children [char::libread::pin $cell_at Q] internal_power] 0]
set row "| CLK to Q | tt_025C_1v80 | 0.05313 | 3.565 | [format %.4g [expr {[entry_of $lib_at $energy rise_power 2 2] * 1000}]] |\
    [format %.4g [expr {[entry_of $lib_at $energy fall_power 2 2] * 1000}]] |"
check retention_sheet_energy_toggle [expr {[string first $row $text] >= 0}] "row '$row'"
set energy [lindex [char::libread::children [char::libread::pin $cell_at CLK] internal_power] 0]
set row "| CLK | tt_025C_1v80 | 0.05313 | [format %.4g [expr {[entry_of $lib_at $energy rise_power 0 2] * 1000}]] |\
    [format %.4g [expr {[entry_of $lib_at $energy fall_power 0 2] * 1000}]] |"
check retention_sheet_energy_clock [expr {[string first $row $text] >= 0}] "row '$row'"

# Refuse a missing kit, Liberty group, setup entry or figure, and leave no output
set retention_faults [file join $work retention_faults]
file mkdir $retention_faults
proc retention_file {name text edits} {
    set path [file join $::retention_faults $name]
    set channel [open $path w]
    puts -nonewline $channel [edited $text $edits $name]
    close $channel
    return $path
}
with_pdk_root "" {
    expect_refusal retention_no_pdk_root $out "*datasheet: error: PDK_ROOT does not hold sky130A, and a retention sheet reads sky130_fd_sc_hd__dfrtp_1 from the kit's Liberty files there" \
        "PDK_ROOT unset" $datasheet $retention_setup $retention_tt $retention_ss
}
set kit_short [file join $work kit_short]
file mkdir [file join $kit_short sky130A libs.ref sky130_fd_sc_hd lib]
file copy -force [file join $cases kit_dfrtp_tt.lib] [file join $kit_short sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
with_pdk_root $kit_short {
    expect_refusal retention_kit_missing $out "*datasheet: error: */sky130_fd_sc_hd__ss_100C_1v60.lib: no such Liberty file" \
        "kit without its ss Liberty" $datasheet $retention_setup $retention_tt $retention_ss
}
set kit_other [file join $work kit_other]
file mkdir [file join $kit_other sky130A libs.ref sky130_fd_sc_hd lib]
foreach {short corner} {tt tt_025C_1v80 ss ss_100C_1v60} {
    set channel [open [file join $kit_other sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib] w]
    puts -nonewline $channel [string map {dfrtp_1 dfxtp_1} [slurp [file join $cases kit_dfrtp_$short.lib]]]
    close $channel
}
with_pdk_root $kit_other {
    expect_refusal retention_kit_no_cell $out "*datasheet: error: *sky130_fd_sc_hd__tt_025C_1v80.lib:*: library sky130_fd_sc_hd__tt_025C_1v80 has no cell sky130_fd_sc_hd__dfrtp_1" \
        "kit Liberty without dfrtp_1" $datasheet $retention_setup $retention_tt $retention_ss
}

set retention_text [slurp $retention_tt]
set clock_high "rise_constraint (\"pulse_3\") \{\n                    index_1 (\"0.01, 0.5, 1.5\");\n                    values (\"0.1755"
foreach {name edits phrase} [list \
        no_hold_falling {"timing_type : hold_falling;" "timing_type : hold_rising;"} \
            "no_hold_falling.lib: $retention pin RESTORE has no timing group with timing_type hold_falling from CLK" \
        no_clock_high [list $clock_high [string map {rise_constraint fall_constraint} $clock_high]] \
            "no_clock_high.lib: $retention pin CLK, min_pulse_width timing from CLK, has 0 rise_constraint tables, not one" \
        no_ff {"ff (\"IQ\", \"IQN\")" "latch (\"IQ\", \"IQN\")"} "no_ff.lib: $retention has 0 ff groups, not one" \
        clocked_on_data {"clocked_on : \"CLK\";" "clocked_on : \"D\";"} "clocked_on_data.lib: $retention: the ff group has clocked_on 'D', not CLK" \
        no_retention_pin {"retention_pin (save, \"0\");\n" ""} "no_retention_pin.lib: $retention: pin SAVE has no retention_pin (save, ...)" \
        no_retention_cell {"retention_cell : \"balloon\";\n" ""} \
            "*retention_sheet_setup.tcl makes $retention a retention cell, and *no_retention_cell.lib does not give it retention_cell"] {
    if {[catch {retention_file $name.lib $retention_text $edits} path]} {
        check retention_liberty_$name 0 $path
        continue
    }
    with_pdk_root $kit_root {
        expect_refusal retention_liberty_$name $out "*datasheet: error: *$phrase" "tt Liberty $name" $datasheet $retention_setup $path $retention_ss
    }
}

set setup_text [slurp $retention_setup]
foreach {name edits phrase} [list \
        no_restore_role {" restore RESTORE" ""} "retention_setup_no_restore_role.tcl: retention cell $retention gives no pin the role 'restore'" \
        no_figures {"        figures tests/cases/views/retention_figures.toml\n" ""} \
            "retention_setup_no_figures.tcl: retention cell $retention names no 'figures' file" \
        data_in_no_domain {"{CLK D Q}" "{CLK Q}"} "retention_setup_data_in_no_domain.tcl: retention cell $retention puts D in no domain" \
        save_switched {"switched {CLK D Q} always_on {SAVE RESTORE balloon}" "switched {CLK D Q SAVE} always_on {RESTORE balloon}"} \
            "retention_setup_save_switched.tcl puts SAVE of $retention in domain switched (VPWR), and *retention_sheet_tt.lib relates it to VDDC"] {
    if {[catch {retention_file retention_setup_$name.tcl $setup_text $edits} path]} {
        check retention_setup_$name 0 $path
        continue
    }
    with_pdk_root $kit_root {
        expect_refusal retention_setup_$name $out "*datasheet: error: *$phrase" "setup $name" $datasheet $path $retention_tt $retention_ss
    }
}

set figures_text [slurp [file join $cases retention_figures.toml]]
proc figure_block {text name corner} {
    set start [string first "\[\[figure\]\]\nname = \"$name\"\ncorner = \"$corner\"" $text]
    set end [string first "\[\[figure\]\]" $text [expr {$start + 1}]]
    if {$start < 0} {
        error "the sample figures file has no $name at $corner"
    }
    return [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]
}
foreach {name edits phrase} {
        ratio_missing {clk_cap_ratio ss_100C_1v60} "retention_figures_ratio_missing.toml has no clk_cap_ratio at ss_100C_1v60"
        energy_missing {energy_per_cycle_fj tt_025C_1v80} "retention_figures_energy_missing.toml has no energy_per_cycle_fj at tt_025C_1v80"
        ratio_unit {"value = 0.9\nunit = \"1\"" "value = 0.9\nunit = \"ratio\""} "retention_figures_ratio_unit.toml:*: clk_cap_ratio is in ratio, not 1"
} {
    if {[llength $edits] == 2 && [string match *_missing $name]} {
        set edits [list [figure_block $figures_text {*}$edits] ""]
    }
    if {[catch {
        set figures [retention_file retention_figures_$name.toml $figures_text $edits]
        set path [retention_file retention_setup_figures_$name.tcl $setup_text [list tests/cases/views/retention_figures.toml $figures]]
    } message]} {
        check retention_figures_$name 0 $message
        continue
    }
    with_pdk_root $kit_root {
        expect_refusal retention_figures_$name $out "*datasheet: error: *$phrase" "figures $name" $datasheet $path $retention_tt $retention_ss
    }
}

# ---- end of the retention flip-flop datasheet cases ----

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
