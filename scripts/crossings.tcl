#!/usr/bin/env tclsh
# divtail block crossings

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts process_pool.tcl]
source [file join $root scripts kit_models.tcl]
set combined [kit_combined_dir]
set out_dir [file join $root build crossings]
set doc_path [file join $root doc crossings.rst]

set jobs 4
set only_benches {}
set only_crossings {}
foreach {option value} $argv {
    switch -- $option {
        --jobs {set jobs $value}
        --benches {set only_benches [split $value ,]}
        --crossings {set only_crossings [split $value ,]}
        --out {set out_dir [file normalize $value]}
        default {puts stderr "crossings: unknown option $option"; exit 2}
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 4} {
    puts stderr "crossings: --jobs takes 1 to 4"
    exit 2
}

# name process temperature supply resistors capacitors
set crossings {
    {tt             tt 27 1.80 nom  nom}
    {ff_hot_low     ff 70 1.71 nom  nom}
    {ss_lowrc_hot   ss 70 1.71 low  low}
    {ff_highrc_cold ff 0  1.89 high high}
}
set benches {bias follower shaper gain integrator buffer}
set channel_benches {noise}
set channel_figures {noise {enc_e enc_slope_e_per_pf enc_2pf_e enc_10pf_e}}

# Keep the benches and crossings asked for
# A run of a subset leaves doc/crossings.rst alone, since the page needs
# every bench at every crossing.
set partial [expr {[llength $only_benches] > 0 || [llength $only_crossings] > 0}]
foreach {kind asked known} [list bench $only_benches [concat $benches $channel_benches] \
                                crossing $only_crossings [lmap crossing $crossings {lindex $crossing 0}]] {
    foreach name $asked {
        if {$name ni $known} {
            puts stderr "crossings: no $kind $name, choose from [join $known {, }]"
            exit 2
        }
    }
}
if {[llength $only_benches] > 0} {
    set benches [lmap bench $benches {expr {$bench in $only_benches ? $bench : [continue]}}]
    set channel_benches [lmap bench $channel_benches {expr {$bench in $only_benches ? $bench : [continue]}}]
}
if {[llength $only_crossings] > 0} {
    set crossings [lmap crossing $crossings {expr {[lindex $crossing 0] in $only_crossings ? $crossing : [continue]}}]
}

# Write the model header of one crossing
proc model_header {crossing} {
    global combined
    lassign $crossing name process temperature supply resistors capacitors
    set lines [list "* crossing $name: $process, $supply V, $temperature C, res $resistors, cap $capacitors"]
    lappend lines {*}[kit_model_lines $combined $process $resistors $capacitors] ".option seed=1"
    return $lines
}

# Split a bench at its crossings mark
# Returns the kept lines, the dropped lines and the reason that the mark gives.
proc split_bench {path} {
    set handle [open $path r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    set kept {}
    set dropped {}
    set reason ""
    set state keep
    foreach line $lines {
        if {$state eq "keep" && [regexp {^\*\s*crossings:\s*stop here,\s*(?:since\s+)?(.*)$} $line -> reason]} {
            set state drop
            continue
        }
        if {$state eq "drop" && [regexp -nocase {^\s*\.endc\s*$} $line]} {
            set state keep
        }
        if {$state eq "drop"} {
            lappend dropped $line
        } else {
            lappend kept $line
        }
    }
    return [list $kept $dropped [string trimright $reason .]]
}

# Rewrite a bench for one crossing
proc crossing_deck {kept crossing} {
    global root
    lassign $crossing name process temperature supply
    set counts [dict create lib 0 temp 0 supply 0]
    set deck [list [lindex $kept 0]]
    foreach line [lrange $kept 1 end] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} {
            lappend deck {*}[model_header $crossing]
            dict incr counts lib
        } elseif {[regexp -nocase {^\s*\.temp\s} $line]} {
            lappend deck ".temp $temperature"
            dict incr counts temp
        } elseif {[regexp -nocase {^\s*\.param\s+supply\s*=} $line]} {
            lappend deck ".param supply=$supply"
            dict incr counts supply
        } elseif {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]
                  && [file pathtype $path] eq "relative"} {
            lappend deck ".include [file join $root $path]"
        } else {
            lappend deck $line
        }
    }
    dict for {key count} $counts {
        if {$count != 1} {
            error "the bench has $count [dict get {lib .lib temp .temp supply {.param supply}} $key] lines where one is replaced"
        }
    }
    return $deck
}

# Read a bench's entry in the sign-off configuration
proc signoff_bench {name} {
    global root
    set path [file join $root signoff divtail.toml]
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set entries {}
    set in_bench 0
    foreach line [concat $lines {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$in_bench} {
                lappend entries $entry
            }
            set in_bench [expr {$line eq {[[bench]]}}]
            set entry [dict create]
        } elseif {$in_bench && [regexp {^(\w+)\s*=\s*"(.*)"$} $line -> key value]} {
            dict set entry $key $value
        }
    }
    foreach entry $entries {
        if {[dict exists $entry name] && [dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "no bench $name in $path"
}

# Rewrite a channel bench for one crossing
# A channel bench leaves its models, temperature, supply and cells to signoff,
# so the crossing's header and the schematic netlists go after its title.
proc channel_deck {path crossing} {
    global root
    lassign $crossing name process temperature supply
    set handle [open $path r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    set deck [list [lindex $lines 0]]
    lappend deck {*}[model_header $crossing] ".temp $temperature" ".param vdd=$supply"
    foreach cell [lsort [glob -directory [file join $root build cells] divtail_*.spice]] {
        lappend deck ".include $cell"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]
            && [file pathtype $path] eq "relative"} {
            lappend deck ".include [file join $root $path]"
        } else {
            lappend deck $line
        }
    }
    return $deck
}

# List the figures that control lines print
proc printed_names {lines} {
    set names {}
    foreach line $lines {
        if {[regexp -nocase {^\s*print\s+(.*)$} $line -> words]} {
            foreach word [regexp -all -inline {\S+} $words] {
                if {[regexp {^[A-Za-z_]\w*$} $word] && [string tolower $word] ne "all"} {
                    lappend names [string tolower $word]
                }
            }
        } elseif {[regexp -nocase {^\s*echo\s+"?([A-Za-z_][\w$&]*)\s+=\s} $line -> word]} {
            lappend names [regsub -all {\$&?(\w+)} [string tolower $word] {<\1>}]
        }
    }
    return $names
}

# Trace which measures each printed figure rests on
proc figure_measures {lines} {
    set vectors [dict create]
    set variables [dict create]
    set figures [dict create]
    set control 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.control} $line]} {
            set control 1
            continue
        }
        if {!$control || [regexp {^\s*\*} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set command [string tolower [lindex $words 0]]
        set measures [line_measures $line $vectors $variables]
        switch -- $command {
            let {
                if {[regexp -nocase {^\s*let\s+([A-Za-z_]\w*)\s*=} $line -> target]} {
                    dict set vectors [string tolower $target] $measures
                }
            }
            meas - measure {
                set target [string tolower [lindex $words 2]]
                dict set vectors $target [lsort -unique [concat $measures [list $target]]]
            }
            set {
                if {[regexp -nocase {^\s*set\s+([A-Za-z_]\w*)\s*=} $line -> target]} {
                    dict set variables [string tolower $target] $measures
                }
            }
            print {
                foreach name [printed_names [list $line]] {
                    dict set figures $name [expr {[dict exists $vectors $name] ? [dict get $vectors $name] : {}}]
                }
            }
            echo {
                foreach name [printed_names [list $line]] {
                    dict set figures $name $measures
                }
            }
        }
    }
    return $figures
}

# Collect the measures behind the names that one line reads
proc line_measures {line vectors variables} {
    set measures {}
    foreach {match name} [regexp -all -inline {\$([A-Za-z_]\w*)} $line] {
        set name [string tolower $name]
        if {[dict exists $variables $name]} {
            lappend measures {*}[dict get $variables $name]
        }
    }
    set body [regsub {^\s*\S+\s+\S+} $line ""]
    foreach name [regexp -all -inline {[A-Za-z_]\w*} $body] {
        set name [string tolower $name]
        if {[dict exists $vectors $name]} {
            lappend measures {*}[dict get $vectors $name]
        }
    }
    return [lsort -unique $measures]
}

# Read the figures and failures of one run's log
proc read_log {log_path status measures_of} {
    set result [dict create figures {} failures {}]
    if {![file exists $log_path]} {
        dict set result run_failure "ngspice wrote no log"
        return $result
    }
    set handle [open $log_path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set values [dict create]
    set failed_measures [dict create]
    set taint ""
    set first_error ""
    foreach line $lines {
        set line [string trimright $line]
        if {[regexp {^([A-Za-z_]\w*) = (\S*)$} $line -> name value]} {
            set name [string tolower $name]
            if {[dict exists $measures_of $name]} {
                dict lappend values $name [list $value $taint]
            }
            continue
        }
        if {[regexp -nocase {^\s*meas(?:ure)?\s+\S+\s+(\S+)\s.*failed!} $line -> name]} {
            dict set failed_measures [string tolower $name] 1
            continue
        }
        if {[regexp {^Error: measure\s+(\S+)} $line -> name]} {
            dict set failed_measures [string tolower $name] 1
            continue
        }
        if {[regexp -nocase {simulation\(s\) aborted|timestep too small|singular matrix|no convergence|iteration limit} $line]} {
            if {$taint eq ""} {
                set taint [string trim $line]
            }
            continue
        }

        # A failed operating point falls back to a transient one without an error.
        if {[string match "Note: Transient op started*" $line]} {
            if {$taint eq ""} {
                set taint "the operating point fell back to a transient one"
            }
            continue
        }
        if {[regexp {vector \S+ is not available|^Error: RHS ".*" invalid|^Error: \S+: no such (variable|vector)} $line]} {
            if {$first_error eq ""} {
                set first_error [string trim $line]
            }
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            if {$first_error eq ""} {
                set first_error [string trim $line]
            }
            if {$taint eq ""} {
                set taint [string trim $line]
            }
        }
    }
    if {$status ne ""} {
        dict set result run_failure [expr {$first_error ne "" ? "$status, $first_error" : $status}]
    } elseif {[dict size $values] == 0} {
        dict set result run_failure [expr {$first_error ne "" ? $first_error : "ngspice printed no figure"}]
    }

    dict for {name measures} $measures_of {
        set failed {}
        foreach measure $measures {
            if {[dict exists $failed_measures $measure]} {
                lappend failed $measure
            }
        }
        if {![dict exists $values $name]} {
            set reason "not printed"
            if {[llength $failed] > 0} {
                set reason "measure [join $failed {, }] failed"
            } elseif {$first_error ne ""} {
                append reason " ($first_error)"
            }
            dict set result failures $name $reason
            continue
        }
        set printings [dict get $values $name]
        lassign [lindex $printings end] value taint
        if {[llength [lsort -unique [lmap printing $printings {lindex $printing 0}]]] > 1} {
            dict set result failures $name "printed [llength $printings] times with different values"
        } elseif {[llength $failed] > 0} {
            dict set result failures $name "measure [join $failed {, }] failed"
        } elseif {$taint ne ""} {
            dict set result failures $name "printed after \"$taint\""
        } elseif {![string is double -strict $value] || [string match -nocase *nan* $value]
                  || [string match -nocase *inf* $value]} {
            dict set result failures $name "printed \"$value\""
        } else {
            dict set result figures $name $value
        }
    }
    return $result
}

# Write a run's deck and its .spiceinit
# The runs go without ngbehavior=hsa, as benches are run by hand, because
# under it the integrator's open-loop sweep steps gmin at every point and
# takes about 1000 s instead of 30 s.
proc write_run {dir bench deck} {
    set handle [open [file join $dir $bench.sp] w]
    puts $handle [join $deck "\n"]
    close $handle
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck"
    close $handle
}

# Start one run in its own folder
proc start_run {run} {
    global root runs done
    lassign $run crossing bench
    set dir [dict get $runs $run dir]
    dict set runs $run start [clock milliseconds]
    set command [list stdbuf -oL ngspice -b $bench.sp]

    # Run the post step from the project's root, with SIGNOFF_DIR set as signoff sets it
    if {[dict exists $runs $run post]} {
        set command [list sh -c "$command && cd '$root' && SIGNOFF_DIR='$dir' [dict get $runs $run post]"]
    }
    set failure [pool_spawn $dir $command [list finish_run $run]]
    if {$failure ne ""} {
        dict set runs $run result [dict create figures {} failures {} run_failure "ngspice did not start: $failure"]
        incr done
        puts "crossings: $crossing/$bench did not start: $failure"
        return
    }
    puts "crossings: $crossing/$bench started"
}

# Close a run when ngspice exits, then start the next
proc finish_run {run pipe log} {
    global runs done total
    set status [pool_drain $pipe $log [expr {[dict exists $runs $run post] ? "ngspice or its post step" : "ngspice"}]]
    if {$status eq "running"} {
        return
    }
    lassign $run crossing bench
    set dir [dict get $runs $run dir]
    set result [read_log [file join $dir run.log] $status [dict get $runs $run measures]]
    dict set runs $run result $result
    set seconds [expr {([clock milliseconds] - [dict get $runs $run start]) / 1000.0}]
    set failures [dict size [dict get $result failures]]
    set figures [dict size [dict get $result figures]]
    set note ""
    if {[dict exists $result run_failure]} {
        set note ", run failed: [dict get $result run_failure]"
    }
    puts [format "crossings: %s/%s done in %.0f s, %d figures, %d failed%s (%d of %d)" \
              $crossing $bench $seconds $figures $failures $note [expr {$done + 1}] $total]
    pool_done
}

# Format one table cell
proc cell_text {result name} {
    if {[dict exists $result run_failure]} {
        return "failed: [dict get $result run_failure]"
    }
    if {[dict exists $result failures $name]} {
        return "failed: [dict get $result failures $name]"
    }
    return [format %.4g [dict get $result figures $name]]
}

# Return the rows of a bench's figure table, one column for each crossing
proc figure_table {bench figures crossings} {
    global runs
    set rows [list ".. list-table::" "   :header-rows: 1" "" "   * - Figure"]
    foreach crossing $crossings {
        lappend rows "     - $crossing"
    }
    foreach name $figures {
        lappend rows "   * - ``$name``"
        foreach crossing $crossings {
            lappend rows "     - [cell_text [dict get $runs [list $crossing $bench] result] $name]"
        }
    }
    return $rows
}

proc figure_value {bench crossing name} {
    global runs
    set result [dict get $runs [list $crossing $bench] result]
    if {[dict exists $result run_failure] || ![dict exists $result figures $name]} {
        return ""
    }
    return [dict get $result figures $name]
}

# Screen the figures against tt
# Figures that sit near zero at tt are kept out of the ratio test, since any
# small shift makes a large ratio there.
set residues {*offset* out_dc_current_na peaking_db in_level_mv}
set ratio_limit 3.0
set bias_limit 0.10
set phase_limit 45.0

proc screen {} {
    global benches channel_benches crossings bench_info residues ratio_limit bias_limit phase_limit runs
    set findings {}
    set worst [dict create margin {} bias {} phase {}]
    set failures [dict create]
    foreach bench [concat $benches $channel_benches] {
        foreach crossing [lmap crossing $crossings {lindex $crossing 0}] {
            set result [dict get $runs [list $crossing $bench] result]
            if {[dict exists $result run_failure]} {
                dict lappend failures [list $bench "the run" [dict get $result run_failure]] $crossing
            }
        }
        foreach name [dict get $bench_info $bench names] {
            set reference [figure_value $bench tt $name]
            foreach crossing [lmap crossing $crossings {lindex $crossing 0}] {
                set result [dict get $runs [list $crossing $bench] result]
                if {[dict exists $result run_failure]} {
                    continue
                }
                if {[dict exists $result failures $name]} {
                    dict lappend failures [list $bench ``$name`` [dict get $result failures $name]] $crossing
                    continue
                }
                set value [figure_value $bench $crossing $name]
                set shown [format %.4g $value]
                if {[string match margin_* $name]} {
                    if {$value < 0} {
                        set at_tt [expr {$reference eq "" ? "" : " (tt: [format %.4g $reference] V)"}]
                        lappend findings "$bench: ``$name`` is $shown V at $crossing$at_tt, so that device is out of saturation."
                    } elseif {[dict get $worst margin] eq "" || $value < [lindex [dict get $worst margin] 0]} {
                        dict set worst margin [list $value $bench $name $crossing]
                    }
                }
                if {$crossing eq "tt" || $reference eq "" || $reference == 0} {
                    continue
                }
                set ratio [expr {$value / $reference}]
                if {$bench eq "bias" && [string match ib_* $name]} {
                    set deviation [expr {abs($ratio - 1)}]
                    if {$deviation > $bias_limit} {
                        lappend findings [format "%s: ``%s`` is %s at %s, %.0f%% off its tt value of %.4g." \
                                              $bench $name $shown $crossing [expr {100 * $deviation}] $reference]
                    } elseif {[dict get $worst bias] eq "" || $deviation > [lindex [dict get $worst bias] 0]} {
                        dict set worst bias [list $deviation $bench $name $crossing]
                    }
                }
                if {[string match *pm_deg $name] || [string match *phase_margin* $name]} {
                    if {$value < $phase_limit} {
                        lappend findings "$bench: ``$name`` is $shown degrees at $crossing (tt: [format %.4g $reference]), a loop with almost no margin."
                    } elseif {[dict get $worst phase] eq "" || $value < [lindex [dict get $worst phase] 0]} {
                        dict set worst phase [list $value $bench $name $crossing]
                    }
                }
                set skip 0
                foreach pattern $residues {
                    if {[string match $pattern $name]} {
                        set skip 1
                    }
                }
                if {!$skip && ![string match margin_* $name] && (abs($ratio) > $ratio_limit || abs($ratio) < 1.0 / $ratio_limit)} {
                    lappend findings [format "%s: ``%s`` is %s at %s, %.3g times its tt value of %.4g." \
                                          $bench $name $shown $crossing $ratio $reference]
                }
            }
        }
    }

    # Give each failure once, with the crossings where it happened
    set failed {}
    dict for {key where} $failures {
        lassign $key bench what reason
        set at [expr {[llength $where] == [llength $crossings] ? "every crossing" : [join $where ", "]}]
        lappend failed "$bench: $what failed at $at ($reason)."
    }
    return [list [concat $failed $findings] $worst]
}

# Wrap a paragraph into lines
proc wrap {paragraph {width 78}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $paragraph] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

# Write doc/crossings.rst
proc write_doc {path} {
    global benches channel_benches crossings bench_info runs ratio_limit bias_limit phase_limit
    set names [lmap crossing $crossings {lindex $crossing 0}]
    set text {}
    lappend text ".. Generated by make crossings from scripts/crossings.tcl. Edits here are lost on the next run." ""
    lappend text "Block crossings" "===============" ""
    lappend text "This page is generated by ``make crossings`` from ``scripts/crossings.tcl``." ""
    lappend text {*}[wrap "Each block of the channel has a short bench of its own in ``benches/blocks``. The sign-off corners move process, supply, temperature and the passives together, so they never put a fast process at a low supply and a high temperature, or set the transistors against the passives (a slow process with low resistors and capacitors, a fast one with high ones). The crossings below are those cases, taken from the specification's ranges. Each block bench is run once at each of them, and once at tt as the reference. The channel's noise bench is run at the same crossings, for the ENC of the whole channel."] ""
    lappend text ".. list-table::" "   :header-rows: 1" "" \
        "   * - Crossing" "     - Process" "     - Temperature" "     - VDD" "     - Resistors and capacitors"
    foreach crossing $crossings {
        lassign $crossing name process temperature supply resistors capacitors
        set passives [dict get {nom nominal low low high high} $resistors]
        lappend text "   * - $name" "     - $process" "     - $temperature \u00b0C" "     - $supply V" "     - $passives"
    }
    lappend text ""
    lappend text "The figures come from the schematic netlists that ``make netlist`` writes to" \
        "``build/cells``, simulated in ngspice with no layout extracted. Each run uses" \
        "the bench as it stands, with its model library, temperature and supply" \
        "replaced by those of the crossing. The model header is the one that" \
        "``signoff`` writes for its own corners, with mismatch off and the seed fixed." \
        "The decks and logs stay in ``build/crossings/<crossing>/<bench>``." \
        "A figure that could not be taken is written as failed, with its reason." \
        "Where a figure has a unit, its name ends in it (``_ua`` for \u00b5A, ``_mohm`` for M\u03a9)." ""

    foreach bench $benches {
        set info [dict get $bench_info $bench]
        set title "[string toupper [string index $bench 0]][string range $bench 1 end]"
        lappend text $title [string repeat "-" [string length $title]] ""
        lappend text "Bench ``benches/blocks/$bench.sp``, cell ``divtail_$bench``." ""
        lappend text {*}[figure_table $bench [dict get $info names] $names]
        if {[llength [dict get $info names]] == 0} {
            lappend text "   * - no figure"
            foreach crossing $names {
                set result [dict get $runs [list $crossing $bench] result]
                lappend text "     - failed: [expr {[dict exists $result run_failure] ? [dict get $result run_failure] : {the bench prints no figure}}]"
            }
        }
        set extra [lmap name [dict get $info dropped] {
            expr {$name in [dict get $info names] ? [continue] : $name}
        }]
        foreach name $extra {
            lappend text "   * - ``$name``"
            foreach crossing $names {
                lappend text "     - left out"
            }
        }
        lappend text ""
        if {[llength [dict get $info dropped]] > 0} {
            set listed [join [lmap name [dict get $info dropped] {string cat ``$name``}] ", "]
            set reason [regsub {^the lines below} [dict get $info reason] "they"]
            set again [expr {[llength $extra] == 0 ? " again" : ""}]
            lappend text {*}[wrap "The lines after the bench's ``crossings`` mark are left out at the crossings, because $reason. They print $listed$again."] ""
        }
    }

    foreach bench $channel_benches {
        set info [dict get $bench_info $bench]
        lappend text "Channel noise" "-------------" ""
        lappend text {*}[wrap "Bench ``[dict get $info deck]`` runs the whole channel. Its ENC step ``[dict get $info post]`` then reads the pulses and noise spectra in the run's folder, as it does under signoff. ``enc_e`` is the ENC at 5 pF, the figure that the specification limits, and ``enc_slope_e_per_pf`` is the steepest rise of ENC between neighbouring detector capacitances. Note that these runs use the schematic netlists of every cell, the follower and the shaper included, because the extracted core is only simulated inside signoff."] ""
        lappend text {*}[figure_table $bench [dict get $info names] $names]
        lappend text ""
    }

    lassign [screen] findings worst
    lappend text "Findings" "--------" ""
    lappend text [format "A figure is listed here when it failed, when a saturation margin is below zero,\nwhen a bias current is more than %.0f%% off its tt value, when a loop has less\nthan %.0f degrees of phase margin, or when a figure is more than %g times or less\nthan 1/%g of its tt value. The last test leaves out the figures that sit near\nzero at tt (offsets, the follower's output current and the peaking in dB)." \
                      [expr {100 * $bias_limit}] $phase_limit $ratio_limit $ratio_limit] ""
    if {[llength $findings] == 0} {
        lappend text "No figure is listed." ""
    }
    foreach finding $findings {
        set lines [wrap $finding 76]
        lappend text "- [lindex $lines 0]"
        foreach line [lrange $lines 1 end] {
            lappend text "  $line"
        }
    }
    if {[llength $findings] > 0} {
        lappend text ""
    }
    set others {}
    if {[dict get $worst margin] ne ""} {
        lassign [dict get $worst margin] value bench name crossing
        lappend others [format "the smallest positive saturation margin is %.3g V (%s ``%s`` at %s)" $value $bench $name $crossing]
    }
    if {[dict get $worst bias] ne ""} {
        lassign [dict get $worst bias] value bench name crossing
        lappend others [format "the largest bias-current shift within the limit is %.1f%% (``%s`` at %s)" [expr {100 * $value}] $name $crossing]
    }
    if {[dict get $worst phase] ne ""} {
        lassign [dict get $worst phase] value bench name crossing
        lappend others [format "the smallest phase margin is %.3g degrees (%s ``%s`` at %s)" $value $bench $name $crossing]
    }
    if {[llength $others] > 0} {
        set others [expr {[llength $others] > 1 ? "[join [lrange $others 0 end-1] {, }] and [lindex $others end]" : [lindex $others 0]}]
        lappend text {*}[wrap "Among the figures not listed, $others."] ""
    }

    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle [join $text "\n"]
    close $handle
}

# Write the decks
puts "crossings: writing decks under $out_dir"
file delete -force $out_dir
set runs [dict create]
set queue {}
set bench_info [dict create]

# Queue the channel's noise runs first, then the integrator's, since they are the longest.
foreach bench $channel_benches {
    set read_error ""
    if {[catch {signoff_bench $bench} entry]} {
        set read_error "bench not read: $entry"
        puts "crossings: $read_error"
        set entry [dict create deck "" post ""]
    }
    set names [dict get $channel_figures $bench]
    set measures [dict create]
    foreach name $names {
        dict set measures $name {}
    }
    dict set bench_info $bench [dict create names $names dropped {} reason "" \
                                    deck [dict get $entry deck] post [dict get $entry post]]
    foreach crossing $crossings {
        set name [lindex $crossing 0]
        set dir [file join $out_dir $name $bench]
        file mkdir $dir
        set run [list $name $bench]
        dict set runs $run [dict create dir $dir measures $measures post [dict get $entry post]]
        if {$read_error ne ""} {
            dict set runs $run result [dict create figures {} failures {} run_failure $read_error]
            continue
        }
        if {[catch {channel_deck [file join $root [dict get $entry deck]] $crossing} deck]} {
            puts "crossings: $name/$bench not written: $deck"
            dict set runs $run result [dict create figures {} failures {} run_failure "deck not written: $deck"]
            continue
        }
        write_run $dir $bench $deck
        lappend queue $run
    }
}
foreach bench [concat [lsearch -all -inline -exact $benches integrator] [lsearch -all -inline -not -exact $benches integrator]] {
    set read_error ""
    if {[catch {split_bench [file join $root benches blocks $bench.sp]} split]} {
        set read_error "bench not read: $split"
        puts "crossings: $read_error"
        set split [list {} {} ""]
    }
    lassign $split kept dropped reason
    set measures [figure_measures $kept]
    set names [printed_names $kept]
    dict set bench_info $bench [dict create names $names dropped [lsort -unique [printed_names $dropped]] reason $reason]
    foreach crossing $crossings {
        set name [lindex $crossing 0]
        set dir [file join $out_dir $name $bench]
        file mkdir $dir
        set run [list $name $bench]
        dict set runs $run [dict create dir $dir measures $measures]
        if {$read_error ne ""} {
            dict set runs $run result [dict create figures {} failures {} run_failure $read_error]
            continue
        }
        if {[catch {crossing_deck $kept $crossing} deck]} {
            puts "crossings: $name/$bench not written: $deck"
            dict set runs $run result [dict create figures {} failures {} run_failure "deck not written: $deck"]
            continue
        }
        write_run $dir $bench $deck
        lappend queue $run
    }
}

# Run ngspice
set start [clock seconds]
puts "crossings: [llength $queue] runs, $jobs at a time"
pool_run $queue
puts "crossings: runs took [expr {[clock seconds] - $start}] s"

# Keep every figure as CSV for later reading
set handle [open [file join $out_dir figures.csv] w]
puts $handle "bench,figure,[join [lmap crossing $crossings {lindex $crossing 0}] ,]"
foreach bench [concat $benches $channel_benches] {
    foreach name [dict get $bench_info $bench names] {
        set row [list $bench $name]
        foreach crossing $crossings {
            lappend row "\"[cell_text [dict get $runs [list [lindex $crossing 0] $bench] result] $name]\""
        }
        puts $handle [join $row ,]
    }
}
close $handle

if {$partial} {
    puts "crossings: wrote [file join $out_dir figures.csv], and left [file tail $doc_path] as it was since only part was run"
} else {
    write_doc $doc_path
    puts "crossings: wrote [file tail $doc_path] and [file join $out_dir figures.csv]"
}
