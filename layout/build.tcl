# Cell layout build

# Read the cell name and output folder from the environment
set cell $env(CELL)
set out [expr {[info exists env(OUT)] ? $env(OUT) : "build"}]
set root [file normalize [file join [file dirname [info script]] ..]]

# Paint the cell and write its views
# Stop Magic with the Tcl error, which it would otherwise swallow
if {[catch {
    source [file join $root layout uvhold.tcl]
    puts "layout: painting $cell"
    source [file join $root cells $cell $cell.tcl]
    uv::finish $out
} message]} {
    puts stderr "layout: $cell failed: $::errorInfo"
    exit 1
}
puts "layout: wrote $cell to $out"
quit -noprompt
