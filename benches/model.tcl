#!/usr/bin/env tclsh
# divtail model against the transistors

source [file join [file dirname [file normalize [info script]]] ngspice_run.tcl]

set dir $env(SIGNOFF_DIR)
set root [pwd]
set corner $env(SIGNOFF_CORNER)

# Fit the blocks and run the transistor delta response
write_deck [file join $root benches model.sp] [file join $dir model_run.sp] \
    [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] $root
set log [run_ngspice $dir model_run.sp model]
set fitted [read_figures $log {^(model|transistor)_\w+$} model]
foreach name {model_a model_rm_kohm model_tau_in_ns model_tau_s_ns model_q model_tau_tc_ns
              model_tau_g_ns model_tau_l_ns model_rm_off_kohm model_tau_off_ns transistor_peak_mv} {
    if {![dict exists $fitted $name]} {
        puts stderr "model: ngspice printed no $name, see [file join $dir model_run.log]"
        exit 1
    }
}

# Name the netlists behind the fit
# Extraction adds bare capacitors to a drawn cell, whose schematic has only
# the kit's MIM capacitors as subcircuits.
set extracted {}
set cell ""
set handle [open $env(SIGNOFF_NETLIST) r]
foreach line [split [read $handle] "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
        set cell $name
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set cell ""
    } elseif {$cell in {divtail_follower divtail_shaper} && [regexp -nocase {^c} $line]
              && $cell ni $extracted} {
        lappend extracted $cell
    }
}
close $handle
if {[llength $extracted] == 2} {
    set source "the drawn core extracted and the other cells from their schematics"
} elseif {[llength $extracted] == 0} {
    set source "every cell from its schematic"
} else {
    set source "[join $extracted {, }] extracted and the other cells from their schematics"
}

# Write the model's parameters in SI units
set parameters [dict create \
    A          [dict get $fitted model_a] \
    RM_OHM     [expr {1e3 * [dict get $fitted model_rm_kohm]}] \
    TAU_IN_S   [expr {1e-9 * [dict get $fitted model_tau_in_ns]}] \
    TAU_S_S    [expr {1e-9 * [dict get $fitted model_tau_s_ns]}] \
    Q          [dict get $fitted model_q] \
    TAU_TC_S   [expr {1e-9 * [dict get $fitted model_tau_tc_ns]}] \
    TAU_G_S    [expr {1e-9 * [dict get $fitted model_tau_g_ns]}] \
    TAU_L_S    [expr {1e-9 * [dict get $fitted model_tau_l_ns]}] \
    RM_OFF_OHM [expr {1e3 * [dict get $fitted model_rm_off_kohm]}] \
    TAU_OFF_S  [expr {1e-9 * [dict get $fitted model_tau_off_ns]}]]
set handle [open [file join $dir model_params.txt] w]
puts $handle "corner = $corner"
puts $handle "source = fitted by bench model on the channel, $source"
dict for {name value} $parameters {
    puts $handle "[string tolower $name] = $value"
}
close $handle

# Run the model's testbench in Icarus with one stimulus
proc run_model {root dir parameters stimulus tag} {
    set options {}
    dict for {name value} [dict merge $parameters $stimulus] {
        lappend options -P model_tb.$name=$value
    }
    puts "model: running the model's $tag response in Icarus"
    set here [pwd]
    cd $dir
    if {[catch {exec iverilog -g2012 -I [file join $root benches] -o $tag.vvp {*}$options \
                    [file join $root model divtail_channel.sv] \
                    [file join $root benches model_tb.sv] > $tag.compile.log 2>@1} message]} {
        puts stderr "model: iverilog failed, see [file join $dir $tag.compile.log]: $message"
        exit 1
    }
    set status [catch {exec vvp -n $tag.vvp > $tag.log 2>@1} message]
    set handle [open $tag.log r]
    set log [read $handle]
    close $handle
    cd $here
    if {$status != 0 || [regexp -line {^(ERROR|FATAL|.*[Ff]atal)} $log]} {
        puts stderr "model: the $tag run failed, see [file join $dir $tag.log]: $message"
        exit 1
    }
    return [read_figures $log {^(peak_v|peaking_ns|residue_pct|undershoot_pct)$} model]
}

# Delta response, the stimulus of the delta bench
set delta [run_model $root $dir $parameters \
    {CHARGE_E 25000 TAU_T_S 2e-9 T_RISE_S 0.1e-9 T_START_S 300e-9 T_STOP_S 700e-9 VTCD 1} delta]

# Ion tail, the stimulus of the tail bench
set tail [run_model $root $dir $parameters \
    {CHARGE_E 250000 TAU_T_S 200e-9 T_RISE_S 0.1e-9 T_START_S 300e-9 T_STOP_S 2.3e-6 VTCD 1} tail]

# Compare the delta peaks
set transistor_peak [dict get $fitted transistor_peak_mv]
set model_peak [expr {1e3 * [dict get $delta peak_v]}]
dict for {name value} $fitted {
    puts "$name = $value"
}
puts "model_peak_mv = $model_peak"
puts "model_peaking_ns = [dict get $delta peaking_ns]"
puts "peak_error_pct = [expr {100.0 * abs($model_peak - $transistor_peak) / $transistor_peak}]"
puts "tail_residue_pct = [dict get $tail residue_pct]"
puts "tail_undershoot_pct = [dict get $tail undershoot_pct]"
