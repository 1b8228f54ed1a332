# divtail command bench helpers

# Write a deck: the body's title, the given includes, then the body
# Relative includes in the body are made absolute, because the deck runs in
# the bench's own folder.
proc write_deck {body_path deck_path includes root} {
    set handle [open $body_path r]
    set body [split [read $handle] "\n"]
    close $handle
    set handle [open $deck_path w]
    puts $handle [lindex $body 0]
    foreach path $includes {
        puts $handle ".include $path"
    }
    foreach line [lrange $body 1 end] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        puts $handle $line
    }
    close $handle
}

# Run ngspice in a folder and return its log
proc run_ngspice {dir deck tag} {
    set log_name [file rootname $deck].log
    puts "$tag: running ngspice at corner $::env(SIGNOFF_CORNER)"
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck > $log_name 2>@1} message]
    set handle [open $log_name r]
    set log [read $handle]
    close $handle
    cd $here
    if {$status != 0 || [regexp -line {^(Error|.*[Ff]atal)} $log]} {
        puts stderr "$tag: ngspice failed, see [file join $dir $log_name]: $message"
        exit 1
    }
    return $log
}

# Collect the figures printed as "name = value" whose names match
proc read_figures {log pattern tag} {
    set figures [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value] && [regexp $pattern $name]} {
            if {![string is double -strict $value]} {
                puts stderr "$tag: figure $name is not a number: $value"
                exit 1
            }
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        puts stderr "$tag: no figure printed"
        exit 1
    }
    return $figures
}
