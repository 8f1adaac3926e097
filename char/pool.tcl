# ngspice worker pool

namespace eval char::pool {
    variable queue {}
    variable running {}
    variable outputs {}
    variable failure ""
    variable finished 0
    variable done_count 0
    variable total 0
    variable started 0
}

# Count the machine's cores
proc char::pool::cores {} {
    # nproc gives OMP_NUM_THREADS when that is set, so ask without it
    if {![catch {exec env -u OMP_NUM_THREADS nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Write a job's run folder: the deck and a one-thread ngspice start-up file
proc char::pool::prepare {job} {
    set folder [dict get $job folder]
    file delete -force $folder
    file mkdir $folder
    char::spill [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    char::spill [file join $folder deck.sp] [dict get $job deck]
}

# Start one job's ngspice in its folder
proc char::pool::launch {job} {
    variable running
    prepare $job
    set folder [dict get $job folder]
    set previous [pwd]
    cd $folder
    set pipe [open "|env OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1" r]
    cd $previous
    fconfigure $pipe -blocking 0 -buffering line
    set log [open [file join $folder ngspice.log] w]
    set id [dict get $job id]
    dict set running $id [dict create job $job pipe $pipe log $log points 0 start [clock milliseconds]]
    fileevent $pipe readable [list char::pool::receive $id]
    puts "char: start $id"
    flush stdout
}

# Log each line, count points, and finish the job at the end of its output
proc char::pool::receive {id} {
    variable running
    set entry [dict get $running $id]
    set pipe [dict get $entry pipe]
    set log [dict get $entry log]
    if {[gets $pipe line] >= 0} {
        puts $log $line
        if {[string match "POINT *" $line]} {
            set count [expr {[dict get $entry points] + 1}]
            dict set running $id points $count
            set expected [dict get $entry job points]
            if {$count % 7 == 0 && $count < $expected} {
                puts "char: $id $count of $expected points"
                flush stdout
            }
        }
        return
    }
    if {![eof $pipe]} {
        return
    }
    close $log
    fconfigure $pipe -blocking 1
    set status ""
    if {[catch {close $pipe} message]} {
        set status $message
    }
    dict unset running $id
    finish $id [dict get $entry job] $status [dict get $entry start]
}

# Parse a finished job, then start the next one or end the pool
proc char::pool::finish {id job status start} {
    variable outputs
    variable failure
    variable done_count
    variable total
    variable running
    set log [file join [dict get $job folder] ngspice.log]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$failure eq ""} {
        if {$status ne ""} {
            set failure "$id: ngspice exited with an error ([string trim $status]); see $log"
        } elseif {[catch {char::parse_output [char::slurp $log] $job} parsed]} {
            set failure "$id: $parsed; see $log"
        } else {
            dict set outputs $id $parsed
            incr done_count
            puts "char: done $id in $seconds s ($done_count of $total)"
            flush stdout
        }
    }
    if {$failure ne ""} {
        stop_all
    } else {
        fill
    }
    if {![dict size $running]} {
        set ::char::pool::finished 1
    }
}

# Kill every running ngspice after a failure
proc char::pool::stop_all {} {
    variable running
    variable queue
    set queue {}
    dict for {id entry} $running {
        foreach pid [pid [dict get $entry pipe]] {
            catch {exec kill $pid}
        }
    }
}

# Start jobs until every worker is busy
proc char::pool::fill {} {
    variable queue
    variable running
    variable workers
    while {[llength $queue] && [dict size $running] < $workers} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        launch $job
    }
}

# Run every job on WORKERS ngspice processes, longest first, and return the parsed outputs
proc char::pool::run {jobs count} {
    variable queue
    variable running {}
    variable outputs {}
    variable failure ""
    variable finished 0
    variable done_count 0
    variable total [llength $jobs]
    variable workers $count
    if {![llength $jobs]} {
        return {}
    }
    if {[auto_execok ngspice] eq ""} {
        char::fail "ngspice is not on PATH"
    }
    set queue [lsort -decreasing -real -index 1 [lmap job $jobs {list $job [dict get $job weight]}]]
    set queue [lmap pair $queue {lindex $pair 0}]
    puts "char: $total ngspice sessions on $workers workers"
    flush stdout
    fill
    vwait ::char::pool::finished
    if {$failure ne ""} {
        char::fail $failure
    }
    return $outputs
}
