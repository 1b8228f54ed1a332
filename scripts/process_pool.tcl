# Parallel runs for the long make targets

# Run the named runs, at most $::jobs at once
# The caller's start_run starts one run, and its finish_run calls
# pool_done when that run has ended.
proc pool_run {names} {
    global queue running done total finished
    set queue $names
    set running 0
    set done 0
    set total [llength $names]
    set finished [expr {$total == 0}]
    pool_next
    if {!$finished} {
        vwait finished
    }
}

# Start queued runs while fewer than $::jobs are running
proc pool_next {} {
    global queue running jobs done total finished
    while {$running < $jobs && [llength $queue] > 0} {
        set name [lindex $queue 0]
        set queue [lrange $queue 1 end]
        start_run $name
    }
    if {$done == $total} {
        set finished 1
    }
}

# Count a run as ended and start the next
proc pool_done {} {
    global running done
    incr running -1
    incr done
    pool_next
}

# Start a command in a run's folder, its output copied to run.log there
# Returns "" once started, or the reason it did not start. The callback is
# called with the pipe and the log whenever output is ready.
proc pool_spawn {dir command callback} {
    global running
    set here [pwd]
    cd $dir
    set started [catch {open "|$command 2>@1" r} pipe]
    cd $here
    if {$started != 0} {
        return $pipe
    }
    set log [open [file join $dir run.log] w]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list {*}$callback $pipe $log]
    incr running
    return ""
}

# Copy what a run printed to its log
# Returns "running" while the run goes on, else its exit: "" for success or
# the reason it failed.
proc pool_drain {pipe log program} {
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return running
    }
    close $log
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return "$program exited with status [lindex $code 2]"
        }
        return "$program did not run: $message"
    }
    return ""
}
