# Piece-wise quadratic fit, hybrid model and unseen points

package require math::linearalgebra
package require math::statistics
package require csv

namespace eval roleak::hybrid {
    # Axial levels on each side of nominal, in coded units
    variable levels {0.25 0.5 0.75 1}

    variable unseen_count 24
    variable paper_correlation {0.88 0.94}

    # Unseen coordinates are rounded to this many decimals, so that a draw can
    # be compared exactly with the fitted points and written as it was run
    variable digits 4

    # The pending list; tests point it at a scratch copy
    variable pending_list [file join [roleak::home] signoff pending]

    # Fixed points of earlier draws, which join every run's own draw
    variable fixed_points [file join [roleak::home] tests cases unseen_points.tcl]

    # Cell whose worst state the report takes apart term by term
    variable terms_cell sky130_fd_sc_hd__mux4_2
}
namespace eval roleak::cmd {}

proc roleak::hybrid::folder {corner} {
    return [roleak::build hybrid $corner]
}

# Axial runs: the centre, then each active factor alone at every level on both sides
proc roleak::hybrid::axial {count active} {
    variable levels
    set runs [list [lrepeat $count 0]]
    foreach factor $active {
        foreach x [concat [lmap level [lreverse $levels] {expr {-$level}}] $levels] {
            set run [lrepeat $count 0]
            lset run [expr {$factor - 1}] $x
            lappend runs $run
        }
    }
    return $runs
}

# Fit y - y0 = b x + q x^2 on one side by least squares
proc roleak::hybrid::side_fit {xs ys y0} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        roleak::fail "side fit: [llength $xs] levels and [llength $ys] responses, at least two of each needed"
    }
    set matrix [lmap x $xs {list [expr {double($x)}] [expr {double($x) * $x}]}]
    set rise [lmap y $ys {expr {$y - $y0}}]
    return [::math::linearalgebra::leastSquaresSVD $matrix $rise]
}

# Fit both sides of one factor from its axial responses
#
# Values is a dict of coded level and ln P. The answer is {b- q- b+ q+} and
# the largest residual of ln P over the eight levels.
proc roleak::hybrid::piecewise {values y0 label} {
    variable levels
    set terms {}
    set worst 0.0
    foreach side {minus plus} sign {-1 1} {
        set xs {}
        set ys {}
        foreach level $levels {
            set x [expr {$sign * $level}]
            set found [lsearch -inline -exact -real [dict keys $values] $x]
            if {$found eq ""} {
                roleak::fail "$label has no axial run at x = $x on the $side side"
            }
            lappend xs $x
            lappend ys [dict get $values $found]
        }
        lassign [side_fit $xs $ys $y0] linear quadratic
        lappend terms $linear $quadratic
        foreach x $xs y $ys {
            set worst [expr {max($worst, abs($y0 + $linear * $x + $quadratic * $x * $x - $y))}]
        }
    }
    return [list $terms $worst]
}

# Assemble a state's hybrid model from its centre, piece-wise terms and surface
#
# Pieces holds one {b- q- b+ q+} per factor, and the cross terms are taken
# from the response surface's coefficients in its own term order.
proc roleak::hybrid::model {y0 pieces coefficients} {
    set count [llength $pieces]
    set terms [roleak::rsm::terms $count]
    set cross {}
    foreach term $terms coefficient $coefficients {
        if {[regexp {^x(\d+)\*x(\d+)$} $term -> i j]} {
            lappend cross [list [expr {$i - 1}] [expr {$j - 1}] $coefficient]
        }
    }
    return [dict create y0 $y0 pieces $pieces cross $cross]
}

# Predict ln P at one coded point
proc roleak::hybrid::predict {model run} {
    set total [dict get $model y0]
    foreach x $run piece [dict get $model pieces] {
        lassign $piece minusLinear minusQuadratic plusLinear plusQuadratic
        if {$x < 0} {
            set total [expr {$total + $minusLinear * $x + $minusQuadratic * $x * $x}]
        } elseif {$x > 0} {
            set total [expr {$total + $plusLinear * $x + $plusQuadratic * $x * $x}]
        }
    }
    foreach entry [dict get $model cross] {
        lassign $entry i j coefficient
        set total [expr {$total + $coefficient * [lindex $run $i] * [lindex $run $j]}]
    }
    return $total
}

# Pearson correlation of two equal lists of numbers
#
# tcllib's corr passes over empty entries, so the lists are held to equal
# lengths, numbers and a spread first.
proc roleak::hybrid::correlation {first second} {
    if {[llength $first] != [llength $second] || [llength $first] < 3} {
        roleak::fail "correlation: [llength $first] and [llength $second] values, at least three pairs needed"
    }
    foreach value [concat $first $second] {
        if {![string is double -strict $value]} {
            roleak::fail "correlation: \"$value\" is not a number"
        }
    }
    foreach values [list $first $second] {
        if {[llength [lsort -unique -real $values]] < 2} {
            roleak::fail "correlation: a list of equal values has no spread"
        }
    }
    return [::math::statistics::corr $first $second]
}

# A point that the fits have seen: on the face-centred lattice or an axial run
#
# Positions (0-based) name the active factors; the others are left at nominal
# in every fitted run, so only the active coordinates are compared.
proc roleak::hybrid::fitted {point {positions {}}} {
    variable levels
    if {[llength $positions]} {
        set point [lmap position $positions {lindex $point $position}]
    }
    set lattice 1
    set moved {}
    foreach x $point {
        if {$x != -1 && $x != 0 && $x != 1} {
            set lattice 0
        }
        if {$x != 0} {
            lappend moved $x
        }
    }
    if {$lattice} {
        return 1
    }
    if {[llength $moved] != 1} {
        return 0
    }
    foreach level $levels {
        if {abs([lindex $moved 0]) == $level} {
            return 1
        }
    }
    return 0
}

# Draw coded points uniformly in [-1, 1], refusing any that the fits have seen
#
# Each coordinate comes from the generator, a command that answers a number in
# [0, 1). The answer is the points and the number refused.
proc roleak::hybrid::draw {count dimension generator {positions {}}} {
    variable digits
    set points {}
    set refused 0
    while {[llength $points] < $count} {
        set point {}
        for {set index 0} {$index < $dimension} {incr index} {
            set uniform [{*}$generator]
            if {![string is double -strict $uniform] || $uniform < 0 || $uniform >= 1} {
                roleak::fail "draw: the generator gave \"$uniform\", not a number in \[0, 1)"
            }
            lappend point [format %.${digits}f [expr {2.0 * $uniform - 1.0}]]
        }
        set point [lmap x $point {expr {$x == 0 ? 0 : double($x)}}]
        if {[fitted $point $positions] || $point in $points} {
            incr refused
            continue
        }
        lappend points $point
    }
    return [list $points $refused]
}

# Tcl's own generator from a fixed seed
proc roleak::hybrid::seeded {seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        roleak::fail "the seed must be a positive integer, not \"$seed\""
    }
    expr {srand($seed)}
    return {::tcl::mathfunc::rand}
}

# The seed of the run: ROLEAK_SEED, else the default run's
proc roleak::hybrid::seed {} {
    if {[info exists ::env(ROLEAK_SEED)] && $::env(ROLEAK_SEED) ne ""} {
        return $::env(ROLEAK_SEED)
    }
    return [roleak::setting seed]
}

# Read the fixed points of earlier draws: an ordered dict of draw and its runs
#
# Each label is seedSEED_unseen_INDEX, and every active factor is given. The
# draw of the run's own seed is left out, because the seeded draw repeats it.
# A point off the coded cube or on a run that the fits have seen, and a draw
# whose indices do not run from 0 without a gap, fail.
proc roleak::hybrid::fixed {path factors positions seed} {
    set active [lmap position $positions {lindex $factors $position}]
    set byDraw [dict create]
    dict for {label coded} [roleak::params::read_points $path $factors $active] {
        if {![regexp {^seed([1-9][0-9]*)_unseen_(0|[1-9][0-9]*)$} $label -> drawSeed index]} {
            roleak::fail "$path: $label is not seedSEED_unseen_INDEX"
        }
        dict for {name x} $coded {
            if {abs($x) > 1} {
                roleak::fail "$path: $label gives $name $x, outside the coded cube \[-1, 1\]"
            }
        }
        set run [lmap name $factors {
            set x [expr {[dict exists $coded $name] ? [dict get $coded $name] : 0}]
            expr {$x == 0 ? 0 : double($x)}
        }]
        if {[fitted $run $positions]} {
            roleak::fail "$path: $label lies on a run that the fits have seen"
        }
        dict set byDraw seed$drawSeed $index $run
    }

    # Order each draw by index, leaving out the run's own seed
    set draws [dict create]
    dict for {draw runs} $byDraw {
        set indices [lsort -integer [dict keys $runs]]
        if {[lindex $indices end] != [llength $indices] - 1} {
            roleak::fail "$path: $draw has [llength $indices] points numbered up to [lindex $indices end]"
        }
        if {$draw eq "seed[scan $seed %d]"} {
            continue
        }
        dict set draws $draw [lmap index $indices {dict get $runs $index}]
    }
    return $draws
}

# Largest error that one point may have: the share of its power or the floor, whichever is larger
proc roleak::hybrid::allowed {direct} {
    return [expr {max([roleak::limit unseen_pct] / 100.0 * abs($direct), [roleak::limit unseen_floor_w])}]
}

# Judge a state over its points
#
# Pairs is a list of {direct predicted} in watts. The answer holds passed,
# the point whose error is largest against its allowance, and that point's
# relative and absolute error.
proc roleak::hybrid::judge {pairs} {
    if {![llength $pairs]} {
        roleak::fail "judge: no points"
    }
    set worst -1.0
    set position 0
    foreach pair $pairs {
        lassign $pair direct predicted
        if {![string is double -strict $direct] || ![string is double -strict $predicted] || $direct <= 0} {
            roleak::fail "judge: point $position has direct \"$direct\" and predicted \"$predicted\""
        }
        set error [expr {$predicted - $direct}]
        set share [expr {abs($error) / [allowed $direct]}]
        if {$share > $worst} {
            set worst $share
            set at [dict create point $position share $share relative [expr {$error / $direct}] absolute $error \
                        allowed [allowed $direct]]
        }
        incr position
    }
    return [dict merge $at [dict create passed [expr {$worst <= 1.0}]]]
}

# Relative error of each prediction against its direct run
proc roleak::hybrid::errors {pairs} {
    return [lmap pair $pairs {
        lassign $pair direct predicted
        expr {($predicted - $direct) / $direct}
    }]
}

# Load the hybrid record of a corner for a stage that reads it, holding every cell
proc roleak::hybrid::load {stage corner cells} {
    set path [roleak::hybrid_record_path $corner]
    if {![file exists $path]} {
        roleak::fail "$path is missing: run roleak hybrid first"
    }
    set record [roleak::load_record $path]
    foreach cell $cells {
        if {$cell ni [dict get $record cells]} {
            roleak::fail "$stage $corner: $cell is not in the hybrid record of $corner"
        }
    }
    return $record
}

# Key of a state's row on the pending list
proc roleak::hybrid::key {cell index corner} {
    return spec:part3:hybrid:$cell/$index/$corner
}

# States that the pending list leaves out at a corner: a dict of cell and state index and the row's reason
proc roleak::hybrid::listed {corner} {
    variable pending_list
    return [roleak::pending::listed_states $pending_list spec:part3:hybrid: $corner]
}

# Compare the gate's verdicts with the pending list
#
# A state that misses must be listed, and a listed state must miss. The
# answer is a list of problems.
proc roleak::hybrid::reconcile {corner verdicts listed} {
    variable pending_list
    set problems {}
    dict for {cell states} $verdicts {
        dict for {index verdict} $states {
            set named [dict exists $listed $cell $index]
            set key [key $cell $index $corner]
            if {![dict get $verdict passed] && !$named} {
                lappend problems [format "%s state %s (%s) has an error of %.2f%% (%.3f pW) at point %d of %s, past its bound there of %.3f pW, and %s has no row %s" \
                    $cell $index [dict get $verdict when] [expr {100.0 * [dict get $verdict relative]}] \
                    [expr {1e12 * [dict get $verdict absolute]}] [dict get $verdict draw_point] [Draw [dict get $verdict draw]] \
                    [expr {1e12 * [dict get $verdict allowed]}] $pending_list $key]
            } elseif {[dict get $verdict passed] && $named} {
                lappend problems "$cell state $index ([dict get $verdict when]) passes the unseen-point bound, but $pending_list lists it as $key"
            }
        }
    }
    foreach pair [roleak::pending::unjudged $listed $verdicts] {
        lassign $pair cell index
        lappend problems "$pending_list lists [key $cell $index $corner], a state that this run did not judge"
    }
    return $problems
}

# Natural log of every state's power at each label, for one cell
proc roleak::hybrid::responses {records labels cell} {
    return [lmap label $labels {roleak::points::logs [dict get $records $label $cell]}]
}

# Fit every state's piece-wise terms and assemble its hybrid model
#
# The answer is a dict of cell and state index and the dict of when, model
# and residual (the largest of the piece-wise fit over all levels).
proc roleak::hybrid::models {cells factors inert axialRuns axialLabels records fits} {
    set models [dict create]
    set count [llength $factors]
    foreach cell $cells {
        set logs [responses $records $axialLabels $cell]
        foreach state [dict get [dict get $records [lindex $axialLabels 0] $cell] states] {
            set index [dict get $state index]
            set y0 [dict get [lindex $logs 0] $index]
            set pieces {}
            set residual 0.0
            for {set factor 1} {$factor <= $count} {incr factor} {
                if {$factor in $inert} {
                    lappend pieces {0.0 0.0 0.0 0.0}
                    continue
                }
                set values [dict create]
                foreach run $axialRuns log $logs {
                    set x [lindex $run [expr {$factor - 1}]]
                    if {$x != 0 && [llength [lsearch -all -exact -real $run 0]] == $count - 1} {
                        dict set values $x [dict get $log $index]
                    }
                }
                set label "$cell state $index factor $factor ([lindex $factors [expr {$factor - 1}]])"
                lassign [piecewise $values $y0 $label] terms worst
                lappend pieces $terms
                set residual [expr {max($residual, $worst)}]
            }
            set model [model $y0 $pieces [dict get $fits $cell $index coefficients]]
            dict set models $cell $index [dict create when [dict get $state when] class [dict get $state class] \
                                              model $model residual $residual]
        }
    }
    return $models
}

# Correlation of the hybrid model's P with the measured P over the design runs
proc roleak::hybrid::correlations {models fits runs} {
    set found [dict create]
    dict for {cell states} $models {
        dict for {index entry} $states {
            set measured [lmap value [dict get $fits $cell $index values] {expr {exp($value)}}]
            set modelled [lmap run $runs {expr {exp([predict [dict get $entry model] $run])}}]
            dict set found $cell $index [correlation $modelled $measured]
        }
    }
    return $found
}

# Judge both models at the unseen points
#
# Places gives each point's draw and its index there. The answer is a dict of
# cell and state index and the verdict over every point, which names the
# draw and index of its worst point, with per draw its own verdict under
# draws and the per-point powers kept under rows.
proc roleak::hybrid::verdicts {models fits unseen labels records places} {
    set verdicts [dict create]
    dict for {cell states} $models {
        set powers [lmap label $labels {
            set byIndex [dict create]
            foreach state [dict get $records $label $cell states] {
                dict set byIndex [dict get $state index] [dict get $state power]
            }
            set byIndex
        }]
        dict for {index entry} $states {
            set rows {}
            foreach run $unseen power $powers {
                set direct [dict get $power $index]
                set hybrid [expr {exp([predict [dict get $entry model] $run])}]
                set surface [expr {exp([roleak::rsm::predict [dict get $fits $cell $index coefficients] $run])}]
                lappend rows [list $direct $hybrid $surface]
            }
            set verdict [judge [lmap row $rows {lrange $row 0 1}]]
            lassign [lindex $places [dict get $verdict point]] draw point
            dict set verdict draw $draw
            dict set verdict draw_point $point
            dict set verdict when [dict get $entry when]
            dict set verdict surface [judge [lmap row $rows {lreplace $row 1 1}]]
            lassign [lindex $rows [dict get $verdict point]] direct - surface
            dict set verdict surface_there [expr {($surface - $direct) / $direct}]
            dict set verdict largest [roleak::largest [errors [lmap row $rows {lrange $row 0 1}]]]
            dict set verdict surface_largest [roleak::largest [errors [lmap row $rows {lreplace $row 1 1}]]]

            # Judge each draw on its own
            set byDraw [dict create]
            foreach place $places row $rows {
                dict lappend byDraw [lindex $place 0] [lrange $row 0 1]
            }
            set draws [dict create]
            dict for {name pairs} $byDraw {
                set own [judge $pairs]
                dict set draws $name [dict create passed [dict get $own passed] point [dict get $own point] \
                    relative [dict get $own relative] largest [roleak::largest [errors $pairs]]]
            }
            dict set verdict draws $draws
            dict set verdict rows $rows
            dict set verdicts $cell $index $verdict
        }
    }
    return $verdicts
}

# Write the axial runs, the piece-wise terms, the correlations and the unseen points for the independent check
#
# Draws is an ordered dict of each draw's name and kind (seeded or fixed),
# and places gives each unseen point's draw and its index there.
proc roleak::hybrid::export {folder made axialRuns axialLabels records models correlations unseen places draws verdicts listed} {
    set axial [list "# $made" [csv::join {cell state factor x ln_p}]]
    set pieces [list "# $made" [csv::join {cell state factor side linear quadratic}]]
    set correlation [list "# $made" [csv::join {cell state correlation}]]
    set points [list "# $made" [csv::join [concat {cell state draw point} \
        [lmap index [roleak::rsm::indices [llength [lindex $unseen 0]]] {string cat x $index}] {direct hybrid surface passed}]]]
    set drawn [list "# $made" [csv::join {draw seed kind points}]]
    dict for {draw kind} $draws {
        set count [llength [lsearch -all -exact -index 0 $places $draw]]
        lappend drawn [csv::join [list $draw [string range $draw 4 end] $kind $count]]
    }
    set gate [list "# $made" [csv::join {cell state passed listed}]]
    dict for {cell states} $models {
        set logs [responses $records $axialLabels $cell]
        dict for {index entry} $states {
            foreach run $axialRuns log $logs {
                set factor 0
                set x 0
                foreach value $run position [roleak::rsm::indices [llength $run]] {
                    if {$value != 0} {
                        set factor $position
                        set x $value
                    }
                }
                lappend axial [csv::join [list $cell $index $factor $x [format %.17g [dict get $log $index]]]]
            }
            set factor 0
            foreach piece [dict get $entry model pieces] {
                incr factor
                foreach side {minus plus} {linear quadratic} $piece {
                    lappend pieces [csv::join [list $cell $index $factor $side [format %.17g $linear] [format %.17g $quadratic]]]
                }
            }
            lappend correlation [csv::join [list $cell $index [format %.17g [dict get $correlations $cell $index]]]]
            set verdict [dict get $verdicts $cell $index]
            foreach run $unseen place $places row [dict get $verdict rows] {
                lassign $row direct hybrid
                set passed [expr {abs($hybrid - $direct) / [allowed $direct] <= 1.0}]
                lappend points [csv::join [concat [list $cell $index] $place $run \
                                               [lmap value $row {format %.17g $value}] $passed]]
            }
            lappend gate [csv::join [list $cell $index [dict get $verdict passed] [dict exists $listed $cell $index]]]
        }
    }
    foreach name {axial piecewise correlation unseen draws gate} lines [list $axial $pieces $correlation $points $drawn $gate] {
        roleak::write_file [file join $folder $name.csv] [join $lines \n]\n
    }
}

# Write the hybrid-model report
#
# Draws is an ordered dict of each draw's name and kind, seeded first, and
# places gives each unseen point's draw and its index there.
proc roleak::hybrid::report {path corner factors inert models correlations verdicts listed sessions seed unseen places draws refused fits} {
    variable paper_correlation
    variable levels
    variable unseen_count
    variable fixed_points
    set count [llength $factors]
    set bound [roleak::limit unseen_pct]
    set floor [expr {[roleak::limit unseen_floor_w] * 1e12}]
    lassign $sessions axialNeeded axialLaunched unseenNeeded unseenLaunched
    set active [expr {$count - [llength $inert]}]
    set fixed [lmap {draw kind} $draws {expr {$kind eq "fixed" ? $draw : [continue]}}]
    set lines [list "# Hybrid model at $corner" "" \
        "Made by `make statistics` (`bin/roleak hybrid -corner $corner`) from [roleak::report::revision]." "" \
        "The hybrid model of a state is its centre run y0, plus for each factor a quadratic in x\
        fitted on the side of nominal that x falls on, plus the 15 cross terms of the response\
        surface. Each side's quadratic has its intercept fixed at y0 and is fitted by least squares\
        to the factor's axial runs at x = [join $levels {, }] on that side, the others at 0." ""]
    if {[llength $inert]} {
        lappend lines "[Names $factors $inert] [expr {[llength $inert] == 1 ? "is" : "are"}] inert, so\
            [expr {[llength $inert] == 1 ? "its" : "their"}] piece-wise and cross terms are exactly zero\
            and [expr {[llength $inert] == 1 ? "it needs" : "they need"}] no axial runs.\
            The $active active factors need [expr {$active * 2 * [llength $levels]}] axial runs and the centre.\
            The listed cells need $axialNeeded axial sessions, counting the centre, of which those at a coded 1 and the centre are\
            the screening's and the design's own. This run started $axialLaunched, counting the further solves\
            of sessions that failed a check, and took the rest from the cache." ""
    }
    lappend lines "## Unseen points" "" \
        "$unseen_count points are drawn uniformly in \[-1, 1\]^$count with seed $seed, each coordinate\
        rounded to four decimals. A point on the face-centred lattice or on an axial run would be refused\
        and drawn again ($refused were refused in this run). Beside them the gate judges the fixed points\
        of earlier draws in `[string map [list [roleak::home]/ ""] $fixed_points]`\
        ([expr {[llength $fixed] ? [roleak::report::phrase [lmap draw $fixed {Draw $draw}]] : "none"}]),\
        which that file's generator drew in the same way, so a state that missed at any draw keeps\
        missing whatever seed a run uses. A fixed draw of the run's own seed is left out, since the\
        seeded draw repeats it. Each point is a direct ngspice session on every cell, with every factor,\
        inert ones too, at its drawn value: $unseenNeeded sessions. This run started $unseenLaunched,\
        counting the further solves of sessions that failed a check." "" \
        "A state passes when at every point of every draw the model's error is at most $bound% of the direct\
        power or $floor pW, whichever is larger. The response surface is judged the same way beside it, so the\
        table shows what the piece-wise terms buy. The correlation is that of the hybrid model's P with\
        the measured P over the 45 design runs, beside the [join $paper_correlation { to }] of the paper\
        as a comparison only." "" \
        "| Cell | States | Correlation | Largest piece-wise residual of ln P | Hybrid worst error | Surface worst error | Hybrid misses | Surface misses |" \
        "| --- | ---: | --- | ---: | ---: | ---: | ---: | ---: |"
    dict for {cell states} $models {
        set values [lmap index [dict keys $states] {dict get $correlations $cell $index}]
        set residual [tcl::mathfunc::max {*}[lmap {index entry} $states {dict get $entry residual}]]
        set hybrid 0.0
        set surface 0.0
        set hybridMisses 0
        set surfaceMisses 0
        foreach index [dict keys $states] {
            set verdict [dict get $verdicts $cell $index]
            if {abs([dict get $verdict largest]) > abs($hybrid)} {
                set hybrid [dict get $verdict largest]
            }
            if {abs([dict get $verdict surface_largest]) > abs($surface)} {
                set surface [dict get $verdict surface_largest]
            }
            incr hybridMisses [expr {![dict get $verdict passed]}]
            incr surfaceMisses [expr {![dict get $verdict surface passed]}]
        }
        lappend lines [format "| %s | %d | %.4f to %.4f | %.3g | %.2f%% | %.2f%% | %d | %d |" $cell [dict size $states] \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $residual \
            [expr {100.0 * $hybrid}] [expr {100.0 * $surface}] $hybridMisses $surfaceMisses]
    }
    lappend lines "" "The worst error is the largest relative error over the cell's states and points, with its sign."

    # Give each draw's worst error and misses per cell
    lappend lines "" "## Draws" "" "Each entry gives the hybrid model's worst error over the cell's states at the\
        draw's points, with its sign, and the states that miss at that draw." "" \
        "| Cell | [join [lmap {draw kind} $draws {string cat [Draw $draw] ", " $kind}] { | }] |" \
        "| --- |[string repeat { ---: |} [dict size $draws]]"
    dict for {cell states} $verdicts {
        set entries {}
        foreach draw [dict keys $draws] {
            set worst 0.0
            set misses 0
            dict for {index verdict} $states {
                set own [dict get $verdict draws $draw]
                if {abs([dict get $own largest]) > abs($worst)} {
                    set worst [dict get $own largest]
                }
                incr misses [expr {![dict get $own passed]}]
            }
            lappend entries [format "%.2f%%, %d %s" [expr {100.0 * $worst}] $misses [expr {$misses == 1 ? "miss" : "misses"}]]
        }
        lappend lines "| $cell | [join $entries { | }] |"
    }

    # List the states that miss
    set missed {}
    dict for {cell states} $verdicts {
        dict for {index verdict} $states {
            if {![dict get $verdict passed]} {
                set where [lmap {draw own} [dict get $verdict draws] {
                    expr {[dict get $own passed] ? [continue] : "[Draw $draw] at point [dict get $own point]"}
                }]
                lappend missed [format "| %s | %s | `%s` | %.2f%% | %.3f pW | %s | %d | %.3f pW | %.2f%% | %s | %s |" $cell $index \
                    [string map {| \\|} [dict get $verdict when]] [expr {100.0 * [dict get $verdict relative]}] \
                    [expr {1e12 * [dict get $verdict absolute]}] [Draw [dict get $verdict draw]] [dict get $verdict draw_point] \
                    [expr {1e12 * [dict get $verdict allowed]}] [expr {100.0 * [dict get $verdict surface_there]}] \
                    [join $where {, }] [expr {[dict exists $listed $cell $index] ? "yes" : "no"}]]
            }
        }
    }
    lappend lines "" "## States that miss" ""
    if {![llength $missed]} {
        lappend lines "Every state of the listed cells passes."
    } else {
        lappend lines "[llength $missed] states miss the bound. Each is left out of everything that the model\
            feeds and stands on the pending list with its error at the point that misses most, which is the point\
            whose error is largest against its bound. The last column but one names every draw at which\
            the state misses, with its worst point there." "" \
            "| Cell | State | When | Hybrid error | Absolute | Draw | Point | Bound there | Surface error there | Misses at | Listed |" \
            "| --- | ---: | --- | ---: | ---: | --- | ---: | ---: | ---: | --- | --- |" {*}$missed
    }
    lappend lines {*}[Terms $factors $models $verdicts $unseen $fits]

    # Print the points in coded units
    set indices [roleak::rsm::indices $count]
    lappend lines "" "## Points" "" "The factors are in the order of the response surface:\
        [join [lmap index $indices {string cat x$index " (`" [lindex $factors [expr {$index - 1}]] "`)"}] {, }]." "" \
        "| Draw | Point | [join [lmap index $indices {string cat x $index}] { | }] |" "| --- | ---: |[string repeat { ---: |} $count]"
    foreach run $unseen place $places {
        lassign $place draw point
        lappend lines "| [Draw $draw] | $point | [join $run { | }] |"
    }
    roleak::write_file $path [join $lines \n]\n
}

# Name a draw in words (seed 90017)
proc roleak::hybrid::Draw {draw} {
    return "seed [string range $draw 4 end]"
}

# Section of the report that takes the worst state of the terms cell apart at its worst point
#
# Each factor's piece-wise part is set beside the response surface's own
# linear and quadratic part on that axis, and the cross terms, which the
# hybrid model takes from the surface, are given pair by pair.
proc roleak::hybrid::Terms {factors models verdicts unseen fits} {
    variable terms_cell
    set lines [list "" "## Where the misses lie" ""]
    if {![dict exists $verdicts $terms_cell]} {
        lappend lines "$terms_cell was not in this run, so its terms are not given."
        return $lines
    }

    # Take the state that lies furthest past its bound
    set worst ""
    dict for {index verdict} [dict get $verdicts $terms_cell] {
        if {$worst eq "" || [dict get $verdict share] > [dict get $verdicts $terms_cell $worst share]} {
            set worst $index
        }
    }
    set verdict [dict get $verdicts $terms_cell $worst]
    set model [dict get $models $terms_cell $worst model]
    set coefficients [dict get $fits $terms_cell $worst coefficients]
    set run [lindex $unseen [dict get $verdict point]]
    lassign [lindex [dict get $verdict rows] [dict get $verdict point]] direct hybrid surface
    set count [llength $factors]
    set terms [roleak::rsm::terms $count]
    set coefficient [dict create]
    foreach term $terms value $coefficients {
        dict set coefficient $term $value
    }

    lappend lines "The state of $terms_cell that lies furthest past its bound is $worst (`[dict get $verdict when]`),\
        at point [dict get $verdict draw_point] of [Draw [dict get $verdict draw]]. There the direct run gives\
        [format %.4f [expr {log($direct)}]] in ln P ([format %.4g [expr {1e12 * $direct}]] pW). Each row gives a\
        term's part of ln P in the hybrid model and in the response surface, so the row whose parts differ most\
        shows which part of the hybrid model falls short." "" \
        "| Term | x | Hybrid model | Response surface |" "| --- | ---: | ---: | ---: |" \
        [format "| Centre | | %.4f | %.4f |" [dict get $model y0] [dict get $coefficient 1]]
    set hybridTotal [dict get $model y0]
    set surfaceTotal [dict get $coefficient 1]
    foreach name $factors x $run piece [dict get $model pieces] position [roleak::rsm::indices $count] {
        lassign $piece minusLinear minusQuadratic plusLinear plusQuadratic
        if {$x < 0} {
            set part [expr {$minusLinear * $x + $minusQuadratic * $x * $x}]
        } elseif {$x > 0} {
            set part [expr {$plusLinear * $x + $plusQuadratic * $x * $x}]
        } else {
            set part 0.0
        }
        set own [expr {[dict get $coefficient x$position] * $x + [dict get $coefficient x$position^2] * $x * $x}]
        set hybridTotal [expr {$hybridTotal + $part}]
        set surfaceTotal [expr {$surfaceTotal + $own}]
        if {$part == 0.0 && $own == 0.0} {
            continue
        }
        lappend lines [format "| x%d `%s`, %s side | %s | %.4f | %.4f |" $position $name \
                           [expr {$x < 0 ? "minus" : "plus"}] $x $part $own]
    }
    foreach entry [dict get $model cross] {
        lassign $entry i j value
        set part [expr {$value * [lindex $run $i] * [lindex $run $j]}]
        set hybridTotal [expr {$hybridTotal + $part}]
        set surfaceTotal [expr {$surfaceTotal + $part}]
        if {$part == 0.0} {
            continue
        }
        lappend lines [format "| x%d x%d | | %.4f | %.4f |" [expr {$i + 1}] [expr {$j + 1}] $part $part]
    }
    lappend lines [format "| Sum, ln P | | %.4f | %.4f |" $hybridTotal $surfaceTotal] \
        [format "| Power | | %.4g pW | %.4g pW |" [expr {1e12 * $hybrid}] [expr {1e12 * $surface}]] \
        [format "| Error against the direct run | | %.2f%% | %.2f%% |" [expr {100.0 * ($hybrid - $direct) / $direct}] \
             [expr {100.0 * ($surface - $direct) / $direct}]]
    return $lines
}

# Names of the factors at the given 1-based indices, in backquotes
proc roleak::hybrid::Names {factors indices} {
    return [roleak::report::phrase [lmap index $indices {string cat ` [lindex $factors [expr {$index - 1}]] `}]]
}

proc roleak::cmd::hybrid {corner cells} {
    file delete [roleak::hybrid_record_path $corner]
    lassign [roleak::rsm::setup $corner $cells] record factors inert plan
    set count [llength $factors]
    set active [lmap index [roleak::rsm::indices $count] {expr {$index in $inert ? [continue] : $index}}]

    # Refit the surface from the design's runs, which the cache holds
    lassign [roleak::rsm::surface $corner $cells $plan $factors $inert] runs points fits
    puts "hybrid $corner: response surface refitted from [llength $runs] design runs"

    # Run the axial points
    set axialRuns [roleak::hybrid::axial $count $active]
    lassign [roleak::rsm::points $plan $factors $axialRuns $inert axial] axialPoints axialLabels
    set before [roleak::runner::launched]
    set axialRecords [roleak::points::leakage $corner $cells $axialPoints]
    set axialLaunched [expr {[roleak::runner::launched] - $before}]
    puts "hybrid $corner: [llength $axialRuns] axial runs over [llength $active] active factors, $axialLaunched sessions started"

    # Fit and correlate
    set models [roleak::hybrid::models $cells $factors $inert $axialRuns $axialLabels $axialRecords $fits]
    set correlations [roleak::hybrid::correlations $models $fits $runs]

    # Draw the unseen points and add the fixed points of earlier draws
    set seed [roleak::hybrid::seed]
    set positions [lmap index $active {expr {$index - 1}}]
    lassign [roleak::hybrid::draw $::roleak::hybrid::unseen_count $count [roleak::hybrid::seeded $seed] $positions] drawn refused
    set own seed[scan $seed %d]
    set draws [dict create $own seeded]
    set byDraw [dict create $own $drawn]
    dict for {draw runs} [roleak::hybrid::fixed $::roleak::hybrid::fixed_points $factors $positions $seed] {
        dict set draws $draw fixed
        dict set byDraw $draw $runs
    }

    # Run every point, the seeded draw's under the labels of earlier runs
    set unseen {}
    set places {}
    set unseenPoints [dict create]
    dict for {draw runs} $byDraw {
        set number 0
        foreach run $runs {
            set coded [dict create]
            foreach name $factors x $run {
                dict set coded $name $x
            }
            set label [expr {$draw eq $own ? "unseen_$number" : "${draw}_unseen_$number"}]
            dict set unseenPoints $label [roleak::params::point $plan $coded]
            lappend unseen $run
            lappend places [list $draw $number]
            incr number
        }
    }
    set before [roleak::runner::launched]
    set unseenRecords [roleak::points::leakage $corner $cells $unseenPoints]
    set unseenLaunched [expr {[roleak::runner::launched] - $before}]
    puts "hybrid $corner: [llength $drawn] unseen points from seed $seed ($refused refused) and\
        [expr {[llength $unseen] - [llength $drawn]}] fixed points of [expr {[dict size $draws] - 1}] earlier draws,\
        $unseenLaunched sessions started"

    # Judge, export and report
    set verdicts [roleak::hybrid::verdicts $models $fits $unseen [dict keys $unseenPoints] $unseenRecords $places]
    set listed [roleak::hybrid::listed $corner]
    set folder [roleak::hybrid::folder $corner]
    file mkdir $folder
    roleak::hybrid::export $folder "Written by bin/roleak hybrid -corner $corner from [roleak::report::revision]" \
        $axialRuns $axialLabels $axialRecords $models $correlations $unseen $places $draws $verdicts $listed
    dict for {cell states} $verdicts {
        set values [lmap index [dict keys $states] {dict get $correlations $cell $index}]
        set misses [llength [lmap {index verdict} $states {expr {[dict get $verdict passed] ? [continue] : $index}}]]
        set byDraw [lmap draw [dict keys $draws] {
            set missing [llength [lmap {index verdict} $states {expr {[dict get $verdict draws $draw passed] ? [continue] : $index}}]]
            string cat $draw " " $missing
        }]
        puts [format "hybrid %s: %s correlation %.4f to %.4f, %d of %d states miss the unseen-point bound (%s)" $corner $cell \
                  [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $misses [dict size $states] \
                  [join $byDraw {, }]]
    }
    set sessions [list [expr {[dict size $axialPoints] * [llength $cells]}] $axialLaunched \
                      [expr {[dict size $unseenPoints] * [llength $cells]}] $unseenLaunched]
    set report [file join $::roleak::report::reports hybrid_$corner.md]
    roleak::hybrid::report $report $corner $factors $inert $models $correlations $verdicts $listed $sessions $seed \
        $unseen $places $draws $refused $fits
    puts "hybrid $corner: wrote $report and the export in $folder"

    # Hold the misses to the pending list
    set problems [roleak::hybrid::reconcile $corner $verdicts $listed]
    if {[llength $problems]} {
        roleak::fail "hybrid $corner: the unseen-point gate and the pending list disagree:\n[join $problems \n]"
    }

    # Save the models of the states that passed for the moments, and the others apart
    set kept [dict create]
    set missed [dict create]
    set left {}
    dict for {cell states} $models {
        dict for {index entry} $states {
            if {[dict get $verdicts $cell $index passed]} {
                dict set kept $cell $index [dict remove $entry residual]
            } else {
                lappend left [list $cell $index [dict get $entry when] [dict get $verdicts $cell $index relative]]
                dict set missed $cell $index [dict remove $entry residual]
            }
        }
    }
    roleak::save_record [roleak::hybrid_record_path $corner] [dict create corner $corner cells $cells \
        factors $factors inert $inert models $kept left_out $left missed $missed]
}
