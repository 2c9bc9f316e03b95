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
# A session that ran to its end but failed a check is solved again with the
# leakage stage's next setting. The answer holds the records, each naming the
# setting that answered it, a list of label and cell pairs with the reason of
# each cell point that no setting answered, a crashed session among them, and
# the pairs whose session crashed.
proc roleak::points::attempt {corner cells points} {
    set pending {}
    dict for {label point} $points {
        foreach cell $cells {
            lappend pending [list $label $cell]
        }
    }
    set records [dict create]
    set reasons [dict create]
    set broken {}
    foreach solve $::roleak::measure::solves {
        if {![llength $pending]} {
            break
        }
        set sessions {}
        foreach pair $pending {
            lassign $pair label cell
            set name [expr {[dict exists $solve name] ? "[dict get $solve name]_$label" : "leakage_$label"}]
            set options [dict merge $solve [dict create point [dict get $points $label] name $name]]
            set session [roleak::deck::leakage $corner $cell {*}$options]
            dict set session check [list roleak::measure::parse_leakage $session]
            dict set session setting [roleak::measure::solve_name $solve]
            lappend sessions $session
        }
        set again {}
        set answered 0
        foreach pair $pending session $sessions result [roleak::runner::run_each $sessions] {
            lassign $pair label cell
            if {[dict get $result error] ne ""} {
                dict set reasons $label $cell [dict get $result error]
                if {[dict get $result status] eq ""} {
                    lappend again $pair
                } else {
                    lappend broken $pair
                }
                continue
            }
            if {[catch {roleak::measure::leakage_record $session $result} record]} {
                dict set reasons $label $cell $record
                lappend again $pair
                continue
            }
            dict set record solve [dict remove $solve name]
            dict set record setting [roleak::measure::solve_name $solve]
            dict set records $label $cell $record
            if {[dict exists $reasons $label $cell]} {
                dict unset reasons $label $cell
            }
            incr answered
        }
        roleak::cost::outcome [roleak::measure::solve_name $solve] $answered [expr {[llength $pending] - $answered}]
        set pending $again
    }
    set failures {}
    foreach pair [concat $broken $pending] {
        lassign $pair label cell
        lappend failures $pair [dict get $reasons $label $cell]
    }
    return [list $records $failures $broken]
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
