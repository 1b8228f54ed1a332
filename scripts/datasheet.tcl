#!/usr/bin/env tclsh
# divtail datasheet results

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set configs {signoff/divtail.toml signoff/divtail_core.toml}
set doc_path [file join $root doc datasheet_results.rst]
set core_cells {divtail_follower divtail_shaper}
set unit_text [list us "\u00b5s" uA "\u00b5A"]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/datasheet.tcl BUILD_SIGNOFF_DIR RUN_TEXT"
    exit 2
}
lassign $argv run_dir run_text
set run_dir [file normalize $run_dir]

proc fail {message} {
    puts stderr "datasheet: error: $message"
    exit 1
}

proc read_text {path} {
    set handle [open $path r]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

# Read one TOML value
# Strings lose their quotes and arrays become lists of their quoted items.
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"} $text -> string]} {
        return $string
    }
    if {[string index $text 0] eq "\["} {
        set items {}
        foreach {match item} [regexp -all -inline {"([^"]*)"} $text] {
            lappend items $item
        }
        return $items
    }
    regsub {\s*#.*$} $text {} text
    return $text
}

# Collect the tables of one TOML file and the files it includes
# Each table is a dict of its keys plus "table" (its header), "file" and "line".
proc read_tables {path} {
    global root
    set tables {}
    set current {}
    set includes {}
    set number 0
    foreach line [split [read_text [file join $root $path]] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> header]} {
            if {$current ne {}} {
                lappend tables $current
            }
            set current [dict create table $header file $path line $number]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$current eq {}} {
            if {$key eq "include"} {
                lappend includes [toml_value $value]
            }
            continue
        }
        dict set current $key [toml_value $value]
    }
    if {$current ne {}} {
        lappend tables $current
    }
    set result {}
    foreach include $includes {
        lappend result {*}[read_tables $include]
    }
    return [concat $result $tables]
}

# Format a figure to about four significant digits
proc figure_text {value} {
    if {$value == 0} {
        return 0
    }
    set digits [expr {3 - int(floor(log10(abs($value))))}]
    if {$digits < 0} {
        set digits 0
    }
    return [format "%.${digits}f" $value]
}

# Write a limit as the table shows it
proc limit_text {spec} {
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    if {$has_min && $has_max} {
        return "[dict get $spec min] to [dict get $spec max]"
    } elseif {$has_min} {
        return "at least [dict get $spec min]"
    } elseif {$has_max} {
        return "at most [dict get $spec max]"
    }
    return ""
}

# Measure the margin to the nearer limit, negative outside
proc margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    if {$margins eq {}} {
        return 0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Read the limits
set specs {}
set corners {}
set spec_by_row [dict create]
set typical ""
foreach config $configs {
    set name [file rootname [file tail $config]]
    set count 0
    foreach table [read_tables $config] {
        switch -- [dict get $table table] {
            corner {
                set corner [dict get $table name]
                if {[lsearch -exact $corners $corner] < 0} {
                    lappend corners $corner
                }
                if {$typical eq "" && [dict exists $table process] && [dict get $table process] eq "tt"} {
                    set typical $corner
                }
            }
            spec {
                if {![dict exists $table name]} {
                    fail "[dict get $table file] line [dict get $table line]: a \[\[spec\]\] with no name"
                }
                set row [dict get $table name]
                if {[dict exists $spec_by_row $row]} {
                    fail "row $row is defined twice"
                }
                dict set table config $name
                dict set spec_by_row $row $table
                lappend specs $table
                incr count
            }
        }
    }
    puts "datasheet: $config and its limits hold $count [expr {$count == 1 ? "row" : "rows"}]"
}
if {$corners eq {}} {
    fail "no \[\[corner\]\] in [join $configs {, }]"
}
puts "datasheet: corners [join $corners {, }]"

# Read the values of each run
set values [dict create]
set sources [dict create]
set statuses [dict create]
foreach config $configs {
    set name [file rootname [file tail $config]]
    set csv [file join $run_dir $name spec values.csv]
    if {![file exists $csv]} {
        if {$name eq "divtail"} {
            fail "no $csv"
        }
        puts "datasheet: no values.csv for $name, its rows stand as not measured"
        continue
    }

    # Name the cells that the run simulated from their layout
    # The values' netlist column reads schematic for the whole channel even
    # with the core extracted, so the run's own netlist folder decides.
    set extracted {}
    foreach path [lsort [glob -nocomplain -directory [file join $run_dir $name netlists] *.spice]] {
        set cell [file rootname [file tail $path]]
        if {![string match *.schematic $cell]} {
            lappend extracted $cell
        }
    }
    if {$extracted eq {}} {
        dict set sources $name schematic
    } elseif {[lsort $extracted] eq [lsort $core_cells]} {
        dict set sources $name "core extracted, other cells schematic"
    } else {
        dict set sources $name "[join $extracted {, }] extracted, other cells schematic"
    }
    puts "datasheet: $name extracted: [expr {$extracted eq {} ? {none} : [join $extracted {, }]}]"

    # Read every line, and stop at one that does not parse
    set lines [split [string trimright [read_text $csv] "\n"] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$csv line 1: header is not row,where,value,unit,netlist"
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set place "$csv line $number"
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$place: [llength $fields] fields in \"$line\""
        }
        lassign $fields row where value unit netlist
        if {![dict exists $spec_by_row $row]} {
            fail "$place: row $row has no \[\[spec\]\]"
        }
        set spec [dict get $spec_by_row $row]
        if {[dict get $spec config] ne $name} {
            fail "$place: row $row belongs to [dict get $spec config], not $name"
        }
        set sample ""
        if {![regexp {^([A-Za-z0-9_]+)(?: sample ([0-9]+))?$} $where -> corner sample]} {
            fail "$place: cannot read where \"$where\""
        }
        if {[lsearch -exact $corners $corner] < 0} {
            fail "$place: unknown corner $corner"
        }
        if {![string is double -strict $value]} {
            fail "$place: value \"$value\" is not a number"
        }
        if {$netlist eq ""} {
            fail "$place: no netlist"
        }
        if {[dict exists $spec unit] && [dict get $spec unit] ne $unit} {
            fail "$place: unit $unit, the limits give [dict get $spec unit]"
        }
        if {[dict exists $values $row $corner $sample]} {
            fail "$place: $row at $where is given twice"
        }
        dict set values $row $corner $sample $value
    }
    puts "datasheet: [expr {$number - 1}] values from $csv"

    # Take each row's status from the sign-off's own report
    set report_path [file join $run_dir $name report.json]
    if {![file exists $report_path]} {
        fail "no $report_path"
    }
    set report [json::json2dict [read_text $report_path]]
    if {![dict exists $report checks spec items]} {
        fail "$report_path: no spec items"
    }
    foreach item [dict get $report checks spec items] {
        dict set statuses [dict get $item name] [expr {[dict get $item status] eq "pass" ? "met" : "missed"}]
    }
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\w+), (met|missed)} $note -> row status]} {
            dict set statuses $row "$status (stretch)"
        }
    }
}

# Build the table lines
set header [list Row Limit Unit {*}$corners Status Source]
set table {}
set missed 0
foreach spec $specs {
    set row [dict get $spec name]
    set config [dict get $spec config]
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    if {[dict exists $unit_text $unit]} {
        set unit [dict get $unit_text $unit]
    }
    # Name the netlists behind the row
    set bench [lindex [split [dict get $spec figure] .] 0]
    if {$bench eq "model"} {
        set source model
    } elseif {[dict exists $sources $config]} {
        set source [dict get $sources $config]
    } else {
        set source ""
    }

    # Give a row with samples the typical corner alone unless it names its corners
    set row_corners $corners
    if {[dict exists $spec corners]} {
        set row_corners [dict get $spec corners]
    } elseif {[dict exists $spec samples]} {
        set row_corners [list $typical]
    }

    # Take each corner's value, or its worst sample
    set cells {}
    foreach corner $corners {
        if {![dict exists $values $row $corner]} {
            if {[lsearch -exact $row_corners $corner] >= 0 && [dict exists $values $row]} {
                lappend cells "not measured"
            } else {
                lappend cells ""
            }
            continue
        }
        set least ""
        dict for {sample value} [dict get $values $row $corner] {
            set value_margin [margin $spec $value]
            if {$least eq "" || $value_margin < $least} {
                set least $value_margin
                set worst_sample $sample
                set worst_value $value
            }
        }
        set text [figure_text $worst_value]
        if {$worst_sample ne ""} {
            append text ", sample $worst_sample"
        }
        lappend cells $text
    }

    # Give the sign-off's own status of the row
    if {![dict exists $statuses $row]} {
        set status "not measured"
    } else {
        set status [dict get $statuses $row]
        if {$status eq "missed"} {
            incr missed
            if {[dict exists $spec out_of_reach]} {
                append status ", out of reach"
            }
        }
    }
    lappend table [list "``$row``" [limit_text $spec] $unit {*}$cells $status $source]
}
puts "datasheet: [llength $table] rows, $missed missed"

# Write the generated page
set lines [list "Generated by ``scripts/datasheet.tcl`` from the run of $run_text." ""]
lappend lines ".. list-table::" "   :header-rows: 1" ""
foreach line [linsert $table 0 $header] {
    set first 1
    foreach cell $line {
        set mark [expr {$first ? "   * -" : "     -"}]
        lappend lines [string trimright "$mark $cell"]
        set first 0
    }
}
set handle [open $doc_path w]
fconfigure $handle -encoding utf-8
puts $handle [join $lines "\n"]
close $handle
puts "datasheet: wrote [file join doc datasheet_results.rst]"

# Tabulate the model's parameters as bench model fitted them
set model_rows {
    a          A          ""       1
    rm_ohm     Rm         "k\u03a9" 1e-3
    tau_in_s   \u03c4in    ns       1e9
    tau_s_s    \u03c4s     ns       1e9
    q          Q          ""       1
    tau_tc_s   \u03c4tc    ns       1e9
    tau_g_s    \u03c4g     ns       1e9
    tau_l_s    \u03c4L     ns       1e9
    rm_off_ohm Rm_off     "k\u03a9" 1e-3
    tau_off_s  \u03c4off   ns       1e9
}
set model_values [dict create]
foreach corner $corners {
    set path [file join $run_dir divtail spec model $corner model_params.txt]
    if {![file exists $path]} {
        fail "no $path"
    }
    foreach line [split [string trim [read_text $path]] "\n"] {
        if {![regexp {^(\w+) = (.+)$} $line -> name value]} {
            fail "$path: cannot read \"$line\""
        }
        dict set model_values $corner $name $value
    }
}
set lines [list "Generated by ``scripts/datasheet.tcl`` from the run of $run_text." ""]
lappend lines ".. list-table::" "   :header-rows: 1" ""
lappend lines "   * - Parameter" "     - Unit"
foreach corner $corners {
    lappend lines "     - $corner"
}
foreach {name label unit scale} $model_rows {
    lappend lines "   * - $label"
    lappend lines [string trimright "     - $unit"]
    foreach corner $corners {
        if {![dict exists $model_values $corner $name]} {
            fail "no $name at $corner"
        }
        set value [dict get $model_values $corner $name]
        if {![string is double -strict $value]} {
            fail "$name at $corner is not a number: $value"
        }
        lappend lines "     - [figure_text [expr {$value * $scale}]]"
    }
}
set handle [open [file join $root doc datasheet_model.rst] w]
fconfigure $handle -encoding utf-8
puts $handle [join $lines "\n"]
close $handle
puts "datasheet: wrote [file join doc datasheet_model.rst]"
