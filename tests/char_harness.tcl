# Characteriser test harness
#
# The test sets root, started, passed, failed and misses_prefix before it sources this
# file; a case named in a row tests:PREFIX:CASE of the pending list is a listed miss.

# Read the listed misses
set misses {}
foreach line [split [char::slurp [file join $root signoff pending]] \n] {
    if {[regexp "^tests:${misses_prefix}:(\\S+)" $line -> name]} {
        lappend misses $name
    }
}
set missed {}

# Report one case; a listed miss that fails is shown but does not fail the run
proc check {name ok detail} {
    if {$name in $::misses} {
        if {$ok} {
            lappend ::failed $name
            puts "FAIL $name: $detail; it is listed as a miss in signoff/pending but passes, so remove its row"
        } else {
            lappend ::missed $name
            puts "MISS $name: $detail (listed in signoff/pending)"
        }
    } elseif {$ok} {
        incr ::passed
        puts "PASS $name: $detail"
    } else {
        lappend ::failed $name
        puts "FAIL $name: $detail"
    }
    flush stdout
}

# Run a script that returns ok and detail, failing the case if it raises
proc run_case {name script} {
    if {[catch {uplevel 1 $script} result]} {
        check $name 0 "could not run: $result"
        return
    }
    check $name {*}$result
}

# Expect a characteriser error whose message matches a pattern
proc expect_error {name script pattern detail} {
    set code [catch {uplevel 1 $script} message options]
    set ours [expr {$code == 1 && [dict get $options -errorcode] eq "CHAR"}]
    set shown [expr {$code == 1 ? "raised '$message'" : "returned without error"}]
    check $name [expr {$ours && [string match $pattern $message]}] "$detail, $shown"
}

# Expect a script to run without error
proc expect_ok {name script detail} {
    if {[catch {uplevel 1 $script} message]} {
        check $name 0 "$detail, raised '$message'"
    } else {
        check $name 1 "$detail, accepted"
    }
}

# Run jobs on two ngspice workers of one thread each, and return each job's log by its id.
# The characteriser's parser is swapped out for the run, since a test's decks print their
# own lines, and each case parses its own log afterwards, so that a bad log fails only its own case.
proc run_pool {jobs} {
    rename char::parse_output char::parse_checked
    proc char::parse_output {text job} {
        return $text
    }
    set code [catch {char::pool::run $jobs 2} result]
    rename char::parse_output ""
    rename char::parse_checked char::parse_output
    if {$code} {
        error $result
    }
    return $result
}

# Print the summary and exit, failing on any case that failed and is not listed
proc finish {} {
    puts [format "%d passed, %d failed, %d listed misses in %.1f s" $::passed [llength $::failed] [llength $::missed] \
        [expr {([clock milliseconds] - $::started) / 1000.0}]]
    if {[llength $::missed]} {
        puts "listed misses: [join $::missed]"
    }
    if {[llength $::failed]} {
        puts "failed: [join $::failed]"
    }
    exit [expr {[llength $::failed] > 0}]
}
