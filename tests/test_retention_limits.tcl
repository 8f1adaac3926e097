# Retention flip-flop SAVE and RESTORE limits

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test_retention_limits]
set started [clock milliseconds]
set passed 0
set failed {}

source [file join $root char char.tcl]
source [file join $root char libread.tcl]

file delete -force $work
file mkdir $work

# Load the harness; rows tests:retention_limits:CASE of the pending list are listed misses
set misses_prefix retention_limits
source [file join $root tests char_harness.tcl]

set cell_name uvhold_sc__retention_dff_1
set netlist [file join $root build extracted $cell_name.spice]
set setup [char::load_setup [file join $root char uvhold.tcl]]
set cell [dict create name $cell_name kind retention inputs {CLK D RESTORE SAVE} \
    roles {clock CLK data D output Q save SAVE restore RESTORE}]
set roles [dict get $cell roles]
set corner_names {tt_025C_1v80 ss_100C_1v60}

# Run every edge at 0.01 ns (20 to 80%) and at the characteriser's own step cap
set slew 0.01e-9
set step $char::seq_step

# Hold a case to the characteriser's rule: Q ends within rail_share of the supply from its rail
# and, where a delay is timed, that delay is at most push_out over the far-met one. A timed case
# must also find Q settled at the stored level before the measured edges.
proc judge {record target settled reference vdd} {
    set margin [expr {$char::rail_share * $vdd}]
    foreach key {q qset tin tout} {
        if {![dict exists $record $key]} {
            error "the trial line has no $key"
        }
    }
    set q [dict get $record q]
    if {abs($q - $target) >= $margin} {
        return [list 0 [format "Q ends at %.4g V, not within %.3g V of %.3g V" $q $margin $target]]
    }
    if {$reference eq ""} {
        return [list 1 [format "Q ends at %.4g V" $q]]
    }
    set qset [dict get $record qset]
    if {abs($qset - $settled) >= $margin} {
        error [format "Q is at %.4g V before the measured edges, not settled at %.3g V" $qset $settled]
    }
    set tin [dict get $record tin]
    set tout [dict get $record tout]
    if {$tin <= 0 || $tout <= 0} {
        return [list 0 [format "Q ends at %.4g V but no crossing was timed (tin %s, tout %s)" $q $tin $tout]]
    }
    set delay [expr {$tout - $tin}]
    set limit [expr {(1 + $char::push_out) * $reference}]
    return [list [expr {$delay <= $limit}] [format "delay %.1f ps against %.1f ps far met (limit %.1f ps)" \
        [expr {$delay * 1e12}] [expr {$reference * 1e12}] [expr {$limit * 1e12}]]]
}

# Read the trial lines of a log by name, failing on an ngspice error, a garbled line or no DONE
proc read_trials {text} {
    set trials {}
    set number 0
    set done 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^Error: measure\s+(tin|tout)\s} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice reported line $number: $line"
        }
        if {[string trim $line] eq "DONE"} {
            set done 1
        }
        if {[string match "TRIAL *" $line]} {
            set record [char::fields $line $number {name}]
            char::expect_keys $record {name q qset tin tout} $number
            dict set trials [dict get $record name] $record
        }
    }
    if {!$done} {
        error "the log ends before DONE"
    }
    return $trials
}

puts "judge"

# Judge records just inside and just past each limit, at 1.8 V and a 400 ps reference
foreach {label q qset tin tout good} {
    q_inside 0.1799 0 1e-9 1.4e-9 1
    q_past 0.1801 0 1e-9 1.4e-9 0
    q_high_inside 1.6201 0 1e-9 1.4e-9 1
    q_high_past 1.6199 0 1e-9 1.4e-9 0
    delay_inside 1.8 0 1e-9 1.4399e-9 1
    delay_past 1.8 0 1e-9 1.4401e-9 0
    no_crossing 1.8 0 1e-9 -1 0
} {
    set target [expr {$q > 0.9 ? 1.8 : 0}]
    run_case judge_$label {
        lassign [judge [dict create q $q qset $qset tin $tin tout $tout] $target 0 0.4e-9 1.8] ok detail
        list [expr {$ok == $good}] "Q $q V, tout $tout s: [expr {$ok ? "pass" : "fail"}] ($detail), expected [expr {$good ? "pass" : "fail"}]"
    }
}
run_case judge_pulse_ignores_delay {
    lassign [judge [dict create q 1.7 qset 0 tin -1 tout -1] 1.8 0 "" 1.8] ok detail
    list $ok "an untimed pulse case with Q at 1.7 V: $detail"
}
foreach {label record pattern} {
    unsettled {q 1.8 qset 0.1801 tin 1e-9 tout 1.4e-9} "*not settled*"
    no_field {q 1.8 tin 1e-9 tout 1.4e-9} "*no qset*"
} {
    run_case judge_$label {
        set code [catch {judge $record 1.8 0 0.4e-9 1.8} message]
        list [expr {$code == 1 && [string match $pattern $message]}] "record '$record': [expr {$code ? $message : "accepted"}]"
    }
}
foreach {label text pattern} {
    garbled "TRIAL name=ref q=1.8 qset=0 tin=1e-9 tout=1.4e-O9\nDONE" "*not a number*"
    short "TRIAL name=ref q=1.8 qset=0 tin=1e-9\nDONE" "*no tout*"
    cut "TRIAL name=ref q=1.8 qset=0 tin=1e-9 tout=1.4e-9" "*before DONE*"
    error "TRIAL name=ref q=1.8 qset=0 tin=1e-9 tout=1.4e-9\nError: no such vector\nDONE" "*ngspice reported*"
} {
    run_case log_$label {
        set code [catch {read_trials $text} message]
        list [expr {$code == 1 && [string match $pattern $message]}] "[expr {$code ? $message : "accepted"}]"
    }
}

puts "sequences"

# Start a plan with D at a level and one CLK pulse that loads it into the slave
proc loaded_plan {level} {
    set plan [char::seq_start $::cell]
    char::seq_initial plan D $level
    char::seq_event plan CLK 0.3n 1
    char::seq_event plan CLK 1.5n 0
    return $plan
}

# Store a 0 in the balloon, then load the slave with 1
proc stored_plan {} {
    set plan [loaded_plan 0]
    char::seq_save plan $::roles 1.8
    char::seq_load plan $::roles 1 3.1
    return $plan
}

# Save a 1 over the balloon's 0, then load the slave with 0 and read the balloon back
proc save_pulse_plan {} {
    set plan [stored_plan]
    char::seq_event plan SAVE ta 1 "sr/0.6"
    char::seq_event plan SAVE "ta+tc" 0 "sr/0.6"
    char::seq_event plan D "ta+tc+1.5n" 0
    char::seq_event plan CLK "ta+tc+1.7n" 1
    char::seq_event plan CLK "ta+tc+2.9n" 0
    char::seq_event plan RESTORE "ta+tc+3.2n" 1
    char::seq_event plan RESTORE "ta+tc+4.2n" 0
    return $plan
}

# Restore the balloon's 0 over the slave's 1
proc restore_pulse_plan {} {
    set plan [stored_plan]
    char::seq_event plan RESTORE ta 1 "sr/0.6"
    char::seq_event plan RESTORE "ta+tc" 0 "sr/0.6"
    return $plan
}

# Restore 1-pv over a slave that a CLK edge 4 ns before CLK falls has set to pv
proc restore_hold_plan {} {
    set plan [loaded_plan "1-pv"]
    char::seq_save plan $::roles 1.8
    char::seq_event plan D 3.1n pv
    char::seq_event plan CLK 3.4n 1
    char::seq_event plan CLK ta 0 "sr/0.6"
    char::seq_event plan RESTORE "ta+tc" 1 "sc/0.6"
    char::seq_event plan RESTORE "ta+tc+sc/0.6+1.5n" 0
    return $plan
}

# Describe each sequence: its plan, the Liberty table that limits it, and its anchor.
# CLK falls at 4.5 ns, so RESTORE rises 0.2 ns after it in restore_pulse and 3 ns after it,
# with the slave settled, in restore_pulse_settled.
set sequences [dict create \
    save_pulse [dict create plan [save_pulse_plan] pin SAVE related SAVE type min_pulse_width kind rise_constraint \
        anchor 4.7e-9 stop "ta+tc+5.7e-9" timed 0] \
    restore_pulse [dict create plan [restore_pulse_plan] pin RESTORE related RESTORE type min_pulse_width kind rise_constraint \
        anchor 4.7e-9 stop "ta+tc+sr/1.2+1.5e-9" timed 0] \
    restore_pulse_settled [dict create plan [restore_pulse_plan] pin RESTORE related RESTORE type min_pulse_width kind rise_constraint \
        anchor 7.5e-9 stop "ta+tc+sr/1.2+1.5e-9" timed 0] \
    restore_hold [dict create plan [restore_hold_plan] pin RESTORE related CLK type hold_falling kind rise_constraint \
        anchor 7.4e-9 stop "ta+abs(tc)+sc/0.6+3e-9" timed 1]]

# List the cases: sequence, pv, Q's level before the measured edges, and Q's target
set cases {
    save_pulse_save1 save_pulse 0 "" 1
    restore_pulse_restore0 restore_pulse 0 "" 0
    restore_pulse_settled_restore0 restore_pulse_settled 0 "" 0
    restore_hold_restore1 restore_hold 0 0 1
    restore_hold_restore0 restore_hold 1 1 0
}

# Read the first entry of a constraint table of the committed Liberty
proc limit_of {corner_name sequence} {
    set library [char::libread::load [file join $::root lib uvhold_sc__$corner_name.lib]]
    set cell [char::libread::cell $library $::cell_name]
    set pin [char::libread::pin $cell [dict get $sequence pin]]
    foreach timing [char::libread::timings $pin [dict get $sequence related]] {
        if {[char::libread::attribute $timing timing_type ""] eq [dict get $sequence type]} {
            set groups [char::libread::children $timing [dict get $sequence kind]]
            if {[llength $groups] != 1} {
                error "[char::libread::where $timing]: [llength $groups] [dict get $sequence kind] groups, not one"
            }
            set table [char::libread::table $library [lindex $groups 0]]
            if {[lindex [dict get $table index_1] 0] != 0.01} {
                error "the table's first slew is [lindex [dict get $table index_1] 0] ns, not 0.01 ns"
            }
            return [expr {[char::libread::entry $table 0 0] * 1e-9}]
        }
    }
    error "no [dict get $sequence type] group on [dict get $sequence pin] related to [dict get $sequence related]"
}

# Write one deck of a sequence at a corner, running each {name pv tc} trial in turn
proc trial_deck {corner sequence trials} {
    set vdd [dict get $corner vdd]
    set half [char::num [expr {$vdd / 2.0}]]
    set ta [expr {[dict get $sequence anchor] + 2 * $::slew / 1.2}]
    set tdv [expr {[dict get $sequence anchor] - 1.3e-9}]
    set job [dict create cell $::cell_name corner $corner pdk_root $::env(PDK_ROOT) gmin $char::gmin netlist $::netlist \
        supplies [dict get $::setup supplies] ports [char::read_ports $::netlist $::cell_name]]
    set params [list sr=[char::num $::slew] sc=[char::num $::slew] tc=0 pv=0 ta=[char::num $ta]]
    set lines [char::seq_deck_head "$::cell_name [dict get $corner name] limits" $job [dict get $sequence plan] $params]
    lappend lines ".save v(Q) v(RESTORE)" "" ".control"
    foreach trial $trials {
        lassign $trial name pv tc
        set stop [string map [list ta $ta tc $tc sr $::slew sc $::slew] [dict get $sequence stop]]
        lappend lines "alterparam pv = $pv" "alterparam tc = [char::num $tc]" "reset"
        lappend lines "tran [char::num $::step] [char::num [expr $stop]] 0 [char::num $::step]"
        lappend lines "let qend = v(Q)\[length(time)-1\]" "let qset = -1" "let tin = -1" "let tout = -1"
        lappend lines "meas tran qset find v(Q) at=[char::num $tdv]"
        lappend lines "meas tran tin when v(RESTORE)=$half rise=1 td=[char::num $tdv]"
        lappend lines "meas tran tout when v(Q)=$half [expr {$pv ? "fall" : "rise"}]=1 td=[char::num $tdv]"
        lappend lines "echo \"TRIAL name=$name q=\$&qend qset=\$&qset tin=\$&tin tout=\$&tout\"" "destroy all"
    }
    lappend lines "echo \"DONE\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Check that the simulations can run; a missing netlist or tool fails them, never skips them
set blocked ""
if {![file exists $netlist]} {
    set blocked "no extracted netlist $netlist (run make lib)"
} elseif {![info exists env(PDK_ROOT)]} {
    set blocked "PDK_ROOT is not set"
}

# Read the limits and write one deck for each sequence and corner, far-met runs first
set corners {}
foreach corner [char::read_corners [file join $root signoff uvhold.limits.toml]] {
    if {[dict get $corner name] in $corner_names} {
        dict set corners [dict get $corner name] $corner
    }
}
set limits {}
set runs {}
if {$blocked eq ""} {
    if {[catch {
        foreach corner_name $corner_names {
            set corner [dict get $corners $corner_name]
            dict for {label sequence} $sequences {
                set limit [limit_of $corner_name $sequence]
                dict set limits $corner_name $label $limit
                set trials {}
                foreach {name used pv settled target} $cases {
                    if {$used ne $label} {
                        continue
                    }
                    if {[dict get $sequence timed]} {
                        lappend trials [list ${name}_far $pv 1e-9]
                    }
                    lappend trials [list $name $pv $limit]
                }
                set deck [trial_deck $corner $sequence $trials]
                lappend runs [dict create id $corner_name/$label folder [file join $work $corner_name $label] \
                    deck $deck weight [llength $trials] points 0]
            }
        }
    } message]} {
        set blocked $message
    }
}

# Run the decks on two one-thread workers
set logs {}
if {$blocked eq ""} {
    puts "running [llength $runs] ngspice sessions"
    if {[catch {run_pool $runs} logs]} {
        set blocked $logs
    }
}

puts "limits at the other stored value"

# Judge each case at each corner from its own log
foreach corner_name $corner_names {
    set vdd [expr {$blocked eq "" ? [dict get $corners $corner_name vdd] : 0}]
    foreach {name label pv settled target} $cases {
        run_case ${name}_$corner_name {
            if {$blocked ne ""} {
                error $blocked
            }
            set trials [read_trials [dict get $logs $corner_name/$label]]
            set reference ""
            if {[dict get $sequences $label timed]} {
                lassign [judge [dict get $trials ${name}_far] [expr {$target * $vdd}] [expr {$settled * $vdd}] 1.0 $vdd] ok detail
                if {!$ok} {
                    error "the far-met run fails: $detail"
                }
                set far [dict get $trials ${name}_far]
                set reference [expr {[dict get $far tout] - [dict get $far tin]}]
            }
            lassign [judge [dict get $trials $name] [expr {$target * $vdd}] [expr {$settled eq "" ? 0 : $settled * $vdd}] $reference $vdd] ok detail
            set limit [dict get $limits $corner_name $label]
            list $ok [format "%s at the table's %.4g ns: %s" $label [expr {$limit * 1e9}] $detail]
        }
    }
}

finish
