# Leakage at parameter points

namespace eval roleak::points {}

# Measure every cell at every point and fail on a cell point left unanswered
#
# Points is an ordered dict of label and point (name and value). The answer
# is a dict of label and cell and the cell's leakage record. A cell that fails
# every setting, or whose ngspice exits with an error, is an error that names it.
proc roleak::points::leakage {corner cells points} {
    lassign [attempt $corner $cells $points] records failures
    if {[llength $failures]} {
        set lines [lmap {pair reason} $failures {
            lassign $pair label cell
            string cat "$cell at point $label: " $reason
        }]
        roleak::fail "leakage failed at [expr {[llength $failures] / 2}] cell points:\n[join $lines \n]"
    }
    return $records
}

# Measure every cell at every point in one batch of sessions a setting
#
# The cell points climb the leakage stage's ladder of settings. The answer
# holds the records, each naming the setting that answered it, a list of
# label and cell pairs with the reason of each cell point that no setting
# answered, a crashed session among them, and the pairs whose session
# crashed. A deck that cannot be written is an error of its own, because no
# setting can mend it.
proc roleak::points::attempt {corner cells points} {
    set items {}
    dict for {label point} $points {
        foreach cell $cells {
            lappend items [dict create key [list $label $cell] cell $cell options [dict create point $point] suffix $label]
        }
    }
    set kind [dict replace [roleak::leakage::kind] deck_errors raise]
    set solved [roleak::measure::ladder $kind $corner $items]
    set records [dict create]
    dict for {key entry} [dict get $solved answers] {
        lassign $key label cell
        set solve [dict get $entry solve]
        set record [dict get $entry record]
        dict set record solve [dict remove $solve name]
        dict set record setting [roleak::measure::solve_name $solve]
        dict set records $label $cell $record
    }
    set failures {}
    foreach key [concat [dict get $solved broken] [dict get $solved unanswered]] {
        lappend failures $key [lindex [dict get $solved reasons $key] end 1]
    }
    return [list $records $failures [dict get $solved broken]]
}

# Natural log of every state's power of a record, by state index
proc roleak::points::logs {record} {
    set logs [dict create]
    foreach state [dict get $record states] {
        set power [dict get $state power]
        if {$power <= 0} {
            roleak::fail "[dict get $record cell] state [dict get $state when]: power $power W has no logarithm"
        }
        dict set logs [dict get $state index] [expr {log($power)}]
    }
    return $logs
}
