# Sequential characterisation

namespace eval char {
    # Constraint grid in ns (related pin slew, constrained pin slew)
    variable constraint_slews {0.01 0.5 1.5}

    # Pass criteria: Q within this share of its rail, and a CLK to Q (or RESTORE
    # to Q) delay at most this much over the delay with the constraint far met
    variable rail_share 0.1
    variable push_out 0.1

    # Bisection: first bracket around the seed, resolution, and the most
    # bracket steps before a search gives up
    variable bracket_half 32e-12
    variable resolution 1e-12
    variable bracket_steps 10

    # Largest time step of the constraint searches; the arcs keep the characteriser's 10 ps,
    # since a 20 ps cap moved a fast transition by 3.5% and a constraint by at most 1 ps
    variable seq_step 20e-12

    # Preamble edges: 20 to 80% slew in s, and the time that the output gets to settle
    variable fast_slew 0.01e-9
    variable settle_time 1.5e-9

    # Leakage: two averaging windows, each ending at these times, and the most the
    # later may differ from the earlier, in shares and in W, for the state to count as settled
    variable leak_ends {50e-6 100e-6}
    variable leak_window 5e-6
    variable leak_drift 0.1
    variable leak_floor 1e-15
}

# List the roles of a sequential cell, checking that its pins are there
proc char::seq_roles {cell} {
    set roles [dict get $cell roles]
    foreach role {clock data output} {
        if {![dict exists $roles $role]} {
            fail "[dict get $cell name]: a [dict get $cell kind] cell needs a '$role' role"
        }
    }
    foreach role [dict keys $roles] {
        if {$role ni {clock data output save restore clear}} {
            fail "[dict get $cell name]: unknown role '$role'; roles are clock data output save restore clear"
        }
    }
    if {[dict get $cell kind] eq "retention"} {
        foreach role {save restore} {
            if {![dict exists $roles $role]} {
                fail "[dict get $cell name]: a retention cell needs a '$role' role"
            }
        }
    }
    return $roles
}

# Write a PWL source from a start level and events {centre level ramp}, times as deck expressions
proc char::seq_pwl {vdd initial events} {
    set level [expr {[string is double -strict $initial] ? [num [expr {$initial * $vdd}]] : "\{($initial)*[num $vdd]\}"}]
    set points [list 0 $level]
    foreach event $events {
        lassign $event centre value ramp
        set next [expr {[string is double -strict $value] ? [num [expr {$value * $vdd}]] : "\{($value)*[num $vdd]\}"}]
        lappend points "\{($centre)-($ramp)/2\}" $level "\{($centre)+($ramp)/2\}" $next
        set level $next
    }
    return "pwl([join $points])"
}

# Start a preamble: every input low but an active-low clear, which is held high
proc char::seq_start {cell} {
    set roles [dict get $cell roles]
    set plan {}
    foreach pin [dict get $cell inputs] {
        dict set plan $pin [list [expr {[dict exists $roles clear] && [dict get $roles clear] eq $pin}] {}]
    }
    return $plan
}

# Add an event to one input of a plan
proc char::seq_event {planName pin centre level {ramp fr}} {
    upvar $planName plan
    if {![dict exists $plan $pin]} {
        fail "no input $pin in the sequence"
    }
    lassign [dict get $plan $pin] initial events
    lappend events [list $centre $level $ramp]
    dict set plan $pin [list $initial $events]
}

# Set an input's level at time zero
proc char::seq_initial {planName pin level} {
    upvar $planName plan
    lassign [dict get $plan $pin] initial events
    dict set plan $pin [list $level $events]
}

# Give the slave a value: D to the value, then a CLK pulse, centres in ns
proc char::seq_load {planName roles value at} {
    upvar $planName plan
    seq_event plan [dict get $roles data] "${at}n" $value
    seq_event plan [dict get $roles clock] "[expr {$at + 0.2}]n" 1
    seq_event plan [dict get $roles clock] "[expr {$at + 1.4}]n" 0
}

# Copy the slave into the balloon: a SAVE pulse, centres in ns
proc char::seq_save {planName roles at} {
    upvar $planName plan
    seq_event plan [dict get $roles save] "${at}n" 1
    seq_event plan [dict get $roles save] "[expr {$at + 1.0}]n" 0
}

# Write the head, supplies, sources and instance of a sequential deck
proc char::seq_deck_head {title job plan params} {
    set vdd [dict get $job corner vdd]
    set lines [deck_head $title $job]
    lappend lines "" "* Parameters" ".param [join $params] fr=[num [expr {$::char::fast_slew / 0.6}]]"
    set inputs {}
    dict for {pin entry} $plan {
        lassign $entry initial events
        dict set inputs $pin [seq_pwl $vdd $initial $events]
    }
    lappend lines {*}[deck_cell $job $inputs]
    return $lines
}

# Build the preamble and trigger of an edge arc: CLK to Q, RESTORE to Q, or the clear
proc char::seq_arc_plan {cell trigger output_edge side} {
    set roles [dict get $cell roles]
    set plan [seq_start $cell]
    set new [expr {$output_edge eq "rise"}]
    set old [expr {!$new}]
    foreach {pin value} $side {
        seq_initial plan $pin $value
    }
    switch -- $trigger {
        clock {
            # Q at the old value, D at the new one, then the measured CLK edge
            seq_initial plan [dict get $roles data] $old
            seq_event plan [dict get $roles clock] 0.3n 1
            seq_event plan [dict get $roles clock] 1.5n 0
            seq_event plan [dict get $roles data] 1.8n $new
            return [list $plan [dict get $roles clock] rise]
        }
        restore {
            # The balloon at the new value and Q at the old one, then the measured RESTORE edge
            seq_initial plan [dict get $roles data] $new
            seq_event plan [dict get $roles clock] 0.3n 1
            seq_event plan [dict get $roles clock] 1.5n 0
            seq_save plan $roles 1.8
            seq_load plan $roles $old 3.1
            return [list $plan [dict get $roles restore] rise]
        }
        clear {
            # Q at 1, then the measured edge of the active-low clear
            seq_initial plan [dict get $roles data] 1
            seq_event plan [dict get $roles clock] 0.3n 1
            seq_event plan [dict get $roles clock] 1.5n 0
            return [list $plan [dict get $roles clear] fall]
        }
    }
    fail "unknown trigger '$trigger'"
}

# Write an edge arc deck: one transient for each slew and load, after a preamble
proc char::seq_arc_deck {job} {
    variable delay_level
    variable slew_low
    variable slew_high
    variable past_level
    variable max_step
    variable settle_time

    set vdd [dict get $job corner vdd]
    set output [dict get $job output]
    set pin [dict get $job pin]
    set plan [dict get $job plan]
    set rising_in [expr {[dict get $job edge] eq "rise"}]
    set rising_out [expr {[dict get $job output_edge] eq "rise"}]

    # Trigger ramp after the preamble plus 60 kohm times the load, since the preamble may move
    # Q and Q must settle on the largest load first
    set late 6e4
    set base [expr {[dict get $job trigger] eq "restore" ? 5.5e-9 : 2.5e-9}]
    set start "([num $base]+load*[num $late])"
    seq_event plan $pin "$start+slew/1.2" [expr {$rising_in ? 1 : 0}] "slew/0.6"
    set title "[dict get $job cell] $pin [dict get $job edge] to $output [dict get $job output_edge]"
    set lines [seq_deck_head $title $job $plan [list slew=[num [lindex [dict get $job slews] 0]] load=[num [lindex [dict get $job loads] 0]]]]
    lappend lines "CLOAD $output 0 {load}"


    # Stop once the ramp is over and the output is past its last threshold
    set threshold [last_threshold $job $rising_out]
    set level [expr {$rising_out ? $threshold + $past_level : $threshold - $past_level}]
    set compare [expr {$rising_out ? ">" : "<"}]
    lappend lines "" "* Done flag for the stop condition"
    lappend lines "BDONE char_done 0 V = (time > {$start+slew/0.6}) * (v($output) $compare [num [expr {$level * $vdd}]])"
    set saved [list "v($pin)" "v($output)" "v(char_done)" "i(VIN_$pin)"]
    foreach supply [powered $job] {
        lappend saved "i(V_$supply)"
    }
    lappend lines ".save [join $saved]"

    # Loop over the grid in one session
    set low [expr {$slew_low * $vdd}]
    set high [expr {$slew_high * $vdd}]
    set half [expr {$delay_level * $vdd}]
    set out_dir [expr {$rising_out ? "rise" : "fall"}]
    set in_dir [expr {$rising_in ? "rise" : "fall"}]
    set td "\$&tw"
    lappend lines "" ".control"
    lappend lines "foreach slew [join [lmap value [dict get $job slews] {num $value}]]"
    lappend lines "  foreach load [join [lmap value [dict get $job loads] {num $value}]]"
    lappend lines "    alterparam slew = \$slew" "    alterparam load = \$load" "    reset"
    lappend lines "    let tw = [num [expr {$base - 0.2e-9}]] + \$load*[num $late]"
    lappend lines "    let tlimit = tw + 0.2e-9 + \$slew/0.6 + [num [expr {max([dict get $job limit], $settle_time)}]]"
    lappend lines "    set tstop = \"\$&tlimit\""
    lappend lines "    stop when v(char_done) > 0.5"
    lappend lines "    tran [num $max_step] \$tstop 0 [num $max_step]"
    lappend lines "    let tlast = time\[length(time)-1\]"
    lappend lines "    let tend = tlast - tw"
    lappend lines "    let y1 = v($output)\[length(time)-1\]"
    foreach name {tin tout t20 t80 y0} {
        lappend lines "    let $name = -1"
    }
    lappend lines "    meas tran y0 find v($output) at=$td"
    lappend lines "    meas tran tin when v($pin)=[num $half] $in_dir=1 td=$td"
    lappend lines "    meas tran tout when v($output)=[num $half] $out_dir=1 td=$td"
    lappend lines "    meas tran t20 when v($output)=[num $low] $out_dir=1 td=$td"
    lappend lines "    meas tran t80 when v($output)=[num $high] $out_dir=1 td=$td"
    lappend lines "    meas tran q_in integ i(VIN_$pin) from=$td to=\$&tlast"
    set fields "slew=\$slew load=\$load tend=\$&tend tin=\$&tin tout=\$&tout t20=\$&t20 t80=\$&t80 q_in=\$&q_in"
    foreach supply [powered $job] {
        lappend lines "    meas tran q_$supply integ i(V_$supply) from=$td to=\$&tlast"
        append fields " q_$supply=\$&q_$supply"
    }
    append fields " y0=\$&y0 y1=\$&y1"
    lappend lines "    echo \"POINT $fields\""
    lappend lines "    delete all" "    destroy all"
    lappend lines "  end" "end" "echo \"DONE\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Build the preamble of an input pin run, in which the pin toggles without changing Q.
# The parameter ps picks one of the states listed after the plan.
proc char::seq_pin_plan {cell pin} {
    set roles [dict get $cell roles]
    set role [lindex [dict keys [dict filter $roles value $pin]] 0]
    set plan [seq_start $cell]
    switch -- $role {
        clock {
            # D held at each level, so Q keeps its value
            seq_initial plan [dict get $roles data] ps
            seq_event plan [dict get $roles clock] 0.3n 1
            seq_event plan [dict get $roles clock] 1.5n 0
            return [list $plan {D0 D1}]
        }
        data {
            # CLK low, so the master follows, and CLK high
            seq_event plan [dict get $roles clock] 0.3n 1
            seq_event plan [dict get $roles clock] 1.5n ps
            return [list $plan {CLK0 CLK1}]
        }
        save {
            # The balloon already equal to the slave, and opposite it
            seq_initial plan [dict get $roles data] 1
            seq_event plan [dict get $roles clock] 0.3n 1
            seq_event plan [dict get $roles clock] 1.5n 0
            seq_save plan $roles 1.8
            seq_load plan $roles "1-ps" 3.1
            return [list $plan {same opposite}]
        }
        restore {
            # The balloon equal to the slave, so Q holds
            seq_initial plan [dict get $roles data] ps
            seq_event plan [dict get $roles clock] 0.3n 1
            seq_event plan [dict get $roles clock] 1.5n 0
            seq_save plan $roles 1.8
            return [list $plan {Q0 Q1}]
        }
        clear {
            # Q already at 0, so the clear changes nothing
            seq_event plan [dict get $roles clock] 0.3n 1
            seq_event plan [dict get $roles clock] 1.5n 0
            return [list $plan {Q0}]
        }
    }
    fail "[dict get $cell name]: pin $pin has no role"
}

# Write an input pin deck: in each state and at each slew the pin goes out and back
proc char::seq_pin_deck {job} {
    variable max_step
    set pin [dict get $job pin]
    set output [dict get $job output]
    set rest [dict get $job rest]
    set plan [dict get $job plan]

    # Both edges after 5.5 ns, each with 2 ns to settle
    seq_event plan $pin "5.5n+slew/1.2" [expr {!$rest}] "slew/0.6"
    seq_event plan $pin "5.5n+slew/0.6+2n+slew/1.2" $rest "slew/0.6"
    set lines [seq_deck_head "[dict get $job cell] $pin capacitance and energy" $job $plan \
        [list slew=[num [lindex [dict get $job slews] 0]] ps=0]]
    set saved [list "v($pin)" "v($output)" "i(VIN_$pin)"]
    foreach supply [powered $job] {
        lappend saved "i(V_$supply)"
    }
    lappend lines ".save [join $saved]"

    # Loop over states and slews in one session
    lappend lines "" ".control"
    lappend lines "let index = 0"
    lappend lines "foreach ps [join [lsearch -all [dict get $job states] *]]"
    lappend lines " foreach slew [join [lmap value [dict get $job slews] {num $value}]]"
    lappend lines "  alterparam ps = \$ps" "  alterparam slew = \$slew" "  reset"
    lappend lines "  let t1 = 5.3e-9" "  let t2 = 5.5e-9 + \$slew/0.6 + 1.8e-9" "  let t3 = t2 + \$slew/0.6 + 2e-9"
    lappend lines "  set tstop = \"\$&t3\""
    lappend lines "  tran [num $max_step] \$tstop 0 [num $max_step]"
    lappend lines "  let y0 = -1" "  let y1 = v($output)\[length(time)-1\]"
    lappend lines "  meas tran y0 find v($output) at=5.3e-9"
    lappend lines "  meas tran qin_out integ i(VIN_$pin) from=\$&t1 to=\$&t2"
    lappend lines "  meas tran qin_back integ i(VIN_$pin) from=\$&t2 to=\$&t3"
    lappend lines "  let w_out = t2 - t1" "  let w_back = t3 - t2"
    set fields "state=\$ps slew=\$slew w_out=\$&w_out w_back=\$&w_back qin_out=\$&qin_out qin_back=\$&qin_back"
    foreach supply [powered $job] {
        lappend lines "  meas tran q_${supply}_out integ i(V_$supply) from=\$&t1 to=\$&t2"
        lappend lines "  meas tran q_${supply}_back integ i(V_$supply) from=\$&t2 to=\$&t3"
        append fields " q_${supply}_out=\$&q_${supply}_out q_${supply}_back=\$&q_${supply}_back"
    }
    append fields " y0=\$&y0 y1=\$&y1"
    lappend lines "  echo \"PIN $fields\"" "  destroy all" " end" "end"
    lappend lines "echo \"DONE\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Leakage deck: each state set by a preamble, then the supply currents averaged
proc char::seq_leakage_deck {job} {
    variable leak_ends
    variable leak_window
    set vdd [dict get $job corner vdd]
    set roles [dict get $job roles]
    set output [dict get $job output]
    set pins [dict get $job inputs]

    # Q and the balloon to lq, then each input to its level at 3.2 ns (CLK) and 3.6 ns (the rest)
    set plan [seq_start $job]
    seq_initial plan [dict get $roles data] 0
    seq_event plan [dict get $roles data] 0.1n "lq"
    seq_event plan [dict get $roles clock] 0.3n 1
    seq_event plan [dict get $roles clock] 1.5n 0
    if {[dict exists $roles save]} {
        seq_save plan $roles 1.8
    }
    set params [list lq=0]
    foreach pin $pins {
        set at [expr {$pin eq [dict get $roles clock] ? "3.2n" : "3.6n"}]
        set initial [lindex [dict get $plan $pin] 0]
        seq_event plan $pin $at "l_$pin"
        lappend params "l_$pin=$initial"
    }
    set lines [seq_deck_head "[dict get $job cell] leakage" $job $plan $params]
    set saved [list "v($output)"]
    foreach supply [powered $job] {
        lappend saved "i(V_$supply)"
    }
    lappend lines ".save [join $saved]"
    lappend lines "" "* Gear integration, since the trapezoidal rule rings at picoamperes over long steps"
    lappend lines ".option method=gear abstol=1e-16"
    lappend lines "" ".control"
    lassign $leak_ends early stop
    foreach state [dict get $job states] {
        foreach pin $pins {
            lappend lines "alterparam l_$pin = [dict get $state $pin]"
        }
        lappend lines "alterparam lq = [dict get $state $output]" "reset"
        lappend lines "tran 10p [num $stop] 0 100n"
        set fields "LEAK state=[seq_label $job $state]"
        foreach supply [powered $job] {
            lappend lines "meas tran e_$supply avg i(V_$supply) from=[num [expr {$early - $leak_window}]] to=[num $early]"
            lappend lines "meas tran i_$supply avg i(V_$supply) from=[num [expr {$stop - $leak_window}]] to=[num $stop]"
            append fields " $supply=\$&i_$supply early_$supply=\$&e_$supply"
        }
        lappend lines "let q_end = v($output)\[length(time)-1\]"
        append fields " q=\$&q_end"
        lappend lines "echo \"$fields\"" "destroy all"
    }
    lappend lines "echo \"DONE\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Name a leakage state by its inputs and Q, in pin order
proc char::seq_label {job state} {
    return "[join [lmap pin [dict get $job inputs] {dict get $state $pin}] {}][dict get $state [dict get $job output]]"
}

# List the leakage states: every input level and Q, with SAVE and RESTORE low, and none that the clear forbids
proc char::seq_states {cell} {
    set roles [dict get $cell roles]
    set pins [dict get $cell inputs]
    set output [dict get $roles output]
    set free [lmap pin $pins {expr {$pin in [list [dict get $roles clock] [dict get $roles data]] || ([dict exists $roles clear] && $pin eq [dict get $roles clear]) ? $pin : [continue]}}]
    set result {}
    foreach values [states [concat $free [list $output]]] {
        if {[dict exists $roles clear] && ![dict get $values [dict get $roles clear]] && [dict get $values $output]} {
            continue
        }
        foreach pin $pins {
            if {![dict exists $values $pin]} {
                dict set values $pin 0
            }
        }
        set ordered {}
        foreach pin $pins {
            dict set ordered $pin [dict get $values $pin]
        }
        dict set ordered $output [dict get $values $output]
        lappend result $ordered
    }
    return $result
}

# Write a leakage condition over the free pins and Q
proc char::seq_when {cell state} {
    set roles [dict get $cell roles]
    set terms {}
    dict for {pin value} $state {
        if {[dict exists $roles save] && $pin in [list [dict get $roles save] [dict get $roles restore]]} {
            continue
        }
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Describe each constraint of a cell: the sequence, the expected Q and the search
proc char::seq_constraints {cell} {
    set roles [dict get $cell roles]
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set result {}

    # Setup and hold of D, for each D edge
    foreach edge {rise fall} {
        set new [expr {$edge eq "rise"}]
        set plan [seq_start $cell]
        seq_initial plan $data [expr {!$new}]
        seq_event plan $clock 0.3n 1
        seq_event plan $clock 1.5n 0
        seq_event plan $data "ta-tc" $new "sc/0.6"
        seq_event plan $clock ta 1 "sr/0.6"
        lappend result [dict create name setup_$edge pin $data related $clock type setup_rising edge $edge \
            plan $plan expect $new delay [list $clock rise] stop "ta+sr/1.2+1.5e-9" \
            reference 1e-9 seed 0.1e-9 lowest -1e-9 highest 1.2e-9 grid 2 anchor 2.8e-9]

        set held [expr {!$new}]
        set plan [seq_start $cell]
        seq_initial plan $data $new
        seq_event plan $clock 0.3n 1
        seq_event plan $clock 1.5n 0
        seq_event plan $data 1.8n $held
        seq_event plan $clock ta 1 "sr/0.6"
        seq_event plan $data "ta+tc" $new "sc/0.6"
        lappend result [dict create name hold_$edge pin $data related $clock type hold_rising edge $edge \
            plan $plan expect $held delay [list $clock rise] stop "ta+sr/1.2+abs(tc)+sc/1.2+1.5e-9" \
            reference 1e-9 seed 0 lowest -1e-9 highest 1.2e-9 grid 2 anchor 2.9e-9]
    }

    # Least CLK high and low pulse, capturing each value with SAVE low and, where the cell
    # has it, high; a pulse can be no shorter than its ramps
    foreach edge {rise fall} {
        set plan [seq_start $cell]
        seq_initial plan $data pv
        if {[dict exists $roles save]} {
            seq_initial plan [dict get $roles save] sv
        }
        if {$edge eq "rise"} {
            seq_event plan $clock 0.3n 1
            seq_event plan $clock 1.5n 0
            seq_event plan $data 1.8n "1-pv"
            seq_event plan $clock ta 1 "sr/0.6"
            seq_event plan $clock "ta+tc" 0 "sr/0.6"
        } else {
            seq_event plan $clock 0.3n 1
            seq_event plan $data 1.8n "1-pv"
            seq_event plan $clock ta 0 "sr/0.6"
            seq_event plan $clock "ta+tc" 1 "sr/0.6"
        }
        lappend result [dict create name pulse_$edge pin $clock related $clock type min_pulse_width edge $edge \
            plan $plan expect "1-pv" delay [list $clock rise] stop "ta+tc+sr/1.2+1.5e-9" \
            reference 1.5e-9 seed 0.2e-9 lowest "sr/0.6+1e-12" highest 3e-9 grid pv anchor 2e-9]
    }
    if {![dict exists $roles save]} {
        return $result
    }
    set save [dict get $roles save]
    set restore [dict get $roles restore]

    # Each SAVE and RESTORE search runs once for each stored value pv, and the table keeps the worse

    # Least SAVE pulse: a balloon holding pv overwritten by 1-pv, then read back through a restore
    set plan [seq_start $cell]
    seq_initial plan $data pv
    seq_event plan $clock 0.3n 1
    seq_event plan $clock 1.5n 0
    seq_save plan $roles 1.8
    seq_load plan $roles "1-pv" 3.1
    seq_event plan $save ta 1 "sr/0.6"
    seq_event plan $save "ta+tc" 0 "sr/0.6"
    seq_event plan $data "ta+tc+1.5n" pv
    seq_event plan $clock "ta+tc+1.7n" 1
    seq_event plan $clock "ta+tc+2.9n" 0
    seq_event plan $restore "ta+tc+3.2n" 1
    seq_event plan $restore "ta+tc+4.2n" 0
    lappend result [dict create name save_pulse pin $save related $save type min_pulse_width edge rise \
        plan $plan expect "1-pv" delay {} stop "ta+tc+4.2e-9+1.5e-9" stored {0 1} \
        reference 1.5e-9 seed 0.2e-9 lowest "sr/0.6+1e-12" highest 3e-9 grid 1 anchor 4.7e-9]

    # Least RESTORE pulse: a balloon holding 1-pv loaded over a slave holding pv. CLK falls at
    # 4.5 ns and RESTORE rises 10 ns later, since the pulse needed grows while the slave settles
    set plan [seq_start $cell]
    seq_initial plan $data "1-pv"
    seq_event plan $clock 0.3n 1
    seq_event plan $clock 1.5n 0
    seq_save plan $roles 1.8
    seq_load plan $roles pv 3.1
    seq_event plan $restore ta 1 "sr/0.6"
    seq_event plan $restore "ta+tc" 0 "sr/0.6"
    lappend result [dict create name restore_pulse pin $restore related $restore type min_pulse_width edge rise \
        plan $plan expect "1-pv" delay {} stop "ta+tc+sr/1.2+1.5e-9" stored {0 1} \
        reference 1.5e-9 seed 0.2e-9 lowest "sr/0.6+1e-12" highest 3e-9 grid 1 anchor 14.5e-9]

    # SAVE must fall before CLK rises: a stored 1-pv must survive a CLK edge that loads pv
    set plan [seq_start $cell]
    seq_initial plan $data "1-pv"
    seq_event plan $clock 0.3n 1
    seq_event plan $clock 1.5n 0
    seq_event plan $data 1.8n pv
    seq_event plan $save 2.1n 1
    seq_event plan $save "ta-tc" 0 "sc/0.6"
    seq_event plan $clock ta 1 "sr/0.6"
    seq_event plan $clock "ta+sr/0.6+1.5n" 0
    seq_event plan $restore "ta+sr/0.6+3n" 1
    seq_event plan $restore "ta+sr/0.6+4.5n" 0
    lappend result [dict create name save_setup pin $save related $clock type setup_rising edge fall \
        plan $plan expect "1-pv" delay {} stop "ta+sr/0.6+4.5e-9+1.5e-9" stored {0 1} \
        reference 1e-9 seed 0 lowest -1e-9 highest 1.2e-9 grid c anchor 4.4e-9]

    # RESTORE must fall before CLK rises: after restoring 1-pv, the CLK edge must load pv in time
    set plan [seq_start $cell]
    seq_initial plan $data "1-pv"
    seq_event plan $clock 0.3n 1
    seq_event plan $clock 1.5n 0
    seq_save plan $roles 1.8
    seq_load plan $roles pv 3.1
    seq_event plan $restore 4.8n 1
    seq_event plan $restore "ta-tc" 0 "sc/0.6"
    seq_event plan $clock ta 1 "sr/0.6"
    lappend result [dict create name restore_recovery pin $restore related $clock type recovery_rising edge fall \
        plan $plan expect pv delay [list $clock rise] stop "ta+sr/1.2+1.5e-9" stored {0 1} \
        reference 1e-9 seed 0.1e-9 lowest -1e-9 highest 1.2e-9 grid c anchor 7e-9]

    # RESTORE may rise only after CLK falls: restoring 1-pv over a slave that CLK set to pv must
    # not be slowed by the master. CLK rises 4 ns before the anchor, so that Q has settled at pv
    # before the earliest RESTORE edge of the search, 1 ns before the anchor.
    set plan [seq_start $cell]
    seq_initial plan $data "1-pv"
    seq_event plan $clock 0.3n 1
    seq_event plan $clock 1.5n 0
    seq_save plan $roles 1.8
    seq_event plan $data 3.1n pv
    seq_event plan $clock 3.4n 1
    seq_event plan $clock ta 0 "sr/0.6"
    seq_event plan $restore "ta+tc" 1 "sc/0.6"
    seq_event plan $restore "ta+tc+sc/0.6+1.5n" 0
    lappend result [dict create name restore_hold pin $restore related $clock type hold_falling edge rise \
        plan $plan expect "1-pv" delay [list $restore rise] stop "ta+abs(tc)+sc/0.6+1.5e-9+1.5e-9" stored {0 1} \
        reference 1e-9 seed 0 lowest -1e-9 highest 1.2e-9 grid c anchor 7.4e-9]
    return $result
}

# Give the level that Q must end at, as a share of the supply, for stored value pv
proc char::seq_target {expect pv} {
    switch -- $expect {
        0 - 1 { return $expect }
        pv { return $pv }
        1-pv { return [expr {1 - $pv}] }
    }
    fail "cannot read the expected level '$expect'"
}

# Write the ngspice lines of one trial at the value in vector tc. Figures are copied
# into the const plot, which keeps them after the transient's plot is destroyed.
proc char::seq_trial {job label limit} {
    variable seq_step
    variable rail_share
    set vdd [dict get $job corner vdd]
    set output [dict get $job output]
    set half [num [expr {$vdd / 2.0}]]
    set lines [list "alterparam tc = \$&tc" "reset"]
    lappend lines "let tstop_v = [dict get $job stop_vector]"
    lappend lines "set tstop = \"\$&tstop_v\""
    lappend lines "tran [num $seq_step] \$tstop 0 [num $seq_step]"
    lappend lines "let const.qv = v($output)\[length(time)-1\]"
    set fields "TRY label=$label i=\$&pi j=\$&pj tc=\$&tc q=\$&qv"
    if {[llength [dict get $job delay]]} {
        lassign [dict get $job delay] pin edge
        lappend lines "let tin = -1" "let tout = -1"
        lappend lines "meas tran tin when v($pin)=$half $edge=1 td=$&tdv"
        lappend lines "meas tran tout when v($output)=$half \$qdir=1 td=$&tdv"
        lappend lines "let const.tinv = tin" "let const.toutv = tout" "destroy all"
        lappend lines "let delay = toutv - tinv"
        lappend lines "let okd = (tinv gt 0) * (toutv gt 0) * (delay le $limit)"
        append fields " tin=\$&tinv tout=\$&toutv"
    } else {
        lappend lines "destroy all" "let okd = 1"
    }
    lappend lines "let okq = abs(qv - target) lt [num [expr {$rail_share * $vdd}]]"
    lappend lines "let pass = okq * okd"
    append fields " pass=\$&pass"
    lappend lines "echo \"$fields\""
    return $lines
}

# Give the seed of a grid point as a deck expression of the answers before it, or nothing.
# A column is {sc pv sv}; columns with the same pv and sv form a family along sc.
proc char::seq_seed {columns pi pj} {
    set family {}
    set sc {}
    foreach column $columns {
        lassign $column value pv sv
        lappend family [list [expr {$pv eq "" ? 0 : $pv}] [expr {$sv eq "" ? 0 : $sv}]]
        lappend sc $value
    }
    set kin {}
    set same_sc {}
    for {set j 0} {$j < $pj} {incr j} {
        if {[lindex $family $j] eq [lindex $family $pj]} {
            lappend kin $j
        }
        if {[lindex $sc $j] == [lindex $sc $pj]} {
            lappend same_sc $j
        }
    }
    set up [expr {$pi - 1}]

    # A plane through the row above and a neighbour in the family, or at the same slew
    foreach neighbours [list $kin $same_sc] {
        if {$pi > 0 && [llength $neighbours]} {
            set j [lindex $neighbours end]
            return "r_${up}_$pj + r_${pi}_$j - r_${up}_$j"
        }
    }

    # A plane across families: the family's last column moved by the other family's step
    if {[llength $kin] && [llength $same_sc]} {
        set near [lindex $kin end]
        set across [lindex $same_sc end]
        for {set j 0} {$j < $pj} {incr j} {
            if {[lindex $family $j] eq [lindex $family $across] && [lindex $sc $j] == [lindex $sc $near]} {
                return "r_${pi}_$near + r_${pi}_$across - r_${pi}_$j"
            }
        }
    }

    # A line through two of the family, down the rows, or the same slew in another family
    if {[llength $kin] > 1} {
        return "2 * r_${pi}_[lindex $kin end] - r_${pi}_[lindex $kin end-1]"
    }
    if {$pi > 1} {
        return "2 * r_${up}_$pj - r_[expr {$pi - 2}]_$pj"
    }
    if {$pi == 1} {
        return "r_0_$pj"
    }
    if {[llength $same_sc]} {
        return "r_${pi}_[lindex $same_sc end]"
    }
    return ""
}

# Write a constraint deck: for each grid point, a reference run and a seeded bisection
proc char::seq_constraint_deck {job} {
    variable bracket_half
    variable resolution
    variable bracket_steps
    variable push_out
    set vdd [dict get $job corner vdd]
    set slews [dict get $job slews]
    set columns [dict get $job columns]
    set title "[dict get $job cell] [dict get $job name]"
    set lines [seq_deck_head $title $job [dict get $job plan] [list sr=[num [lindex $slews 0]] sc=[num [lindex $slews 0]] tc=0 pv=0 sv=0 ta=[num [dict get $job anchor]]]]
    set saved [list "v([dict get $job output])"]
    if {[llength [dict get $job delay]]} {
        lappend saved "v([lindex [dict get $job delay] 0])"
    }
    lappend lines ".save [join $saved]"

    # The stop time and the lower bound as vectors of sr, sc and tc
    dict set job stop_vector [string map {sr sr_v sc sc_v ta ta_v} [dict get $job stop]]
    set lowest [dict get $job lowest]
    lappend lines "" ".control"
    lappend lines "let seed = [num [dict get $job seed]]"
    foreach name {qv tinv toutv delay okd okq pass limit pref lo hi plo phi width steps tc pi pj target lowest highest sr_v sc_v ta_v tdv tstop_v} {
        lappend lines "let $name = 0"
    }
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $columns]} {incr j} {
            lappend lines "let r_${i}_$j = 0"
        }
    }
    set pi 0
    foreach sr $slews {
        set pj 0
        foreach column $columns {
            # Set the grid point
            lassign $column sc pv sv
            if {$sv eq ""} {
                set sv 0
            }
            lappend lines "" "* Point $pi $pj" "let pi = $pi" "let pj = $pj"
            lappend lines "let sr_v = [num $sr]" "let sc_v = [num $sc]"
            set anchor [expr {[dict get $job anchor] + $sr / 1.2 + $sc / 1.2}]
            lappend lines "let ta_v = [num $anchor]" "let tdv = [num [expr {$anchor - $sr / 1.2 - $sc / 1.2 - 1.3e-9}]]"
            lappend lines "alterparam sr = [num $sr]" "alterparam sc = [num $sc]" "alterparam pv = $pv" "alterparam sv = $sv" "alterparam ta = [num $anchor]"
            set target [seq_target [dict get $job expect] $pv]
            lappend lines "let target = [num [expr {$target * $vdd}]]"
            lappend lines "set qdir = [expr {$target ? "rise" : "fall"}]"
            lappend lines "let lowest = [string map {sr sr_v sc sc_v} $lowest]" "let highest = [num [dict get $job highest]]"

            # Seed from the answers around, else keep the last answer
            set seed [seq_seed $columns $pi $pj]
            if {$seed ne ""} {
                lappend lines "let seed = $seed"
            }

            # Run far from the limit for the reference delay
            lappend lines "let tc = [num [dict get $job reference]]"
            lappend lines {*}[seq_trial $job ref 1]
            lappend lines "let limit = [num [expr {1 + $push_out}]] * delay" "let pref = pass"
            if {![llength [dict get $job delay]]} {
                lappend lines "let limit = 1"
            }

            # Bracket the limit around the seed, widening by count
            lappend lines "let lo = seed - [num $bracket_half]" "let hi = seed + [num $bracket_half]"
            lappend lines "if lo lt lowest" "  let lo = lowest" "end" "if hi gt highest" "  let hi = highest" "end"
            lappend lines "if hi le lo" "  let hi = lo + [num [expr {2 * $bracket_half}]]" "end"
            lappend lines "let tc = lo" {*}[seq_trial $job lo {$&limit}] "let plo = pass"
            lappend lines "let tc = hi" {*}[seq_trial $job hi {$&limit}] "let phi = pass"
            lappend lines "let width = [num [expr {2 * $bracket_half}]]" "let steps = 0"
            lappend lines "while (plo gt 0.5) * (steps lt $bracket_steps) * (lo gt lowest) gt 0.5"
            lappend lines "  let hi = lo" "  let phi = 1" "  let lo = lo - width" "  let width = width * 2" "  let steps = steps + 1"
            lappend lines "  if lo lt lowest" "    let lo = lowest" "  end"
            lappend lines "  let tc = lo" {*}[lmap line [seq_trial $job lo {$&limit}] {string cat "  " $line}] "  let plo = pass"
            lappend lines "end"
            lappend lines "if plo gt 0.5" "  let hi = lo" "  let phi = 1" "end"
            lappend lines "while (phi lt 0.5) * (steps lt $bracket_steps) * (hi lt highest) gt 0.5"
            lappend lines "  let lo = hi" "  let plo = 0" "  let hi = hi + width" "  let width = width * 2" "  let steps = steps + 1"
            lappend lines "  if hi gt highest" "    let hi = highest" "  end"
            lappend lines "  let tc = hi" {*}[lmap line [seq_trial $job hi {$&limit}] {string cat "  " $line}] "  let phi = pass"
            lappend lines "end"

            # Halve the bracket down to the resolution
            lappend lines "while (hi - lo gt [num $resolution]) * (plo lt 0.5) * (phi gt 0.5) gt 0.5"
            lappend lines "  let tc = (lo + hi) / 2"
            lappend lines {*}[lmap line [seq_trial $job mid {$&limit}] {string cat "  " $line}]
            lappend lines "  if pass gt 0.5" "    let hi = tc" "  else" "    let lo = tc" "  end"
            lappend lines "end"
            lappend lines "echo \"BRACKET i=$pi j=$pj lo=\$&lo hi=\$&hi plo=\$&plo phi=\$&phi steps=\$&steps lowest=\$&lowest\""
            lappend lines "let seed = hi" "let r_${pi}_$pj = hi"
            incr pj
        }
        incr pi
    }
    lappend lines "echo \"DONE\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Lay out a constraint's search grid: the related pin's slews as rows, and {sc pv sv} columns.
# A SAVE or RESTORE constraint against CLK runs at CLK's fastest slew alone.
proc char::seq_grid {entry roles} {
    variable constraint_slews
    set constraint [lmap value $constraint_slews {expr {$value * 1e-9}}]
    set stored [expr {[dict exists $entry stored] ? [dict get $entry stored] : {0}}]
    set slews $constraint
    set columns {}
    switch -- [dict get $entry grid] {
        2 { set columns [lmap value $constraint {list $value 0}] }
        pv {
            foreach sv [expr {[dict exists $roles save] ? {0 1} : {0}}] {
                foreach pv {0 1} {
                    lappend columns [list [lindex $constraint 0] $pv $sv]
                }
            }
        }
        1 { set columns [lmap pv $stored {list [lindex $constraint 0] $pv}] }
        c {
            set slews [lrange $constraint 0 0]
            foreach pv $stored {
                foreach value $constraint {
                    lappend columns [list $value $pv]
                }
            }
        }
        default { fail "[dict get $entry name]: unknown grid '[dict get $entry grid]'" }
    }
    return [list $slews $columns]
}

# List the ngspice jobs of a sequential cell at one corner
proc char::seq_jobs {base cell corner folder grid} {
    set roles [seq_roles $cell]
    set name [dict get $cell name]
    set corner_name [dict get $corner name]
    set output [dict get $roles output]
    dict set base roles $roles
    dict set base output $output
    set slews [lmap value [dict get $grid slews] {expr {$value * 1e-9}}]
    set loads [lmap value [dict get $grid loads] {expr {$value * 1e-12}}]
    set limit [expr {[dict get $grid limit] * 1e-9}]
    set jobs {}

    # Leakage in every state of CLK, D, the clear and Q
    set job $base
    dict set job type seq_leakage
    dict set job states [seq_states $cell]
    dict set job id "$corner_name/$name/leakage"
    dict set job folder [file join $folder leakage]
    dict set job points 0
    dict set job weight 2
    dict set job deck [seq_leakage_deck $job]
    lappend jobs $job

    # Edge arcs: CLK to Q, RESTORE to Q, and the clear
    # SAVE high moved no CLK to Q delay by more than 0.1%, so the arcs run with it low
    set triggers [list clock {rise fall}]
    if {[dict exists $roles restore]} {
        lappend triggers restore {rise fall}
    }
    if {[dict exists $roles clear]} {
        lappend triggers clear {fall}
    }
    foreach {trigger edges} $triggers {
        foreach output_edge $edges {
            lassign [seq_arc_plan $cell $trigger $output_edge {}] plan pin edge
            set table "${output}_${pin}_${output_edge}"
            set job $base
            dict set job type arc
            dict set job trigger $trigger
            dict set job plan $plan
            dict set job output $output
            dict set job pin $pin
            dict set job edge $edge
            dict set job output_edge $output_edge
            dict set job side {}
            dict set job slews $slews
            dict set job loads $loads
            dict set job limit $limit
            dict set job id "$corner_name/$name/$table"
            dict set job folder [file join $folder $table]
            dict set job points [expr {[llength $slews] * [llength $loads]}]
            dict set job weight [expr {[llength $slews] * [llength $loads]}]
            dict set job deck [seq_arc_deck $job]
            lappend jobs $job
        }
    }

    # Capacitance and energy of each input, Q held
    foreach pin [dict get $cell inputs] {
        lassign [seq_pin_plan $cell $pin] plan states
        set job $base
        dict set job type seq_pin
        dict set job pin $pin
        dict set job plan $plan
        dict set job states $states
        dict set job rest [lindex [dict get [seq_start $cell] $pin] 0]
        dict set job slews $slews
        dict set job id "$corner_name/$name/pin_$pin"
        dict set job folder [file join $folder pin_$pin]
        dict set job points [expr {[llength $slews] * [llength $states]}]
        dict set job weight [expr {[llength $slews] * [llength $states]}]
        dict set job deck [seq_pin_deck $job]
        lappend jobs $job
    }

    # Constraints, one session a table
    foreach entry [seq_constraints $cell] {
        set job [dict merge $base $entry]
        dict set job type constraint
        lassign [seq_grid $entry $roles] rows columns
        dict set job slews $rows
        dict set job columns $columns
        dict set job id "$corner_name/$name/[dict get $entry name]"
        dict set job folder [file join $folder [dict get $entry name]]
        dict set job points [expr {[llength [dict get $job slews]] * [llength $columns]}]
        dict set job weight [expr {[llength [dict get $job slews]] * [llength $columns] * 10}]
        dict set job deck [seq_constraint_deck $job]
        lappend jobs $job
    }
    return $jobs
}

# Check and gather the leakage lines of a sequential job; each state must hold its Q
proc char::seq_parse_leakage {records job} {
    variable rail_share
    variable leak_drift
    variable leak_floor
    set supplies [powered $job]
    set vdd [dict get $job corner vdd]
    set expected {}
    foreach state [dict get $job states] {
        dict set expected [seq_label $job $state] [dict get $state [dict get $job output]]
    }
    set result {}
    foreach pair $records {
        lassign $pair number record
        expect_keys $record [concat state $supplies [lmap supply $supplies {string cat early_ $supply}] q] $number
        set label [dict get $record state]
        if {![dict exists $expected $label]} {
            fail "line $number: state '$label' was not asked for"
        }
        if {[dict exists $result $label]} {
            fail "line $number: state '$label' is given twice"
        }
        set want [expr {[dict get $expected $label] * $vdd}]
        if {abs([dict get $record q] - $want) > $rail_share * $vdd} {
            fail [format "line %d: Q is at %.4g V in state %s, not within %g of the supply from its rail at %g V" \
                $number [dict get $record q] $label $rail_share $want]
        }
        set power 0.0
        set early 0.0
        foreach supply $supplies {
            set power [expr {$power - $vdd * [dict get $record $supply]}]
            set early [expr {$early - $vdd * [dict get $record early_$supply]}]
        }
        if {abs($power - $early) > $leak_drift * abs($power) + $leak_floor} {
            fail [format "line %d: leakage in state %s moved from %.4g W to %.4g W between its two windows, so it has not settled" \
                $number $label $early $power]
        }
        dict set result $label $power
    }
    dict for {label value} $expected {
        if {![dict exists $result $label]} {
            fail "no leakage line for state '$label'"
        }
    }
    return $result
}

# Check and gather the lines of an input pin job: charge and supply energy of each edge
proc char::seq_parse_pin {records job} {
    variable rail_share
    set supplies [powered $job]
    set vdd [dict get $job corner vdd]
    set keys [list state slew w_out w_back qin_out qin_back y0 y1]
    foreach supply $supplies {
        lappend keys q_${supply}_out q_${supply}_back
    }
    set slews [lmap value [dict get $job slews] {num $value}]
    set count [llength [dict get $job states]]
    set out_rising [expr {![dict get $job rest]}]
    set result {}
    foreach pair $records {
        lassign $pair number record
        expect_keys $record $keys $number
        set state [dict get $record state]
        set i [lsearch -exact -real $slews [dict get $record slew]]
        if {![string is integer -strict $state] || $state < 0 || $state >= $count || $i < 0} {
            fail "line $number: state $state and slew [dict get $record slew] are not on the grid"
        }
        if {[dict exists $result "$state $i"]} {
            fail "line $number: state $state and slew [dict get $record slew] are given twice"
        }
        if {abs([dict get $record y1] - [dict get $record y0]) > $rail_share * $vdd || [dict get $record y0] < -$rail_share * $vdd} {
            fail [format "line %d: Q moved from %.4g V to %.4g V while [dict get $job pin] toggled" \
                $number [dict get $record y0] [dict get $record y1]]
        }
        set point {}
        foreach side {out back} {
            set rising [expr {$side eq "out" ? $out_rising : !$out_rising}]
            set edge [expr {$rising ? "rise" : "fall"}]
            set charge [expr {$rising ? -[dict get $record qin_$side] : [dict get $record qin_$side]}]
            if {$charge <= 0} {
                fail [format "line %d: the input drew no charge over its %s (%.4g C)" $number $edge $charge]
            }
            set supplied 0.0
            foreach supply $supplies {
                set supplied [expr {$supplied - $vdd * [dict get $record q_${supply}_$side]}]
            }
            dict set point $edge [dict create charge $charge supplied $supplied window [dict get $record w_$side]]
        }
        dict set result "$state $i" $point
    }
    for {set state 0} {$state < $count} {incr state} {
        foreach i [lsearch -all $slews *] {
            if {![dict exists $result "$state $i"]} {
                fail "no line for state $state and slew [lindex $slews $i]"
            }
        }
    }
    return $result
}

# Pick the bracket of a search from its trials {tc pass}, in any order: the least
# passing value and the greatest failing one below it
proc char::bracket {trials} {
    set passing {}
    set failing {}
    foreach trial $trials {
        lassign $trial value pass
        if {![string is double -strict $value] || $pass ni {0 1}} {
            fail "cannot read trial '$trial'"
        }
        if {$pass} {
            lappend passing $value
        } else {
            lappend failing $value
        }
    }
    if {![llength $passing]} {
        fail "no trial passed"
    }
    set high [lindex [lsort -real $passing] 0]
    set low ""
    foreach value $failing {
        if {$value > $high} {
            fail [format "a trial at %.6g failed above one at %.6g that passed, so the pass criterion is not monotone there" $value $high]
        }
        if {$low eq "" || $value > $low} {
            set low $value
        }
    }
    return [list $low $high]
}

# Check and gather a constraint job: each trial's verdict, the bracket and the value
proc char::seq_parse_constraint {records job} {
    variable rail_share
    variable push_out
    variable resolution
    set vdd [dict get $job corner vdd]
    set delayed [expr {[llength [dict get $job delay]] > 0}]
    set try_keys [list label i j tc q pass]
    if {$delayed} {
        lappend try_keys tin tout
    }
    set trials {}
    set brackets {}
    set rows [llength [dict get $job slews]]
    set count [llength [dict get $job columns]]
    foreach pair $records {
        lassign $pair number record
        foreach {key size} [list i $rows j $count] {
            set value [dict get $record $key]
            if {![string is integer -strict $value] || $value < 0 || $value >= $size} {
                fail "line $number: grid point [dict get $record i] [dict get $record j] is not on the grid"
            }
        }
        if {[dict exists $record lowest]} {
            expect_keys $record {i j lo hi plo phi steps lowest} $number
            if {[dict exists $brackets "[dict get $record i] [dict get $record j]"]} {
                fail "line $number: grid point [dict get $record i] [dict get $record j] has a second bracket"
            }
            dict set brackets "[dict get $record i] [dict get $record j]" [list $number $record]
            continue
        }
        expect_keys $record $try_keys $number
        dict lappend trials "[dict get $record i] [dict get $record j]" [list $number $record]
    }
    set columns [dict get $job columns]
    set result {}
    for {set i 0} {$i < [llength [dict get $job slews]]} {incr i} {
        for {set j 0} {$j < [llength $columns]} {incr j} {
            if {![dict exists $trials "$i $j"] || ![dict exists $brackets "$i $j"]} {
                fail "no search for grid point $i $j"
            }
            set target [expr {[seq_target [dict get $job expect] [lindex $columns $j 1]] * $vdd}]

            # Judge every trial again by the stated criteria
            set reference ""
            set searched {}
            foreach entry [dict get $trials "$i $j"] {
                lassign $entry number record
                # Printed to six digits, a figure within a few units of its last digit of a limit may go either way
                set margin [expr {abs(abs([dict get $record q] - $target) - $rail_share * $vdd)}]
                set ok [expr {abs([dict get $record q] - $target) < $rail_share * $vdd}]
                set close [expr {$margin < 1e-5 * $vdd}]
                if {[dict get $record label] ne "ref" && $reference eq ""} {
                    fail "line $number: a trial comes before the reference run"
                }
                if {$delayed} {
                    set tin [dict get $record tin]
                    set tout [dict get $record tout]
                    set limit [expr {[dict get $record label] eq "ref" ? 1.0 : (1 + $push_out) * $reference}]
                    set ok [expr {$ok && $tin > 0 && $tout > 0 && $tout - $tin <= $limit}]
                    if {$tin > 0 && $tout > 0 && abs($tout - $tin - $limit) < 5e-6 * ($tout + $tin)} {
                        set close 1
                    }
                }
                if {$close} {
                    set ok [expr {round([dict get $record pass])}]
                }
                if {$ok != round([dict get $record pass])} {
                    fail "line $number: ngspice judged the trial [expr {[dict get $record pass] ? "a pass" : "a fail"}], but the criteria give the other"
                }
                if {[dict get $record label] eq "ref"} {
                    if {!$ok} {
                        fail [format "line %d: the cell fails even at the reference value %.4g ns at grid point %d %d" \
                            $number [expr {[dict get $record tc] * 1e9}] $i $j]
                    }
                    set reference [expr {$delayed ? $tout - $tin : 0}]
                    continue
                }
                lappend searched [list [dict get $record tc] $ok]
            }

            # Take the value from the trials and hold it to ngspice's own bracket
            lassign [dict get $brackets "$i $j"] number record
            lassign [bracket $searched] low high
            set lowest [dict get $record lowest]
            if {$low eq ""} {
                if {abs($high - $lowest) > 1e-15 + 1e-5 * abs($lowest)} {
                    fail [format "line %d: no trial failed at grid point %d %d, down to %.4g ns" $number $i $j [expr {$high * 1e9}]]
                }
            } elseif {$high - $low > $resolution * 1.001 + 1e-5 * abs($high)} {
                fail [format "line %d: the search at grid point %d %d stopped with %.4g to %.4g ns, wider than the resolution" \
                    $number $i $j [expr {$low * 1e9}] [expr {$high * 1e9}]]
            }
            if {abs($high - [dict get $record hi]) > 1e-5 * abs($high) + 1e-16} {
                fail "line $number: ngspice's bracket ends at [dict get $record hi], but its trials give $high"
            }
            if {$low ne "" && abs($low - [dict get $record lo]) > 1e-5 * abs($low) + 1e-16} {
                fail "line $number: ngspice's bracket starts at [dict get $record lo], but its trials give $low"
            }
            dict set result "$i $j" [dict create value $high reference $reference floor [expr {$low eq ""}]]
        }
    }
    return $result
}

# Write the statetable of a retention flip-flop: master M, slave S and balloon B
proc char::seq_statetable {roles} {
    set rows {}
    foreach data {L H} {
        lappend rows "L $data L L : - - - : $data N N"
        foreach slave {L H} {
            lappend rows "L $data H L : - $slave - : $data N $slave"
        }
        foreach balloon {L H} {
            lappend rows "L $data L H : - - $balloon : $data $balloon N"
        }
        lappend rows "L $data H H : - - - : $data X X"
    }
    foreach master {L H} {
        lappend rows "H - L L : $master - - : N $master N"
        lappend rows "H - H L : $master - - : N $master $master"
        lappend rows "H - - H : $master - - : N X X"
    }
    set inputs [join [lmap role {clock data save restore} {dict get $roles $role}]]
    return [dict create inputs $inputs nodes "M S B" rows $rows]
}

# Shape a constraint's search results {value ...} by grid point into its Liberty template and
# rows in ns, keeping at each slew the worse of the columns that share it
proc char::seq_table {constraint roles values} {
    lassign [seq_grid $constraint $roles] slews columns
    set rows {}
    foreach key [dict keys $values] {
        lassign $key i j
        if {$i >= [llength $slews] || $j >= [llength $columns]} {
            fail "[dict get $constraint name]: result for grid point $i $j is off its grid"
        }
    }
    switch -- [dict get $constraint grid] {
        2 {
            set template constraint_3x3
            for {set i 0} {$i < [llength $slews]} {incr i} {
                lappend rows [lmap j [lsearch -all $columns *] {expr {[dict get $values "$i $j" value] * 1e9}}]
            }
        }
        c {
            set template constraint_c3
            foreach slew [lsort -real -unique [lmap column $columns {lindex $column 0}]] {
                set found {}
                for {set j 0} {$j < [llength $columns]} {incr j} {
                    if {[lindex $columns $j 0] == $slew} {
                        lappend found [dict get $values "0 $j" value]
                    }
                }
                lappend rows [expr {[greatest $found] * 1e9}]
            }
        }
        default {
            set template pulse_3
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set found [lmap j [lsearch -all $columns *] {dict get $values "$i $j" value}]
                lappend rows [expr {[greatest $found] * 1e9}]
            }
        }
    }
    return [list $template $rows]
}

# Assemble the Liberty entry of a flip-flop at one corner
proc char::seq_assemble {setup cell corner outputs entry} {
    set name [dict get $cell name]
    set corner_name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set roles [dict get $cell roles]
    set output [dict get $roles output]
    set grid_id [grid_name $cell $corner]
    set grid [dict get $setup grids $grid_id]
    set slews [lmap value [dict get $grid slews] {expr {$value * 1e-9}}]
    set loads [lmap value [dict get $grid loads] {expr {$value * 1e-12}}]
    set cap_slew [lindex [dict get $grid capacitance] 0]
    set domains [dict get $setup domains]
    dict set entry dont_use 0

    # Relate each pin to its domain's supply
    set related {}
    foreach pin [concat [dict get $cell inputs] [list $output]] {
        dict set related $pin [dict get $domains [dict get $cell domain]]
    }
    if {[dict exists $cell domains]} {
        dict for {domain pins} [dict get $cell domains] {
            if {![dict exists $domains $domain]} {
                fail "$name names domain '$domain', which 'domains' does not name"
            }
            foreach pin $pins {
                if {[dict exists $related $pin]} {
                    dict set related $pin [dict get $domains $domain]
                }
            }
        }
    }

    # Leakage of each state, and their mean
    set leak [dict get $outputs "$corner_name/$name/leakage"]
    set pairs {}
    set sum 0.0
    set job [dict create inputs [dict get $cell inputs] output $output]
    foreach state [seq_states $cell] {
        set power [dict get $leak [seq_label $job $state]]
        lappend pairs [seq_when $cell $state] [expr {$power * 1e9}]
        set sum [expr {$sum + $power}]
    }
    set mean [expr {$sum / [dict size $leak]}]
    dict set entry leakage $pairs
    dict set entry cell_leakage [expr {$mean * 1e9}]

    # Function: a statetable for the balloon, an ff group for the rest
    set ff [dict create clocked_on [dict get $roles clock] next_state [dict get $roles data]]
    if {[dict exists $roles clear]} {
        dict set ff clear "![dict get $roles clear]"
    }
    dict set entry ff $ff
    if {[dict get $cell kind] eq "retention"} {
        dict set entry statetable [seq_statetable $roles]
        dict set entry retention [dict create [dict get $roles save] save [dict get $roles restore] restore]
    }

    # Capacitance and energy of each input, the worst over its states
    set inputs {}
    foreach pin [dict get $cell inputs] {
        set points [dict get $outputs "$corner_name/$name/pin_$pin"]
        set data [dict create related_power [dict get $related $pin] max_transition [lindex [dict get $grid slews] end] grid $grid_id]
        # A save of random data changes the balloon half the time, so SAVE takes the mean of its states
        set averaged [expr {[dict exists $roles save] && $pin eq [dict get $roles save]}]
        foreach edge {rise fall} {
            set caps {}
            set energies {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set worst ""
                set sum 0.0
                set count 0
                dict for {key point} $points {
                    lassign $key state index
                    if {$index != $i} {
                        continue
                    }
                    set figures [dict get $point $edge]
                    set energy [expr {[dict get $figures supplied] - $mean * [dict get $figures window]}]
                    set sum [expr {$sum + $energy}]
                    incr count
                    if {$worst eq "" || $energy > $worst} {
                        set worst $energy
                    }
                    if {$i == $cap_slew} {
                        lappend caps [expr {[dict get $figures charge] / $vdd}]
                    }
                }
                if {$averaged} {
                    set worst [expr {$sum / $count}]
                }
                lappend energies [expr {$worst * 1e12}]
            }
            dict set data ${edge}_capacitance [expr {[greatest $caps] * 1e12}]
            dict set data ${edge}_power $energies
        }
        dict set data capacitance [expr {([dict get $data rise_capacitance] + [dict get $data fall_capacitance]) / 2.0}]
        if {$pin eq [dict get $roles clock]} {
            dict set data clock 1
        }
        if {[dict exists $entry retention $pin]} {
            dict set data retention_pin [dict get $entry retention $pin]
        }
        dict set data constraints {}
        dict set inputs $pin $data
    }

    # Constraint tables, in ns
    set tables {}
    foreach constraint [seq_constraints $cell] {
        set values [dict get $outputs "$corner_name/$name/[dict get $constraint name]"]
        lassign [seq_table $constraint $roles $values] template rows
        set key "[dict get $constraint related] [dict get $constraint type]"
        set pin [dict get $constraint pin]
        set groups [dict get $inputs $pin constraints]
        dict set groups $key template $template
        dict set groups $key [dict get $constraint edge] $rows
        dict set inputs $pin constraints $groups
    }
    dict set entry inputs $inputs

    # Edge arcs and their energy
    set timing {}
    set power {}
    set largest 0.0
    set triggers [list [dict get $roles clock] rising_edge non_unate]
    if {[dict exists $roles restore]} {
        lappend triggers [dict get $roles restore] combinational non_unate
    }
    if {[dict exists $roles clear]} {
        lappend triggers [dict get $roles clear] clear positive_unate
    }
    foreach {pin type sense} $triggers {
        set arc_entry [dict create related_pin $pin sense $sense type $type]
        set energy_entry [dict create related_pin $pin]
        foreach output_edge {rise fall} {
            set tables {}
            dict for {id points} $outputs {
                if {![string match "$corner_name/$name/${output}_${pin}_${output_edge}*" $id]} {
                    continue
                }
                dict for {key point} $points {
                    set load [lindex $loads [lindex $key 1]]
                    dict set points $key energy [internal_energy $point $load $vdd $mean [expr {$output_edge eq "rise"}]]
                }
                lappend tables $points
            }
            if {![llength $tables]} {
                continue
            }
            set worst [worst_points $tables]
            set energies [lmap table $tables {dict map {key point} $table {dict get $point energy}}]
            dict for {key point} $worst {
                dict set worst $key energy [greatest [lmap e $energies {dict get $e $key}]]
            }
            set largest [expr {max($largest, [largest $worst transition])}]
            dict set arc_entry cell_$output_edge [rows $worst $slews $loads {expr {[dict get $point delay] * 1e9}}]
            dict set arc_entry ${output_edge}_transition [rows $worst $slews $loads {expr {[dict get $point transition] * 1e9}}]
            dict set energy_entry ${output_edge}_power [rows $worst $slews $loads {expr {[dict get $point energy] * 1e12}}]
        }
        lappend timing $arc_entry
        lappend power $energy_entry
    }
    set function [expr {[dict exists $entry statetable] ? "" : "IQ"}]
    dict set entry outputs $output [dict create function $function state_function [expr {$function eq "" ? "S" : ""}] \
        grid $grid_id related_power [dict get $related $output] \
        max_capacitance [lindex [dict get $grid loads] end] max_transition [expr {$largest * 1e9}] \
        timing $timing power $power largest_transition $largest]
    dict set entry sequential 1
    return $entry
}
