# Screening of the process parameters

namespace eval roleak::screening {}
namespace eval roleak::cmd {}

# Labels of the screening points: the centre and each parameter at -1 and +1
proc roleak::screening::points {plan} {
    set points [dict create centre [roleak::params::point $plan {}]]
    set index 0
    foreach param [dict get $plan params] {
        foreach x {-1 1} side {minus plus} {
            dict set points screen_${index}_$side [roleak::params::point $plan [dict create [dict get $param name] $x]]
        }
        incr index
    }
    return $points
}

# Largest change of ln P that each parameter gives over all cells and states
#
# Records is a dict of label and cell and record. The answer is a list of
# dicts of name, effect, where (cell, state and side) and unchanged, which is 1
# when every state's power at both sides equals the centre's exactly.
proc roleak::screening::effects {plan records cells} {
    set effects {}
    set index 0
    foreach param [dict get $plan params] {
        set largest 0.0
        set where ""
        set unchanged 1
        foreach side {minus plus} {
            foreach cell $cells {
                set centre [dict get $records centre $cell]
                set moved [dict get $records screen_${index}_$side $cell]
                foreach before [dict get $centre states] after [dict get $moved states] {
                    set a [dict get $before power]
                    set b [dict get $after power]
                    if {$a != $b} {
                        set unchanged 0
                    }
                    set change [expr {abs(log($b) - log($a))}]
                    if {$change > $largest} {
                        set largest $change
                        set where [list $cell [dict get $before when] $side]
                    }
                }
            }
        }
        lappend effects [dict create name [dict get $param name] effect $largest where $where unchanged $unchanged]
        incr index
    }
    return $effects
}

# Every state's power at the centre and at each parameter's -1 and +1
#
# The answer is a list of rows of cell, state index, parameter (empty at the
# centre), side and power.
proc roleak::screening::powers {plan records cells} {
    set rows {}
    foreach cell $cells {
        foreach state [dict get $records centre $cell states] {
            lappend rows [list $cell [dict get $state index] "" centre [dict get $state power]]
        }
        set index 0
        foreach param [dict get $plan params] {
            foreach side {minus plus} {
                foreach state [dict get $records screen_${index}_$side $cell states] {
                    lappend rows [list $cell [dict get $state index] [dict get $param name] $side [dict get $state power]]
                }
            }
            incr index
        }
    }
    return $rows
}

# Rank the parameters by effect, largest first, ties broken by name, and keep the count asked for
proc roleak::screening::rank {effects count} {
    if {[llength $effects] < $count} {
        roleak::fail "screening: [llength $effects] parameters reach the devices, fewer than the $count to keep"
    }
    set ranked [lsort -command [list apply {{a b} {
        set order [expr {[dict get $a effect] < [dict get $b effect] ? 1 : [dict get $a effect] > [dict get $b effect] ? -1 : 0}]
        if {$order == 0} {
            set order [string compare [dict get $a name] [dict get $b name]]
        }
        return $order
    }}] $effects]
    set rank 0
    return [lmap effect $ranked {
        incr rank
        dict merge $effect [dict create rank $rank kept [expr {$rank <= $count}] \
                                inert [expr {$rank <= $count && [dict get $effect unchanged]}]]
    }]
}

# Hold the centre point against the nominal run of each cell
#
# The centre substitutes every nominal value into the parameter files, so it
# must give the nominal leakage to the last printed digit.
proc roleak::screening::centre_check {corner cells records} {
    set problems {}
    foreach cell $cells {
        set path [roleak::record_path leakage $corner $cell]
        if {![file exists $path]} {
            roleak::fail "$path is missing: run roleak leakage first"
        }
        set nominal [roleak::measure::leakage_record $path]
        foreach a [dict get $nominal states] b [dict get $records centre $cell states] {
            set difference [expr {abs([dict get $a power] - [dict get $b power]) / [dict get $a power]}]
            if {$difference > 1e-9} {
                lappend problems [format "%s state %s: %.6e W nominal, %.6e W at the centre point" \
                    $cell [dict get $a when] [dict get $a power] [dict get $b power]]
            }
        }
    }
    return $problems
}

proc roleak::screening::Format {value} {
    return [format %.4g $value]
}

# Write the screening report
proc roleak::screening::report {path plan reach ranked sessions} {
    set corner [dict get $plan corner]
    set lines [list "# Process parameters and screening at $corner" "" \
        "Made by `make statistics` (`bin/roleak screening -corner $corner`) from [roleak::report::revision]." "" \
        "The kit's process Monte Carlo block in `continuous/models_global.spice` lists its varied\
        parameters. These [llength [dict get $plan params]] are reached by the device models of the\
        listed cells, directly or through the kit's `sw_func_*` and `sw_tox_lv` definitions. A coded\
        value of 1 moves a parameter by [roleak::limit process_span_pct]% of its reference quantity,\
        taken as [roleak::limit process_span_sigmas] sigma. Devices that no listed parameter reaches:\
        [expr {[llength [dict get $plan unvaried]] ? [join [dict get $plan unvaried] {, }] : {none}}]." "" \
        "| Parameter | Moves | Nominal | Coded 1 | Reference quantity | Kit sigma | Sigma used |" \
        "| --- | --- | ---: | ---: | --- | ---: | ---: |"]
    foreach param [dict get $plan params] {
        lappend lines "| `[dict get $param name]` | [dict get $param quantity] | [Format [dict get $param nominal]]\
            | [Format [expr {[dict get $param nominal] + [dict get $param step]}]] | [string map {| \\|} [dict get $param reference]]\
            | [Format [dict get $param kit_sigma]] | [Format [dict get $param sigma]] |"
    }
    lappend lines "" "The Vth parameters reach each size of device through the kit's width and length factor.\
        At a coded 1 the sizes of the listed cells receive these shifts:" "" \
        "| Device | W (um) | L (um) | delvto at 1 (V) | Share of its own \\|Vth\\| |" "| --- | ---: | ---: | ---: | ---: |"
    foreach shift [dict get $plan shifts] {
        lassign $shift model w l delvto vth
        lappend lines "| $model | $w | $l | [format %.4f $delvto] | [format %.1f%% [expr {100.0 * $delvto / $vth}]] |"
    }
    lappend lines "" "## Reach" "" "Each parameter at a coded -1 and +1 on the smallest device of each model it reaches,\
        against the change it is meant to make (a shift, or a ratio for the oxide and junction parameters)." "" \
        "| Parameter | x | Device | Quantity | Intended | Found | Missed share |" "| --- | ---: | --- | --- | ---: | ---: | ---: |"
    foreach row $reach {
        lappend lines "| `[dict get $row name]` | [dict get $row x] | [dict get $row size] | [dict get $row quantity]\
            | [Format [dict get $row intended]] | [Format [dict get $row found]] | [format %.1e [dict get $row error]] |"
    }
    lappend lines "" "## Ranking" "" "Each parameter alone at a coded -1 and +1 on every listed cell ($sessions leakage\
        sessions with the centre), ranked by the largest change of ln P over all states, ties broken by name.\
        An inert parameter left every state's power exactly unchanged, and all of its response-surface\
        terms are set to zero." "" \
        "| Rank | Parameter | Largest change of ln P | Where | Kept | Inert |" "| ---: | --- | ---: | --- | --- | --- |"
    foreach row $ranked {
        set where [expr {[dict get $row where] eq "" ? "no state moved" : "[lindex [dict get $row where] 0] `[lindex [dict get $row where] 1]` at [dict get {minus -1 plus +1} [lindex [dict get $row where] 2]]"}]
        set inert [expr {![dict get $row kept] ? "not kept" : [dict get $row inert] ? "yes" : "no"}]
        lappend lines "| [dict get $row rank] | `[dict get $row name]` | [format %.4g [dict get $row effect]] | $where\
            | [expr {[dict get $row kept] ? "yes" : "no"}] | $inert |"
    }
    roleak::write_file $path [join $lines \n]\n
}

proc roleak::cmd::screening {corner cells} {
    set plan [roleak::params::plan $corner $cells]
    puts "screening $corner: [llength [dict get $plan params]] parameters reach the devices:\
        [join [lmap param [dict get $plan params] {dict get $param name}] {, }]"

    # Require every parameter to reach its quantity
    set reach [roleak::params::reach $plan]
    set missed [lsearch -all -inline -exact -index 0 [lmap row $reach {list [dict get $row reaches] $row}] 0]
    if {[llength $missed]} {
        roleak::fail "screening $corner: [llength $missed] parameter moves do not reach:\n[join [lmap pair $missed {
            set row [lindex $pair 1]
            format "%s at %s on %s: %s %s intended, %s found" [dict get $row name] [dict get $row x] \
                [dict get $row size] [dict get $row quantity] [dict get $row intended] [dict get $row found]
        }] \n]"
    }
    puts "screening $corner: every parameter reaches its quantity at -1 and +1 ([llength $reach] device moves)"

    # Move each parameter alone on every cell
    set points [roleak::screening::points $plan]
    set records [roleak::points::leakage $corner $cells $points]
    set problems [roleak::screening::centre_check $corner $cells $records]
    if {[llength $problems]} {
        roleak::fail "screening $corner: the centre point differs from the nominal run:\n[join $problems \n]"
    }
    set ranked [roleak::screening::rank [roleak::screening::effects $plan $records $cells] [roleak::limit process_parameters]]
    foreach row $ranked {
        puts [format "screening %s: %d %s, largest change of ln P %.4g%s%s" $corner [dict get $row rank] \
                  [dict get $row name] [dict get $row effect] [expr {[dict get $row kept] ? ", kept" : ", dropped"}] \
                  [expr {[dict get $row inert] ? ", inert" : ""}]]
    }

    # Save the ranking and every state's power for the design and its check
    set sessions [expr {[dict size $points] * [llength $cells]}]
    roleak::save_record [roleak::screening_record_path $corner] [dict create corner $corner cells $cells \
        params [dict get $plan params] ranked $ranked sessions $sessions \
        powers [roleak::screening::powers $plan $records $cells]]
    set report [file join $::roleak::report::reports screening_$corner.md]
    roleak::screening::report $report $plan $reach $ranked $sessions
    puts "screening $corner: wrote $report"
}
