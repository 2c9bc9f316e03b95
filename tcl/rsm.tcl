# Central composite design and response surface

package require math::linearalgebra
package require csv

namespace eval roleak::rsm {
    # Run counts beside the design's own: the paper's, with replicated centre runs, and the full factorial
    variable paper_runs 52
    variable probe_levels {-1 -0.5 0 0.5 1}
    variable probe_cell sky130_fd_sc_hd__a2111o_1
}
namespace eval roleak::cmd {}

proc roleak::rsm::folder {corner} {
    return [roleak::build rsm $corner]
}

# Face-centred central composite design in coded units
#
# The factorial part is the 2^(k-1) fraction whose last factor is the product
# of the others (F = ABCDE for six), then 2k axial runs at +-1 and one centre
# run. Each run is a list of k coded values.
proc roleak::rsm::design {count} {
    if {$count < 2} {
        roleak::fail "a composite design needs at least two factors, not $count"
    }
    set runs {}
    set free [expr {$count - 1}]
    for {set index 0} {$index < (1 << $free)} {incr index} {
        set run {}
        set product 1
        for {set bit 0} {$bit < $free} {incr bit} {
            set level [expr {($index >> $bit) & 1 ? 1 : -1}]
            lappend run $level
            set product [expr {$product * $level}]
        }
        lappend run $product
        lappend runs $run
    }
    for {set factor 0} {$factor < $count} {incr factor} {
        foreach level {-1 1} {
            set run [lrepeat $count 0]
            lset run $factor $level
            lappend runs $run
        }
    }
    lappend runs [lrepeat $count 0]
    return $runs
}

# Names of the terms of the full second-order model, in fitting order
proc roleak::rsm::terms {count} {
    set names [list 1]
    for {set i 1} {$i <= $count} {incr i} {
        lappend names x$i
    }
    for {set i 1} {$i <= $count} {incr i} {
        lappend names x$i^2
    }
    for {set i 1} {$i <= $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j <= $count} {incr j} {
            lappend names x$i*x$j
        }
    }
    return $names
}

# Factors that a term holds, as 1-based indices
proc roleak::rsm::Factors {term} {
    return [lmap {-> index} [regexp -all -inline {x(\d+)} $term] {set index}]
}

# Value of every term at one run
proc roleak::rsm::row {run} {
    set values [list 1.0]
    foreach x $run {
        lappend values [expr {double($x)}]
    }
    foreach x $run {
        lappend values [expr {double($x) * $x}]
    }
    set count [llength $run]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lappend values [expr {double([lindex $run $i]) * [lindex $run $j]}]
        }
    }
    return $values
}

# Fit the second-order model of y by least squares
#
# Every term of an inert factor (1-based index) is left out of the fit and
# set to exactly zero, because the fit would leave rounding noise in it.
proc roleak::rsm::fit {runs values inert} {
    if {[llength $runs] != [llength $values]} {
        roleak::fail "fit: [llength $runs] runs but [llength $values] responses"
    }
    set count [llength [lindex $runs 0]]
    set terms [terms $count]
    set used {}
    set index 0
    foreach term $terms {
        set shared 0
        foreach factor [Factors $term] {
            if {$factor in $inert} {
                set shared 1
            }
        }
        if {!$shared} {
            lappend used $index
        }
        incr index
    }
    if {[llength $runs] < [llength $used]} {
        roleak::fail "fit: [llength $runs] runs cannot fit [llength $used] terms"
    }
    set matrix [lmap run $runs {
        set full [row $run]
        lmap index $used {lindex $full $index}
    }]
    set solution [::math::linearalgebra::leastSquaresSVD $matrix $values]
    set coefficients [lrepeat [llength $terms] 0.0]
    foreach index $used value $solution {
        lset coefficients $index $value
    }
    return $coefficients
}

proc roleak::rsm::predict {coefficients run} {
    set total 0.0
    foreach coefficient $coefficients value [row $run] {
        set total [expr {$total + $coefficient * $value}]
    }
    return $total
}

# Coded runs as parameter points; an inert factor stays at its nominal value
#
# Screening showed that an inert factor leaves every state's power exactly
# unchanged, so design runs that differ only in inert factors share a session.
#
# The answer is the points by label, each run's label, and the runs as they
# were simulated, with every inert factor at 0.
proc roleak::rsm::points {plan factors runs inert prefix} {
    set points [dict create]
    set labels {}
    set simulated {}
    foreach run $runs {
        set coded [dict create]
        set used {}
        foreach name $factors x $run index [indices [llength $factors]] {
            if {$index in $inert} {
                lappend used 0
            } else {
                dict set coded $name $x
                lappend used $x
            }
        }
        set point [roleak::params::point $plan $coded]
        set label [Label $prefix $point $points]
        dict set points $label $point
        lappend labels $label
        lappend simulated $used
    }
    return [list $points $labels $simulated]
}

proc roleak::rsm::indices {count} {
    set indices {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend indices $index
    }
    return $indices
}

# Give one label to equal points
proc roleak::rsm::Label {prefix point points} {
    dict for {label known} $points {
        if {$known eq $point} {
            return $label
        }
    }
    return ${prefix}_[dict size $points]
}

# Load the screening record and order the kept factors by rank
proc roleak::rsm::factors {corner} {
    set path [roleak::screening_record_path $corner]
    if {![file exists $path]} {
        roleak::fail "$path is missing: run roleak screening first"
    }
    set record [roleak::load_record $path]
    set factors {}
    set inert {}
    foreach row [dict get $record ranked] {
        if {![dict get $row kept]} {
            continue
        }
        lappend factors [dict get $row name]
        if {[dict get $row inert]} {
            lappend inert [llength $factors]
        }
    }
    return [list $record $factors $inert]
}

# Fit every state of every cell; the answer is a dict of cell and state index
# and the dict of coefficients, responses, residual and when
proc roleak::rsm::fits {cells runs labels records inert} {
    set fits [dict create]
    foreach cell $cells {
        set states [dict get [dict get $records [lindex $labels 0] $cell] states]
        foreach state $states {
            set index [dict get $state index]
            set values [lmap label $labels {
                dict get [roleak::points::logs [dict get $records $label $cell]] $index
            }]
            set coefficients [fit $runs $values $inert]
            set worst 0.0
            set squares 0.0
            foreach run $runs value $values {
                set residual [expr {[predict $coefficients $run] - $value}]
                set worst [expr {max($worst, abs($residual))}]
                set squares [expr {$squares + $residual * $residual}]
            }
            dict set fits $cell $index [dict create when [dict get $state when] values $values \
                coefficients $coefficients worst $worst rms [expr {sqrt($squares / [llength $runs])}]]
        }
    }
    return $fits
}

# Write the design, the responses, the coefficients and the screening powers for the independent check
#
# The runs are written as simulated, so an inert factor's column holds 0, and
# the screening powers let the check work out for itself which factors are inert.
proc roleak::rsm::export {folder factors inert runs fits made powers} {
    set lines [list "# $made" [csv::join {cell state parameter side power}]]
    foreach row $powers {
        lassign $row cell index name side power
        lappend lines [csv::join [list $cell $index $name $side [format %.17g $power]]]
    }
    roleak::write_file [file join $folder screening.csv] [join $lines \n]\n

    set lines [list "# $made" [csv::join {index name inert}]]
    foreach name $factors index [indices [llength $factors]] {
        lappend lines [csv::join [list $index $name [expr {$index in $inert}]]]
    }
    roleak::write_file [file join $folder factors.csv] [join $lines \n]\n

    set count [llength $factors]
    set lines [list "# $made" [csv::join [concat {cell state run} [lrange [terms $count] 1 $count] ln_p]]]
    set terms [terms $count]
    set coefficientLines [list "# $made" [csv::join {cell state term coefficient}]]
    dict for {cell states} $fits {
        dict for {index fit} $states {
            set number 0
            foreach run $runs value [dict get $fit values] {
                lappend lines [csv::join [concat [list $cell $index $number] $run [list [format %.17g $value]]]]
                incr number
            }
            foreach term $terms coefficient [dict get $fit coefficients] {
                lappend coefficientLines [csv::join [list $cell $index $term [format %.17g $coefficient]]]
            }
        }
    }
    roleak::write_file [file join $folder runs.csv] [join $lines \n]\n
    roleak::write_file [file join $folder coefficients.csv] [join $coefficientLines \n]\n
}

# Two-parameter probe: a grid over two factors, direct runs against the surface
#
# The answer is a list of rows: state, the two coded values, the direct and
# the predicted power and the error of the prediction.
proc roleak::rsm::probe {corner plan factors fits pair cell} {
    variable probe_levels
    set points [dict create]
    set grid {}
    foreach first $probe_levels {
        foreach second $probe_levels {
            set coded [dict create [lindex $pair 0] $first [lindex $pair 1] $second]
            set label probe_[dict size $points]
            dict set points $label [roleak::params::point $plan $coded]
            lappend grid [list $label $first $second]
        }
    }
    set records [roleak::points::leakage $corner [list $cell] $points]
    set positions [lmap name $pair {expr {[lsearch -exact $factors $name]}}]
    set rows {}
    foreach cell_grid $grid {
        lassign $cell_grid label first second
        set run [lrepeat [llength $factors] 0]
        lset run [lindex $positions 0] $first
        lset run [lindex $positions 1] $second
        foreach state [dict get $records $label $cell states] {
            set fit [dict get $fits $cell [dict get $state index]]
            set predicted [expr {exp([predict [dict get $fit coefficients] $run])}]
            set direct [dict get $state power]
            lappend rows [dict create when [dict get $state when] first $first second $second \
                              direct $direct predicted $predicted error [expr {($predicted - $direct) / $direct}]]
        }
    }
    return [list $rows [dict size $points]]
}

# Pick the probes' pairs: nfet Vth against sw_polycd, and the two ranked highest when they differ
#
# A pair whose factor is not kept is left out.
proc roleak::rsm::pairs {ranked factors} {
    set planned [list sw_vth0_sky130_fd_pr__nfet_01v8_mc sw_polycd]
    set top [lmap row [lrange $ranked 0 1] {dict get $row name}]
    set pairs {}
    foreach pair [list $planned $top] {
        if {[lindex $pair 0] ni $factors || [lindex $pair 1] ni $factors} {
            continue
        }
        if {![llength $pairs] || [lsort $pair] ne [lsort [lindex $pairs 0]]} {
            lappend pairs $pair
        }
    }
    return $pairs
}

# Work out one main effect by hand from the design's runs
#
# Every other column of the design is orthogonal to a factor's linear column,
# so its least-squares coefficient is the sum of x times y over the sum of x
# squared: the 2^(k-1) factorial runs and the two axial runs of the factor.
proc roleak::rsm::main_effect {runs values factor} {
    set numerator 0.0
    set denominator 0.0
    foreach run $runs value $values {
        set x [lindex $run [expr {$factor - 1}]]
        set numerator [expr {$numerator + $x * $value}]
        set denominator [expr {$denominator + $x * $x}]
    }
    if {$denominator == 0} {
        roleak::fail "factor $factor never leaves its centre in the design"
    }
    return [list $numerator $denominator [expr {$numerator / $denominator}]]
}

# Write the response-surface report
proc roleak::rsm::report {path corner factors inert runs sessions fits probes hand} {
    variable paper_runs
    variable probe_cell
    set count [llength $factors]
    set full [expr {(1 << $count) + 2 * $count + 1}]
    lassign $sessions needed launched
    set lines [list "# Response surface at $corner" "" \
        "Made by `make statistics` (`bin/roleak rsm -corner $corner`) from [roleak::report::revision]." "" \
        "The response is ln P of every state. The design is face-centred central composite over the\
        $count kept factors: the 2^($count-1) fraction whose last factor is the product of the others,\
        [expr {2 * $count}] axial runs at a coded 1 and one centre run, [llength $runs] runs. The paper\
        used $paper_runs, because it replicated the centre run, which carries no information in a\
        deterministic simulator, and the full factorial with the same axial and centre runs would take\
        $full." "" "| Factor | Name | Inert |" "| ---: | --- | --- |"]
    foreach name $factors index [indices $count] {
        lappend lines "| x$index | `$name` | [expr {$index in $inert ? "yes" : "no"}] |"
    }
    lappend lines "" "Every term of an inert factor is set to exactly zero, so each state's fit has\
        [expr {[llength [terms $count]] - [Removed $count $inert]}] of the [llength [terms $count]] terms. An inert\
        factor stays at its nominal value in the decks, so design runs that differ only in inert\
        factors share one session: the [llength $runs] runs of the listed cells need $needed leakage\
        sessions, of which this run started $launched and took the rest from the cache." "" \
        "## Fit" "" "The residual is the fitted ln P less the measured one at each design run." "" \
        "| Cell | States | RMS residual of ln P | Largest residual | State |" "| --- | ---: | ---: | ---: | --- |"
    dict for {cell states} $fits {
        set squares 0.0
        set worst 0.0
        set where ""
        dict for {index fit} $states {
            set squares [expr {$squares + [dict get $fit rms] ** 2}]
            if {[dict get $fit worst] >= $worst} {
                set worst [dict get $fit worst]
                set where [dict get $fit when]
            }
        }
        lappend lines [format "| %s | %d | %.3g | %.3g | `%s` |" $cell [dict size $states] \
                           [expr {sqrt($squares / [dict size $states])}] $worst $where]
    }
    lassign $hand cell when numerator denominator byHand fitted
    lappend lines "" [format "By hand, the coefficient of x1 in %s state `%s` is the sum of x1 times ln P\
        over the runs, %.10g, over the sum of x1 squared, %g: %.10g. The fit gives %.10g." \
        $cell $when $numerator $denominator $byHand $fitted]

    lappend lines "" "## Two-parameter probes"
    if {![llength $probes]} {
        lappend lines "" "Not run, because $probe_cell is not in the cell list."
    }
    foreach {pair probe} $probes {
        lappend lines {*}[Probe $pair $probe]
    }
    roleak::write_file $path [join $lines \n]\n
}

# Section of one probe: its largest error, the grid and the states past the unseen-point bound
proc roleak::rsm::Probe {pair probe} {
    variable probe_cell
    variable probe_levels
    lassign $probe rows points
    set bound [roleak::limit unseen_pct]
    set largest [lindex [lsort -command {apply {{a b} {
        expr {abs([dict get $a error]) > abs([dict get $b error]) ? -1 : abs([dict get $a error]) < abs([dict get $b error]) ? 1 : 0}
    }}} $rows] 0]
    set lines [list "" "### `[lindex $pair 0]` against `[lindex $pair 1]`" "" \
        "$probe_cell on a 5 by 5 grid of the two in coded units, rows the first and columns the\
        second, the other factors at nominal: $points direct sessions against the surface. It is a\
        study of how strongly the two couple, not a gate." "" \
        [format "The largest error of the surface is %.2f%%, in state `%s` at (%s, %s) (%.4g W direct, %.4g W from the surface)." \
             [expr {100.0 * [dict get $largest error]}] [dict get $largest when] \
             [dict get $largest first] [dict get $largest second] \
             [dict get $largest direct] [dict get $largest predicted]] "" \
        "| First \\\\ second | [join $probe_levels { | }] |" "| ---: |[string repeat { ---: |} [llength $probe_levels]]"]
    foreach first $probe_levels {
        set cells {}
        foreach second $probe_levels {
            set worst 0.0
            foreach row $rows {
                if {[dict get $row first] == $first && [dict get $row second] == $second} {
                    set worst [expr {max($worst, abs([dict get $row error]))}]
                }
            }
            lappend cells [format %.1f%% [expr {100.0 * $worst}]]
        }
        lappend lines "| $first | [join $cells { | }] |"
    }
    lappend lines "" "Each grid entry is the largest error of the surface over the cell's states."

    # List every state whose worst error passes the unseen-point bound
    set worst [dict create]
    foreach row $rows {
        set when [dict get $row when]
        if {![dict exists $worst $when] || abs([dict get $row error]) > abs([dict get $worst $when error])} {
            dict set worst $when $row
        }
    }
    set past [dict filter $worst script {when row} {expr {100.0 * abs([dict get $row error]) > $bound}}]
    lappend lines "" "[dict size $past] of [dict size $worst] states miss $bound% somewhere on the grid."
    if {[dict size $past]} {
        lappend lines "" "| State | Worst error | At |" "| --- | ---: | --- |"
        dict for {when row} $past {
            lappend lines [format "| `%s` | %.2f%% | (%s, %s) |" $when [expr {100.0 * [dict get $row error]}] \
                               [dict get $row first] [dict get $row second]]
        }
    }
    return $lines
}

proc roleak::rsm::Removed {count inert} {
    set removed 0
    foreach term [terms $count] {
        foreach factor [Factors $term] {
            if {$factor in $inert} {
                incr removed
                break
            }
        }
    }
    return $removed
}

# Load the screening record of the listed cells: record, factors, inert factors and plan
#
# The plan moves the parameters by the very steps that the screening used.
proc roleak::rsm::setup {corner cells} {
    lassign [factors $corner] record factors inert
    if {[dict get $record cells] ne $cells} {
        roleak::fail "the screening record of $corner holds other cells; run roleak screening with these cells"
    }
    return [list $record $factors $inert [dict create params [dict get $record params]]]
}

# Run the design and fit every state: the runs as simulated, the distinct points and the fits
proc roleak::rsm::surface {corner cells plan factors inert} {
    lassign [points $plan $factors [design [llength $factors]] $inert doe] points labels runs
    set records [roleak::points::leakage $corner $cells $points]
    return [list $runs $points [fits $cells $runs $labels $records $inert]]
}

proc roleak::cmd::rsm {corner cells} {
    lassign [roleak::rsm::setup $corner $cells] record factors inert plan

    # Run the design and fit
    set before [roleak::runner::launched]
    lassign [roleak::rsm::surface $corner $cells $plan $factors $inert] runs points fits
    set sessions [list [expr {[dict size $points] * [llength $cells]}] [expr {[roleak::runner::launched] - $before}]]
    puts "rsm $corner: [llength $runs] design runs over [join $factors {, }], [dict size $points] distinct points"

    # Export
    set folder [roleak::rsm::folder $corner]
    file mkdir $folder
    roleak::rsm::export $folder $factors $inert $runs $fits \
        "Written by bin/roleak rsm -corner $corner from [roleak::report::revision]" [dict get $record powers]
    dict for {cell states} $fits {
        set worst [tcl::mathfunc::max {*}[lmap {index fit} $states {dict get $fit worst}]]
        puts [format "rsm %s: %s fitted over %d states, largest residual of ln P %.3g" $corner $cell [dict size $states] $worst]
    }

    # Work the first cell's first coefficient of x1 out by hand
    set cell [lindex $cells 0]
    set index [lindex [dict keys [dict get $fits $cell]] 0]
    set fit [dict get $fits $cell $index]
    lassign [roleak::rsm::main_effect $runs [dict get $fit values] 1] numerator denominator byHand
    set fitted [lindex [dict get $fit coefficients] 1]
    if {abs($byHand - $fitted) > 1e-9 * max(abs($fitted), 1e-12)} {
        roleak::fail [format "rsm %s: %s state %s: the coefficient of x1 is %.10g by hand and %.10g fitted" \
            $corner $cell [dict get $fit when] $byHand $fitted]
    }
    set hand [list $cell [dict get $fit when] $numerator $denominator $byHand $fitted]
    puts [format "rsm %s: %s state %s, coefficient of x1 %.10g by hand and %.10g fitted" $corner $cell \
              [dict get $fit when] $byHand $fitted]

    # Probe the planned pair on one cell, and the two ranked highest when they differ
    set probes {}
    if {$::roleak::rsm::probe_cell in $cells} {
        foreach pair [roleak::rsm::pairs [dict get $record ranked] $factors] {
            set probe [roleak::rsm::probe $corner $plan $factors $fits $pair $::roleak::rsm::probe_cell]
            set worst [tcl::mathfunc::max {*}[lmap row [lindex $probe 0] {expr {abs([dict get $row error])}}]]
            puts [format "rsm %s: probe of %s on %s, largest error of the surface %.2f%%" $corner \
                      [join $pair " against "] $::roleak::rsm::probe_cell [expr {100.0 * $worst}]]
            lappend probes $pair $probe
        }
    }
    set report [file join $::roleak::report::reports rsm_$corner.md]
    roleak::rsm::report $report $corner $factors $inert $runs $sessions $fits $probes $hand
    puts "rsm $corner: wrote $report and the export in $folder"
}
