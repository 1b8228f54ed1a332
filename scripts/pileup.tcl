#!/usr/bin/env tclsh
# divtail pile-up records

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts process_pool.tcl]
set out_dir [file join $root build pileup]
set csv_path [file join $out_dir pileup.csv]
set doc_path [file join $root doc pileup.rst]
set model [file join $root model divtail_channel.sv]

set rates {10e3 30e3 100e3 300e3 1e6 3e6 10e6}
set states {1 0}
set pulses 400
set lead_pulses 20
set seed 1
set step_s 2e-9
set charge_e 25000
set tau_t_s 200e-9
set rise_s 0.1e-9
set jobs 3

# params file name, bench parameter, shown scale and unit, description
set parameters {
    {a          A          1    {}  {gain of the gain stage, buffer and load}}
    {rm_ohm     RM_OHM     1e-3 kΩ  {shaper DC transimpedance with cancellation}}
    {tau_in_s   TAU_IN_S   1e9  ns  {follower input time constant}}
    {tau_s_s    TAU_S_S    1e9  ns  {shaper pole time constant}}
    {q          Q          1    {}  {shaper pole quality factor}}
    {tau_tc_s   TAU_TC_S   1e9  ns  {tail cancellation zero}}
    {tau_g_s    TAU_G_S    1e9  ns  {gain stage pole}}
    {tau_l_s    TAU_L_S    1e9  ns  {load pole}}
    {rm_off_ohm RM_OFF_OHM 1e-3 kΩ  {shaper DC transimpedance without cancellation}}
    {tau_off_s  TAU_OFF_S  1e9  ns  {shaper pole without cancellation}}
}

set arguments $argv
if {[lindex $arguments 0] eq "--jobs"} {
    set jobs [lindex $arguments 1]
    set arguments [lrange $arguments 2 end]
}
if {[llength $arguments] != 1 || ![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} {
    puts stderr "usage: tclsh scripts/pileup.tcl ?--jobs 1 to 3? PARAMS_FILE"
    exit 2
}
set params_path [file normalize [lindex $arguments 0]]

# Read the model parameters
proc read_params {path} {
    global parameters
    if {![file readable $path]} {
        error "no params file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set values [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_]\w*)\s*=\s*(.*)$} $line -> name value]} {
            error "unreadable line in $path: $line"
        }
        set name [string tolower $name]
        if {[dict exists $values $name]} {
            error "$name is given twice in $path"
        }
        dict set values $name [string trim $value]
    }
    set known [concat [lmap parameter $parameters {lindex $parameter 0}] corner source]
    dict for {name value} $values {
        if {$name ni $known} {
            puts "pileup: $name in the params file is not a model parameter, left out"
        }
    }
    foreach parameter $parameters {
        set name [lindex $parameter 0]
        if {![dict exists $values $name]} {
            error "$path gives no $name"
        }
        set value [dict get $values $name]
        if {![regexp {^[+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
            error "$name = $value in $path is not a positive number"
        }
    }
    if {![dict exists $values corner] || [dict get $values corner] eq ""} {
        error "$path names no corner"
    }
    return $values
}

if {[catch {read_params $params_path} values]} {
    puts stderr "pileup: $values"
    exit 2
}
set corner [dict get $values corner]
puts "pileup: parameters from $params_path, corner $corner"

# Compile one bench with its parameters into its own folder
proc compile_run {name top bench overrides} {
    global root model out_dir
    set dir [file join $out_dir runs $name]
    file mkdir $dir
    set command [list iverilog -g2012 -I [file join $root benches] -s $top -o [file join $dir run.vvp]]
    dict for {key value} $overrides {
        lappend command -P $top.$key=$value
    }
    lappend command $model [file join $root benches $bench]
    set handle [open [file join $dir compile.txt] w]
    puts $handle [join $command " "]
    close $handle
    exec {*}$command 2>@1
    return $dir
}

# Start one run, then collect its figures when vvp exits
proc start_run {name} {
    global runs
    set dir [dict get $runs $name dir]
    dict set runs $name start [clock milliseconds]
    set failure [pool_spawn $dir [list vvp -n [file join $dir run.vvp]] [list finish_run $name]]
    if {$failure ne ""} {
        error "pileup: $name did not start: $failure"
    }
    puts "pileup: $name started"
}

proc finish_run {name pipe log} {
    global runs done total
    set status [pool_drain $pipe $log vvp]
    if {$status eq "running"} {
        return
    }
    set dir [dict get $runs $name dir]
    set figures [dict create]
    set fatal ""
    set handle [open [file join $dir run.log] r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        } elseif {[string match *FATAL* $line] && $fatal eq ""} {
            set fatal [string trim $line]
        }
    }
    close $handle
    if {$fatal ne ""} {
        set status [expr {$status eq "" ? $fatal : "$status, $fatal"}]
    }
    dict set runs $name figures $figures
    dict set runs $name status $status
    set seconds [expr {([clock milliseconds] - [dict get $runs $name start]) / 1000.0}]
    dict set runs $name seconds $seconds
    puts [format "pileup: %s done in %.0f s%s (%d of %d)" $name $seconds \
              [expr {$status eq "" ? "" : ", failed: $status"}] [expr {$done + 1}] $total]
    pool_done
}

# Require every named figure of a run
proc figure {name key} {
    global runs
    if {[dict get $runs $name status] ne ""} {
        error "$name failed: [dict get $runs $name status]"
    }
    if {![dict exists $runs $name figures $key]} {
        error "$name printed no $key"
    }
    return [dict get $runs $name figures $key]
}

proc rate_text {rate} {
    if {$rate >= 1e6} {
        return "[format %g [expr {$rate / 1e6}]] MHz"
    }
    return "[format %g [expr {$rate / 1e3}]] kHz"
}

set model_overrides [dict create]
foreach parameter $parameters {
    lassign $parameter name bench_name
    dict set model_overrides $bench_name [dict get $values $name]
}
dict set model_overrides DT_S $step_s
dict set model_overrides CHARGE_E $charge_e
dict set model_overrides TAU_T_S $tau_t_s
dict set model_overrides T_RISE_S $rise_s

set started [clock milliseconds]
file mkdir $out_dir
set runs [dict create]

# Run one isolated pulse for each VTCD state
foreach state $states {
    set name isolated_vtcd$state
    if {[catch {compile_run $name model_tb model_tb.sv [dict merge $model_overrides [dict create VTCD $state]]} dir]} {
        puts stderr "pileup: $name does not compile:\n$dir"
        exit 1
    }
    dict set runs $name dir $dir
}
pool_run [lmap state $states {string cat isolated_vtcd $state}]
if {[catch {
    foreach state $states {
        set isolated($state,peak) [figure isolated_vtcd$state peak_v]
        set isolated($state,peaking) [figure isolated_vtcd$state peaking_ns]
        puts [format "pileup: isolated pulse, VTCD %d: peak %.4f mV at %.2f ns" $state \
                  [expr {$isolated($state,peak) * 1e3}] $isolated($state,peaking)]
    }
} message]} {
    puts stderr "pileup: $message"
    exit 1
}

# Run the pulse trains, slowest first
set names {}
foreach rate $rates {
    foreach state $states {
        set name [format "rate%s_vtcd%d" $rate $state]
        set overrides [dict merge $model_overrides [dict create VTCD $state RATE_HZ $rate \
            PULSES $pulses LEAD_PULSES $lead_pulses SEED $seed \
            PEAK_V $isolated($state,peak) PEAKING_S [expr {$isolated($state,peaking) * 1e-9}]]]
        if {[catch {compile_run $name pileup_tb pileup_tb.sv $overrides} dir]} {
            puts stderr "pileup: $name does not compile:\n$dir"
            exit 1
        }
        dict set runs $name dir $dir
        lappend names $name
    }
}
pool_run $names

# Collect one row per rate and VTCD state
set columns {pulses peak_error_mean_pct peak_error_rms_pct baseline_mv baseline_pct dc_expected_mv dc_expected_pct simulated_ms}
set rows {}
set failures {}
foreach rate $rates {
    foreach state $states {
        set name [format "rate%s_vtcd%d" $rate $state]
        set row [dict create rate $rate vtcd $state seconds [dict get $runs $name seconds]]
        foreach column $columns {
            if {[catch {figure $name $column} value]} {
                lappend failures $value
                break
            }
            dict set row $column $value
        }
        lappend rows $row
    }
}
if {[llength $failures] > 0} {
    foreach failure [lsort -unique $failures] {
        puts stderr "pileup: $failure"
    }
    puts stderr "pileup: [llength $failures] runs failed, doc/pileup.rst is left as it was"
    exit 1
}

# Write the table as CSV
set handle [open $csv_path w]
puts $handle [join [concat rate_hz vtcd dt_ns seed isolated_peak_mv peaking_ns $columns run_s] ,]
foreach row $rows {
    set state [dict get $row vtcd]
    set fields [list [dict get $row rate] $state [expr {$step_s * 1e9}] $seed \
                    [format %.4f [expr {$isolated($state,peak) * 1e3}]] $isolated($state,peaking)]
    foreach column $columns {
        lappend fields [dict get $row $column]
    }
    lappend fields [format %.1f [dict get $row seconds]]
    puts $handle [join $fields ,]
}
close $handle
puts "pileup: wrote $csv_path"

# Write the page
set shown_path $params_path
if {[string first $root/ $params_path] == 0} {
    set shown_path [string range $params_path [string length $root/] end]
}
set tau_t_ns [format %g [expr {$tau_t_s * 1e9}]]
set rise_ns [format %g [expr {$rise_s * 1e9}]]
set step_ns [format %g [expr {$step_s * 1e9}]]
set lines {}
lappend lines ".. Generated by make pileup from scripts/pileup.tcl. Edits here are lost on the next run." ""
lappend lines "Pile-up at rate" "===============" ""
lappend lines \
    "This page is generated by ``make pileup`` from ``scripts/pileup.tcl``. It records how" \
    "the channel's pulses pile up at rate, as the real-number model" \
    "(``model/divtail_channel.sv``) sees them. You run it outside the tests with" "" \
    "    make pileup PILEUP_PARAMS=path/to/model_params.txt" "" \
    "The params file holds one ``name = value`` line for each parameter in the table" \
    "below, in SI units, and a line ``corner = NAME``. The script writes this page and" \
    "``build/pileup/pileup.csv``, and keeps each run's log under ``build/pileup/runs``." ""
lappend lines "Pulse trains" "------------" ""
lappend lines \
    "Every detector pulse carries [regsub -all {(\d)(?=(\d{3})+$)} $charge_e {\1,}] e as the ion tail, the current of the" \
    "ngspice source ``EXP(0 I0 ts ${rise_ns}n ts ${tau_t_ns}n)``. The pulses arrive at Poisson times," \
    "drawn as exponential intervals from Icarus' ``\$random`` with seed $seed, and the same" \
    "draws are scaled to every rate. Each train starts with $lead_pulses lead-in pulses, which" \
    "fill the baseline and are not counted, and goes on for $pulses counted pulses. The" \
    "model steps every $step_ns ns, and each step receives the exact charge that the" \
    "pulses deliver within it." ""
lappend lines \
    "The isolated peak is that of a single pulse at the same time step, from" \
    "``benches/model_tb.sv``:" ""
lappend lines ".. list-table::" "   :header-rows: 1" "" \
    "   * - VTCD" "     - Isolated peak" "     - Peaking time"
foreach state $states {
    lappend lines "   * - [expr {$state ? "on" : "off"}]" \
        "     - [format %.3f [expr {$isolated($state,peak) * 1e3}]] mV" \
        "     - [format %.1f $isolated($state,peaking)] ns"
}
lappend lines ""
lappend lines \
    "A pulse's peak error is the largest output between its arrival and one" \
    "peaking time after its nominal peak, less the isolated peak, in percent of" \
    "the isolated peak. The table gives its mean and its rms (the root of the" \
    "mean square, which holds the mean as well). At the lowest rates the rms comes" \
    "almost wholly from the rare pulses that arrive within a peaking time of" \
    "another, so it depends on the seed. The baseline is the output just before" \
    "each arrival, averaged over the counted pulses." ""
lappend lines \
    "Note that H(s) passes DC with a gain of A·Rm (A·Rm_off without cancellation)," \
    "so the model's baseline holds the train's mean current times that gain. In the" \
    "channel the offset integrator (60 to 100 µs) removes this DC part, and the" \
    "model leaves the integrator out. The DC part expected at the nominal rate," \
    "rate·Q·A·Rm, is given beside the baseline so that you can take it off." ""
lappend lines "Model parameters" "----------------" ""
set source_text ""
if {[dict exists $values source]} {
    set source_text " ([dict get $values source])"
}
lappend lines \
    "The parameters were read from ``$shown_path`` at corner $corner$source_text." ""
lappend lines ".. list-table::" "   :header-rows: 1" "" \
    "   * - Parameter" "     - Value" "     - Meaning"
foreach parameter $parameters {
    lassign $parameter name bench_name scale unit description
    set value [expr {[dict get $values $name] * $scale}]
    lappend lines "   * - ``$name``" "     - [string trim "[format %.4g $value] $unit"]" "     - $description"
}
lappend lines ""
lappend lines "Results" "-------" ""
lappend lines ".. list-table::" "   :header-rows: 1" "" \
    "   * - Rate" "     - VTCD" "     - Pulses" \
    "     - Peak error, mean (%)" "     - Peak error, rms (%)" \
    "     - Baseline (mV)" "     - Baseline (% of peak)" \
    "     - DC part (mV)" "     - DC part (% of peak)"
foreach row $rows {
    lappend lines "   * - [rate_text [dict get $row rate]]" \
        "     - [expr {[dict get $row vtcd] ? "on" : "off"}]" \
        "     - [dict get $row pulses]" \
        "     - [format %.2f [dict get $row peak_error_mean_pct]]" \
        "     - [format %.2f [dict get $row peak_error_rms_pct]]" \
        "     - [format %.3f [dict get $row baseline_mv]]" \
        "     - [format %.2f [dict get $row baseline_pct]]" \
        "     - [format %.3f [dict get $row dc_expected_mv]]" \
        "     - [format %.2f [dict get $row dc_expected_pct]]"
}
lappend lines "" ".. image:: plots/pileup.png" ""
set handle [open $doc_path w]
puts -nonewline $handle [join $lines "\n"]
close $handle
puts "pileup: wrote $doc_path"
puts [format "pileup: all runs took %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
