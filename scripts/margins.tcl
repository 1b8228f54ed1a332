#!/usr/bin/env tclsh
# divtail follower saturation margins

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts process_pool.tcl]
source [file join $root scripts kit_models.tcl]
set combined [kit_combined_dir]
set limits_path [file join $root signoff divtail.limits.toml]
set channel_path [file join $root spice divtail_channel.spice]
set detector_path [file join $root benches detector.spice]
set fixture_path [file join $root benches fixture.spice]
set cells_dir [file join $root build cells]

proc usage {} {
    puts stderr "usage: tclsh scripts/margins.tcl OUTPUT \[--corners NAME,...\] \[--samples N\] \[--jobs N\] \[--work DIR\]"
    exit 2
}

# Read the options
set out_path ""
set corner_names {}
set samples 30
set jobs 3
set work_dir [file join $root build margins]
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --corners {set arguments [lassign $arguments value]; set corner_names [split $value ,]}
        --samples {set arguments [lassign $arguments samples]}
        --jobs {set arguments [lassign $arguments jobs]}
        --work {set arguments [lassign $arguments value]; set work_dir [file normalize $value]}
        default {
            if {[string match -* $option] || $out_path ne ""} {
                usage
            }
            set out_path [file normalize $option]
        }
    }
}
if {$out_path eq ""} {
    usage
}
if {![string is integer -strict $samples] || $samples < 0} {
    puts stderr "margins: --samples takes a count"
    exit 2
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} {
    puts stderr "margins: --jobs takes 1 to 3"
    exit 2
}

# Read the corners of the locked limits file
proc read_corners {path} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set corners {}
    set corner ""
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string match {\[*} $line]} {
            if {$corner ne ""} {
                lappend corners $corner
            }
            set corner [expr {$line eq {[[corner]]} ? [dict create res nom cap nom] : ""}]
            continue
        }
        if {$corner ne "" && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set corner $key $value
        }
    }
    if {$corner ne ""} {
        lappend corners $corner
    }
    return $corners
}

set corners {}
foreach corner [read_corners $limits_path] {
    if {[llength $corner_names] == 0 || [dict get $corner name] in $corner_names} {
        lappend corners $corner
    }
}
set known [lmap corner $corners {dict get $corner name}]
foreach name $corner_names {
    if {$name ni $known} {
        puts stderr "margins: no corner $name in $limits_path"
        exit 2
    }
}

# Find the instance path of a cell below the channel
proc subcircuits {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set bodies [dict create]
    set name ""
    foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            dict set bodies $name {}
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string match x* $first]} {
            set master [lindex [lsearch -all -inline -not -regexp [lrange $words 1 end] {=}] end]
            dict lappend bodies $name [list [lindex $words 0] $master]
        }
    }
    return $bodies
}

proc instance_path {bodies top cell} {
    if {![dict exists $bodies $top]} {
        return ""
    }
    foreach instance [dict get $bodies $top] {
        lassign $instance name master
        set name [string tolower $name]
        if {$master eq $cell} {
            return $name
        }
        set below [instance_path $bodies $master $cell]
        if {$below ne ""} {
            return $name.$below
        }
    }
    return ""
}

set follower_path [instance_path [subcircuits $channel_path] divtail_channel divtail_follower]
if {$follower_path eq ""} {
    puts stderr "margins: no divtail_follower below divtail_channel in $channel_path"
    exit 1
}
set follower_path xdut.$follower_path

# List the MOSFETs of the follower's netlist
set follower_netlist [file join $cells_dir divtail_follower.spice]
if {![file exists $follower_netlist]} {
    puts stderr "margins: no $follower_netlist, run make netlist first"
    exit 1
}
set devices {}
dict for {cell instances} [subcircuits $follower_netlist] {
    if {$cell ne "divtail_follower"} {
        continue
    }
    foreach instance $instances {
        lassign $instance name model
        if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            lappend devices [list $name $model]
        }
    }
}
if {[llength $devices] == 0} {
    puts stderr "margins: no MOSFET in $follower_netlist"
    exit 1
}

# Write the model header of one corner and sample
# Sample 0 is the nominal run. Samples draw mismatch with the seed equal to
# their number, as signoff numbers its own samples.
proc model_header {corner sample} {
    global combined
    set lines [kit_model_lines $combined [dict get $corner process] [dict get $corner res] \
                   [dict get $corner cap] [expr {$sample > 0 ? 1 : 0}]]
    lappend lines ".option seed=[expr {max($sample, 1)}]"
    return $lines
}

# Write the deck of one run
proc margin_deck {corner sample} {
    global cells_dir channel_path detector_path fixture_path devices follower_path
    set label [expr {$sample > 0 ? "sample $sample" : "nominal"}]
    set deck [list "divtail follower margins at [dict get $corner name], $label"]
    lappend deck {*}[model_header $corner $sample]
    lappend deck ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    foreach cell [lsort [glob -directory $cells_dir divtail_*.spice]] {
        lappend deck ".include $cell"
    }
    lappend deck ".include $channel_path" ".include $detector_path" ".include $fixture_path" ""
    lappend deck "XDUT VDD 0 IN IOUTP IOUTN VTCD IREF divtail_channel" ""
    lappend deck ".control" "op"

    # Give each device vectors of its own, since a failed let keeps the old value.
    set index 0
    foreach device $devices {
        lassign $device name model
        incr index
        set probe "@m.$follower_path.[string tolower $name].m$model"
        lappend deck "let vds_$index = ${probe}\[vds\]" "let vdsat_$index = ${probe}\[vdsat\]" \
            "let id_$index = ${probe}\[id\]" \
            "echo \"margin $name \$&vds_$index \$&vdsat_$index \$&id_$index\""
    }
    lappend deck ".endc" ".end"
    return $deck
}

# Start one run in its own folder
proc start_run {run} {
    global runs done
    set dir [dict get $runs $run dir]
    dict set runs $run start [clock milliseconds]
    set failure [pool_spawn $dir [list stdbuf -oL ngspice -b margins.sp] [list finish_run $run]]
    if {$failure ne ""} {
        dict set runs $run failure "ngspice did not start: $failure"
        incr done
        puts "margins: $run did not start: $failure"
        return
    }
    puts "margins: $run started"
}

# Read the margins of a finished run, then start the next
proc finish_run {run pipe log} {
    global runs devices done total
    set status [pool_drain $pipe $log ngspice]
    if {$status eq "running"} {
        return
    }
    set failure $status
    set values [dict create]
    set handle [open [file join [dict get $runs $run dir] run.log] r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^margin (\S+) (\S+) (\S+) (\S+)$} $line -> name vds vdsat id]
            && [string is double -strict $vds] && [string is double -strict $vdsat]
            && [string is double -strict $id]} {
            dict set values $name [list $vds $vdsat $id]
        } elseif {$failure eq "" && [regexp -nocase {^\s*error|no such vector|Transient op started|no convergence} $line]} {
            # A failed operating point falls back to a transient one without an error.
            set failure [string trim $line]
        }
    }
    close $handle
    foreach device $devices {
        if {$failure eq "" && ![dict exists $values [lindex $device 0]]} {
            set failure "no margin printed for [lindex $device 0]"
        }
    }
    dict set runs $run values $values
    dict set runs $run failure $failure
    set seconds [expr {([clock milliseconds] - [dict get $runs $run start]) / 1000.0}]
    set note [expr {$failure eq "" ? "" : ", failed: $failure"}]
    puts [format "margins: %s done in %.0f s%s (%d of %d)" $run $seconds $note [expr {$done + 1}] $total]
    pool_done
}

# Give vds - vdsat in mV, positive in saturation
# BSIM4 reports vds and vdsat with the polarity taken out, so a PMOS in
# saturation already reads positive. Magnitudes also cover a device that
# runs with drain and source exchanged.
proc margin_mv {vds vdsat} {
    return [expr {1000 * (abs($vds) - abs($vdsat))}]
}

# Write the decks
puts "margins: [llength $devices] MOSFETs in $follower_path, [llength $corners] corners, $samples samples each"
file delete -force $work_dir
set runs [dict create]
set queue {}
foreach corner $corners {
    for {set sample 0} {$sample <= $samples} {incr sample} {
        set run "[dict get $corner name]/[expr {$sample > 0 ? "sample_$sample" : "nominal"}]"
        set dir [file join $work_dir $run]
        file mkdir $dir
        set handle [open [file join $dir margins.sp] w]
        puts $handle [join [margin_deck $corner $sample] "\n"]
        close $handle
        set handle [open [file join $dir .spiceinit] w]
        puts $handle "set num_threads=1\nset ng_nomodcheck"
        close $handle
        dict set runs $run [dict create dir $dir corner [dict get $corner name] sample $sample]
        lappend queue $run
    }
}

# Run ngspice
set start [clock seconds]
puts "margins: [llength $queue] runs under $work_dir, $jobs at a time"
pool_run $queue
puts "margins: runs took [expr {[clock seconds] - $start}] s"

# Find each device's smallest margin
set smallest [dict create]
set largest_id [dict create]
set nominal [dict create]
set failed {}
dict for {run info} $runs {
    if {[dict get $info failure] ne ""} {
        lappend failed "$run: [dict get $info failure]"
        continue
    }
    foreach device $devices {
        set name [lindex $device 0]
        lassign [dict get $info values $name] vds vdsat id
        set margin [margin_mv $vds $vdsat]
        if {![dict exists $largest_id $name] || abs($id) > [dict get $largest_id $name]} {
            dict set largest_id $name [expr {abs($id)}]
        }
        if {[dict get $info sample] == 0} {
            dict set nominal $name [dict get $info corner] $margin
        }
        set where [expr {[dict get $info sample] > 0 ? "[dict get $info corner] sample [dict get $info sample]" : "[dict get $info corner] nominal"}]
        if {![dict exists $smallest $name] || $margin < [lindex [dict get $smallest $name] 0]} {
            dict set smallest $name [list $margin $where]
        }
    }
}

# Write the table
# A device that carries almost no current in every run (one that only acts
# at start-up) is marked rather than judged as a saturated device.
set off_id 1e-9
set names [lmap corner $corners {dict get $corner name}]
set lines [list "Follower saturation margins" "" "Written by scripts/margins.tcl (make margins) from the runs it names below."]
lappend lines "vds - vdsat of every MOSFET in $follower_path, in mV, taken as magnitudes so that a saturated device of either polarity is positive."
lappend lines "Channel operating point with tail cancellation on, schematic netlists from build/cells, models included as signoff includes them."
lappend lines "Corners: [join $names {, }]. Samples: $samples a corner, seeds 1 to $samples with mismatch on, and one nominal run without."
lappend lines "A device marked as under [expr {round(1e9 * $off_id)}] nA in every run is off at the operating point, so its margin says nothing about saturation."
lappend lines ""
lappend lines "Smallest margin over corners and samples" ""
lappend lines [format "%-12s %-28s %10s  %s" Device Model Margin Where]
set ordered [lsort -real -index 1 [lmap device $devices {
    set name [lindex $device 0]
    list $device [expr {[dict exists $smallest $name] ? [lindex [dict get $smallest $name] 0] : "Inf"}]
}]]
foreach entry $ordered {
    lassign [lindex $entry 0] name model
    if {[dict exists $smallest $name]} {
        lassign [dict get $smallest $name] margin where
        if {[dict get $largest_id $name] < $off_id} {
            append where ", under [expr {round(1e9 * $off_id)}] nA in every run"
        }
        lappend lines [format "%-12s %-28s %10.1f  %s" $name $model $margin $where]
    } else {
        lappend lines [format "%-12s %-28s %10s  %s" $name $model - "no run finished"]
    }
}
lappend lines "" "Nominal margin by corner" ""
set header [format "%-12s" Device]
foreach name $names {
    append header [format " %10s" $name]
}
lappend lines $header
foreach device $devices {
    set name [lindex $device 0]
    set row [format "%-12s" $name]
    foreach corner $names {
        if {[dict exists $nominal $name $corner]} {
            append row [format " %10.1f" [dict get $nominal $name $corner]]
        } else {
            append row [format " %10s" -]
        }
    }
    lappend lines $row
}
if {[llength $failed] > 0} {
    lappend lines "" "Failed runs" ""
    foreach failure $failed {
        lappend lines "- $failure"
    }
}
file mkdir [file dirname $out_path]
set handle [open $out_path w]
puts $handle [join $lines "\n"]
close $handle
puts "margins: wrote $out_path"
if {[llength $failed] > 0} {
    puts "margins: [llength $failed] runs failed"
    exit 1
}
