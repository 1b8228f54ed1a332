#!/usr/bin/env tclsh
# divtail model checks

set root [file normalize [file join [file dirname [info script]] .. ..]]
set out_dir [file join $root build model-check]
set model [file join $root model divtail_channel.sv]
set benches {channel_check reset_check}

file mkdir $out_dir
set failed {}
foreach bench $benches {
    set source [file join $root tests model $bench.sv]
    set image [file join $out_dir $bench.vvp]
    set log_path [file join $out_dir $bench.log]

    # Compile the model with the bench
    puts "model-check: compiling $bench"
    if {[catch {exec iverilog -g2012 -o $image $model $source 2>@1} message]} {
        puts "model-check: $bench does not compile:\n$message"
        lappend failed $bench
        continue
    }

    # Run it and require its last line to be PASS
    puts "model-check: running $bench"
    set status [catch {exec vvp -n $image >$log_path 2>@1} message]
    set handle [open $log_path r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    foreach line $lines {
        puts "  $line"
    }
    if {$status != 0 || [string trim [lindex $lines end]] ne "PASS"} {
        puts "model-check: $bench FAILED"
        lappend failed $bench
    } else {
        puts "model-check: $bench passed"
    }
}

if {[llength $failed] > 0} {
    puts "model-check: failed: [join $failed {, }]"
    exit 1
}
puts "model-check: all [llength $benches] benches passed"
