# Hard points of the leakage solver

namespace eval roleak::hard_points {
    variable cases [file join [roleak::home] tests cases hard_points.txt]
    variable pending_list [file join [roleak::home] signoff pending]
}
namespace eval roleak::cmd {}

# Cell points that the pending list names, with their reasons
proc roleak::hard_points::listed {corner} {
    variable pending_list
    set found [dict create]
    foreach row [roleak::pending::rows $pending_list spec:solver:] {
        lassign $row number key reason
        if {![regexp {^([^/\s]+)/([^/\s]+)/([^/\s]+)$} $key -> cell label rowCorner]} {
            roleak::fail "$pending_list:$number: spec:solver:$key is not spec:solver:CELL/POINT/CORNER"
        }
        if {$rowCorner ne $corner} {
            continue
        }
        if {$reason eq ""} {
            roleak::fail "$pending_list:$number: spec:solver:$key gives no reason"
        }
        if {[dict exists $found [list $label $cell]]} {
            roleak::fail "$pending_list:$number: spec:solver:$key is listed twice"
        }
        dict set found [list $label $cell] $reason
    }
    return $found
}

# Compare the unanswered cell points with the pending list, both ways
#
# A crashed session is always a problem, since no setting was tried on it,
# and a row must name a cell and point of this run.
proc roleak::hard_points::reconcile {corner failures crashed listed cells labels} {
    set problems {}
    foreach {pair reason} $failures {
        lassign $pair label cell
        if {$pair in $crashed} {
            lappend problems "$cell at point $label crashed, which no row can excuse: $reason"
        } elseif {![dict exists $listed $pair]} {
            lappend problems "$cell at point $label has no answer, and no spec:solver:$cell/$label/$corner row lists it: $reason"
        }
    }
    dict for {pair reason} $listed {
        lassign $pair label cell
        if {$cell ni $cells || $label ni $labels} {
            lappend problems "spec:solver:$cell/$label/$corner names a cell point that this run did not solve"
        } elseif {![dict exists [dict create {*}$failures] $pair]} {
            lappend problems "spec:solver:$cell/$label/$corner is listed, but a setting answered it"
        }
    }
    return $problems
}

# Write the report: per point and cell the setting that answered
proc roleak::hard_points::report {path corner factors cases cells records failures} {
    set lines [list "# Hard points of the leakage solver at $corner" "" \
        "Every cell is solved at each point of tests/cases/hard_points.txt, which its generator\
        tests/cases/hard_points.tcl writes, with the leakage stage's settings in turn. A cell point is\
        answered when a setting gives a session that passes every check of the leakage stage. This report\
        was written by bin/roleak hard-points -corner $corner from [roleak::report::revision]." "" \
        "| Point | [join [lmap name $factors {string cat `$name`}] { | }] |" \
        "|[string repeat ---| [expr {[llength $factors] + 1}]]"]
    dict for {label coded} $cases {
        lappend lines "| $label | [join [lmap name $factors {
            expr {[dict exists $coded $name] ? [dict get $coded $name] : 0}
        }] { | }] |"
    }
    lappend lines "" "| Point | [join [lmap cell $cells {string map {sky130_fd_sc_hd__ ""} $cell}] { | }] |" \
        "|[string repeat ---| [expr {[llength $cells] + 1}]]"
    set unanswered [dict create {*}$failures]
    set counts [dict create]
    dict for {label coded} $cases {
        set row [list $label]
        foreach cell $cells {
            if {[dict exists $unanswered [list $label $cell]]} {
                set setting "no answer"
            } else {
                set setting [dict get $records $label $cell setting]
            }
            dict incr counts $setting
            lappend row $setting
        }
        lappend lines "| [join $row { | }] |"
    }
    lappend lines "" "| Setting | Cell points |" "|---|---|"
    dict for {setting count} $counts {
        lappend lines "| $setting | $count |"
    }
    roleak::write_file $path [join $lines \n]\n
    return $counts
}

proc roleak::cmd::hard-points {corner cells} {
    lassign [roleak::rsm::setup $corner $cells] record factors inert plan
    set active [lmap name $factors {expr {[lsearch -exact $factors $name] + 1 in $inert ? [continue] : $name}}]
    set cases [roleak::params::read_points $roleak::hard_points::cases $factors $active]
    set points [dict map {label coded} $cases {roleak::params::point $plan $coded}]
    lassign [roleak::points::attempt $corner $cells $points] records failures crashed
    set path [file join $::roleak::report::reports hard_points_$corner.md]
    set counts [roleak::hard_points::report $path $corner $factors $cases $cells $records $failures]
    puts "hard-points $corner: [dict size $cases] points, [join [lmap {setting count} $counts {string cat "$count by $setting"}] {, }], wrote $path"

    # Hold the unanswered cell points to the pending list
    set problems [roleak::hard_points::reconcile $corner $failures $crashed [roleak::hard_points::listed $corner] \
                      $cells [dict keys $cases]]
    if {[llength $problems]} {
        roleak::fail "hard-points $corner: the solver and the pending list disagree:\n[join $problems \n]"
    }
}
