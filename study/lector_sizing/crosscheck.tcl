# LECTOR cross-check runner

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set folder [file join $root build study lector_sizing crosscheck]
set tolerance 0.03

proc fail {message} {
    puts stderr "crosscheck.tcl: $message"
    exit 1
}

# Read the point
if {[llength $argv] == 0} {
    set argv {2.0 1.0 20f 4e-6}
}
if {[llength $argv] != 4} {
    fail "expected width length load tstop, got '$argv'"
}
lassign $argv width length load tstop
foreach value [list $width $length] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "not a size in um: '$value'"
    }
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Write the run folder
file mkdir $folder
file delete [file join $folder waveform.txt]
set init [open [file join $folder .spiceinit] w]
puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $init
set source [open [file join $here crosscheck.sp]]
set text [read $source]
close $source
foreach {name value} [list width $width length $length load $load tstop $tstop] {
    if {[regsub -line "^set $name = \\S+$" $text "set $name = $value" text] != 1} {
        fail "crosscheck.sp: no single 'set $name' line"
    }
}
set deck [open [file join $folder crosscheck.sp] w]
puts -nonewline $deck $text
close $deck

# Run ngspice and keep the result lines
puts "crosscheck: ngspice started in $folder for W=$width L=$length $load tstop=$tstop"
set previous [pwd]
cd $folder
set pipe [open "|ngspice -b crosscheck.sp 2>ngspice.err" r]
cd $previous
set log [open [file join $folder ngspice.log] w]
set found {}
while {[gets $pipe line] >= 0} {
    puts $log $line
    set line [string trim [lindex [split $line \r] end]]
    if {[regexp {^(POINT|OP|DC|TRAN|TAIL|DONE)\M(.*)$} $line -> kind rest]} {
        puts "crosscheck: $line"
        foreach pair $rest {
            lassign [split $pair =] key value
            dict set found $kind $key $value
        }
        dict set found $kind seen 1
    }
}
close $log
if {[catch {close $pipe} message]} {
    fail "ngspice ended with an error ($message)"
}
foreach kind {POINT OP DC TRAN TAIL DONE} {
    if {![dict exists $found $kind]} {
        fail "ngspice printed no $kind line, see [file join $folder ngspice.log]"
    }
}

# Return a number from the results, failing on anything else
proc figure {kind key} {
    global found
    set value [expr {[dict exists $found $kind $key] ? [dict get $found $kind $key] : ""}]
    if {![string is double -strict $value]} {
        fail "$kind $key is '$value', not a number"
    }
    return $value
}

# Check that the DC sweep ended on both rails
set vdd [figure POINT vdd]
if {abs([figure DC first]) > 1e-9 || abs([figure DC last] - $vdd) > 1e-9} {
    fail "the DC sweep ran from [figure DC first] to [figure DC last], not 0 to $vdd"
}

# Read the settling time from the waveform
puts "crosscheck: reading [file join $folder waveform.txt] with $python"
if {[catch {exec $python [file join $here waveform_t90.py] \
        [file join $folder waveform.txt] $vdd} reading]} {
    fail "waveform_t90.py failed: $reading"
}
puts "crosscheck: waveform_t90.py $reading"
if {![regexp {t90=(\S+)} $reading -> waveform_t90] || ![string is double -strict $waveform_t90]} {
    fail "waveform_t90.py printed no t90"
}

# Compare the two methods
set worst 0
foreach {label first second scale unit} [list \
        "leakage A=0, op and dc sweep" [figure OP a0] [figure DC a0] 1e12 pA \
        "leakage A=1, op and dc sweep" [figure OP a1] [figure DC a1] 1e12 pA \
        "90% settling, meas and waveform" [figure TRAN t90] $waveform_t90 1e6 us] {
    if {$first <= 0 || $second <= 0} {
        fail "$label: non-positive figure $first, $second"
    }
    set difference [expr {abs($second - $first) / $first}]
    puts [format "crosscheck: %-32s %.5g %s and %.5g %s, differ by %.3f%%" $label \
        [expr {$first * $scale}] $unit [expr {$second * $scale}] $unit [expr {100 * $difference}]]
    if {$difference > $tolerance} {
        set worst 1
    }
}
# Show how far a transient average is from the operating point
if {abs([figure TAIL a] - $vdd) > 1e-6} {
    fail "A is [figure TAIL a] V, not $vdd V, in the tail transient"
}
if {[figure TAIL i] <= 0} {
    fail "the tail current is [figure TAIL i] A"
}
puts [format "crosscheck: %-32s %.5g pA, %.3g times the operating point (not compared)" \
    "VDDC current 5 to 6 us after A rises" [expr {[figure TAIL i] * 1e12}] \
    [expr {[figure TAIL i] / [figure OP a1]}]]

if {$worst} {
    fail "a pair differs by more than [expr {100 * $tolerance}]%"
}
puts "crosscheck: every pair agrees within [expr {100 * $tolerance}]%"
