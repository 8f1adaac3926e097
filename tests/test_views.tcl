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
    check read_tt [expr {$cells eq {uvhold_sc__tap_1 uvhold_sc__fill_1 uvhold_sc__fill_2 uvhold_sc__fill_4 uvhold_sc__fill_8 uvhold_sc__inv_1 uvhold_sc__lector_inv_1}}] \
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
    check lector_attributes [expr {$found eq {true VDDC 2508}}] "always_on, related power and max_transition [join $found { / }]"

    set tap [char::libread::cell $library uvhold_sc__tap_1]
    set found [list [llength [char::libread::pins $tap]] [lmap entry [dict get $tap attributes] {lindex $entry 0}] [llength [char::libread::pg_pins $tap]]]
    check tap_attributes [expr {$found eq {0 {area dont_use dont_touch} 5}}] "pins, attributes and pg_pins [join $found { / }]"

    set code [catch {char::libread::attribute $tap function} message]
    check attribute_missing [expr {$code == 1 && [string match "*:64: cell uvhold_sc__tap_1 has no attribute 'function'" $message]}] \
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
    $verilog $tt_lib extra

puts "datasheet.tcl"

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
    set ok [expr {[lindex $lines 0] eq "<!-- Generated by char/datasheet.tcl from $sources; do not edit. -->"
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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
