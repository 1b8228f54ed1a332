# Kit model headers for decks run outside the sign-off

# Return the kit's combined model folder, from PDK_ROOT and PDK
proc kit_combined_dir {} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    return [file join $pdk_root $pdk libs.tech combined]
}

# Return the .param and .include lines of one process and R/C corner
# switch turns the mismatch draw on (1) or off (0). The rescap files name the
# nominal corner typical.
proc kit_model_lines {combined process resistors capacitors {switch 0}} {
    set lines {}
    foreach param [list MC_MM_SWITCH=$switch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1] {
        lappend lines ".param $param"
    }
    set files [list continuous/parameters_fet_$process.spice \
                   continuous/parameters_res_$resistors.spice \
                   continuous/parameters_cap_$capacitors.spice]
    foreach model {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$model.spice
    }
    set rescap {}
    foreach {kind level} [list res $resistors cap $capacitors] {
        lappend rescap ${kind}_[expr {$level eq "nom" ? "typical" : $level}]
    }
    set rescap [join $rescap __]
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/$rescap.spice rescap/${rescap}__lin.spice
    foreach file $files {
        set path [file join $combined $file]
        if {![file exists $path]} {
            error "no model file $path"
        }
        lappend lines ".include $path"
    }
    return $lines
}
