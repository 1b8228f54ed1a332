# Sorted SPICE netlist

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/sorted_netlist.tcl NETLIST"
    exit 2
}
set path [lindex $argv 0]
set handle [open $path r]
set lines [split [read -nonewline $handle] \n]
close $handle

# Drop comments and join continuation lines
set cards {}
set comments 0
set joined 0
foreach line $lines {
    set line [string trim $line]
    if {$line eq ""} {
        continue
    }
    switch -- [string index $line 0] {
        * {
            incr comments
        }
        + {
            if {[llength $cards] == 0} {
                puts stderr "sorted_netlist: $path: continuation before the first card"
                exit 1
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            incr joined
        }
        default {
            lappend cards $line
        }
    }
}

# Normalise whitespace and sort
set canonical {}
foreach card $cards {
    lappend canonical [regsub -all {\s+} [string trim $card] { }]
}
foreach card [lsort $canonical] {
    puts $card
}
flush stdout
puts stderr "sorted_netlist: $path: [llength $lines] lines read, $comments comment lines dropped,\
    $joined continuation lines joined, [llength $canonical] cards written"
