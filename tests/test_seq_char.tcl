# Sequential characterisation tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
set work [file join $root build test_seq_char]
set started [clock milliseconds]
set passed 0
set failed {}

source [file join $root char char.tcl]

file delete -force $work
file mkdir $work

# Load the harness; rows tests:seq_char:CASE of the pending list are listed misses
set misses_prefix seq_char
source [file join $root tests char_harness.tcl]

# Replace text that must be present, so that a variant never passes by accident
proc variant {text from to} {
    if {[string first $from $text] < 0} {
        error "the base text has no '$from'"
    }
    return [string map [list $from $to] $text]
}

# Read a case log
proc case_log {name} {
    return [char::slurp [file join $::cases $name]]
}

# Read the setup, the typical corner and the retention cell
set setup [char::load_setup [file join $root char uvhold.tcl]]
set corner ""
foreach entry [char::read_corners [file join $root signoff uvhold.limits.toml]] {
    if {[dict get $entry name] eq "tt_025C_1v80"} {
        set corner $entry
    }
}
set vdd [dict get $corner vdd]
set cell_name uvhold_sc__retention_dff_1
set cell [dict create name $cell_name kind retention inputs {CLK D RESTORE SAVE} \
    roles {clock CLK data D output Q save SAVE restore RESTORE}]
set netlist [file join $root build extracted $cell_name.spice]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set base [dict create cell $cell_name corner $corner pdk_root $pdk_root gmin $char::gmin netlist $netlist \
    supplies [dict get $setup supplies] ports {CLK D Q RESTORE SAVE VDDC VGND VNB VPB VPWR} inputs [dict get $cell inputs]]
set grid [dict get $setup grids plain]
set jobs [char::seq_jobs $base $cell $corner [file join $work jobs] $grid]

# Pick one of the cell's jobs by its table name
proc seq_job {table} {
    foreach job $::jobs {
        if {[dict get $job id] eq "[dict get $::corner name]/$::cell_name/$table"} {
            return $job
        }
    }
    error "no job $table"
}

# Build a constraint job from its description, setting the keys that seq_jobs sets
proc constraint_job {name} {
    set roles [dict get $::cell roles]
    set job $::base
    dict set job roles $roles
    dict set job output [dict get $roles output]
    foreach entry [char::seq_constraints $::cell] {
        if {[dict get $entry name] eq $name} {
            set job [dict merge $job $entry]
        }
    }
    set slews [lmap value $char::constraint_slews {expr {$value * 1e-9}}]
    set stored [expr {[dict exists $job stored] ? [dict get $job stored] : {0}}]
    dict set job type constraint
    dict set job slews $slews
    set columns {}
    switch -- [dict get $job grid] {
        2 { set columns [lmap value $slews {list $value 0}] }
        c {
            foreach pv $stored {
                foreach value $slews {
                    lappend columns [list $value $pv]
                }
            }
        }
        pv {
            foreach sv [expr {[dict exists $roles save] ? {0 1} : {0}}] {
                foreach pv {0 1} {
                    lappend columns [list [lindex $slews 0] $pv $sv]
                }
            }
        }
        1 { set columns [lmap pv $stored {list [lindex $slews 0] $pv}] }
    }
    dict set job columns $columns
    if {[dict get $job grid] eq "c"} {
        dict set job slews [lrange $slews 0 0]
    }
    dict set job id "[dict get $::corner name]/$::cell_name/$name"
    dict set job folder [file join $::work jobs $name]
    dict set job points [expr {[llength [dict get $job slews]] * [llength $columns]}]
    dict set job weight [expr {[dict get $job points] * 10}]
    dict set job deck [char::seq_constraint_deck $job]
    return $job
}

# Cut a constraint job to its first grid point, the fastest slews, or to another column of its first row
proc first_point {job {column 0}} {
    dict set job slews [lrange [dict get $job slews] 0 0]
    dict set job columns [lrange [dict get $job columns] $column $column]
    dict set job points 1
    dict set job weight 10
    dict set job deck [char::seq_constraint_deck $job]
    return $job
}

puts "bracket"

# Give the same trials in several orders
set trials {{-1.24e-10 0} {-6e-11 0} {-4.4e-11 0} {-4e-11 0} {-3.8e-11 0} {-3.7e-11 0}
    {-3.6e-11 1} {-2.8e-11 1} {4e-12 1} {6.8e-11 1} {1.32e-10 1}}
set orders [list ascending $trials descending [lreverse $trials] \
    low_first {{4e-12 1} {-3.7e-11 0} {-1.24e-10 0} {-3.6e-11 1} {1.32e-10 1} {-4e-11 0} {-2.8e-11 1} {-6e-11 0} {6.8e-11 1} {-3.8e-11 0} {-4.4e-11 0}} \
    high_first {{-4e-11 0} {-3.6e-11 1} {6.8e-11 1} {-6e-11 0} {-3.7e-11 0} {1.32e-10 1} {-2.8e-11 1} {-1.24e-10 0} {-3.8e-11 0} {4e-12 1} {-4.4e-11 0}}]
foreach {order list} $orders {
    run_case bracket_$order {
        lassign [char::bracket $list] low high
        list [expr {$low == -3.7e-11 && $high == -3.6e-11}] "$order trials give $low to $high, expected -3.7e-11 to -3.6e-11"
    }
}

# Leave the low end empty where no trial failed
run_case bracket_no_fail {
    lassign [char::bracket {{2e-11 1} {-1e-11 1} {5e-11 1}}] low high
    list [expr {$low eq "" && $high == -1e-11}] "three passing trials give '$low' to $high, expected '' to -1e-11"
}
run_case bracket_one_pass {
    lassign [char::bracket {{-1e-11 1}}] low high
    list [expr {$low eq "" && $high == -1e-11}] "one passing trial gives '$low' to $high"
}

# Refuse a fail above a pass, no pass at all, and a garbled trial
expect_error bracket_not_monotone {char::bracket {{-3.7e-11 0} {-3.6e-11 1} {-2e-11 0} {1e-11 1}}} \
    "*failed above one at -3.6e-11 that passed*not monotone*" "a fail at -2e-11 above a pass at -3.6e-11"
expect_error bracket_not_monotone_first {char::bracket {{5e-11 0} {-3.6e-11 1}}} \
    "*not monotone*" "the failing trial given first"
expect_error bracket_no_pass {char::bracket {{-3.7e-11 0} {-4e-11 0}}} "no trial passed" "two failing trials"
expect_error bracket_empty {char::bracket {}} "no trial passed" "no trials"
foreach {label trial} {letter {-3.6e-1l 1} flag {-3.6e-11 2} no_flag {-3.6e-11} word {-3.6e-11 yes}} {
    expect_error bracket_garbled_$label [list char::bracket [list {-3.7e-11 0} $trial]] "cannot read trial*" "trial '$trial'"
}

puts "jobs and decks"

# Build the constraint jobs as seq_jobs does, every key alike but the folder
run_case constraint_job_keys {
    set differ {}
    set names [lmap entry [char::seq_constraints $cell] {dict get $entry name}]
    foreach name $names {
        set ours [constraint_job $name]
        set theirs [seq_job $name]
        if {[lsort [dict keys $ours]] ne [lsort [dict keys $theirs]]} {
            lappend differ "$name keys"
            continue
        }
        dict for {key value} $theirs {
            if {$key ne "folder" && [dict get $ours $key] ne $value} {
                lappend differ "$name $key"
            }
        }
    }
    list [expr {[llength $names] == 11 && ![llength $differ]}] \
        "[llength $names] constraints (11 expected) built from seq_constraints against seq_jobs, differing in: [join $differ {, }]"
}

# Cut the grid of a SAVE or RESTORE constraint against CLK to the fastest CLK slew, once for each stored value
run_case constraint_grid_c {
    set found {}
    foreach job $jobs {
        if {[dict get $job type] ne "constraint" || [dict get $job grid] ne "c"} {
            continue
        }
        set name [lindex [split [dict get $job id] /] end]
        set blocks [regexp -all {\n\* Point } [dict get $job deck]]
        lappend found "$name [llength [dict get $job slews]]x[llength [dict get $job columns]] points [dict get $job points] weight [dict get $job weight] blocks $blocks"
    }
    set expected [lmap name {save_setup restore_recovery restore_hold} {string cat $name " 1x6 points 6 weight 60 blocks 6"}]
    list [expr {$found eq $expected}] "found: [join $found {; }]"
}

# Search every SAVE and RESTORE constraint for both stored values
run_case stored_values {
    set found {}
    foreach job $jobs {
        set name [lindex [split [dict get $job id] /] end]
        if {[dict get $job type] eq "constraint" && [regexp {^(save|restore)_} $name]} {
            lappend found "$name [lsort -unique [lmap column [dict get $job columns] {lindex $column 1}]]"
        }
    }
    set expected [lmap name {save_pulse restore_pulse save_setup restore_recovery restore_hold} {string cat $name " 0 1"}]
    list [expr {[lsort $found] eq [lsort $expected]}] "found: [join $found {; }]"
}

# Give each stored value its own target, and refuse an unknown one
foreach {expect pv level} {1-pv 0 1 1-pv 1 0 pv 0 0 pv 1 1 0 1 0 1 0 1} {
    run_case target_${expect}_$pv {
        set got [char::seq_target $expect $pv]
        list [expr {$got == $level}] "expect '$expect' at pv $pv gives $got, expected $level"
    }
}
expect_error target_garbled {char::seq_target 1-p 0} "cannot read the expected level '1-p'" "expect '1-p'"

# Seed each grid point from answers of its own family or slew
set c_columns {{1e-11 0} {5e-10 0} {1.5e-09 0} {1e-11 1} {5e-10 1} {1.5e-09 1}}
set pv_columns {{1e-11 0 0} {1e-11 1 0} {1e-11 0 1} {1e-11 1 1}}
set square {{1e-11 0} {5e-10 0} {1.5e-09 0}}
foreach {label columns pi pj expected} [list \
    c_first $c_columns 0 0 "" \
    c_second $c_columns 0 1 "" \
    c_line $c_columns 0 2 "2 * r_0_1 - r_0_0" \
    c_other_family $c_columns 0 3 "r_0_0" \
    c_across $c_columns 0 4 "r_0_3 + r_0_1 - r_0_0" \
    c_across_last $c_columns 0 5 "r_0_4 + r_0_2 - r_0_1" \
    square_row $square 1 0 "r_0_0" \
    square_rows $square 2 0 "2 * r_1_0 - r_0_0" \
    square_plane $square 2 2 "r_1_2 + r_2_1 - r_1_1" \
    pv_first_row $pv_columns 0 2 "r_0_1" \
    pv_plane $pv_columns 1 3 "r_0_3 + r_1_2 - r_0_2" \
    stored_plane {{1e-11 0} {1e-11 1}} 2 1 "r_1_1 + r_2_0 - r_1_0"] {
    run_case seed_$label {
        set got [char::seq_seed $columns $pi $pj]
        list [expr {$got eq $expected}] "point $pi $pj gives '$got', expected '$expected'"
    }
}

# Keep the worse stored value at each slew, whichever column holds it
set hold [lindex [lmap entry [char::seq_constraints $cell] {expr {[dict get $entry name] eq "restore_hold" ? $entry : [continue]}}] 0]
set pulse [lindex [lmap entry [char::seq_constraints $cell] {expr {[dict get $entry name] eq "restore_pulse" ? $entry : [continue]}}] 0]
# Compare a shaped table with the rows expected
proc table_matches {constraint results template expected} {
    lassign [char::seq_table $constraint [dict get $::cell roles] $results] got rows
    set ok [expr {$got eq $template && [llength $rows] == [llength $expected]}]
    foreach value $rows want $expected {
        set ok [expr {$ok && abs($value - $want) < 1e-9}]
    }
    return [list $ok "$got rows $rows, expected $template rows $expected"]
}
foreach {label values expected} {
    first_worse {-1e-10 2e-10 -1e-9 -3e-10 1e-10 -1e-9} {-0.1 0.2 -1}
    second_worse {-3e-10 1e-10 -1e-9 -1e-10 2e-10 -1e-9} {-0.1 0.2 -1}
} {
    run_case table_c_$label {
        set results {}
        foreach value $values j {0 1 2 3 4 5} {
            dict set results "0 $j" value $value
        }
        table_matches $hold $results constraint_c3 $expected
    }
}
foreach {label values expected} {
    first_worse {3e-10 1e-10 4e-10 2e-10 9e-10 2.5e-09} {0.3 0.4 2.5}
    second_worse {1e-10 3e-10 2e-10 4e-10 2.5e-09 9e-10} {0.3 0.4 2.5}
} {
    run_case table_pulse_$label {
        set results {}
        foreach {first second} $values i {0 1 2} {
            dict set results "$i 0" value $first
            dict set results "$i 1" value $second
        }
        table_matches $pulse $results pulse_3 $expected
    }
}
expect_error table_off_grid {char::seq_table $pulse [dict get $cell roles] {{0 2} {value 1e-10}}} \
    "restore_pulse: result for grid point 0 2 is off its grid" "a result in a third column"

# Run one edge arc for each output edge, with no side state
run_case arc_jobs {
    set arcs {}
    foreach job $jobs {
        if {[dict get $job type] eq "arc"} {
            lappend arcs "[lindex [split [dict get $job id] /] end]:[list [dict get $job side]]"
        }
    }
    set expected {Q_CLK_rise:{} Q_CLK_fall:{} Q_RESTORE_rise:{} Q_RESTORE_fall:{}}
    list [expr {$arcs eq $expected}] "arcs [join $arcs], expected [join $expected]"
}

# Cap the step of the constraint searches at seq_step, and of the arc and pin transients at max_step
run_case deck_step_cap {
    set count 0
    set wrong {}
    foreach job $jobs {
        switch -- [dict get $job type] {
            constraint { set step [char::num $char::seq_step] }
            arc - seq_pin { set step [char::num $char::max_step] }
            default { continue }
        }
        foreach line [split [dict get $job deck] \n] {
            if {[regexp {^\s*tran\s} $line]} {
                incr count
                if {[string trim $line] ne "tran $step \$tstop 0 $step"} {
                    lappend wrong "[lindex [split [dict get $job id] /] end]: [string trim $line]"
                }
            }
        }
    }
    list [expr {$count > 0 && ![llength $wrong]}] \
        "$count transients, capped at [char::num $char::seq_step] s (constraints) and [char::num $char::max_step] s (arcs, pins), others: [join [lrange $wrong 0 2] {; }]"
}

# Open the measures after the timed pin's last preamble edge the same way, and before the anchor, at every grid point
run_case constraint_anchor {
    set wrong {}
    set points 0
    foreach job $jobs {
        if {[dict get $job type] ne "constraint"} {
            continue
        }
        set name [lindex [split [dict get $job id] /] end]
        set blocks [lrange [split [string map [list "\n* Point " \x01] [dict get $job deck]] \x01] 1 end]
        if {[llength $blocks] != [dict get $job points]} {
            lappend wrong "$name has [llength $blocks] grid points, not [dict get $job points]"
            continue
        }
        set last 0
        if {[llength [dict get $job delay]]} {
            lassign [dict get $job delay] pin edge
            foreach event [lindex [dict get $job plan $pin] 1] {
                if {[regexp {^([0-9.]+)n$} [lindex $event 0] -> centre] && [lindex $event 1] eq ($edge eq "rise")} {
                    set last [expr {max($last, $centre * 1e-9 + $char::fast_slew / 1.2)}]
                }
            }
        }
        foreach block $blocks {
            incr points
            if {![regexp {\nlet ta_v = (\S+)\nlet tdv = (\S+)\n} $block -> ta tdv] || ![regexp {\nalterparam ta = (\S+)\n} $block -> param]} {
                lappend wrong "$name sets no anchor at point [lrange $block 0 1]"
            } elseif {$param != $ta || $tdv <= $last || $tdv >= $ta} {
                lappend wrong "$name ta $ta (param $param), tdv $tdv, last preamble edge [char::num $last]"
            }
        }
    }
    list [expr {$points > 0 && ![llength $wrong]}] "$points grid points, wrong: [join [lrange $wrong 0 2] {; }]"
}

# Average each supply over two windows ending at leak_ends, by Gear integration
run_case leakage_deck {
    set job [seq_job leakage]
    set deck [dict get $job deck]
    lassign $char::leak_ends early late
    set states [llength [dict get $job states]]
    set missing {}
    foreach supply [char::powered $job] {
        foreach {name end} [list e $early i $late] {
            set line "meas tran ${name}_$supply avg i(V_$supply) from=[char::num [expr {$end - $char::leak_window}]] to=[char::num $end]"
            set count [llength [lsearch -all -exact [split $deck \n] $line]]
            if {$count != $states} {
                lappend missing "$count of '$line'"
            }
        }
        if {[llength [lsearch -all -glob [split $deck \n] "echo \"LEAK *$supply=\$&i_$supply early_$supply=\$&e_$supply *"]] != $states} {
            lappend missing "LEAK fields of $supply"
        }
    }
    if {[string first "\n.option method=gear" $deck] < 0} {
        lappend missing "Gear integration"
    }
    if {[llength [regexp -all -inline -line "^tran \\S+ [char::num $late] 0 \\S+\$" $deck]] != $states} {
        lappend missing "a transient to [char::num $late] s in each state"
    }
    list [expr {![llength $missing]}] "$states states, windows ending at [char::num $early] and [char::num $late] s, missing: [join $missing {, }]"
}

puts "constraint logs"

# Cut the jobs to the point that the case logs cover; the SAVE pulse log overwrites a stored 1 with 0
set setup_job [first_point [constraint_job setup_rise]]
set pulse_job [first_point [constraint_job save_pulse] 1]
set setup_log [case_log seq_setup_rise.txt]
set pulse_log [case_log seq_save_pulse.txt]

# Read clean logs
run_case setup_clean {
    set point [dict get [char::parse_output $setup_log $setup_job] "0 0"]
    list [expr {[dict get $point value] == -3.6e-11 && abs([dict get $point reference] - 3.9568e-10) < 1e-16
        && [dict get $point floor] == 0}] \
        "setup [dict get $point value] s, reference delay [dict get $point reference] s (expected -3.6e-11, 3.9568e-10)"
}
run_case pulse_clean {
    set point [dict get [char::parse_output $pulse_log $pulse_job] "0 0"]
    list [expr {[dict get $point value] == 7.36484e-11 && [dict get $point reference] == 0}] \
        "SAVE pulse [dict get $point value] s, reference [dict get $point reference] (expected 7.36484e-11, 0)"
}
expect_error setup_whole_grid {char::parse_output $setup_log [constraint_job setup_rise]} \
    "no search for grid point 0 1" "one grid point's log for the 3 by 3 job"

# Hold Q to 0.1 of the supply from its target, 0.1 mV either side, with ngspice's verdict agreeing or not
set pass_try "tc=-3.6E-11 q=1.8 tin=2.81667E-09 tout=3.24718E-09 pass=1"
set fail_try "tc=-6E-11 q=2.29671E-06 tin=2.81667E-09 tout=-1 pass=0"
foreach {label from to good} [list \
    rise_inside_pass $pass_try "tc=-3.6E-11 q=1.6201 tin=2.81667E-09 tout=3.24718E-09 pass=1" 1 \
    rise_outside_pass $pass_try "tc=-3.6E-11 q=1.6199 tin=2.81667E-09 tout=3.24718E-09 pass=1" 0 \
    rise_outside_fail $fail_try "tc=-6E-11 q=1.6199 tin=2.81667E-09 tout=3.22659E-09 pass=0" 1 \
    rise_inside_fail $fail_try "tc=-6E-11 q=1.6201 tin=2.81667E-09 tout=3.22659E-09 pass=0" 0] {
    set text [variant $setup_log $from $to]
    set detail "setup_rise trial '$to'"
    if {$good} {
        expect_ok q_$label {char::parse_output $text $setup_job} $detail
    } else {
        expect_error q_$label {char::parse_output $text $setup_job} "line *: ngspice judged the trial*" $detail
    }
}
set pass_try "tc=7.36484E-11 q=3.72231E-07 pass=1"
set fail_try "tc=7.2974E-11 q=1.79999 pass=0"
foreach {label from to good} [list \
    fall_inside_pass $pass_try "tc=7.36484E-11 q=0.1799 pass=1" 1 \
    fall_outside_pass $pass_try "tc=7.36484E-11 q=0.1801 pass=1" 0 \
    fall_outside_fail $fail_try "tc=7.2974E-11 q=0.1801 pass=0" 1 \
    fall_inside_fail $fail_try "tc=7.2974E-11 q=0.1799 pass=0" 0] {
    set text [variant $pulse_log $from $to]
    set detail "save_pulse trial '$to'"
    if {$good} {
        expect_ok q_$label {char::parse_output $text $pulse_job} $detail
    } else {
        expect_error q_$label {char::parse_output $text $pulse_job} "line *: ngspice judged the trial*" $detail
    }
}

# Hold the CLK to Q delay to 1.1 times the reference (0.39568 ns, so tout 3.251918 ns), 0.1 ps either side
set pass_try "tc=-3.6E-11 q=1.8 tin=2.81667E-09 tout=3.24718E-09 pass=1"
set fail_try "tc=-3.8E-11 q=1.8 tin=2.81667E-09 tout=3.26146E-09 pass=0"
foreach {label from to good} [list \
    under_pass $pass_try "tc=-3.6E-11 q=1.8 tin=2.81667E-09 tout=3.25182E-09 pass=1" 1 \
    over_pass $pass_try "tc=-3.6E-11 q=1.8 tin=2.81667E-09 tout=3.25202E-09 pass=1" 0 \
    over_fail $fail_try "tc=-3.8E-11 q=1.8 tin=2.81667E-09 tout=3.25202E-09 pass=0" 1 \
    under_fail $fail_try "tc=-3.8E-11 q=1.8 tin=2.81667E-09 tout=3.25182E-09 pass=0" 0] {
    set text [variant $setup_log $from $to]
    set detail "setup_rise trial '$to'"
    if {$good} {
        expect_ok delay_$label {char::parse_output $text $setup_job} $detail
    } else {
        expect_error delay_$label {char::parse_output $text $setup_job} "line *: ngspice judged the trial*" $detail
    }
}

# Stop on a failing reference and on a bracket wider than 1 ps
set text [variant $setup_log "tc=1E-09 q=1.8 tin=2.81667E-09 tout=3.21235E-09 pass=1" "tc=1E-09 q=2E-06 tin=2.81667E-09 tout=-1 pass=0"]
expect_error reference_fails {char::parse_output $text $setup_job} "line *: the cell fails even at the reference value 1 ns at grid point 0 0" \
    "reference trial with Q still low"
set text [variant $setup_log "TRY label=mid i=0 j=0 tc=-3.7E-11 q=1.80001 tin=2.81667E-09 tout=3.25329E-09 pass=0\n" ""]
set text [variant $text "lo=-3.7E-11 hi=-3.6E-11" "lo=-3.8E-11 hi=-3.6E-11"]
expect_error bracket_too_wide {char::parse_output $text $setup_job} "line *: the search at grid point 0 0 stopped with -0.038 to -0.036 ns, wider than the resolution" \
    "last trial left out, 2 ps bracket"

# Hold both ends of ngspice's bracket to its trials, within the last of six printed digits
foreach {label to good pattern} {
    lo_rounded "lo=-3.70001E-11 hi=-3.6E-11" 1 ""
    lo_disagrees "lo=-3.7001E-11 hi=-3.6E-11" 0 "line *: ngspice's bracket starts at -3.7001E-11, but its trials give -3.7E-11"
    hi_rounded "lo=-3.7E-11 hi=-3.60001E-11" 1 ""
    hi_disagrees "lo=-3.7E-11 hi=-3.6001E-11" 0 "line *: ngspice's bracket ends at -3.6001E-11, but its trials give -3.6E-11"
} {
    set text [variant $setup_log "lo=-3.7E-11 hi=-3.6E-11" $to]
    if {$good} {
        expect_ok bracket_$label {char::parse_output $text $setup_job} "BRACKET $to"
    } else {
        expect_error bracket_$label {char::parse_output $text $setup_job} $pattern "BRACKET $to"
    }
}

# Stop on a trial that comes before the reference run
set first_lo "TRY label=lo i=0 j=0 tc=6.8E-11 q=1.8 tin=2.81667E-09 tout=3.21251E-09 pass=1\n"
set text [variant [variant $setup_log $first_lo ""] "TRY label=ref" "${first_lo}TRY label=ref"]
expect_error trial_before_reference {char::parse_output $text $setup_job} "line 14: a trial comes before the reference run" \
    "the first lo trial moved ahead of the reference"

# Stop on a trial or bracket just past the grid's last row and column
foreach {label from to} {
    trial_off_row "TRY label=ref i=0 j=0" "TRY label=ref i=3 j=0"
    trial_off_column "TRY label=ref i=0 j=0" "TRY label=ref i=0 j=3"
    bracket_off_row "BRACKET i=0 j=0" "BRACKET i=3 j=0"
} {
    expect_error $label {char::parse_output [variant $setup_log $from $to] $setup_job} "line *: grid point * is not on the grid" \
        "'$from' made '$to'"
}

puts "missing, truncated and garbled logs"

# Give each job type its clean log, a field to garble, a field to drop, a line to give twice, and a field name to cut inside
set leak_job [seq_job leakage]
set pin_job [seq_job pin_CLK]
set leak_log [case_log seq_leakage.txt]
set pin_log [case_log seq_pin_clk.txt]
set types [list \
    leakage $leak_job $leak_log \
        "VDDC=-1.022E-13" "VDDC=-1.022E-l3" "*VDDC is '-1.022E-l3', not a number*" " VPB=-3.2E-15" "*no VPB*" \
        "LEAK state=01000 " "*state '01000' is given twice*" "no leakage line for state '00000'" "early_VPB" \
    pin $pin_job $pin_log \
        "qin_back=3.05E-15" "qin_back=3.05E-1S" \
        "*qin_back is '3.05E-1S', not a number*" " w_back=2.03842E-09" "*no w_back*" \
        "PIN state=1 slew=2.82311e-10 " "*state 1 and slew 2.82311e-10 are given twice*" "no line for state 0 and slew 1e-11" "q_VPB_back" \
    constraint $setup_job $setup_log \
        "tout=3.24718E-09" "tout=3.24718E-O9" "*tout is '3.24718E-O9', not a number*" " q=1.80001" "*no q*" \
        "BRACKET " "*grid point 0 0 has a second bracket" "no search for grid point 0 0" "lowest"]
foreach {type job text from to garbled missing dropped twice twice_pattern none_pattern cut_field} $types {
    # Stop on an empty log, on one cut before DONE or inside a field name, and on one with DONE alone
    expect_error ${type}_empty {char::parse_output "" $job} "*ends before DONE*" "$type: empty log"
    set cut [string range $text 0 [string last "\nDONE" $text]]
    expect_error ${type}_cut {char::parse_output $cut $job} "*ends before DONE*" "$type: log cut before DONE"
    set cut [string range $text 0 [expr {[string last $cut_field $text] + [string length $cut_field] / 2}]]
    expect_error ${type}_cut_in_line {char::parse_output $cut $job} "*ends before DONE*" \
        "$type: log cut after '[string range $cut end-22 end]'"
    expect_error ${type}_done_alone {char::parse_output "\nDONE\n" $job} $none_pattern "$type: DONE and no result lines"

    # Stop on a garbled figure and on a missing one
    expect_error ${type}_not_number {char::parse_output [variant $text $from $to] $job} "line *: $garbled" \
        "$type: '$from' made '$to'"
    expect_error ${type}_missing_field {char::parse_output [variant $text $missing ""] $job} "line *: $dropped" \
        "$type: '[string trim $missing]' left out"

    # Stop on a state or grid point given twice
    set lines [split $text \n]
    set index [lsearch -glob $lines "$twice*"]
    set doubled [join [linsert $lines $index [lindex $lines $index]] \n]
    expect_error ${type}_twice {char::parse_output $doubled $job} "line *: $twice_pattern" "$type: '[string trim $twice]' line given twice"

    # Stop on a result line of another job type
    set stray [expr {$type eq "constraint"
        ? "LEAK state=00000 VPWR=-4E-11 early_VPWR=-4E-11 VDDC=-1E-13 early_VDDC=-1E-13 VPB=-3E-15 early_VPB=-3E-15 q=0"
        : "TRY label=ref i=0 j=0 tc=1E-09 q=1.8 pass=1"}]
    expect_error ${type}_stray_line {char::parse_output [join [linsert $lines 8 $stray] \n] $job} "line 9: a * line in a [dict get $job type] job" \
        "$type: '[lindex $stray 0]' line among the results"
}

# Read the clean leakage and pin logs
run_case leakage_clean {
    set power [char::parse_output $leak_log $leak_job]
    set expected [expr {1.8 * (4.274e-11 + 1.022e-13 + 3.2e-15)}]
    list [expr {[dict size $power] == 8 && abs([dict get $power 00001] / $expected - 1) < 1e-9}] \
        "[dict size $power] states, 00001 draws [dict get $power 00001] W (expected 8 states and $expected W)"
}
run_case pin_clean {
    set points [char::parse_output $pin_log $pin_job]
    set charge [dict get $points "1 0" rise charge]
    list [expr {[dict size $points] == 14 && abs($charge - 3.131e-15) < 1e-21}] \
        "[dict size $points] points, CLK rise charge $charge C in state 1 at 10 ps (expected 14, 3.131e-15)"
}
expect_error leakage_missing_early {char::parse_output [variant $leak_log " early_VDDC=-1.025E-13" ""] $leak_job} \
    "line *: no early_VDDC" "leakage: 'early_VDDC=-1.025E-13' left out"

puts "leakage Q levels and drift"

# Find the LEAK line of a state in the clean log
proc leak_line {state} {
    if {![regexp -line "^LEAK state=$state .*\$" $::leak_log line]} {
        error "no LEAK line for state $state"
    }
    return $line
}

# Hold Q within 0.1 of the supply of its rail, 0.1 mV either side, for a high and a low state
foreach {label state q good} {
    high_inside 00001 1.6201 1
    high_outside 00001 1.6199 0
    low_inside 01000 0.1799 1
    low_outside 01000 0.1801 0
    low_at_high 01000 1.8 0
} {
    set from [leak_line $state]
    set text [variant $leak_log $from [regsub {q=\S+$} $from "q=$q"]]
    set detail "Q at $q V in state $state"
    if {$good} {
        expect_ok leak_q_$label {char::parse_output $text $leak_job} $detail
    } else {
        expect_error leak_q_$label {char::parse_output $text $leak_job} "line *: Q is at * V in state $state*" $detail
    }
}

# Hold the early window to char::leak_drift of the late one plus char::leak_floor, in state 01001
# at 1.8 V: each early VPWR figure lies 2 fA inside or outside that limit, above the late one or below.
set from [leak_line 01001]
set late_sum [expr {4.548e-11 + 1.064e-13 + 3.3e-15}]
set limit_amps [expr {($char::leak_drift * 1.8 * $late_sum + $char::leak_floor) / 1.8}]
set cases {}
foreach {label sign offset good} {falling_under 1 -2e-15 1 falling_over 1 2e-15 0 rising_under -1 -2e-15 1 rising_over -1 2e-15 0} {
    lappend cases $label [format %.6g [expr {-(4.548e-11 + $sign * ($limit_amps + $offset))}]] $good
}
foreach {label early good} $cases {
    set to "LEAK state=01001 VPWR=-4.548E-11 early_VPWR=$early VDDC=-1.064E-13 early_VDDC=-1.064E-13 VPB=-3.3E-15 early_VPB=-3.3E-15 q=1.8"
    set text [variant $leak_log $from $to]
    set share [expr {100.0 * abs(-$early - 4.548e-11) / (4.548e-11 + 1.064e-13 + 3.3e-15)}]
    set detail [format "early VPWR %s A, %.4f%% from the late sum" $early $share]
    if {$good} {
        expect_ok leak_drift_$label {char::parse_output $text $leak_job} $detail
    } else {
        expect_error leak_drift_$label {char::parse_output $text $leak_job} \
            "line *: leakage in state 01001 moved from * W to * W between its two windows, so it has not settled" $detail
    }
}

puts "constraints against a sweep"

# Cut a constraint job to its first grid point, with the netlist's port order
proc cut_job {name} {
    set job [constraint_job $name]
    dict set job ports [char::read_ports $::netlist $::cell_name]
    return [first_point $job]
}

# Give a job a run folder of its own and the deck to run there
proc pool_job {job run deck} {
    dict set job id $run
    dict set job folder [file join $::work $run]
    dict set job deck $deck
    return $job
}

# List the swept values of tc: 2 ps steps half a step off the bisection's own values and
# never below the search's floor, or from the floor up where the bisection found no fail
proc sweep_values {result steps} {
    set values {}
    if {[dict get $result floor]} {
        set floor [dict get $result value]
        lappend values $floor
        for {set k 1} {$k <= 2 * $steps} {incr k} {
            lappend values [expr {$floor + (2 * $k - 0.5) * 1e-12}]
        }
        return $values
    }
    for {set k -$steps} {$k <= $steps} {incr k} {
        set value [expr {[dict get $result value] + (2 * $k - 0.5) * 1e-12}]
        if {$value >= [dict get $result lowest]} {
            lappend values $value
        }
    }
    return $values
}

# Keep the bisection deck up to its reference run, then step tc instead of searching
proc sweep_deck {job values} {
    set deck [dict get $job deck]
    set marker "let pref = pass\n"
    set at [string first $marker $deck]
    if {$at < 0} {
        error "the deck has no '[string trim $marker]' line"
    }
    set stop [lindex [regexp -all -inline {\nlet tstop_v = ([^\n]+)\n} [string range $deck 0 $at]] end]
    if {$stop in {"" 0}} {
        error "the deck sets no stop time before its reference run"
    }
    dict set job stop_vector $stop
    set lines {}
    foreach value $values {
        lappend lines "let tc = [char::num $value]" {*}[char::seq_trial $job sweep {$&limit}]
    }
    lappend lines {echo "DONE"} .endc .end ""
    return "[string range $deck 0 [expr {$at + [string length $marker] - 1}]][join $lines \n]"
}

# Judge every step of a sweep from its figures by the characteriser's criteria, and
# return the {tc ok} steps and how many of them ngspice judged otherwise
proc judge_sweep {text job} {
    set vdd [dict get $job corner vdd]
    set target [expr {[char::seq_target [dict get $job expect] [lindex [dict get $job columns] 0 1]] * $vdd}]
    set delayed [expr {[llength [dict get $job delay]] > 0}]
    set number 0
    set reference ""
    set disagree 0
    set done 0
    set steps {}
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*error\M} $line] && ![regexp {^Error: measure\s+(tin|tout)\s} $line]} {
            error "ngspice reported line $number: $line"
        }
        if {[string trim $line] eq "DONE"} {
            set done 1
        }
        if {![string match "TRY *" $line]} {
            continue
        }
        set record [char::fields $line $number {label}]
        set ok [expr {abs([dict get $record q] - $target) < $char::rail_share * $vdd}]
        set ref [expr {[dict get $record label] eq "ref"}]
        if {$delayed} {
            set tin [dict get $record tin]
            set tout [dict get $record tout]
            set ok [expr {$ok && $tin > 0 && $tout > 0}]
            if {$ref} {
                set reference [expr {$tout - $tin}]
            } else {
                set ok [expr {$ok && $tout - $tin <= (1 + $char::push_out) * $reference}]
            }
        }
        if {$ok != round([dict get $record pass])} {
            incr disagree
        }
        if {$ref} {
            if {!$ok} {
                error "line $number: the cell fails at the reference value"
            }
            continue
        }
        lappend steps [list [dict get $record tc] $ok]
    }
    if {!$done} {
        error "the sweep log ends before DONE"
    }
    return [list $steps $disagree]
}

# Check that the simulations can run; a missing netlist fails them, never skips them
set blocked ""
if {![file exists $netlist]} {
    set blocked "no extracted netlist $netlist (run make lib)"
} elseif {$pdk_root eq ""} {
    set blocked "PDK_ROOT is not set"
} elseif {[auto_execok ngspice] eq ""} {
    set blocked "ngspice is not on PATH"
}

# Compare setup_rise and each constraint that signoff does not re-simulate, at the first
# grid point, sweeping tc three 2 ps steps either side of the bisection's answer
set compared {
    setup setup_rise
    restore_recovery restore_recovery
    restore_hold restore_hold
    save_pulse save_pulse
    save_setup save_setup
    restore_pulse restore_pulse
}
set steps 3

# Bisect each with the characteriser's own deck, all sessions in one pool
set bisect_logs {}
set bisect_error $blocked
if {$bisect_error eq ""} {
    if {[catch {
        set runs [lmap {label name} $compared {
            set job [cut_job $name]
            pool_job $job ${label}_bisect [dict get $job deck]
        }]
        set bisect_logs [run_pool $runs]
    } message]} {
        set bisect_error $message
    }
}

# Read each bisection with the characteriser's parser
set bisected {}
foreach {label name} $compared {
    run_case ${label}_bisection {
        if {$bisect_error ne ""} {
            error $bisect_error
        }
        set job [cut_job $name]
        set text [dict get $bisect_logs ${label}_bisect]
        set result [dict get [char::parse_output $text $job] "0 0"]
        if {![regexp -line {^BRACKET .* lowest=(\S+)} $text -> lowest]} {
            error "the log has no bracket"
        }
        dict set result lowest $lowest
        dict set bisected $label $result
        set detail [format "bisection gives %.2f ps" [expr {[dict get $result value] * 1e12}]]
        if {[dict get $result floor]} {
            append detail ", the search's floor, with no failing trial"
        }
        if {[llength [dict get $job delay]]} {
            append detail [format ", reference [join [dict get $job delay]] to Q %.1f ps" [expr {[dict get $result reference] * 1e12}]]
        }
        list 1 $detail
    }
}

# Sweep each constraint that was bisected, all sessions in one pool
set sweep_logs {}
set sweep_error ""
if {[dict size $bisected]} {
    if {[catch {
        set runs {}
        foreach {label name} $compared {
            if {[dict exists $bisected $label]} {
                set job [cut_job $name]
                lappend runs [pool_job $job ${label}_sweep [sweep_deck $job [sweep_values [dict get $bisected $label] $steps]]]
            }
        }
        set sweep_logs [run_pool $runs]
    } message]} {
        set sweep_error $message
    }
}

# Judge each sweep: one switch from fail to pass, or passes throughout from the floor up
set swept {}
foreach {label name} $compared {
    run_case ${label}_sweep {
        if {![dict exists $bisected $label]} {
            error "no bisection to sweep around"
        }
        if {$sweep_error ne ""} {
            error $sweep_error
        }
        set job [cut_job $name]
        set expected [llength [sweep_values [dict get $bisected $label] $steps]]
        lassign [judge_sweep [dict get $sweep_logs ${label}_sweep] $job] trials disagree
        dict set swept $label $trials
        set verdicts [join [lmap trial $trials {lindex $trial 1}] ""]
        if {[dict get $bisected $label floor]} {
            set pattern {^1+$}
            set wanted "passes from the floor up expected"
        } else {
            set pattern {^0+1+$}
            set wanted "one switch from fail to pass expected"
        }
        list [expr {[llength $trials] == $expected && $disagree == 0 && [regexp $pattern $verdicts]}] \
            "$expected steps expected, [llength $trials] run, verdicts $verdicts ($wanted), $disagree differing from ngspice's"
    }
}

# Hold the bisection's 1 ps bracket to overlap the sweep's last fail and first pass
foreach {label name} $compared {
    run_case ${label}_methods_agree {
        if {![dict exists $swept $label]} {
            error "no sweep"
        }
        set trials [dict get $swept $label]
        set verdicts [join [lmap trial $trials {lindex $trial 1}] ""]
        set value [dict get $bisected $label value]
        if {[dict get $bisected $label floor]} {
            set figures [format "bisection stops at its floor %.2f ps with no failing trial, sweep from %.2f to %.2f ps gives %s" \
                [expr {$value * 1e12}] [expr {[lindex $trials 0 0] * 1e12}] [expr {[lindex $trials end 0] * 1e12}] $verdicts]
            set ok [regexp {^1+$} $verdicts]
        } else {
            if {![regexp {^0+1+$} $verdicts]} {
                error "the sweep does not switch once from fail to pass ($verdicts)"
            }
            set switch [string first 1 $verdicts]
            set last_fail [lindex $trials [expr {$switch - 1}] 0]
            set first_pass [lindex $trials $switch 0]
            set low [expr {$value - $char::resolution}]
            set figures [format "bisection %.2f ps (bracket %.2f to %.2f ps), sweep fails at %.2f ps and passes at %.2f ps" \
                [expr {$value * 1e12}] [expr {$low * 1e12}] [expr {$value * 1e12}] [expr {$last_fail * 1e12}] [expr {$first_pass * 1e12}]]
            set ok [expr {$last_fail < $value && $low < $first_pass}]
        }
        puts "$name at 0.01 ns slews, [dict get $corner name]: $figures"
        list $ok $figures
    }
}

finish
