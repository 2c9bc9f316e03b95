# Kit comparison

package require csv

namespace eval roleak::compare {}

# Pair each measured state with the one shipped leakage_power whose when it satisfies
proc roleak::compare::match {cell states shipped} {
    set paired [dict create]
    foreach entry $shipped {
        set when [dict get $entry when]
        # A group without when holds in every state
        set hits {}
        foreach state $states {
            if {$when eq "" || [roleak::logic::satisfies $when [dict get $state vector]]} {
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
        set row [dict create index [dict get $state index] when [dict get $state when] \
            class [dict get $state class] measured $measured shipped $reference error $error \
            power_vpwr [dict get $state power_vpwr] power_vpb [dict get $state power_vpb]]
        if {[dict exists $state mechanism]} {
            dict set row mechanism [dict get $state mechanism]
        }
        lappend rows $row
    }
    return [dict create median [roleak::report::median $sizes] states $rows]
}

# Shipped leakage_power groups of a view
#
# A cell with one state and no leakage_power group (conb_1, macro_sparecell) is
# held against its cell_leakage_power, which is then that state's figure.
proc roleak::compare::shipped {view states} {
    set shipped [dict get $view shipped_leakage]
    if {[llength $shipped] || [llength $states] != 1} {
        return $shipped
    }
    return [list [dict create when "" value [dict get $view shipped_cell_leakage]]]
}

# Leakage comparison of one cell on both netlists
#
# Every state of the layout netlist's record must carry its mechanism split.
proc roleak::compare::leakage {cell records} {
    set view [dict get $records view]
    set leak [dict get $records leak]
    foreach state [dict get $leak states] {
        if {![dict exists $state mechanism]} {
            roleak::fail "$cell: state [dict get $state when] of the layout netlist's record has no mechanism\
                split, so run roleak leakage again"
        }
    }
    if {![dict exists $leak gate]} {
        roleak::fail "$cell: the layout netlist's record does not say whether the models give gate current"
    }
    set result [cell $cell [dict get $leak states] [shipped $view [dict get $leak states]]]
    set kit [cell $cell [dict get $records kit_leak states] [shipped $view [dict get $records kit_leak states]]]
    dict set result cell $cell
    dict set result key [dict get $leak key]
    dict set result kit_median [dict get $kit median]
    dict set result kit_states [dict get $kit states]
    dict set result gate [dict get $leak gate]
    foreach {part key} {leak solve kit_leak kit_solve} {
        set record [dict get $records $part]
        dict set result $key [expr {[dict exists $record solve] ? [dict get $record solve] : {}}]
    }
    return $result
}

# Decide the merge gate on a kit median (a fraction)
proc roleak::compare::passes {median} {
    return [expr {100.0 * $median <= [roleak::limit kit_median_pct]}]
}

# Compare the capacitance of every pin with the shipped one, on both netlists
#
# A row is a dict of pin and, for each of capacitance, rise and fall, the
# layout netlist's value, the kit netlist's, the shipped one and both errors,
# with the least and greatest capacitance over the pin's side states.
proc roleak::compare::capacitance_rows {view cap kitCap} {
    set netlists [dict create layout [dict get $cap pins] kit [dict get $kitCap pins]]
    set shipped [dict get $view shipped_capacitance]
    set rows {}
    foreach pin [lsort -unique [concat [dict keys $shipped] [dict keys [dict get $netlists layout]]]] {
        set row [dict create pin $pin]
        foreach key {capacitance rise fall} {
            set theirs [expr {[dict exists $shipped $pin $key] ? [dict get $shipped $pin $key] : ""}]
            dict set row $key shipped $theirs
            dict for {netlist measured} $netlists {
                set ours [expr {[dict exists $measured $pin $key] ? [dict get $measured $pin $key] : ""}]
                dict set row $key $netlist $ours
                dict set row $key ${netlist}_error [error_of $ours $theirs]
            }
        }
        foreach key {least greatest} {
            set measured [dict get $netlists layout]
            dict set row $key [expr {[dict exists $measured $pin $key] ? [dict get $measured $pin $key] : ""}]
        }
        lappend rows $row
    }
    return $rows
}

# Supplies that feed a top device in any state, VPWR and VPB first
proc roleak::compare::top_supplies {results} {
    set supplies {VPWR VPB}
    foreach result $results {
        foreach row [dict get $result states] {
            set split [dict get $row mechanism]
            if {[dict exists $split top]} {
                foreach supply [dict keys [dict get $split top]] {
                    if {$supply ni $supplies} {
                        lappend supplies $supply
                    }
                }
            }
        }
    }
    return $supplies
}

# Count the states per dominant device type and mechanism, with each type's median absolute error
proc roleak::compare::by_dominant {results} {
    set types {}
    set mechanisms {}
    set total 0
    foreach result $results {
        foreach row [dict get $result states] {
            lassign [roleak::mechanism::dominant $row] mechanism type
            dict lappend types $type [expr {abs([dict get $row error])}]
            dict incr mechanisms $mechanism
            incr total
        }
    }
    set rows {}
    foreach type [lsort [dict keys $types]] {
        set errors [dict get $types $type]
        lappend rows [dict create type $type states [llength $errors] share [expr {[llength $errors] / double($total)}] \
                          median [roleak::report::median $errors]]
    }
    set counts {}
    foreach mechanism [lsort [dict keys $mechanisms]] {
        lappend counts [dict create mechanism $mechanism states [dict get $mechanisms $mechanism] \
                            share [expr {[dict get $mechanisms $mechanism] / double($total)}]]
    }
    return [dict create types $rows mechanisms $counts total $total]
}

proc roleak::compare::error_of {ours theirs} {
    if {$ours eq "" || $theirs eq "" || $theirs == 0} {
        return ""
    }
    return [expr {($ours - $theirs) / $theirs}]
}

# Write the CSV table of every state
proc roleak::compare::write_csv {path corner made results {refused {}}} {
    set sessions [lmap result $results {
        format "%s %s" [dict get $result cell] [string range [dict get $result key] 0 11]
    }]
    set lines [list "# $made" "# Leakage sessions: [join $sessions {, }]"]
    dict for {cell reason} $refused {
        lappend lines "# Refused, so not in the table: $cell ([lindex [split $reason \n] 0])"
    }
    lappend lines [csv::join {cell when class measured_w shipped_w error_pct kit_netlist_w kit_netlist_error_pct
        split dominant_mechanism dominant_device_type channel_pct gidl_pct junction_pct impact_pct}]
    foreach result $results {
        foreach row [dict get $result states] kitRow [dict get $result kit_states] {
            set split [dict get $row mechanism]
            set shares [lmap part {channel gidl junction impact} {
                if {[dict get $split status] ne "ok"} { string cat "" } else {
                    format %.3f [expr {100.0 * [dict get $split parts $part] / [dict get $split attributed]}]
                }
            }]
            lappend lines [csv::join [list [dict get $result cell] [dict get $row when] \
                [dict get $row class] [format %.6e [dict get $row measured]] \
                [format %.6e [dict get $row shipped]] \
                [format %.3f [expr {100.0 * [dict get $row error]}]] \
                [format %.6e [dict get $kitRow measured]] \
                [format %.3f [expr {100.0 * [dict get $kitRow error]}]] \
                [dict get $split status] {*}[roleak::mechanism::dominant $row] {*}$shares]]
        }
    }
    roleak::write_file $path [join $lines \n]\n
}

# Write the markdown report
#
# Run names the run under each histogram drawing.
proc roleak::compare::write_markdown {path corner made results {refused {}} {run "an unnamed run"}} {
    set limit [roleak::limit kit_median_pct]
    set lines [list "# Kit comparison at $corner" "" "$made" ""]
    lappend lines "Each state's error is (measured - shipped) / shipped, taken against the shipped\
        `leakage_power` whose `when` the state satisfies. The kit median of a cell is the median\
        of its absolute state errors. Every figure is measured on the layout netlist, the kit's\
        subckt with each device's junction geometry from the layout, and the kit netlist's figure\
        is given beside it. A cell whose kit median on the layout netlist is at most $limit% is\
        merged into the corner's library." ""
    if {[dict size $refused]} {
        lappend lines "These cells were refused, so they are in no table below:" ""
        dict for {cell reason} $refused {
            lappend lines "- $cell: [string map {` '} [lindex [split $reason \n] 0]]"
        }
        lappend lines ""
    }
    lappend lines "| Cell | States | Kit median | On the kit netlist | Merged | Leakage session |"
    lappend lines "| --- | ---: | ---: | ---: | --- | --- |"
    foreach result $results {
        set merged [expr {[passes [dict get $result median]] ? "yes" : "no"}]
        lappend lines "| [dict get $result cell] | [llength [dict get $result states]]\
            | [roleak::report::percent [dict get $result median]]\
            | [roleak::report::percent [dict get $result kit_median]]\
            | $merged | `[string range [dict get $result key] 0 11]` |"
    }
    if {[llength $results]} {
        lappend lines {*}[mechanism_section $results]
    }
    foreach result $results {
        lappend lines "" "## [dict get $result cell]" ""
        lappend lines "Leakage power is in pW. The VPWR and VPB columns are those supplies' parts of the measured\
            figure, and the part of any other supply (KAPWR) is in the measured figure only."
        lappend lines "" "| When | Class | Measured | VPWR | VPB | Shipped | Error | Kit netlist | Its error | Mechanism | Device type |"
        lappend lines "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |"
        foreach row [dict get $result states] kitRow [dict get $result kit_states] {
            lassign [roleak::mechanism::dominant $row] mechanism type
            lappend lines "| `[dict get $row when]` | [dict get $row class]\
                | [roleak::report::scaled [dict get $row measured] 1e-12]\
                | [roleak::report::scaled [dict get $row power_vpwr] 1e-12]\
                | [roleak::report::scaled [dict get $row power_vpb] 1e-12]\
                | [roleak::report::scaled [dict get $row shipped] 1e-12]\
                | [roleak::report::percent [dict get $row error]]\
                | [roleak::report::scaled [dict get $kitRow measured] 1e-12]\
                | [roleak::report::percent [dict get $kitRow error]] | $mechanism | $type |"
        }
        lappend lines "" "Each part is a share of the current that the split attributes. The last columns name\
            the device that carries most of each supply's current, with its parallel fingers taken\
            together, its share of the state and its own main mechanism (none where the supply feeds no\
            current across)."
        set feeds [top_supplies [list $result]]
        lappend lines "" "| When | Channel | GIDL and GISL | Junction | Impact ionisation | [join [lmap supply $feeds {string cat "At " $supply}] { | }] |"
        lappend lines "| --- | ---: | ---: | ---: | ---: |[string repeat { --- |} [llength $feeds]]"
        set voids {}
        foreach row [dict get $result states] {
            set split [dict get $row mechanism]
            if {[dict get $split status] ne "ok"} {
                lappend lines "| `[dict get $row when]` | void | void | void | void |[string repeat { |} [llength $feeds]]"
                lappend voids "- `[dict get $row when]`: [string map {` '} [dict get $split reason]]"
                continue
            }
            set shares [lmap part {channel gidl junction impact} {
                roleak::report::percent [expr {[dict get $split parts $part] / [dict get $split attributed]}]
            }]
            lappend lines "| `[dict get $row when]` | [join $shares { | }] | [join [lmap supply $feeds {roleak::mechanism::top_device $split $supply}] { | }] |"
        }
        if {[llength $voids]} {
            lappend lines "" "The split is void in these states:" "" {*}$voids
        }
        lappend lines "" "Pin capacitance is in fF. Measured is the mean over the pin's side states,\
            least and greatest are the side states' own figures, all on the layout netlist."
        lappend lines "" "| Pin | Measured | Least | Greatest | Kit netlist | Shipped | Error | Kit netlist error | Rise error | Fall error |"
        lappend lines "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
        foreach row [dict get $result capacitance] {
            set cells [list [dict get $row pin]]
            foreach value [list [dict get $row capacitance layout] [dict get $row least] \
                               [dict get $row greatest] [dict get $row capacitance kit]] {
                lappend cells [expr {$value eq "" ? "not measured" : [roleak::report::scaled $value 1e-15]}]
            }
            set theirs [dict get $row capacitance shipped]
            lappend cells [expr {$theirs eq "" ? "none" : [roleak::report::scaled $theirs 1e-15]}]
            foreach value [list [dict get $row capacitance layout_error] [dict get $row capacitance kit_error] \
                               [dict get $row rise layout_error] [dict get $row fall layout_error]] {
                lappend cells [expr {$value eq "" ? "" : [roleak::report::percent $value]}]
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    if {[llength $results]} {
        lappend lines {*}[roleak::histogram::section $results $corner [file dirname $path] $run]
    }
    roleak::write_file $path [join $lines \n]\n
}

# Summary of the split over every compared state
proc roleak::compare::mechanism_section {results} {
    set counts [by_dominant $results]
    set lines [list "" "## Leakage by mechanism" "" \
        "Each state's current is split by mechanism at its operating point, from the BSIM4 currents that\
        ngspice gives for every device in the same session. A current is attributed once, where it\
        leaves the nets that the supplies hold high: an off device's channel, GIDL or GISL, a junction or\
        impact ionisation. The split is void for a state whose parts do not add up to the current that\
        the supplies deliver within 1%, or whose body currents do not match VPB and VNB, and the state\
        is named in its cell's table. The dominant mechanism and device type carry the largest share of\
        the attributed current." ""]
    set cards [lsort -unique [lmap result $results {dict get $result gate cards}]]
    set modelled [lsort -unique [concat {*}[lmap result $results {dict get $result gate modelled}]]]
    if {![llength $modelled]} {
        lappend lines "Gate current is not modelled. Every model card of the corner's run-time model file\
            ([join $cards { or }] cards) sets igcmod and igbmod to 0, so no gate share is given." ""
    } else {
        lappend lines "The model cards [join $modelled {, }] give gate current, which the split does not\
            attribute, so the states of their cells are void." ""
    }
    lappend lines "| Dominant device type | States | Share of states | Median absolute error |" \
        "| --- | ---: | ---: | ---: |"
    foreach row [dict get $counts types] {
        lappend lines "| [dict get $row type] | [dict get $row states] | [roleak::report::percent [dict get $row share]]\
            | [roleak::report::percent [dict get $row median]] |"
    }
    lappend lines "" "| Dominant mechanism | States | Share of states |" "| --- | ---: | ---: |"
    foreach row [dict get $counts mechanisms] {
        lappend lines "| [dict get $row mechanism] | [dict get $row states] | [roleak::report::percent [dict get $row share]] |"
    }
    return $lines
}

proc roleak::cmd::compare {corner cells} {
    set results {}
    set refused {}
    foreach cell $cells {
        file delete [roleak::build meas $corner $cell.cmp]
        roleak::attempt refused $cell {
            set records [roleak::measure::cell_records $corner $cell]
            set result [roleak::compare::leakage $cell $records]
            dict set result capacitance [roleak::compare::capacitance_rows [dict get $records view] \
                                             [dict get $records cap] [dict get $records kit_cap]]

            # Save the comparison for the merge
            roleak::save_record [roleak::build meas $corner $cell.cmp] [dict create \
                cell $cell corner $corner key [dict get $result key] \
                median [dict get $result median] \
                median_pct [expr {100.0 * [dict get $result median]}] \
                kit_netlist_median [dict get $result kit_median] \
                states [lmap row [dict get $result states] {
                    dict filter $row key index when class measured shipped error
                }]]
            puts "compare: $cell kit median [roleak::report::percent [dict get $result median]]\
                over [llength [dict get $result states]] states\
                ([roleak::report::percent [dict get $result kit_median]] on the kit netlist)"
            lappend results $result
        }
    }

    # Write the reports
    variable ::roleak::report::reports
    set revision [roleak::report::revision]
    set made "Made by `make reports` (`bin/roleak compare -corner $corner`) from $revision"
    set stem [file join $reports kit_comparison_$corner]
    roleak::compare::write_csv $stem.csv $corner "[string map {` ""} $made]." $results $refused
    roleak::compare::write_markdown $stem.md $corner "$made and the leakage sessions named in the table." \
        $results $refused "`bin/roleak compare -corner $corner` at $revision, the run that wrote this report"
    puts "compare: wrote $stem.csv and $stem.md"
    roleak::settle compare $corner $cells $refused
}
