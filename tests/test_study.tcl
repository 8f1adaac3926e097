# LECTOR sizing study tests

set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root study lector_sizing]
set cases [file join $root tests cases study]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set passed 0
set failed 0

source [file join $study choose.tcl]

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

# Build a results dict from rows of W, L, tt leakage, ss leakage and tt 90% time at 20 fF
proc build {rows} {
    set results {}
    set points {}
    foreach row $rows {
        lassign $row width length tt_leak ss_leak t90
        set point [list lector $width $length]
        lappend points $point
        dict set results tt leak $point [list $tt_leak $tt_leak]
        dict set results ss leak $point [list $ss_leak $ss_leak]
        dict set results tt tran [concat $point 5f] [list 1e-9 1e-9 [expr {$t90 / 4.0}]]
        dict set results tt tran [concat $point 20f] [list 2e-9 2e-9 $t90]
        dict set results ss tran [concat $point 20f] [list 3e-9 3e-9 [expr {$t90 * 2.0}]]
    }
    list $results $points
}

# Run the choice on rows and compare with the expected point
proc expect_choice {name rows expected detail} {
    lassign [build $rows] results points
    if {[catch {lector::choose $results $points} chosen]} {
        check $name 0 "$detail, raised '$chosen'"
        return
    }
    set shown [expr {$chosen eq "" ? "none" : "W=[lindex $chosen 1] L=[lindex $chosen 2]"}]
    check $name [expr {$chosen eq $expected}] "$detail, chose $shown"
}

# Run the choice on a results dict and expect an error naming the figure
proc expect_error {name results points pattern detail} {
    set code [catch {lector::choose $results $points} message]
    check $name [expr {$code == 1 && [string match $pattern $message]}] \
        "$detail, [expr {$code == 1 ? "raised '$message'" : "returned '$message'"}]"
}

set least 12.3e-12
set slow 2e-7
set fast 1e-7
set base [list 1.0 0.5 $least $least $slow]

puts "choose.tcl"

# Pick the faster pair in both orders
set quick [list 1.5 1.0 $least $least $fast]
expect_choice faster_second [list $base $quick] {lector 1.5 1.0} "0.2 us then 0.1 us"
expect_choice faster_first [list $quick $base] {lector 1.5 1.0} "0.1 us then 0.2 us"

# Hold the leakage limit at each corner
foreach corner {tt ss} {
    foreach {ratio expected label} [list 1.1 {lector 1.5 1.0} kept 1.1001 {lector 1.0 0.5} dropped] {
        set high [expr {$ratio * $least}]
        set leaks [expr {$corner eq "tt" ? [list $high $least] : [list $least $high]}]
        set edge [list 1.5 1.0 {*}$leaks $fast]
        expect_choice leakage_${corner}_$ratio [list $base $edge] $expected \
            "faster pair at $ratio times the least $corner leakage must be $label"
    }
}

# Hold the one-finger width limit
foreach {width expected label} {1.53 {lector 1.53 0.5} kept 1.54 {lector 1.0 0.5} dropped} {
    set wide [list $width 0.5 $least $least $fast]
    expect_choice width_$width [list $base $wide] $expected "faster pair with LT1 $width um must be $label"
}

# Find the least leakage whichever order the pairs come in
set orders {{0 1 2} {0 2 1} {1 0 2} {1 2 0} {2 0 1} {2 1 0}}
foreach corner {tt ss} {
    set rows {}
    foreach {width length leak t90} {1.0 0.5 10e-12 2e-7  1.5 1.0 11.5e-12 1e-7  0.42 0.15 10.8e-12 3e-7} {
        set leaks [expr {$corner eq "tt" ? [list $leak 10e-12] : [list 10e-12 $leak]}]
        lappend rows [list $width $length {*}$leaks $t90]
    }
    foreach order $orders {
        set ordered [lmap index $order {lindex $rows $index}]
        lassign [build $ordered] results points
        set found [lector::least_leakage $results $points $corner]
        check least_${corner}_[join $order {}] [expr {$found == 10e-12}] \
            "least $corner mean leakage [expr {$found * 1e12}] pA, expected 10 pA"
        expect_choice choice_${corner}_[join $order {}] $ordered {lector 1.0 0.5} \
            "11.5 pA pair is past 1.1 times 10 pA at $corner"
    }
}

# Return no point when none qualifies
expect_choice none_crossed [list [list 1.0 0.5 10e-12 20e-12 $slow] [list 1.5 1.0 20e-12 10e-12 $fast]] {} \
    "each pair is least at one corner only"
expect_choice none_wide [list [list 2.0 0.5 $least $least $slow] [list 1.54 1.0 $least $least $fast]] {} \
    "every LT1 is wider than one finger"

# Refuse a missing or garbled figure
lassign [build [list $base $quick]] results points
set point {lector 1.5 1.0}
set broken $results
dict unset broken ss leak $point
expect_error missing_ss_leakage $broken $points {no figure for ss leak*} "ss leakage removed"
set broken $results
dict unset broken tt tran [concat $point 20f]
expect_error missing_tt_20f $broken $points {no figure for tt tran*20f*} "tt 20 fF transient removed"
set broken $results
dict set broken tt leak $point [list $least]
expect_error missing_a1 $broken $points {*too few figures*} "tt leakage with A=0 only"
foreach {label value} {text 1.2e-1l failed failed nan NaN zero 0 negative -1e-12} {
    set broken $results
    dict set broken ss leak $point [list $least $value]
    expect_error leakage_$label $broken $points {*not a positive number*} "ss leakage A=1 '$value'"
}
set broken $results
dict set broken tt tran [concat $point 20f] {2e-9 2e-9 failed}
expect_error t90_failed $broken $points {*not a positive number*} "tt 90% time 'failed'"
set broken $results
dict set broken tt leak {lector wide 1.0} [list $least $least]
dict set broken ss leak {lector wide 1.0} [list $least $least]
dict set broken tt tran {lector wide 1.0 20f} [list 2e-9 2e-9 $fast]
expect_error width_text $broken [concat $points {{lector wide 1.0}}] {*width 'wide'*} "LT1 width 'wide'"
expect_error no_points $results {} {no points*} "empty point list"

puts "waveform_t90.py"

# Write a waveform as crosscheck.sp does with wrdata
set temporary [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_study.[pid]]
file mkdir $temporary
proc waveform {name rows} {
    set path [file join $::temporary $name.txt]
    set file [open $path w]
    puts $file " time            v(in)           v(y)           "
    foreach row $rows {
        puts $file [format " %.8e  %.8e  %.8e " {*}$row]
    }
    close $file
    return $path
}

# Run waveform_t90.py, returning the exit status and the output
proc measure {path {vdd 1.8}} {
    set code [catch {exec $::python [file join $::study waveform_t90.py] $path $vdd 2>@1} output options]
    set status 0
    if {$code} {
        set status 1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set status [lindex $error 2]
        }
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [string trim $output]
}

# Expect a 90% time within 1 ps
proc expect_time {name path expected detail} {
    lassign [measure $path] status output
    if {$status || ![regexp {t90=(\S+)} $output -> t90] || ![string is double -strict $t90]} {
        check $name 0 "$detail, exit $status: $output"
        return
    }
    check $name [expr {abs($t90 - $expected) <= 1e-12}] \
        [format "%s, 90%% time %.4f ns, expected %.4f ns" $detail [expr {$t90 * 1e9}] [expr {$expected * 1e9}]]
}

# Expect a failure with a message and no time
proc expect_failure {name path pattern detail {vdd 1.8}} {
    lassign [measure $path $vdd] status output
    check $name [expr {$status != 0 && ![string match *t90=* $output] && [string match $pattern $output]}] \
        "$detail, exit $status: $output"
}

# Let the input fall through 0.9 V at 1.05 ns and rise again at 20.05 ns, holding Y
proc edges {rows} {
    set held [lindex $rows end 2]
    concat {{0 1.8 0} {1e-9 1.8 0} {1.1e-9 0 0}} $rows \
        [list [list 20e-9 0 $held] [list 20.1e-9 1.8 $held] {21e-9 1.8 0}]
}

# Ramp Y from 0 V at 1.1 ns to 1.8 V at 11.1 ns, through 1.62 V at 10.1 ns
set path [waveform ramp [edges {{11.1e-9 0 1.8}}]]
expect_time clean_ramp $path 9.05e-9 "linear ramp"

# Dip to 1.5 V at 13 ns and come back through 1.62 V at 13.8 ns
set path [waveform dip [edges {{11.1e-9 0 1.8} {12e-9 0 1.8} {13e-9 0 1.5} {15e-9 0 1.8}}]]
expect_time dip_last_crossing $path 12.75e-9 "dip below 90% after the first crossing"

set path [waveform dip_stays [edges {{11.1e-9 0 1.8} {12e-9 0 1.8} {13e-9 0 1.5} {19e-9 0 1.5}}]]
expect_failure dip_not_recovered $path {*90%*} "dip below 90% until the input rises"

# Stop just short of and just past 90%
foreach {name top} {short 1.6199 past 1.6201} {
    set path [waveform top_$name [edges [list [list 11.1e-9 0 $top]]]]
    set ramp_$name $path
}
expect_failure just_short $ramp_short {*90%*} "Y tops out at 1.6199 V, 90% is 1.62 V"
expect_time just_past $ramp_past [expr {1.1e-9 + 1.62 / 1.6201 * 10e-9 - 1.05e-9}] "Y tops out at 1.6201 V"

# Refuse a missing, empty or garbled file
expect_failure missing_file [file join $temporary absent.txt] {*absent.txt*cannot read*} "no file"
close [open [file join $temporary empty.txt] w]
expect_failure empty_file [file join $temporary empty.txt] {*empty file*} "empty file"
expect_failure garbled_number [file join $cases garbled_waveform.txt] {*:4:*'0.0000000Oe+00' is not a number*} \
    "letter O in a number"
set file [open [file join $temporary short_row.txt] w]
puts $file " time v(in) v(y)\n 0 1.8 0\n 1e-9 1.8\n"
close $file
expect_failure short_row [file join $temporary short_row.txt] {*:3: expected 3 columns*} "row with two columns"
set path [file join $temporary nan.txt]
set file [open $path w]
puts $file " time v(in) v(y)\n 0 1.8 0\n 1e-9 1.8 0\n 1.1e-9 0 nan\n 20e-9 0 1.8\n 20.1e-9 1.8 1.8\n"
close $file
expect_failure not_finite $path {*not a finite number*} "NaN in Y"
set path [waveform ramp [edges {{11.1e-9 0 1.8}}]]
expect_failure garbled_vdd $path {VDD*not a number*} "VDD '1.8V'" 1.8V

file delete -force $temporary

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
