# Lookup table and its interpolation

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require math::interpolate

# A 5 by 5 table of ln P whose four corners all differ, rows x1 and columns x2
set levels {-1 -0.5 0 0.5 1}
set rows {
    {-20.0 -20.4 -20.9 -21.5 -22.0}
    {-21.0 -21.3 -21.7 -22.2 -22.8}
    {-22.0 -22.2 -22.5 -22.9 -23.6}
    {-23.5 -23.6 -23.8 -24.3 -25.1}
    {-26.0 -26.3 -27.0 -28.4 -31.0}
}
proc entries {rows levels} {
    set entries [dict create]
    foreach x $levels row $rows {
        foreach y $levels value $row {
            dict set entries $x $y $value
        }
    }
    return $entries
}
set table [roleak::table::make $levels $levels [entries $rows $levels] example]

test interpolate-hand {a point off the grid in both axes, worked by hand} -body {
    # x1 = 0.3 is 0.6 of the way from 0 to 0.5, and x2 = -0.8 is 0.4 of the way from -1 to -0.5:
    # 0.4 * 0.6 * -22.0 + 0.6 * 0.6 * -23.5 + 0.4 * 0.4 * -22.2 + 0.6 * 0.4 * -23.6 = -22.956
    lassign [roleak::table::interpolate $table 0.3 -0.8] value beyond
    list [format %.9f $value] $beyond
} -result {-22.956000000 0}

test interpolate-last-interval {a point in the last interval of both axes} -body {
    # 0.4 * 0.2 * -24.3 + 0.6 * 0.2 * -28.4 + 0.4 * 0.8 * -25.1 + 0.6 * 0.8 * -31.0 = -28.264
    lassign [roleak::table::interpolate $table 0.8 0.9] value beyond
    list [format %.9f $value] $beyond
} -result {-28.264000000 0}

test interpolate-last-each {the last interval of one axis with the other in the first} -body {
    # x1 = 0.9 between rows 0.5 and 1 at x2 = -1: -23.5 + 0.8 * (-26.0 + 23.5) = -25.5
    # x2 = 0.9 between columns 0.5 and 1 at x1 = -1: -21.5 + 0.8 * (-22.0 + 21.5) = -21.9
    list [format %.9f [lindex [roleak::table::interpolate $table 0.9 -1] 0]] \
        [format %.9f [lindex [roleak::table::interpolate $table -1 0.9] 0]]
} -result {-25.500000000 -21.900000000}

test interpolate-grid-exact {every grid point returns its entry exactly} -body {
    set missed {}
    foreach x $levels row $rows {
        foreach y $levels value $row {
            lassign [roleak::table::interpolate $table $x $y] found beyond
            if {$found != $value || $beyond} {
                lappend missed [list $x $y $found $beyond]
            }
        }
    }
    set missed
} -result {}

test interpolate-beyond {a point beyond the table is extrapolated from the last interval and flagged} -body {
    # At x2 = -1: -23.5 + 1.4 * -2.5 = -27.0, at x2 = -0.5: -23.6 + 1.4 * -2.7 = -27.38,
    # then 0.2 below x2 = -1: -27.0 - 0.2 * (-27.38 + 27.0) = -26.924
    lassign [roleak::table::interpolate $table 1.2 -1.1] value beyond
    list [format %.9f $value] $beyond
} -result {-26.924000000 1}

test interpolate-beyond-one-axis {a point beyond one end only is flagged, and one just inside is not} -body {
    list [lindex [roleak::table::interpolate $table -1.0001 0.2] 1] [lindex [roleak::table::interpolate $table -0.9999 0.2] 1] \
        [lindex [roleak::table::interpolate $table 0.2 1.0001] 1] [lindex [roleak::table::interpolate $table 0.2 0.9999] 1]
} -result {1 0 1 0}

test interpolate-tcllib {inside the table the interpolation agrees with tcllib's interp-table} -body {
    set name [::math::interpolate::defineTable example [concat x $levels] \
        [concat {*}[lmap x [concat {{}} $levels] row [concat [list $levels] $rows] {concat [list $x] $row}]]]
    set missed {}
    foreach point {{0.3 -0.8} {0.8 0.9} {-0.7 0.15} {0.99 -0.99} {-0.25 0.75}} {
        lassign $point x y
        set ours [lindex [roleak::table::interpolate $table $x $y] 0]
        set theirs [::math::interpolate::interp-table $name $x $y]
        if {abs($ours - $theirs) > 1e-12 * abs($theirs)} {
            lappend missed [list $point $ours $theirs]
        }
    }
    $name destroy
    set missed
} -result {}

test interpolate-garbled {a coordinate that is not a number fails} -body {
    roleak::table::interpolate $table 0.3 x
} -returnCodes error -result {interpolate: coordinate "x" is not a number}

test make-missing {a table with a missing entry fails and names it} -body {
    set entries [entries $rows $levels]
    dict unset entries 0.5 -1
    roleak::table::make $levels $levels $entries "inv_1 state 0"
} -returnCodes error -result {inv_1 state 0 has no entry at (0.5, -1)}

test make-garbled {an entry that is not a number fails} -body {
    set entries [entries $rows $levels]
    dict set entries 0 0 nan-ish
    roleak::table::make $levels $levels $entries "inv_1 state 0"
} -returnCodes error -result {inv_1 state 0: entry "nan-ish" at (0, 0) is not a number}

test axis-order {levels that do not rise fail, and one level alone fails} -body {
    list [catch {roleak::table::check_axis {-1 0 0 1} axis} first] $first \
        [catch {roleak::table::check_axis {1 0.5 0} axis} second] $second \
        [catch {roleak::table::check_axis {0} axis} third] $third \
        [catch {roleak::table::check_axis {-1 zero 1} axis} fourth] $fourth
} -result {1 {axis: levels must rise, and 0 follows 0} 1 {axis: levels must rise, and 0.5 follows 1} 1 {axis has 1 levels, at least two needed} 1 {axis: level "zero" is not a number}}

test axis-not-finite {NaN and Inf levels fail by name, and so does an overflowing level} -body {
    lmap axis {{-1 NaN 1} {-1 0 Inf} {-Inf 0 1} {-1 0 1e400}} {
        catch {roleak::table::check_axis $axis lut_levels} message
        set message
    }
} -result {{lut_levels: level "NaN" is not a finite number} {lut_levels: level "Inf" is not a finite number} {lut_levels: level "-Inf" is not a finite number} {lut_levels: level "1e400" is not a finite number}}

test make-not-finite {NaN and Inf entries fail and name their grid point} -body {
    lmap value {NaN nan Inf -Inf} {
        set entries [entries $rows $levels]
        dict set entries 0.5 1 $value
        catch {roleak::table::make $levels $levels $entries "inv_1 state 0"} message
        set message
    }
} -result {{inv_1 state 0: entry "NaN" at (0.5, 1) is not a finite number} {inv_1 state 0: entry "nan" at (0.5, 1) is not a finite number} {inv_1 state 0: entry "Inf" at (0.5, 1) is not a finite number} {inv_1 state 0: entry "-Inf" at (0.5, 1) is not a finite number}}

test pair-ranked {the two active factors ranked highest are taken, passing over an inert one} -body {
    list [roleak::table::pair {a b c d} {}] [roleak::table::pair {a b c d} {1}] [roleak::table::pair {a b c d} {2 3}]
} -result {{0 1} {1 2} {0 3}}

test pair-short {fewer than two active factors fail} -body {
    roleak::table::pair {a b c} {1 3}
} -returnCodes error -result {the table needs two active factors, and the screening keeps 1}

test grid-order {the grid's first factor changes slowest and the others stay at 0} -body {
    set runs [roleak::table::grid 4 {2 0} {-1 0 1}]
    list [llength $runs] [lindex $runs 0] [lindex $runs 1] [lindex $runs 3] [lindex $runs end]
} -result {9 {-1 0 -1 0} {0 0 -1 0} {-1 0 0 0} {1 0 1 0}}

# Records of a cell whose state 3 has ln P = -20 - x1 - 3 x2 at each grid run
proc grid_records {runs positions} {
    set records [dict create]
    set labels {}
    foreach run $runs {
        set x [lindex $run [lindex $positions 0]]
        set y [lindex $run [lindex $positions 1]]
        set label grid_[llength $labels]
        lappend labels $label
        dict set records $label inv_1 [dict create cell inv_1 states [list \
            [dict create index 3 when A power [expr {exp(-20.0 - $x - 3.0 * $y)}]]]]
    }
    return [list $records $labels]
}

test tables-axes {rows of a built table follow the first factor and columns the second} -body {
    set runs [roleak::table::grid 3 {2 0} $levels]
    lassign [grid_records $runs {2 0}] records labels
    set tables [roleak::table::tables inv_1 $levels $runs $labels $records {2 0}]
    set built [dict get $tables inv_1 3 table]
    list [lindex [dict get $built values] 4 1] [lindex [dict get $built values] 1 4] [dict get $tables inv_1 3 when]
} -result {-19.5 -22.5 A}

test tables-missing {a grid run without a record fails} -body {
    set runs [roleak::table::grid 3 {2 0} $levels]
    lassign [grid_records [lrange $runs 0 end-1] {2 0}] records labels
    roleak::table::tables inv_1 $levels $runs [concat $labels grid_missing] $records {2 0}
} -returnCodes error -match glob -result {*grid_missing*}

# A generator that answers a fixed list of uniforms
proc fixed {args} {
    set ::fixed_values $args
    return fixed_next
}
proc fixed_next {} {
    set ::fixed_values [lassign $::fixed_values value]
    return $value
}

test draw-grid-line {a point with either coordinate on a grid line is refused} -body {
    # 0.75 maps to 0.5 and 0.5 to 0, both grid lines; 0.6 and 0.3 map to 0.2 and -0.4
    roleak::table::draw 1 $levels [fixed 0.75 0.3 0.6 0.5 0.6 0.3]
} -result {{{0.2 -0.4}} 2}

test draw-repeat {a point drawn twice is refused the second time} -body {
    roleak::table::draw 2 $levels [fixed 0.6 0.3 0.6 0.3 0.3 0.6]
} -result {{{0.2 -0.4} {-0.4 0.2}} 1}

test draw-garbled {a generator answer outside [0, 1) fails} -body {
    roleak::table::draw 1 $levels [fixed 1.0 0.3]
} -returnCodes error -result {draw: the generator gave "1.0", not a number in [0, 1)}

test draws-seed {the study's draws repeat with their seed and have a sigma near 1/3} -body {
    set first [roleak::table::draws 1000 [expr {1.0 / 3}] 11]
    set again [roleak::table::draws 1000 [expr {1.0 / 3}] 11]
    set sigma [::math::statistics::stdev $first]
    list [expr {$first eq $again}] [expr {abs($sigma - 1.0 / 3) < 0.03}]
} -result {1 1}

test summary-order {best and worst are the least and greatest in either order} -body {
    set up [roleak::table::summary {1.0 2.0 4.0 9.0}]
    set down [roleak::table::summary {9.0 4.0 2.0 1.0}]
    list [dict get $up best] [dict get $up worst] [dict get $up median] [dict get $up mean] \
        [dict get $down best] [dict get $down worst] [dict get $down median] [format %.4f [dict get $up sigma]]
} -result {1.0 9.0 3.0 4.0 1.0 9.0 3.0 3.5590}

# A model of one cell's state 3 whose ln P is -20 - x1 on the first factor alone
set model [dict create y0 -20.0 pieces {{-1.0 0.0 -1.0 0.0} {0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0}} cross {}]
set linear [roleak::table::make $levels $levels [entries [lmap x $levels {lrepeat 5 [expr {-20.0 - $x}]}] $levels] linear]

test study-extrapolated {draws beyond the table are counted at every level of the second factor} -body {
    set tables [dict create inv_1 [dict create 3 [dict create when A table $linear]]]
    set models [dict create inv_1 [dict create 3 $model]]
    lassign [roleak::table::study $tables $models 3 {0 2} {-1.2 0 0.4 1.05} {-0.5 0 0.5}] found extrapolated
    set summary [dict get $found inv_1 3 0 table]
    list $extrapolated [format %.6f [expr {log([dict get $summary worst])}]] [format %.6f [expr {log([dict get $summary nominal])}]]
} -result {6 -18.800000 -20.000000}

test compare-worst {the worst error keeps its sign and is the largest of either sign} -body {
    set tables [dict create inv_1 [dict create 3 [dict create when A table $linear]]]
    set models [dict create inv_1 [dict create 3 $model]]
    set records [dict create]
    set labels {}
    # Direct powers 2% above the table at the first point and 3% below at the second
    foreach point {{0.2 0.3} {-0.7 0.1}} share {1.02 0.97} {
        set label table_[llength $labels]
        lappend labels $label
        dict set records $label inv_1 states [list [dict create index 3 when A \
            power [expr {$share * exp(-20.0 - [lindex $point 0])}]]]
    }
    set found [roleak::table::compare $tables $models 3 {0 2} {{0.2 0.3} {-0.7 0.1}} $labels $records]
    set reversed [roleak::table::compare $tables $models 3 {0 2} {{-0.7 0.1} {0.2 0.3}} [lreverse $labels] $records]
    list [format %.4f [dict get $found inv_1 3 table_worst]] [format %.4f [dict get $reversed inv_1 3 table_worst]] \
        [format %.4f [dict get $found inv_1 3 hybrid_worst]]
} -result {0.0309 0.0309 0.0309}

test compare-worst-negative {a larger negative error is the worst, and the model's own error is kept apart} -body {
    set tables [dict create inv_1 [dict create 3 [dict create when A table $linear]]]
    # The model lies 1% above the table everywhere
    set high [dict replace $model y0 [expr {-20.0 + log(1.01)}]]
    set models [dict create inv_1 [dict create 3 $high]]
    set records [dict create]
    set labels {}
    # Direct powers 4% above the table at the first point and 3% below at the second
    foreach point {{0.2 0.3} {-0.7 0.1}} share {1.04 0.97} {
        set label table_[llength $labels]
        lappend labels $label
        dict set records $label inv_1 states [list [dict create index 3 when A \
            power [expr {$share * exp(-20.0 - [lindex $point 0])}]]]
    }
    set found [roleak::table::compare $tables $models 3 {0 2} {{0.2 0.3} {-0.7 0.1}} $labels $records]
    list [format %.4f [dict get $found inv_1 3 table_worst]] [format %.4f [dict get $found inv_1 3 hybrid_worst]]
} -result {-0.0385 0.0412}

test compare-no-model {a state without a hybrid model fails} -body {
    set tables [dict create inv_1 [dict create 3 [dict create when A table $linear]]]
    dict set records table_0 inv_1 states [list [dict create index 3 when A power 1e-9]]
    roleak::table::compare $tables [dict create] 3 {0 2} {{0.2 0.3}} table_0 $records
} -returnCodes error -result {table: inv_1 state 3 has no hybrid model}

test annex-header {the annex names Roleak, the run and both factors, and a row holds one level of x1} -body {
    set folder [scratch table_annex]
    set tables [dict create inv_1 [dict create 3 [dict create when A table $table]]]
    set path [roleak::table::annex [file join $folder table.csv] tt_025C_1v80 "bin/roleak table from commit abc1234" {first second} $tables]
    set lines [split [roleak::read_file $path] \n]
    list [lindex $lines 1] [lindex $lines 3] [lindex $lines 8] [llength $lines]
} -result {{# Generated by Roleak (bin/roleak table from commit abc1234); do not edit} cell,state,when,x1,-1,-0.5,0,0.5,1 inv_1,3,A,1,-26.0,-26.3,-27.0,-28.4,-31.0 10}

test annex-comma {a when with a comma fails} -body {
    set folder [scratch table_annex]
    set tables [dict create inv_1 [dict create 3 [dict create when A,B table $table]]]
    roleak::table::annex [file join $folder table.csv] tt_025C_1v80 made {first second} $tables
} -returnCodes error -result {table annex: inv_1 state 3 has a comma in "A,B"}

# Worst errors by hand, per state: table, model and whether the table is closer
#
#   inv_1    0  A       +2.0%  -3.0%  closer
#            1  !A      -0.5%  +2.5%  closer
#   nand2_1  0  !A&!B   -4.5%  +4.0%
#            1  !A&B    +1.0%  -3.5%  closer
#            2  A&!B    +3.0%  -2.0%
#
# inv_1's worst is +2.0% for the table and -3.0% for the model, nand2_1's is
# -4.5% and +4.0%, and the table is closer in 2 and 1 states. The least or the
# greatest signed error, a magnitude, a swapped column or a closer count
# taken on signed errors or in the other sense each changes one of these.
set compared_errors {
    inv_1 0 A 0.020 -0.030
    inv_1 1 !A -0.005 0.025
    nand2_1 0 !A&!B -0.045 0.040
    nand2_1 1 !A&B 0.010 -0.035
    nand2_1 2 A&!B 0.030 -0.020
}

# Build the compared set, with the cells and states in either order
proc compared_set {errors {order forward}} {
    if {$order eq "reverse"} {
        set errors [concat {*}[lreverse [lmap {cell index when table hybrid} $errors {list $cell $index $when $table $hybrid}]]]
    }
    set compared [dict create]
    foreach {cell index when table hybrid} $errors {
        # Flag nand2_1 state 2's one point as lying beyond the table
        set beyond [expr {$cell eq "nand2_1" && $index == 2}]
        dict set compared $cell $index [dict create when $when table_worst $table hybrid_worst $hybrid \
            rows [list [list 1e-9 [expr {1e-9 * (1 + $table)}] [expr {1e-9 * (1 + $hybrid)}] $beyond]]]
    }
    return $compared
}

proc worst_figures {compared} {
    set figures {}
    dict for {cell found} [roleak::table::worst $compared] {
        lappend figures $cell [dict get $found states] [dict get $found closer] \
            [format %.4f [dict get $found table_worst]] [format %.4f [dict get $found hybrid_worst]]
    }
    return $figures
}

test report-worst {each cell's worst signed errors and the states where the table is closer, by hand} -body {
    worst_figures [compared_set $compared_errors]
} -result {inv_1 2 2 0.0200 -0.0300 nand2_1 3 1 -0.0450 0.0400}

test report-worst-order {the worst errors and counts do not depend on the order of cells and states} -body {
    worst_figures [compared_set $compared_errors reverse]
} -result {nand2_1 3 1 -0.0450 0.0400 inv_1 2 2 0.0200 -0.0300}

test report-closer-edge {the table is closer only when its error is smaller in magnitude} -body {
    # Equal magnitudes of either sign are not closer, and 3.00% against 3.01% is
    worst_figures [compared_set {
        inv_1 0 A 0.0300 -0.0300
        inv_1 1 !A -0.0300 0.0301
        inv_1 2 B 0.0301 -0.0300
    }]
} -result {inv_1 3 1 0.0301 0.0301}

test report-worst-garbled {a state without a numeric worst error fails and names it} -body {
    set compared [compared_set $compared_errors]
    dict set compared nand2_1 1 table_worst n/a
    set missing [compared_set $compared_errors]
    dict unset missing inv_1 0 hybrid_worst
    list [catch {roleak::table::worst $compared} first] $first [catch {roleak::table::worst $missing} second] $second \
        [catch {roleak::table::worst {}} third] $third [catch {roleak::table::worst {inv_1 {}}} fourth] $fourth
} -result {1 {table: nand2_1 state 1 has no numeric table_worst} 1 {table: inv_1 state 0 has no numeric hybrid_worst} 1 {table: no compared state} 1 {table: inv_1 has no compared state}}

# Study differences by hand, the model equal to the table except as listed
#
# The table's summary is the same at every state and level (pW): nominal 10,
# mean 12, median 11, sigma 2, best 8 and worst 20. Each change gives the
# model's figure and its difference, relative to the table's figure except
# the sigma's, which is relative to the table's mean of 12:
#
#   inv_1    0  x2 = 0     mean 12.3    +0.3 / 12 = +2.5%
#            0  x2 = -0.5  sigma 1.52   -0.48 / 12 = -4.0%
#            0  x2 = 0.5   best 7.6     -0.4 / 8 = -5.0%
#            1  x2 = -0.5  mean 11.4    -0.6 / 12 = -5.0%
#            1  x2 = -0.5  sigma 2.6    +0.6 / 12 = +5.0%
#   nand2_1  0  x2 = 0.5   sigma 2.72   +0.72 / 12 = +6.0%
#            1  x2 = 0.5   mean 12.72   +0.72 / 12 = +6.0%
#            1  x2 = 0     worst 21     +1 / 20 = +5.0%
#            2  x2 = -0.5  mean 11.64   -0.36 / 12 = -3.0%
#            2  x2 = 0     sigma 1.04   -0.96 / 12 = -8.0%
#
# inv_1 gives mean -5.0%, sigma +5.0% and best -5.0%, and nand2_1 mean +6.0%,
# sigma -8.0% and worst +5.0%, the other figures 0. The widest sigma is
# nand2_1 state 2 at -8.0%, where the greatest signed difference would name
# state 0. A sigma taken against the model's mean gives 5.26% in inv_1.
set study_changes {
    inv_1 0 0 mean 12.3
    inv_1 0 -0.5 sigma 1.52
    inv_1 0 0.5 best 7.6
    inv_1 1 -0.5 mean 11.4
    inv_1 1 -0.5 sigma 2.6
    nand2_1 0 0.5 sigma 2.72
    nand2_1 1 0.5 mean 12.72
    nand2_1 1 0 worst 21
    nand2_1 2 -0.5 mean 11.64
    nand2_1 2 0 sigma 1.04
}

# Build the studied set in pW from the changes, with the states in either order
proc studied_set {changes {order forward}} {
    set base {nominal 10 mean 12 median 11 sigma 2 best 8 worst 20}
    set states {inv_1 0 inv_1 1 nand2_1 0 nand2_1 1 nand2_1 2}
    if {$order eq "reverse"} {
        set states [concat {*}[lreverse [lmap {cell index} $states {list $cell $index}]]]
    }
    set studied [dict create]
    foreach {cell index} $states {
        foreach y {-0.5 0 0.5} {
            set table [dict map {key value} $base {expr {1e-12 * $value}}]
            set hybrid $table
            foreach {changedCell changedIndex changedLevel key value} $changes {
                if {$changedCell eq $cell && $changedIndex == $index && $changedLevel == $y} {
                    dict set hybrid $key [expr {1e-12 * $value}]
                }
            }
            dict set studied $cell $index $y [dict create table $table hybrid $hybrid]
        }
    }
    return $studied
}

proc difference_figures {studied} {
    lassign [roleak::table::differences $studied] gaps widest
    set figures {}
    dict for {cell byKey} $gaps {
        lappend figures $cell [dict map {key gap} $byKey {format %.4f $gap}]
    }
    lassign $widest cell index gap
    return [list $figures [list $cell $index [format %.4f $gap]]]
}

test report-study {each cell's largest study differences and the widest sigma, by hand} -body {
    difference_figures [studied_set $study_changes]
} -result {{inv_1 {nominal 0.0000 mean -0.0500 median 0.0000 sigma 0.0500 best -0.0500 worst 0.0000} nand2_1 {nominal 0.0000 mean 0.0600 median 0.0000 sigma -0.0800 best 0.0000 worst 0.0500}} {nand2_1 2 -0.0800}}

test report-study-order {the study differences and the widest state do not depend on the order of states} -body {
    difference_figures [studied_set $study_changes reverse]
} -result {{nand2_1 {nominal 0.0000 mean 0.0600 median 0.0000 sigma -0.0800 best 0.0000 worst 0.0500} inv_1 {nominal 0.0000 mean -0.0500 median 0.0000 sigma 0.0500 best -0.0500 worst 0.0000}} {nand2_1 2 -0.0800}}

test report-study-garbled {a missing or garbled study figure and a table mean of zero fail and name the state} -body {
    set missing [studied_set $study_changes]
    dict unset missing nand2_1 2 0 hybrid sigma
    set garbled [studied_set $study_changes]
    dict set garbled inv_1 1 0.5 table worst n/a
    set zero [studied_set $study_changes]
    dict set zero inv_1 0 -0.5 table mean 0.0
    lmap studied [list $missing $garbled $zero {}] {
        catch {roleak::table::differences $studied} message
        set message
    }
} -result {{table study: nand2_1 state 2 at x2 = 0 has no hybrid sigma} {table study: inv_1 state 1 at x2 = 0.5 has a table worst of "n/a", not a number} {table study: inv_1 state 0 at x2 = -0.5 has a table mean of 0.0, not a positive power} {table study: no studied state}}

test report-written {the written report shows the hand figures of the comparison and the study} -body {
    set folder [scratch table_report]
    set path [file join $folder table.md]
    roleak::table::report $path tt_025C_1v80 {first second} $levels {250 0 160 0} 11 {{0.2 0.3}} 0 \
        [compared_set $compared_errors] {-0.1 0.2 1.2} [studied_set $study_changes] 15 [dict create nand2_1 [dict create 1 {}]]
    set lines [split [roleak::read_file $path] \n]
    lmap pattern {
        {*interpolations lay beyond*} {| inv_1 | 2 |*} {| nand2_1 | 3 |*} {| nand2_1 | 1 |*}
        {| inv_1 | 0.00% |*} {| nand2_1 | 0.00% |*} {The state whose sigma*} {| Mean |*} {| Sigma |*}
    } {
        lsearch -inline -glob $lines $pattern
    }
} -result {{1 of the comparison's interpolations lay beyond the table.} {| inv_1 | 2 | 2.00% | -3.00% | 2 |} {| nand2_1 | 3 | -4.50% | 4.00% | 1 |} {| nand2_1 | 1 | `!A&B` | 1.00% | -3.50% | left out |} {| inv_1 | 0.00% | -5.00% | 0.00% | 5.00% | -5.00% | 0.00% |} {| nand2_1 | 0.00% | 6.00% | 0.00% | -8.00% | 0.00% | 5.00% |} {The state whose sigma differs most from the table's, relative to its mean, is nand2_1 state 2 (`A&!B`), in pW:} {| Mean | 12 | 12 | 12 | 11.64 | 12 | 12 |} {| Sigma | 2 | 2 | 2 | 2 | 1.04 | 2 |}}

cleanupTests
