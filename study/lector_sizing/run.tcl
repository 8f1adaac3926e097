# LECTOR sizing sweep runner

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set out [file join $root build study lector_sizing]
source [file join $here choose.tcl]

set corners {
    tt {lib tt temp 25 vdd 1.80}
    ss {lib ss temp 100 vdd 1.60}
}
set widths {0.42 0.65 1.0 1.5 2.0}
set lengths {0.15 0.25 0.5 0.75 1.0}
set loads {5f 20f}
set decks {lector_sizing.sp plain_inv.sp}
set problems {}

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

proc problem {message} {
    lappend ::problems $message
    puts "  FAILED: $message"
}

# Check the arguments and the tools
set chosen [expr {[llength $argv] ? $argv : [dict keys $corners]}]
foreach corner $chosen {
    if {![dict exists $corners $corner]} {
        fail "unknown corner '$corner', expected one of [dict keys $corners]"
    }
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $models]} {
    fail "no model library at $models"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}

# Write one corner's run folder
proc prepare {corner} {
    global corners decks here out
    set values [dict get $corners $corner]
    set folder [file join $out $corner]
    file mkdir $folder

    set init [open [file join $folder .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $init

    foreach deck $decks {
        set source [open [file join $here $deck]]
        set text [read $source]
        close $source
        set edits [list \
            {^(\.lib \S+sky130\.lib\.spice) tt$} "\\1 [dict get $values lib]" \
            {^\.temp 25$} ".temp [dict get $values temp]" \
            {^\.param vdd=1\.8$} ".param vdd=[dict get $values vdd]"]
        foreach {pattern replacement} $edits {
            if {[regsub -line $pattern $text $replacement text] != 1} {
                fail "$deck: no single line matches $pattern"
            }
        }
        set target [open [file join $folder $deck] w]
        puts -nonewline $target $text
        close $target
    }
    return $folder
}

# Start ngspice in the run folder
proc launch {corner folder} {
    global running
    set previous [pwd]
    cd $folder
    set pipe [open "|ngspice -b lector_sizing.sp 2>ngspice.err" r]
    cd $previous
    set log [open [file join $folder ngspice.log] w]
    fconfigure $pipe -blocking 0 -buffering line
    fileevent $pipe readable [list receive $corner $pipe $log]
    dict set running $corner 1
}

# Log every line and keep the result lines
proc receive {corner pipe log} {
    global running results
    if {[gets $pipe line] >= 0} {
        puts $log $line
        set line [string trim [lindex [split $line \r] end]]
        if {[regexp {^(LEAK|TRAN|RETRY|DONE)\M(.*)$} $line -> kind rest]} {
            record $corner $kind $rest
        }
        return
    }
    if {![eof $pipe]} {
        return
    }
    close $log
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        problem "$corner: ngspice ended with an error ($message), see [file join $::out $corner ngspice.err]"
    }
    dict unset running $corner
    if {![dict size $running]} {
        set ::finished 1
    }
}

# Return the value if it is a positive number, else "failed"
proc positive {value} {
    if {[string is double -strict $value] && $value > 0} {
        return $value
    }
    return failed
}

proc record {corner kind rest} {
    global results
    if {$kind eq "DONE"} {
        dict set results $corner done 1
        puts "$corner: ngspice finished the sweep"
        return
    }
    set fields {}
    foreach pair $rest {
        lassign [split $pair =] key value
        dict set fields $key $value
    }
    set cell [dict get $fields cell]
    set point [list $cell [dict get $fields w] [dict get $fields l]]
    set name [expr {$cell eq "plain" ? "plain" : "W=[dict get $fields w] L=[dict get $fields l]"}]
    switch $kind {
        LEAK {
            set a0 [positive [dict get $fields a0]]
            set a1 [positive [dict get $fields a1]]
            dict set results $corner leak $point [list $a0 $a1]
            puts [format "%s: %-16s leakage A=0 %s  A=1 %s" $corner $name [pico $a0] [pico $a1]]
        }
        RETRY {
            puts [format "%s: %-16s %3s not settled by %s, tstop doubled" \
                $corner $name [dict get $fields c] [dict get $fields tstop]]
        }
        TRAN {
            set times {}
            foreach key {rise fall t90} {
                lappend times [positive [dict get $fields $key]]
            }
            dict set results $corner tran [concat $point [dict get $fields c]] $times
            lassign $times rise fall t90
            puts [format "%s: %-16s %3s rise %s fall %s 90%% %s (tstop %s)" \
                $corner $name [dict get $fields c] [nano $rise] [nano $fall] [micro $t90] \
                [dict get $fields tstop]]
        }
    }
}

# Format figures
proc pico {value} {
    expr {$value eq "failed" ? "failed" : [format %.3g [expr {$value * 1e12}]]}
}
proc nano {value} {
    expr {$value eq "failed" ? "failed" : [format %.3f [expr {$value * 1e9}]]}
}
proc micro {value} {
    expr {$value eq "failed" ? "failed" : [format %.3g [expr {$value * 1e6}]]}
}
proc mean {pair} {
    lassign $pair a0 a1
    expr {"failed" in $pair ? "failed" : ($a0 + $a1) / 2.0}
}

# Run every corner at once, one ngspice session each
set results {}
set running {}
foreach corner $chosen {
    set folder [prepare $corner]
    puts "$corner: ngspice started in $folder"
    launch $corner $folder
}
vwait finished

# Check that every point came back
set points {}
foreach w $widths {
    foreach l $lengths {
        lappend points [list lector $w $l]
    }
}
lappend points {plain 0 0}
foreach corner $chosen {
    if {![dict exists $results $corner done]} {
        problem "$corner: ngspice stopped before the end of the sweep"
    }
    foreach point $points {
        if {![dict exists $results $corner leak $point]} {
            problem "$corner: no leakage for $point"
        } elseif {"failed" in [dict get $results $corner leak $point]} {
            problem "$corner: leakage failed for $point"
        }
        foreach c $loads {
            if {![dict exists $results $corner tran [concat $point $c]]} {
                problem "$corner: no transient for $point at $c"
            } elseif {"failed" in [dict get $results $corner tran [concat $point $c]]} {
                problem "$corner: transient measure failed for $point at $c"
            }
        }
    }
}

# Write the tables
set table [open [file join $out results.tsv] w]
puts $table [join {corner cell lt1_w_um lt2_l_um
    rise_5f_ns fall_5f_ns settle90_5f_us rise_20f_ns fall_20f_ns settle90_20f_us
    leak_a0_pa leak_a1_pa leak_mean_pa} \t]
foreach corner $chosen {
    puts "\n$corner: W/L um, 50% rise and fall ns, 90% settling us, leakage pA"
    puts [format "%-6s %-5s %-5s | %7s %7s %8s | %7s %7s %8s | %7s %7s %7s" \
        cell W L rise5 fall5 t90_5 rise20 fall20 t90_20 A=0 A=1 mean]
    foreach point $points {
        lassign $point cell w l
        set row [list $corner $cell $w $l]
        foreach c $loads {
            set times [expr {[dict exists $results $corner tran [concat $point $c]]
                ? [dict get $results $corner tran [concat $point $c]] : {failed failed failed}}]
            lassign $times rise fall t90
            lappend row [nano $rise] [nano $fall] [micro $t90]
        }
        set pair [expr {[dict exists $results $corner leak $point]
            ? [dict get $results $corner leak $point] : {failed failed}}]
        lappend row [pico [lindex $pair 0]] [pico [lindex $pair 1]] [pico [mean $pair]]
        puts $table [join $row \t]
        puts [format "%-6s %-5s %-5s | %7s %7s %8s | %7s %7s %8s | %7s %7s %7s" \
            {*}[lrange $row 1 end]]
    }
}
close $table
puts "\nTables written to [file join $out results.tsv]"

# Choose the pair
if {[llength $problems]} {
    puts "\n[llength $problems] measures failed:"
    foreach message $problems {
        puts "  $message"
    }
    exit 1
}
if {"tt" ni $chosen || "ss" ni $chosen} {
    puts "\nNo choice made: the rule needs both tt and ss"
    exit 0
}
set candidates [lrange $points 0 end-1]
if {[catch {lector::choose $results $candidates} best]} {
    fail "no choice made: $best"
}
puts [format "\nLeast mean leakage: tt %s pA, ss %s pA; limit %s times each" \
    [pico [lector::least_leakage $results $candidates tt]] \
    [pico [lector::least_leakage $results $candidates ss]] $lector::limit]
if {$best eq ""} {
    puts "No one-finger pair is within 10% of the least mean leakage at both corners"
    exit 1
}
lassign $best cell w l
set t90 [lindex [dict get $results tt tran [concat $best 20f]] 2]
puts "Chosen: LT1 W=$w um, LT2 L=$l um, 90% settling at 20 fF tt [micro $t90] us"
