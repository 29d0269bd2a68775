# Place one cell's rows of a results file into another, for a planted fault's build
#
# Usage: tclsh tests/faults/place_rows.tcl CELL NEW PUBLISHED
# The fault's binary searches one cell again into a folder of its own, because sharq set
# refuses to merge with rows of other cells made with other settings, and a fault that
# changes the search changes the settings of every row. The published rows of CELL are
# replaced here by the new ones, and the rows of the other cells stay as they are.

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text "\n"] "\n"]
}

lassign $argv cell new published
if {$cell eq "" || ![file exists $new] || ![file exists $published]} {
    puts stderr "usage: tclsh tests/faults/place_rows.tcl CELL NEW PUBLISHED (both files must exist)"
    exit 1
}

# Keep the published comments, header and other cells' rows
set kept {}
set header ""
foreach line [read_lines $published] {
    if {[string index $line 0] eq "#"} {
        lappend kept $line
    } elseif {$header eq ""} {
        set header $line
        lappend kept $line
    } elseif {[lindex [split $line ","] 0] ne $cell} {
        lappend kept $line
    }
}

# Add the new rows of the cell under the same header
set added 0
set seen_header 0
foreach line [read_lines $new] {
    if {[string index $line 0] eq "#"} {
        continue
    }
    if {!$seen_header} {
        if {$line ne $header} {
            puts stderr "$new: the header differs from that of $published"
            exit 1
        }
        set seen_header 1
        continue
    }
    if {[lindex [split $line ","] 0] eq $cell} {
        lappend kept $line
        incr added
    }
}
if {$added == 0} {
    puts stderr "$new holds no rows of $cell"
    exit 1
}

set channel [open $published w]
puts $channel [join $kept "\n"]
close $channel
puts "placed $added rows of $cell from $new into $published"
