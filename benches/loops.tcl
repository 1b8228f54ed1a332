#!/usr/bin/env tclsh
# divtail loop probes

source [file join [file dirname [file normalize [info script]]] ngspice_run.tcl]

# Read a SPICE netlist as logical lines, continuations joined
proc read_lines {path} {
    set handle [open $path r]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# Split a loop at the gates of the MOS devices that pass a test
# The chosen gates move to net LOOP_BREAK. A series source and a shunt
# current source, both named by the cell, join it to the net that drove them.
proc break_loop {lines cell test {meter ""}} {
    set out {}
    set inside 0
    set chosen 0
    set nets {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$first eq ".ends" && $inside} {
            set inside 0
            if {[llength $nets] == 1} {
                lappend out "vprobe LOOP_BREAK [lindex $nets 0] DC 0 AC 0"
                lappend out "iprobe 0 LOOP_BREAK DC 0 AC 0"
                if {$meter ne ""} {
                    lappend out "vmeter LOOP_SOURCE $meter DC 0"
                }
            }
        } elseif {$inside && [regexp {^[xm]} $first] && [llength $words] >= 6
                  && [regexp -nocase {fet} [lindex $words 5]]} {
            lassign [lrange $words 1 3] drain gate source
            if {[apply $test $drain $gate $source]} {
                lset words 2 LOOP_BREAK
                foreach position {1 3} {
                    if {$meter ne "" && [string equal -nocase [lindex $words $position] $meter]} {
                        lset words $position LOOP_SOURCE
                    }
                }
                set line [join $words " "]
                incr chosen
                if {$gate ni $nets} {
                    lappend nets $gate
                }
            }
        }
        lappend out $line
    }
    if {$chosen == 0 || [llength $nets] != 1} {
        error "$cell: the loop test chose $chosen device lines on gate nets {$nets}, needs one net"
    }
    puts "loops: $cell broken at the gates of $chosen device line(s) on net [lindex $nets 0]"
    return $out
}

set dir $env(SIGNOFF_DIR)
set root [pwd]
set lines [read_lines $env(SIGNOFF_NETLIST)]

# Break the follower at the common-gate device's gate
# The device's end on IN also takes an ammeter, for the input bias.
# Extracted fingers can name either end the drain.
set lines [break_loop $lines divtail_follower {{drain gate source} {
    expr {[lsort [string toupper [list $drain $source]]] eq {IN OUT}}
}} IN]

# Break the shaper at the gm4 input's gate
set lines [break_loop $lines divtail_shaper {{drain gate source} {
    expr {[string toupper $gate] eq "N4"}
}}]

# Write the probed cells
set handle [open [file join $dir cells_probed.spice] w]
puts $handle [join $lines "\n"]
close $handle

# Run the header, the probed cells and the bench body
write_deck [file join $root benches loops.sp] [file join $dir loops_run.sp] \
    [list $env(SIGNOFF_HEADER) [file join $dir cells_probed.spice]] $root
set log [run_ngspice $dir loops_run.sp loops]

# Pass on the figures alone
set figures [read_figures $log {^\w+_(deg|q|ns|us|ff|mhz|gm4rtc|ua)$} loops]
dict for {name value} $figures {
    puts "$name = $value"
}
