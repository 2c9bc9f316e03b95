# Lookup table of ln P over the two factors ranked highest

package require csv
package require math::statistics

namespace eval roleak::table {
    # Points of the comparison, and draws of the first factor in the study
    variable comparison_count 16
    variable study_draws 1000

    # Levels of the second factor in the study: -5%, nominal and +5%
    variable study_levels {-0.5 0 0.5}

    # Coordinates are rounded to four decimals, as the unseen points are
    variable digits 4

    # ln P is written with ten significant digits, and the table is
    # interpolated as it is written
    variable precision %.10g
}
namespace eval roleak::cmd {}

proc roleak::table::folder {corner} {
    return [roleak::build table $corner]
}

proc roleak::table::annex_path {corner} {
    return [roleak::build annex $corner table.csv]
}

# The seed of the comparison points and the study's draws: ROLEAK_TABLE_SEED, else the default run's
proc roleak::table::seed {} {
    set seed [roleak::setting table_seed]
    if {[info exists ::env(ROLEAK_TABLE_SEED)] && $::env(ROLEAK_TABLE_SEED) ne ""} {
        set seed $::env(ROLEAK_TABLE_SEED)
    }
    if {![string is integer -strict $seed] || $seed < 1 || $seed >= 2147483647} {
        roleak::fail "the table seed must be an integer from 1 to 2147483646, not \"$seed\""
    }
    return $seed
}

# Whether a number is neither NaN nor infinite
#
# Tcl's string is double takes NaN, Inf and an overflowing 1e400, and a NaN
# compares false with every number, so it would pass the rising test.
proc roleak::table::Finite {value} {
    return [expr {$value > -Inf && $value < Inf}]
}

# Hold an axis to at least two finite numbers in rising order
proc roleak::table::check_axis {levels label} {
    if {[llength $levels] < 2} {
        roleak::fail "$label has [llength $levels] levels, at least two needed"
    }
    set previous ""
    foreach level $levels {
        if {![string is double -strict $level]} {
            roleak::fail "$label: level \"$level\" is not a number"
        }
        if {![Finite $level]} {
            roleak::fail "$label: level \"$level\" is not a finite number"
        }
        if {$previous ne "" && $level <= $previous} {
            roleak::fail "$label: levels must rise, and $level follows $previous"
        }
        set previous $level
    }
    return $levels
}

# The two active factors ranked highest, as 0-based positions
#
# Factors come in the screening's order of rank, and an inert factor ranks
# below every active one.
proc roleak::table::pair {factors inert} {
    set positions {}
    foreach index [roleak::rsm::indices [llength $factors]] {
        if {$index ni $inert} {
            lappend positions [expr {$index - 1}]
        }
    }
    if {[llength $positions] < 2} {
        roleak::fail "the table needs two active factors, and the screening keeps [llength $positions]"
    }
    return [lrange $positions 0 1]
}

# Make a table from its axes and a dict of first and second level and ln P
#
# A missing or garbled entry fails, naming the label and the grid point.
proc roleak::table::make {first second entries label} {
    check_axis $first "$label first axis"
    check_axis $second "$label second axis"
    set rows {}
    foreach x $first {
        set row {}
        foreach y $second {
            if {![dict exists $entries $x $y]} {
                roleak::fail "$label has no entry at ($x, $y)"
            }
            set value [dict get $entries $x $y]
            if {![string is double -strict $value]} {
                roleak::fail "$label: entry \"$value\" at ($x, $y) is not a number"
            }
            if {![Finite $value]} {
                roleak::fail "$label: entry \"$value\" at ($x, $y) is not a finite number"
            }
            lappend row $value
        }
        lappend rows $row
    }
    return [dict create first $first second $second values $rows]
}

# Interval of an axis that holds x, and the share of the way across it
#
# A point beyond either end takes the last interval on that side, and its
# share falls below 0 or above 1.
proc roleak::table::Interval {levels x} {
    set last [expr {[llength $levels] - 2}]
    set index 0
    while {$index < $last && $x > [lindex $levels $index+1]} {
        incr index
    }
    set low [lindex $levels $index]
    set high [lindex $levels $index+1]
    return [list $index [expr {($x - $low) / double($high - $low)}]]
}

# Bilinear interpolation of ln P at one point
#
# tcllib's interp-table holds the edge value beyond the table instead of
# extending the last interval, so the table interpolates on its own. The
# weighted form returns a grid entry exactly. The answer is the value and
# whether the point lay beyond the table.
proc roleak::table::interpolate {table x y} {
    foreach value [list $x $y] {
        if {![string is double -strict $value]} {
            roleak::fail "interpolate: coordinate \"$value\" is not a number"
        }
    }
    lassign [Interval [dict get $table first] $x] row t
    lassign [Interval [dict get $table second] $y] column u
    set values [dict get $table values]
    set v00 [lindex $values $row $column]
    set v01 [lindex $values $row $column+1]
    set v10 [lindex $values $row+1 $column]
    set v11 [lindex $values $row+1 $column+1]
    set value [expr {(1.0 - $t) * (1.0 - $u) * $v00 + $t * (1.0 - $u) * $v10
                     + (1.0 - $t) * $u * $v01 + $t * $u * $v11}]
    return [list $value [expr {$t < 0.0 || $t > 1.0 || $u < 0.0 || $u > 1.0}]]
}

# Coded runs of the grid, the first factor's level changing slowest
proc roleak::table::grid {count positions levels} {
    set runs {}
    foreach x $levels {
        foreach y $levels {
            set run [lrepeat $count 0]
            lset run [lindex $positions 0] $x
            lset run [lindex $positions 1] $y
            lappend runs $run
        }
    }
    return $runs
}

# Session points of coded runs, labelled with a prefix and the run's number
proc roleak::table::points {plan factors runs prefix} {
    set points [dict create]
    foreach run $runs {
        set coded [dict create]
        foreach name $factors x $run {
            if {$x != 0} {
                dict set coded $name $x
            }
        }
        dict set points ${prefix}_[dict size $points] [roleak::params::point $plan $coded]
    }
    return $points
}

# Build every state's table from the grid's records
#
# The answer is a dict of cell and state index and the dict of when and table.
proc roleak::table::tables {cells levels runs labels records positions} {
    variable precision
    set tables [dict create]
    foreach cell $cells {
        set logs [lmap label $labels {roleak::points::logs [dict get $records $label $cell]}]
        foreach state [dict get [dict get $records [lindex $labels 0] $cell] states] {
            set index [dict get $state index]
            set entries [dict create]
            foreach run $runs log $logs {
                dict set entries [lindex $run [lindex $positions 0]] [lindex $run [lindex $positions 1]] \
                    [format $precision [dict get $log $index]]
            }
            dict set tables $cell $index [dict create when [dict get $state when] \
                table [make $levels $levels $entries "$cell state $index"]]
        }
    }
    return $tables
}

# Draw points uniformly over the table, refusing any with a coordinate on a grid line
#
# Each coordinate comes from the generator, a command that answers a number in
# [0, 1). The answer is the points and the number refused.
proc roleak::table::draw {count levels generator} {
    variable digits
    set low [lindex $levels 0]
    set high [lindex $levels end]
    set points {}
    set refused 0
    while {[llength $points] < $count} {
        set point {}
        foreach axis {first second} {
            set uniform [{*}$generator]
            if {![string is double -strict $uniform] || $uniform < 0 || $uniform >= 1} {
                roleak::fail "draw: the generator gave \"$uniform\", not a number in \[0, 1)"
            }
            lappend point [expr {double([format %.${digits}f [expr {$low + ($high - $low) * $uniform}]])}]
        }
        set online 0
        foreach x $point {
            foreach level $levels {
                if {$x == $level} {
                    set online 1
                }
            }
        }
        if {$online || $point in $points} {
            incr refused
            continue
        }
        lappend points $point
    }
    return [list $points $refused]
}

# Draws of the first factor in the study, each from N(0, sigma) and rounded as the points are
proc roleak::table::draws {count sigma seed} {
    variable digits
    return [lmap normal [roleak::montecarlo::normals $count $seed] {
        expr {double([format %.${digits}f [expr {$sigma * $normal}]])}
    }]
}

# A coded run of the model with the pair at x and y and the other factors at 0
proc roleak::table::Run {count positions x y} {
    set run [lrepeat $count 0]
    lset run [lindex $positions 0] $x
    lset run [lindex $positions 1] $y
    return $run
}

# Hybrid model of every state, kept or left out by the unseen-point gate
proc roleak::table::models {record cells} {
    set models [dict create]
    foreach part {models missed} {
        dict for {cell states} [dict get $record $part] {
            if {$cell ni $cells} {
                continue
            }
            dict for {index entry} $states {
                dict set models $cell $index [dict get $entry model]
            }
        }
    }
    return $models
}

# Compare the table and the hybrid model with direct runs at the drawn points
#
# The answer is a dict of cell and state index and the dict of when, rows
# ({direct table hybrid extrapolated} per point) and the worst relative error
# of each, with its sign.
proc roleak::table::compare {tables models count positions points labels records} {
    set found [dict create]
    dict for {cell states} $tables {
        set powers [lmap label $labels {
            set byIndex [dict create]
            foreach state [dict get $records $label $cell states] {
                dict set byIndex [dict get $state index] [dict get $state power]
            }
            set byIndex
        }]
        dict for {index entry} $states {
            if {![dict exists $models $cell $index]} {
                roleak::fail "table: $cell state $index has no hybrid model"
            }
            set model [dict get $models $cell $index]
            set rows {}
            foreach point $points power $powers {
                lassign $point x y
                lassign [interpolate [dict get $entry table] $x $y] log extrapolated
                set hybrid [expr {exp([roleak::hybrid::predict $model [Run $count $positions $x $y]])}]
                lappend rows [list [dict get $power $index] [expr {exp($log)}] $hybrid $extrapolated]
            }
            dict set found $cell $index [dict create when [dict get $entry when] rows $rows \
                table_worst [roleak::largest [roleak::hybrid::errors [lmap row $rows {lrange $row 0 1}]]] \
                hybrid_worst [roleak::largest [roleak::hybrid::errors [lmap row $rows {list [lindex $row 0] [lindex $row 2]}]]]]
        }
    }
    return $found
}

# Summary of a distribution of powers: mean, median, sigma, best and worst
proc roleak::table::summary {values} {
    lassign [roleak::montecarlo::spread $values] mean sigma
    return [dict create mean $mean median [roleak::report::median $values] sigma $sigma \
                best [tcl::mathfunc::min {*}$values] worst [tcl::mathfunc::max {*}$values]]
}

# Distribution over the first factor at each study level of the second, from the table and the model
#
# The answer is a dict of cell and state index and level and source (table
# or hybrid) and the summary with its nominal, and the number of the table's
# interpolations that were extrapolated.
proc roleak::table::study {tables models count positions draws levels} {
    set found [dict create]
    set extrapolated 0
    dict for {cell states} $tables {
        dict for {index entry} $states {
            set table [dict get $entry table]
            set model [dict get $models $cell $index]
            foreach y $levels {
                set fromTable {}
                set fromModel {}
                foreach x $draws {
                    lassign [interpolate $table $x $y] log beyond
                    incr extrapolated $beyond
                    lappend fromTable [expr {exp($log)}]
                    lappend fromModel [expr {exp([roleak::hybrid::predict $model [Run $count $positions $x $y]])}]
                }
                set summary [summary $fromTable]
                dict set summary nominal [expr {exp([lindex [interpolate $table 0 $y] 0])}]
                dict set found $cell $index $y table $summary
                set summary [summary $fromModel]
                dict set summary nominal [expr {exp([roleak::hybrid::predict $model [Run $count $positions 0 $y]])}]
                dict set found $cell $index $y hybrid $summary
            }
        }
    }
    return [list $found $extrapolated]
}

# Write the table as the annex's CSV, one row per level of the first factor
proc roleak::table::annex {path corner made names tables} {
    set kit [roleak::setting kit]
    set levels [dict get [lindex [dict values [lindex [dict values $tables] 0]] 0] table second]
    set lines [list "# Leakage lookup table of $kit at $corner" "# Generated by Roleak ($made); do not edit" \
        "# ln P (P in W) of every state over `[lindex $names 0]` (x1, a row each) and `[lindex $names 1]`\
        (x2, the last [llength $levels] columns) in coded units, the other kept parameters at nominal;\
        a coded 1 is [roleak::limit process_span_pct]% of the parameter's reference quantity" \
        [join [concat {cell state when x1} $levels] ,]]
    dict for {cell states} $tables {
        dict for {index entry} $states {
            if {[string first , [dict get $entry when]] >= 0} {
                roleak::fail "table annex: $cell state $index has a comma in \"[dict get $entry when]\""
            }
            foreach x [dict get $entry table first] row [dict get $entry table values] {
                lappend lines [join [concat [list $cell $index [dict get $entry when] $x] $row] ,]
            }
        }
    }
    roleak::write_file $path [join $lines \n]\n
}

# Write the comparison and the study for the independent check
proc roleak::table::export {folder made points compared draws studied} {
    set rows [list "# $made" [csv::join {cell state point x1 x2 direct table hybrid extrapolated}]]
    dict for {cell states} $compared {
        dict for {index entry} $states {
            set number 0
            foreach point $points row [dict get $entry rows] {
                lassign $row direct table hybrid extrapolated
                lappend rows [csv::join [concat [list $cell $index $number] $point \
                    [lmap value [list $direct $table $hybrid] {format %.17g $value}] $extrapolated]]
                incr number
            }
        }
    }
    roleak::write_file [file join $folder points.csv] [join $rows \n]\n
    set rows [list "# $made" draw,x1]
    set number 0
    foreach x $draws {
        lappend rows $number,$x
        incr number
    }
    roleak::write_file [file join $folder draws.csv] [join $rows \n]\n
    set keys {nominal mean median sigma best worst}
    set rows [list "# $made" [csv::join [concat {cell state x2 source} $keys]]]
    dict for {cell states} $studied {
        dict for {index levels} $states {
            dict for {y sources} $levels {
                dict for {source summary} $sources {
                    lappend rows [csv::join [concat [list $cell $index $y $source] \
                        [lmap key $keys {format %.17g [dict get $summary $key]}]]]
                }
            }
        }
    }
    roleak::write_file [file join $folder study.csv] [join $rows \n]\n
}

# Worst errors of each cell over its states, and the number of states where the table is closer
#
# The answer is a dict of cell and the dict of states, table_worst,
# hybrid_worst and closer.
proc roleak::table::worst {compared} {
    set found [dict create]
    dict for {cell states} $compared {
        if {![dict size $states]} {
            roleak::fail "table: $cell has no compared state"
        }
        set tableErrors {}
        set hybridErrors {}
        set closer 0
        dict for {index entry} $states {
            foreach key {table_worst hybrid_worst} {
                if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
                    roleak::fail "table: $cell state $index has no numeric $key"
                }
            }
            set tableError [dict get $entry table_worst]
            set hybridError [dict get $entry hybrid_worst]
            lappend tableErrors $tableError
            lappend hybridErrors $hybridError
            if {abs($tableError) < abs($hybridError)} {
                incr closer
            }
        }
        dict set found $cell [dict create states [dict size $states] closer $closer \
            table_worst [roleak::largest $tableErrors] \
            hybrid_worst [roleak::largest $hybridErrors]]
    }
    if {![dict size $found]} {
        roleak::fail "table: no compared state"
    }
    return $found
}

# One figure of a study summary, which must be a number
proc roleak::table::Figure {sources source key where} {
    if {![dict exists $sources $source $key]} {
        roleak::fail "table study: $where has no $source $key"
    }
    set value [dict get $sources $source $key]
    if {![string is double -strict $value]} {
        roleak::fail "table study: $where has a $source $key of \"$value\", not a number"
    }
    return $value
}

# Largest difference of the model's study figures from the table's in each cell, and the widest sigma
#
# A difference keeps its sign and is relative to the table's figure, except
# the sigma's, which is relative to the table's mean because x1 leaves some
# states with almost no spread. The answer is a dict of cell and figure and
# difference, and the cell, state and difference whose sigma differs most.
proc roleak::table::differences {studied} {
    set keys {nominal mean median sigma best worst}
    set found [dict create]
    set widest {}
    dict for {cell states} $studied {
        foreach key $keys {
            set gaps {}
            dict for {index byLevel} $states {
                dict for {y sources} $byLevel {
                    set where "$cell state $index at x2 = $y"
                    set referenceKey [expr {$key eq "sigma" ? "mean" : $key}]
                    set reference [Figure $sources table $referenceKey $where]
                    if {$reference <= 0} {
                        roleak::fail "table study: $where has a table $referenceKey of $reference, not a positive power"
                    }
                    set gap [expr {([Figure $sources hybrid $key $where] - [Figure $sources table $key $where]) / $reference}]
                    lappend gaps $gap
                    if {$key eq "sigma" && ($widest eq "" || abs($gap) > abs([lindex $widest 2]))} {
                        set widest [list $cell $index $gap]
                    }
                }
            }
            if {![llength $gaps]} {
                roleak::fail "table study: $cell has no studied state"
            }
            dict set found $cell $key [roleak::largest $gaps]
        }
    }
    if {$widest eq ""} {
        roleak::fail "table study: no studied state"
    }
    return [list $found $widest]
}

# Write the table report
proc roleak::table::report {path corner names levels sessions seed points refused compared draws studied extrapolated missed} {
    variable study_levels
    lassign $sessions gridNeeded gridLaunched pointsNeeded pointsLaunched
    set axis [join $levels {, }]
    set lines [list "# Lookup table at $corner" "" \
        "Made by `make statistics` (`bin/roleak table -corner $corner`) from [roleak::report::revision]." "" \
        "The table holds ln P of every state on a [llength $levels] by [llength $levels] grid of the two parameters\
        that the screening ranked highest, `[lindex $names 0]` (x1) and `[lindex $names 1]` (x2), at coded $axis\
        (a coded 1 is [roleak::limit process_span_pct]% of the reference quantity), with the other kept parameters at\
        nominal. The points on the two axes are the hybrid model's axial runs and its centre, and the others are\
        sessions of their own. The grid takes $gridNeeded sessions for the listed cells, and this run started\
        $gridLaunched, counting further solves, and took the rest from the cache. The table is\
        `build/annex/$corner/table.csv`, with a copy in `reports/table_$corner.csv`." "" \
        "A value between grid points is interpolated bilinearly in ln P. A point beyond the table on either axis is\
        extrapolated from the last interval on that side, and every such interpolation is counted below." "" \
        "## Comparison with direct runs" "" \
        "[llength $points] points are drawn uniformly over the table with seed $seed, each coordinate rounded to four\
        decimals, and a point with a coordinate on a grid line is refused and drawn again ($refused were refused in\
        this run). Each point is a direct ngspice session on every cell with the other parameters at nominal,\
        $pointsNeeded sessions of which this run started $pointsLaunched. The table and the hybrid model are held\
        against them, including states that the unseen-point gate leaves out of the annex. This is a study, not a\
        gate. A state's worst error is its largest relative error over the points, with its sign, positive where\
        the table or the model lies above the direct run." ""]
    set beyond 0
    dict for {cell states} $compared {
        dict for {index entry} $states {
            foreach row [dict get $entry rows] {
                incr beyond [lindex $row 3]
            }
        }
    }
    lappend lines "$beyond of the comparison's interpolations lay beyond the table." "" \
        "| Cell | States | Table worst | Hybrid worst | States where the table is closer |" "| --- | ---: | ---: | ---: | ---: |"
    dict for {cell figures} [worst $compared] {
        lappend lines "| $cell | [dict get $figures states] | [roleak::report::percent [dict get $figures table_worst]] |\
            [roleak::report::percent [dict get $figures hybrid_worst]] | [dict get $figures closer] |"
    }
    lappend lines "" "### Every state" "" \
        "A state marked as left out missed the unseen-point gate, so it stands on the pending list and is not in\
        `annex.csv`. The table holds every state." "" \
        "| Cell | State | When | Table worst | Hybrid worst | Hybrid model |" "| --- | ---: | --- | ---: | ---: | --- |"
    dict for {cell states} $compared {
        dict for {index entry} $states {
            lappend lines "| $cell | $index | `[string map {| \\|} [dict get $entry when]]` |\
                [roleak::report::percent [dict get $entry table_worst]] |\
                [roleak::report::percent [dict get $entry hybrid_worst]] |\
                [expr {[dict exists $missed $cell $index] ? "left out" : "in the annex"}] |"
        }
    }
    lappend lines "" "### Points" "" "| Point | x1 | x2 |" "| ---: | ---: | ---: |"
    set number 0
    foreach point $points {
        lappend lines "| $number | [join $point { | }] |"
        incr number
    }

    # Distribution over the first parameter
    set outside [llength [lmap x $draws {expr {$x < [lindex $levels 0] || $x > [lindex $levels end] ? $x : [continue]}}]]
    set states 0
    dict for {cell byIndex} $compared {
        incr states [dict size $byIndex]
    }
    set interpolations [expr {[llength $draws] * [llength $study_levels] * $states}]
    lappend lines "" "## Distribution over the first parameter" "" \
        "As in section 4 of \"Process Variation-Aware Estimation of Static Leakage Power in Nano CMOS\", x2 is held at\
        [join $study_levels {, }] (-5%, nominal and +5%) while x1 is drawn [llength $draws] times from a Gaussian of\
        sigma 1/[roleak::limit process_span_sigmas] in coded units (seed $seed, rounded to four decimals), and the\
        distribution of P at the same draws is summarised from the table and from the hybrid model. $outside of the\
        draws lie beyond the table, so $extrapolated of the table's $interpolations interpolations were extrapolated\
        from the last interval. The nominal is the value at x1 = 0." "" \
        "Each entry is the largest difference of the hybrid model's figure from the table's over the cell's states and\
        the three levels of x2, with its sign, relative to the table's figure. The sigma's difference is taken relative\
        to the table's mean instead, because x1 leaves some states almost unchanged and their sigma near zero." "" \
        "| Cell | Nominal | Mean | Median | Sigma | Best | Worst |" "| --- | ---: | ---: | ---: | ---: | ---: | ---: |"
    set keys {nominal mean median sigma best worst}
    lassign [differences $studied] gaps widest
    dict for {cell byKey} $gaps {
        lappend lines "| $cell | [join [lmap key $keys {roleak::report::percent [dict get $byKey $key]}] { | }] |"
    }

    # Print the state whose sigma differs most in the paper's layout
    lassign $widest cell index
    set byLevel [dict get $studied $cell $index]
    lappend lines "" "The state whose sigma differs most from the table's, relative to its mean, is $cell state $index\
        (`[dict get $compared $cell $index when]`), in pW:" "" \
        "| Figure | [join [lmap y $study_levels {string cat "Table at x2 = $y"}] { | }] |\
        [join [lmap y $study_levels {string cat "Hybrid at x2 = $y"}] { | }] |" \
        "| --- |[string repeat { ---: |} [expr {2 * [llength $study_levels]}]]"
    foreach key $keys label {Nominal Mean Median Sigma Best Worst} {
        set cells {}
        foreach source {table hybrid} {
            foreach y $study_levels {
                lappend cells [format %.4g [expr {1e12 * [dict get $byLevel $y $source $key]}]]
            }
        }
        lappend lines "| $label | [join $cells { | }] |"
    }
    roleak::write_file $path [join $lines \n]\n
}

proc roleak::cmd::table {corner cells} {
    set record [roleak::hybrid::load table $corner $cells]
    lassign [roleak::rsm::setup $corner $cells] screening factors inert plan
    if {[dict get $record factors] ne $factors || [dict get $record inert] ne $inert} {
        roleak::fail "table $corner: the hybrid record was fitted over other factors than the screening keeps;\
            run roleak hybrid again"
    }
    set count [llength $factors]
    set positions [roleak::table::pair $factors $inert]
    set names [lmap position $positions {lindex $factors $position}]
    set levels [roleak::table::check_axis [roleak::limit lut_levels] lut_levels]
    set made "bin/roleak table -corner $corner from [roleak::report::revision]"

    # Run the grid; its points on the axes are the hybrid model's axial runs
    set runs [roleak::table::grid $count $positions $levels]
    set gridPoints [roleak::table::points $plan $factors $runs grid]
    set before [roleak::runner::launched]
    set records [roleak::points::leakage $corner $cells $gridPoints]
    set gridLaunched [expr {[roleak::runner::launched] - $before}]
    puts "table $corner: [llength $runs] grid points over [join $names { and }], $gridLaunched sessions started"
    set tables [roleak::table::tables $cells $levels $runs [dict keys $gridPoints] $records $positions]
    set annex [roleak::table::annex_path $corner]
    roleak::table::annex $annex $corner $made $names $tables
    file copy -force $annex [file join $::roleak::report::reports table_$corner.csv]

    # Draw and run the comparison points
    set seed [roleak::table::seed]
    lassign [roleak::table::draw $::roleak::table::comparison_count $levels [roleak::hybrid::seeded $seed]] points refused
    set comparePoints [roleak::table::points $plan $factors \
        [lmap point $points {roleak::table::Run $count $positions {*}$point}] table]
    set before [roleak::runner::launched]
    set compareRecords [roleak::points::leakage $corner $cells $comparePoints]
    set pointsLaunched [expr {[roleak::runner::launched] - $before}]
    puts "table $corner: [llength $points] comparison points from seed $seed ($refused refused), $pointsLaunched sessions started"
    set models [roleak::table::models $record $cells]
    set compared [roleak::table::compare $tables $models $count $positions $points [dict keys $comparePoints] $compareRecords]
    dict for {cell worst} [roleak::table::worst $compared] {
        puts [format "table %s: %s worst error of the table %s, of the hybrid model %s" $corner $cell \
            [roleak::report::percent [dict get $worst table_worst]] [roleak::report::percent [dict get $worst hybrid_worst]]]
    }

    # Repeat the paper's study over the first parameter
    set sigma [expr {1.0 / [roleak::limit process_span_sigmas]}]
    set draws [roleak::table::draws $::roleak::table::study_draws $sigma $seed]
    lassign [roleak::table::study $tables $models $count $positions $draws $::roleak::table::study_levels] studied extrapolated
    puts "table $corner: study over [llength $draws] draws of [lindex $names 0], $extrapolated interpolations extrapolated"

    # Export and report
    set folder [roleak::table::folder $corner]
    roleak::table::export $folder "Written by $made" $points $compared $draws $studied
    set report [file join $::roleak::report::reports table_$corner.md]
    roleak::table::report $report $corner $names $levels \
        [list [expr {[dict size $gridPoints] * [llength $cells]}] $gridLaunched \
             [expr {[dict size $comparePoints] * [llength $cells]}] $pointsLaunched] \
        $seed $points $refused $compared $draws $studied $extrapolated [dict get $record missed]
    puts "table $corner: wrote $report, $annex and the export in $folder"
}
