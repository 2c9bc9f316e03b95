# Kit comparison

package require math::statistics
package require csv

namespace eval roleak::compare {
    # Reports land here; tests point it at a scratch folder
    variable reports [file join [roleak::home] reports]
}

# Load a record and require its keys
proc roleak::compare::load {path args} {
    set record [roleak::load_record $path]
    foreach key $args {
        if {![dict exists $record $key]} {
            roleak::fail "$path: no $key in the record"
        }
    }
    return $record
}

# Load the records of one cell at one corner
proc roleak::compare::records {corner cell} {
    set files [dict create \
        view [roleak::build views $corner $cell.dict] \
        leak [roleak::build meas $corner $cell.leak] \
        cap  [roleak::build meas $corner $cell.cap]]
    set view [load [dict get $files view] name inputs outputs shipped_leakage shipped_capacitance]
    set leak [load [dict get $files leak] cell corner key states]
    set cap  [load [dict get $files cap] cell corner pins]
    foreach {part record name} [list view $view name leak $leak cell cap $cap cell] {
        if {[dict get $record $name] ne $cell} {
            roleak::fail "[dict get $files $part]: holds [dict get $record $name], not $cell"
        }
    }
    foreach part {leak cap} record [list $leak $cap] {
        if {[dict get $record corner] ne $corner} {
            roleak::fail "[dict get $files $part]: measured at [dict get $record corner], not $corner"
        }
    }
    foreach state [dict get $leak states] {
        foreach key {index vector when class power power_vpwr power_vpb} {
            if {![dict exists $state $key]} {
                roleak::fail "[dict get $files leak]: a state has no $key"
            }
        }
    }
    return [dict create view $view leak $leak cap $cap files $files]
}

proc roleak::compare::median {values} {
    if {![llength $values]} {
        roleak::fail "median of no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            roleak::fail "median: $value is not a number"
        }
    }
    return [math::statistics::median $values]
}

# Pair each measured state with the one shipped leakage_power whose when it satisfies
proc roleak::compare::match {cell states shipped} {
    set paired [dict create]
    foreach entry $shipped {
        set when [dict get $entry when]
        set hits {}
        foreach state $states {
            if {[roleak::logic::satisfies $when [dict get $state vector]]} {
                lappend hits $state
            }
        }
        if {[llength $hits] == 0} {
            roleak::fail "$cell: shipped when \"$when\" matches no state"
        }
        if {[llength $hits] > 1} {
            set names [lmap state $hits {dict get $state when}]
            roleak::fail "$cell: shipped when \"$when\" matches [llength $hits] states ([join $names {, }])"
        }
        set state [lindex $hits 0]
        set index [dict get $state index]
        if {[dict exists $paired $index]} {
            roleak::fail "$cell: state [dict get $state when] matches two shipped whens\
                (\"[dict get $paired $index when]\" and \"$when\")"
        }
        dict set paired $index $entry
    }
    foreach state $states {
        if {![dict exists $paired [dict get $state index]]} {
            roleak::fail "$cell: state [dict get $state when] has no shipped leakage_power"
        }
    }
    return $paired
}

# Work out the per-state errors and the kit median of one cell
proc roleak::compare::cell {cell states shipped} {
    set paired [match $cell $states $shipped]
    set rows {}
    set sizes {}
    foreach state $states {
        set reference [dict get $paired [dict get $state index] value]
        if {![string is double -strict $reference] || $reference <= 0} {
            roleak::fail "$cell: shipped leakage of [dict get $state when] is $reference"
        }
        set measured [dict get $state power]
        set error [expr {($measured - $reference) / $reference}]
        lappend sizes [expr {abs($error)}]
        lappend rows [dict create index [dict get $state index] when [dict get $state when] \
            class [dict get $state class] measured $measured shipped $reference error $error \
            power_vpwr [dict get $state power_vpwr] power_vpb [dict get $state power_vpb]]
    }
    return [dict create median [median $sizes] states $rows]
}

# Decide the merge gate on a kit median (a fraction)
proc roleak::compare::passes {median} {
    return [expr {100.0 * $median <= [roleak::limit kit_median_pct]}]
}

# Name the commit that made a report
proc roleak::compare::revision {} {
    if {[catch {exec git -C [roleak::home] describe --always --dirty 2>@1} revision]} {
        return "a tree outside git"
    }
    return "commit $revision"
}

proc roleak::compare::percent {fraction} {
    return [format %.2f%% [expr {100.0 * $fraction}]]
}

proc roleak::compare::scaled {value scale} {
    return [format %.4g [expr {$value / $scale}]]
}

# Compare the capacitance of every pin with the shipped one
proc roleak::compare::capacitance_rows {view cap} {
    set measured [dict get $cap pins]
    set shipped [dict get $view shipped_capacitance]
    set rows {}
    foreach pin [lsort -unique [concat [dict keys $shipped] [dict keys $measured]]] {
        set row [list $pin]
        foreach key {capacitance rise fall} {
            set ours [expr {[dict exists $measured $pin $key] ? [dict get $measured $pin $key] : ""}]
            set theirs [expr {[dict exists $shipped $pin $key] ? [dict get $shipped $pin $key] : ""}]
            set error ""
            if {$ours ne "" && $theirs ne "" && $theirs != 0} {
                set error [expr {($ours - $theirs) / $theirs}]
            }
            lappend row $ours $theirs $error
        }
        lappend rows $row
    }
    return $rows
}

# Write the CSV table of every state
proc roleak::compare::write_csv {path corner made results} {
    set sessions [lmap result $results {
        format "%s %s" [dict get $result cell] [string range [dict get $result key] 0 11]
    }]
    set lines [list "# $made" "# Leakage sessions: [join $sessions {, }]"]
    lappend lines [csv::join {cell when class measured_w shipped_w error_pct}]
    foreach result $results {
        foreach row [dict get $result states] {
            lappend lines [csv::join [list [dict get $result cell] [dict get $row when] \
                [dict get $row class] [format %.6e [dict get $row measured]] \
                [format %.6e [dict get $row shipped]] \
                [format %.3f [expr {100.0 * [dict get $row error]}]]]]
        }
    }
    roleak::write_file $path [join $lines \n]\n
}

# Write the markdown report
proc roleak::compare::write_markdown {path corner made results} {
    set limit [roleak::limit kit_median_pct]
    set lines [list "# Kit comparison at $corner" "" "$made" ""]
    lappend lines "Each state's error is (measured - shipped) / shipped, taken against the shipped\
        `leakage_power` whose `when` the state satisfies. The kit median of a cell is the median\
        of its absolute state errors, and a cell whose kit median is at most $limit% is merged\
        into the corner's library." ""
    lappend lines "| Cell | States | Kit median | Merged | Leakage session |"
    lappend lines "| --- | ---: | ---: | --- | --- |"
    foreach result $results {
        set merged [expr {[passes [dict get $result median]] ? "yes" : "no"}]
        lappend lines "| [dict get $result cell] | [llength [dict get $result states]]\
            | [percent [dict get $result median]] | $merged | `[string range [dict get $result key] 0 11]` |"
    }
    foreach result $results {
        lappend lines "" "## [dict get $result cell]" ""
        lappend lines "Leakage power is in pW. The VPWR and VPB columns are the two supplies' parts of the measured figure."
        lappend lines "" "| When | Class | Measured | VPWR | VPB | Shipped | Error |"
        lappend lines "| --- | --- | ---: | ---: | ---: | ---: | ---: |"
        foreach row [dict get $result states] {
            lappend lines "| `[dict get $row when]` | [dict get $row class]\
                | [scaled [dict get $row measured] 1e-12] | [scaled [dict get $row power_vpwr] 1e-12]\
                | [scaled [dict get $row power_vpb] 1e-12] | [scaled [dict get $row shipped] 1e-12]\
                | [percent [dict get $row error]] |"
        }
        lappend lines "" "Pin capacitance is in fF and is given for information only."
        lappend lines "" "| Pin | Measured | Shipped | Error | Rise error | Fall error |"
        lappend lines "| --- | ---: | ---: | ---: | ---: | ---: |"
        foreach row [dict get $result capacitance] {
            lassign $row pin ours theirs error - - rise_error - - fall_error
            set cells [list $pin]
            lappend cells [expr {$ours eq "" ? "not measured" : [scaled $ours 1e-15]}]
            lappend cells [expr {$theirs eq "" ? "none" : [scaled $theirs 1e-15]}]
            foreach value [list $error $rise_error $fall_error] {
                lappend cells [expr {$value eq "" ? "" : [percent $value]}]
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    roleak::write_file $path [join $lines \n]\n
}

proc roleak::cmd::compare {corner cells} {
    set results {}
    foreach cell $cells {
        set records [roleak::compare::records $corner $cell]
        set view [dict get $records view]
        set leak [dict get $records leak]
        set result [roleak::compare::cell $cell [dict get $leak states] [dict get $view shipped_leakage]]
        dict set result cell $cell
        dict set result key [dict get $leak key]
        dict set result capacitance [roleak::compare::capacitance_rows $view [dict get $records cap]]

        # Save the comparison for the merge
        roleak::save_record [roleak::build meas $corner $cell.cmp] [dict create \
            cell $cell corner $corner key [dict get $leak key] \
            median [dict get $result median] \
            median_pct [expr {100.0 * [dict get $result median]}] \
            states [lmap row [dict get $result states] {
                dict filter $row key index when class measured shipped error
            }]]
        puts "compare: $cell kit median [roleak::compare::percent [dict get $result median]]\
            over [llength [dict get $result states]] states"
        lappend results $result
    }

    # Write the reports
    variable ::roleak::compare::reports
    set made "Made by `make reports` (`bin/roleak compare -corner $corner`) from [roleak::compare::revision]"
    set stem [file join $reports kit_comparison_$corner]
    roleak::compare::write_csv $stem.csv $corner "[string map {` ""} $made]." $results
    roleak::compare::write_markdown $stem.md $corner "$made and the leakage sessions named in the table." $results
    puts "compare: wrote $stem.csv and $stem.md"
}
