# Place one cell group of a fragment into a merged library, for a planted fault's build
#
# Usage: tclsh tests/faults/place_cell.tcl FRAGMENT LIBRARY
# The fault's binary rebuilds one cell only, and sharq liberty merge refuses the committed
# fragments of another commit, so the faulty cell group replaces the library's own here.

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the start and end index of the group that opens at start
proc group_span {text start} {
    set open [string first "\{" $text $start]
    set depth 0
    for {set i $open} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} { return [list $start $i] }
            }
        }
    }
    error "the group at $start never closes"
}

lassign $argv fragment_path library_path
if {$library_path eq ""} { error "usage: tclsh place_cell.tcl FRAGMENT LIBRARY" }
set fragment [read_text $fragment_path]
set library [read_text $library_path]

# Find the cell group of the fragment
if {![regexp -indices {\n  cell \(([A-Za-z0-9_]+)\) \{} $fragment found name_span]} {
    error "$fragment_path holds no cell group"
}
set name [string range $fragment {*}$name_span]
set start [expr {[lindex $found 0] + 1}]
set cell [string range $fragment {*}[group_span $fragment $start]]

# Every template that the cell names must be in the library
foreach {- template} [regexp -all -inline {cell_(?:rise|fall) \(([a-z0-9_]+)\)} $cell] {
    if {[string first "lu_table_template ($template)" $library] < 0} {
        error "$library_path has no template $template of $name"
    }
}

# Replace the library's group of that cell
set at [string first "\n  cell ($name) \{" $library]
if {$at < 0} { error "$library_path has no cell $name" }
lassign [group_span $library [expr {$at + 1}]] from to
set library [string replace $library $from $to $cell]
set channel [open $library_path w]
puts -nonewline $channel $library
close $channel
puts "place_cell: $name of $fragment_path placed in $library_path"
