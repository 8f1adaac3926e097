# Liberty reader

namespace eval char::libread {
    namespace export fail
}

# Stop with a message for the user
proc char::libread::fail {message} {
    return -code error -errorcode {CHAR} $message
}

# Split Liberty text into tokens of {kind text line logical_line}
proc char::libread::tokens {text source} {
    set tokens {}
    set line 1
    set logical 1
    set length [string length $text]
    set index 0
    while {$index < $length} {
        set char [string index $text $index]

        # Skip white space and count lines
        if {$char eq "\n"} {
            incr line
            incr logical
            incr index
            continue
        }
        if {[string is space $char]} {
            incr index
            continue
        }

        # Join a line that ends in a backslash to the next
        if {$char eq "\\"} {
            if {![regexp -start [expr {$index + 1}] -indices {\A[ \t\r]*\n} $text span]} {
                fail "$source:$line: stray backslash; a backslash must end its line"
            }
            incr line
            set index [expr {[lindex $span 1] + 1}]
            continue
        }

        # Skip a comment
        if {[string range $text $index [expr {$index + 1}]] eq "/*"} {
            set close [string first "*/" $text [expr {$index + 2}]]
            if {$close < 0} {
                fail "$source:$line: the comment opened here is never closed"
            }
            set body [string range $text $index $close]
            incr line [regexp -all {\n} $body]
            incr logical [regexp -all {\n} $body]
            set index [expr {$close + 2}]
            continue
        }

        # Read a string, whose line breaks must follow a backslash
        if {$char eq "\""} {
            set close [string first "\"" $text [expr {$index + 1}]]
            if {$close < 0} {
                fail "$source:$line: the string opened here is never closed"
            }
            set body [string range $text [expr {$index + 1}] [expr {$close - 1}]]
            set value ""
            set parts [split $body \n]
            set last [expr {[llength $parts] - 1}]
            for {set part 0} {$part <= $last} {incr part} {
                set piece [lindex $parts $part]
                if {$part < $last} {
                    set piece [string trimright $piece " \t\r"]
                    if {[string index $piece end] ne "\\"} {
                        fail "$source:$line: the string opened here runs past the end of line [expr {$line + $part}]"
                    }
                    set piece [string range $piece 0 end-1]
                }
                append value $piece
            }
            lappend tokens [list string $value $line $logical]
            incr line $last
            set index [expr {$close + 1}]
            continue
        }

        # Take punctuation
        if {[string first $char "{}():;,"] >= 0} {
            lappend tokens [list $char $char $line $logical]
            incr index
            continue
        }

        # Take a bare word, up to punctuation, space, a quote or a comment
        regexp -start $index -indices {\A(?:[^\s{}():;,"\\/]|/(?!\*))+} $text span
        if {![info exists span] || [lindex $span 1] < $index} {
            fail "$source:$line: unexpected character '$char'"
        }
        lappend tokens [list word [string range $text {*}$span] $line $logical]
        set index [expr {[lindex $span 1] + 1}]
        unset span
    }
    return $tokens
}

# Parse statements up to the end of a group or of the file
proc char::libread::statements {tokensName positionName source opener} {
    upvar $tokensName tokens $positionName position
    set attributes {}
    set complex {}
    set groups {}
    set count [llength $tokens]
    while 1 {
        if {$position >= $count} {
            if {$opener ne ""} {
                lassign $opener kind names line
                fail "$source:$line: the $kind ([join $names {, }]) group opened here is never closed; the file ends first (unbalanced braces)"
            }
            break
        }
        lassign [lindex $tokens $position] type text line logical
        if {$type eq "\}"} {
            if {$opener eq ""} {
                fail "$source:$line: '\}' closes no group (unbalanced braces)"
            }
            incr position
            break
        }
        if {$type ne "word"} {
            fail "$source:$line: expected an attribute or group name, found '$text'"
        }
        set name $text
        incr position
        lassign [lindex $tokens $position] type
        if {$type eq ":"} {

            # Read a simple attribute, its values on its own line and then ';'
            # Count a line joined by a backslash as part of the one before.
            incr position
            set values {}
            while {$position < $count} {
                lassign [lindex $tokens $position] type text value_line value_logical
                if {$type ni {word string} || ($value_logical != $logical && [llength $values])} {
                    break
                }
                lappend values $text
                incr position
            }
            if {![llength $values]} {
                fail "$source:$line: attribute '$name' has no value"
            }
            lassign [lindex $tokens $position] type
            if {$type ne ";"} {
                fail "$source:$line: attribute '$name' does not end in ';'"
            }
            incr position
            lappend attributes [list $name [join $values " "] $line]
        } elseif {$type eq "("} {

            # Read the arguments of a group or complex attribute
            incr position
            set arguments {}
            set expect value
            while 1 {
                if {$position >= $count} {
                    fail "$source:$line: the '(' of '$name' is never closed"
                }
                lassign [lindex $tokens $position] type text
                incr position
                if {$type eq ")"} {
                    break
                } elseif {$type in {word string} && $expect eq "value"} {
                    lappend arguments $text
                    set expect comma
                } elseif {$type eq "," && $expect eq "comma"} {
                    set expect value
                } else {
                    fail "$source:$line: unexpected '$text' in the arguments of '$name'"
                }
            }

            # Open a group at a brace, or end a complex attribute
            lassign [lindex $tokens $position] type text
            if {$type eq "\{"} {
                incr position
                set group [statements tokens position $source [list $name $arguments $line]]
                dict set group kind $name
                dict set group names $arguments
                dict set group line $line
                dict set group source $source
                lappend groups $group
            } elseif {$type eq ";"} {
                incr position
                lappend complex [list $name $arguments $line]
            } else {
                fail "$source:$line: '$name (...)' is followed by neither ';' nor '\{'"
            }
        } else {
            fail "$source:$line: expected ':' or '(' after '$name'"
        }
    }
    return [dict create kind "" names {} line 0 source $source attributes $attributes complex $complex groups $groups]
}

# Parse Liberty text into its top group
proc char::libread::parse {text {source liberty}} {
    set tokens [tokens $text $source]
    set position 0
    set top [statements tokens position $source ""]
    set libraries [dict get $top groups]
    if {[llength $libraries] != 1 || [dict get [lindex $libraries 0] kind] ne "library"
            || [llength [dict get $top attributes]] || [llength [dict get $top complex]]} {
        fail "$source: the file must hold exactly one library group and nothing beside it"
    }
    return [lindex $libraries 0]
}

# Read a Liberty file
proc char::libread::load {path} {
    if {![file exists $path]} {
        fail "$path: no such Liberty file"
    }
    if {![file readable $path] || [file isdirectory $path]} {
        fail "$path: cannot read it as a Liberty file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse $text $path]
}

# Name a group, its place and its kind
proc char::libread::name {group} {
    return [lindex [dict get $group names] 0]
}

proc char::libread::where {group} {
    return "[dict get $group source]:[dict get $group line]"
}

proc char::libread::describe {group} {
    set name [name $group]
    return [expr {$name eq "" ? [dict get $group kind] : "[dict get $group kind] $name"}]
}

# List the child groups, of one kind if given
proc char::libread::children {group {kind ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {$kind eq "" || [dict get $child kind] eq $kind} {
            lappend found $child
        }
    }
    return $found
}

# Find the child group of a kind and name, or return empty
proc char::libread::find {group kind name} {
    foreach child [children $group $kind] {
        if {[name $child] eq $name} {
            return $child
        }
    }
    return {}
}

# Get the child group of a kind and name, or stop
proc char::libread::child {group kind name} {
    set child [find $group $kind $name]
    if {$child eq {}} {
        fail "[where $group]: [describe $group] has no $kind $name"
    }
    return $child
}

# Get cells, pins and pg_pins by name
proc char::libread::cells {library} {
    return [lmap cell [children $library cell] {name $cell}]
}

proc char::libread::cell {library name} {
    return [child $library cell $name]
}

proc char::libread::pins {cell} {
    return [lmap pin [children $cell pin] {name $pin}]
}

proc char::libread::pin {cell name} {
    return [child $cell pin $name]
}

proc char::libread::pg_pins {cell} {
    return [lmap pin [children $cell pg_pin] {name $pin}]
}

proc char::libread::pg_pin {cell name} {
    return [child $cell pg_pin $name]
}

# Test for a simple attribute
proc char::libread::has {group name} {
    return [expr {[lsearch -exact -index 0 [dict get $group attributes] $name] >= 0}]
}

# Get the value of a simple attribute, or the default, or stop
proc char::libread::attribute {group name args} {
    set position [lsearch -exact -index 0 [dict get $group attributes] $name]
    if {$position >= 0} {
        return [lindex [dict get $group attributes] $position 1]
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    fail "[where $group]: [describe $group] has no attribute '$name'"
}

# Get a numeric simple attribute, or stop
proc char::libread::number {group name args} {
    set value [attribute $group $name {*}$args]
    if {![string is double -strict $value]} {
        fail "[where $group]: '$name' of [describe $group] is '$value', not a number"
    }
    return $value
}

# List the arguments of every complex attribute of a name
proc char::libread::complex {group name} {
    set found {}
    foreach entry [dict get $group complex] {
        if {[lindex $entry 0] eq $name} {
            lappend found [lindex $entry 1]
        }
    }
    return $found
}

# Split a quoted list of numbers, checking each
proc char::libread::numbers {text group what} {
    set values {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![string is double -strict $word]} {
            fail "[where $group]: $what of [describe $group] holds '$word', not a number"
        }
        lappend values $word
    }
    return $values
}

# Read a lookup table as a dict of variables, indexes and rows of values
proc char::libread::table {library group} {
    set template [name $group]
    set shape {}
    foreach kind {lu_table_template power_lut_template} {
        if {[set shape [find $library $kind $template]] ne {}} {
            break
        }
    }
    if {$template ne "scalar" && $shape eq {}} {
        fail "[where $group]: [describe $group] names no template of the library"
    }
    set result [dict create template $template line [dict get $group line]]
    foreach key {1 2} {
        dict set result variable_$key [expr {$shape eq {} ? "" : [attribute $shape variable_$key ""]}]
        set given [complex $group index_$key]
        if {![llength $given] && $shape ne {}} {
            set given [complex $shape index_$key]
        }
        dict set result index_$key [expr {[llength $given] ? [numbers [lindex $given 0 0] $group index_$key] : {}}]
    }
    set given [complex $group values]
    if {[llength $given] != 1} {
        fail "[where $group]: [describe $group] needs exactly one 'values'"
    }
    set rows [lmap row [lindex $given 0] {numbers $row $group values}]

    # Shape a one-dimensional or scalar table as one row
    set size_1 [llength [dict get $result index_1]]
    set size_2 [llength [dict get $result index_2]]
    if {$size_2} {
        set wanted [list $size_1 $size_2]
    } else {
        set rows [list [concat {*}$rows]]
        set wanted [list 1 [expr {max($size_1, 1)}]]
    }
    set widths [lsort -unique [lmap row $rows {llength $row}]]
    if {[llength $rows] != [lindex $wanted 0] || $widths ne [lindex $wanted 1]} {
        fail "[where $group]: [describe $group] has [llength $rows] rows of $widths values for a [join $wanted { by }] index"
    }
    dict set result values $rows
    return $result
}

# Get one entry of a table by row and column
proc char::libread::entry {table row column} {
    set rows [dict get $table values]
    if {$row >= [llength $rows] || $column >= [llength [lindex $rows 0]]} {
        fail "table [dict get $table template] at line [dict get $table line] has no entry at row $row, column $column"
    }
    return [lindex $rows $row $column]
}

# List the timing groups of an output pin, of one related pin if given
proc char::libread::timings {pin {related ""}} {
    set found {}
    foreach timing [children $pin timing] {
        if {$related eq "" || [attribute $timing related_pin ""] eq $related} {
            lappend found $timing
        }
    }
    return $found
}
