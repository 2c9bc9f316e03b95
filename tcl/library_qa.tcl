# Library-wide leakage QA

namespace eval roleak::library_qa {
    # Upper edges of the kit median bands (percent)
    variable bands {10 25 50 100}
    variable worst 20

    # Leakage settings in the order of cell points rescued per CPU second in
    # this run's own cost table. Over the whole library the tighter abstol
    # rescues nand3_4 and o2111ai_4, while reltol 1e-5, which the flow's
    # parameter points need first, rescues no cell here.
    variable solve_order {default abstol_1e-18 reltol_1e-5 vntol_1e-4}
}
namespace eval roleak::cmd {}

# Cells of a corner that QA takes
#
# A cell is taken when a pin has a function, it holds no ff, latch or
# statetable group, and the shipped file gives its leakage.
proc roleak::library_qa::cells {corner} {
    set path [roleak::kit::path liberty $corner]
    set cells {}
    foreach name [roleak::lib::cell_names $path] {
        set group [roleak::lib::cell $path $name]
        set sequential 0
        foreach type {ff latch ff_bank latch_bank statetable} {
            if {[llength [roleak::lib::groups $group $type]]} {
                set sequential 1
            }
        }
        set function 0
        foreach pin [roleak::lib::groups $group pin] {
            if {[dict exists [roleak::lib::attributes $pin] function]} {
                set function 1
            }
        }
        set leakage [expr {[llength [roleak::lib::groups $group leakage_power]]
                           || [dict exists [roleak::lib::attributes $group] cell_leakage_power]}]
        if {$function && !$sequential && $leakage} {
            lappend cells $name
        }
    }
    return $cells
}

# Count kit medians (fractions) into the bands, the last open
proc roleak::library_qa::banded {medians} {
    variable bands
    set counts [lrepeat [expr {[llength $bands] + 1}] 0]
    foreach median $medians {
        if {![string is double -strict $median]} {
            roleak::fail "kit median $median is not a number"
        }
        set slot [llength $bands]
        foreach edge $bands {
            if {$median <= $edge / 100.0} {
                set slot [lsearch $bands $edge]
                break
            }
        }
        lset counts $slot [expr {[lindex $counts $slot] + 1}]
    }
    return $counts
}

# The states with the largest absolute error, greatest first
proc roleak::library_qa::worst {results count} {
    set rows {}
    foreach result $results {
        foreach row [dict get $result states] {
            lappend rows [dict merge $row [dict create cell [dict get $result cell]]]
        }
    }
    set sorted [lsort -decreasing -command {apply {{a b} {
        set left [expr {abs([dict get $a error])}]
        set right [expr {abs([dict get $b error])}]
        expr {$left < $right ? -1 : $left > $right ? 1 : 0}
    }}} $rows]
    return [lrange $sorted 0 [expr {$count - 1}]]
}

# Write the summary of a library run
proc roleak::library_qa::summary {path corner taken results refused seconds {whole 1}} {
    variable bands
    variable worst
    set medians [lmap result $results {dict get $result median}]
    set kitMedians [lmap result $results {dict get $result kit_median}]
    set layoutCounts [banded $medians]
    set kitCounts [banded $kitMedians]

    set lines [list "# Library leakage QA at $corner" ""]
    if {$whole} {
        lappend lines "Made by `make library-qa CORNER=$corner` from [roleak::report::revision]\
            in [format %.0f $seconds] s." "" "The run takes every cell of the shipped corner that has\
            a function, no ff, latch or statetable group, and shipped leakage."
    } else {
        lappend lines "Made by `make library-qa CORNER=$corner CELLS=...` from [roleak::report::revision]\
            in [format %.0f $seconds] s, on the [llength $taken] cells named, not the whole corner."
    }
    lappend lines "" "The run writes views and the netlist with layout junction\
        geometry, measures each state's leakage on that netlist and on the kit's own, and holds both\
        against the shipped tables. A cell's kit median is the median of its states' absolute errors."
    lappend lines "" "| Cells | Count |" "| --- | ---: |" \
        "| taken | [llength $taken] |" "| compared | [llength $results] |" \
        "| refused | [dict size $refused] |"
    if {[llength $medians]} {
        lappend lines "" "The median of the cells' kit medians is\
            [roleak::report::percent [roleak::report::median $medians]] on the layout netlist and\
            [roleak::report::percent [roleak::report::median $kitMedians]] on the kit netlist."
    }

    # Bands of kit medians
    lappend lines "" "## Kit medians" "" "| Kit median | Layout netlist | Kit netlist |" "| --- | ---: | ---: |"
    set lower 0
    foreach edge [concat $bands [list ""]] layout $layoutCounts kit $kitCounts {
        set label [expr {$edge eq "" ? "over $lower%" : "over $lower% to $edge%"}]
        if {$lower == 0} {
            set label "at most $edge%"
        }
        lappend lines "| $label | $layout | $kit |"
        set lower $edge
    }

    # Worst states
    lappend lines "" "## The $worst worst states" "" \
        "Leakage power is in pW, measured on the layout netlist." "" \
        "| Cell | When | Measured | Shipped | Error |" "| --- | --- | ---: | ---: | ---: |"
    foreach row [worst $results $worst] {
        set when [expr {[dict get $row when] eq "" ? "(one state)" : "`[dict get $row when]`"}]
        lappend lines "| [dict get $row cell] | $when\
            | [roleak::report::scaled [dict get $row measured] 1e-12]\
            | [roleak::report::scaled [dict get $row shipped] 1e-12]\
            | [roleak::report::percent [dict get $row error]] |"
    }

    # Cells that needed another solver setting
    lappend lines "" "## Second solves" ""
    set solved {}
    foreach result $results {
        foreach {key netlist} {solve layout kit_solve kit} {
            if {[dict size [dict get $result $key]]} {
                set changes [lmap {name value} [dict get $result $key] {string cat "$name $value"}]
                lappend solved "| [dict get $result cell] | $netlist | [join $changes {, }] |"
            }
        }
    }
    if {![llength $solved]} {
        lappend lines "Every cell passed with the first setting."
    } else {
        lappend lines "These cells failed a check with the first setting and passed every check with\
            the one that changes the options given." "" \
            "| Cell | Netlist | Changed options |" "| --- | --- | --- |" {*}$solved
    }

    # Refused cells
    lappend lines "" "## Refused cells" ""
    if {![dict size $refused]} {
        lappend lines "No cell was refused."
    } else {
        lappend lines "| Cell | Stage | Reason |" "| --- | --- | --- |"
        dict for {cell entry} $refused {
            lassign $entry stage reason
            set reasons [split $reason \n]
            set reason [string map [list | \\| ` ' [roleak::build]/ build/] [lindex $reasons 0]]
            if {[llength $reasons] > 1} {
                append reason " (and [expr {[llength $reasons] - 1}] more)"
            }
            lappend lines "| $cell | $stage | $reason |"
        }
    }
    roleak::write_file $path [join $lines \n]\n
}

# Run views, netlists, leakage and the kit comparison on every cell QA takes
#
# Each stage takes the cells that the stage before it did not refuse. The
# summary goes to reports/, and the run fails at the end when a cell was refused.
proc roleak::library_qa::Leakage {corner cells} {
    variable solve_order
    return [roleak::leakage::stage $corner $cells $solve_order]
}

proc roleak::cmd::library-qa {corner cells} {
    set start [clock milliseconds]
    set whole [expr {![llength $cells]}]
    if {$whole} {
        set cells [roleak::library_qa::cells $corner]
    }
    puts "library-qa $corner: [llength $cells] cells"
    set refused {}
    set alive $cells
    set stages [list \
        views    {roleak::views::write} \
        models   {roleak::models::write} \
        netlists {roleak::netlists::write_all} \
        leakage  {roleak::library_qa::Leakage}]
    if {[info exists ::env(CAPACITANCE)] && $::env(CAPACITANCE) eq "1"} {
        lappend stages capacitance {roleak::capacitance::stage}
    }
    foreach {stage command} $stages {
        dict for {cell reason} [{*}$command $corner $alive] {
            dict set refused $cell [list $stage $reason]
        }
        set alive [lmap cell $alive {
            if {[dict exists $refused $cell]} { continue }
            set cell
        }]
    }

    # Compare leakage on both netlists
    set results {}
    foreach cell $alive {
        set failed {}
        roleak::attempt failed $cell {
            lappend results [roleak::compare::leakage $cell \
                                 [roleak::measure::cell_records $corner $cell {leak kit_leak}]]
        }
        dict for {cell reason} $failed {
            dict set refused $cell [list compare $reason]
        }
    }

    # Keep a run of named cells out of reports/, which holds the whole corner's summary
    variable ::roleak::report::reports
    set folder [expr {$whole ? $reports : [roleak::build reports]}]
    set path [file join $folder library_qa_$corner.md]
    roleak::library_qa::summary $path $corner $cells $results $refused \
        [expr {([clock milliseconds] - $start) / 1000.0}] $whole
    puts "library-qa $corner: [llength $results] cells compared, [dict size $refused] refused, wrote $path"
    if {[dict size $refused]} {
        roleak::fail [format "library-qa %s: %d of %d cells refused" $corner [dict size $refused] [llength $cells]]
    }
}
