#!/usr/bin/env tclsh
# divtail shaper zero against Rtc and the VR node

set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build shaper_zero]
file mkdir $out_dir
cd $root
set handle [open [file join $root build cells divtail_shaper.spice] r]
set netlist [read $handle]
close $handle

# Run the shaper bench on the drawn Rtc and on a copy with Rtc halved
foreach {name length} {drawn 796.8 halved 398.4} {
    if {![regexp {(XRTC \S+ \S+ \S+ \S+ L=)796\.8} $netlist]} {
        error "shaper_zero: no XRTC with L=796.8 in build/cells/divtail_shaper.spice"
    }
    regsub {(XRTC \S+ \S+ \S+ \S+ L=)796\.8} $netlist "\\1$length" copy
    set handle [open [file join $out_dir shaper.spice] w]
    puts $handle $copy
    close $handle
    puts "shaper_zero: Rtc $name, L = $length"
    set log [exec ngspice -b [file join $root benches blocks shaper_zero.sp] 2>@1]
    if {[regexp -line {^Error} $log]} {
        error "shaper_zero: ngspice failed:\n$log"
    }
    set found [regexp -all -line -inline {^chold = .*$} $log]
    if {[llength $found] != 2} {
        error "shaper_zero: expected two fits, got:\n$log"
    }
    foreach line $found {
        puts "  $line"
    }
}
