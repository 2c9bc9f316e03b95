# Moments of the hybrid model and the statistical annex

package require math::linearalgebra
package require math::statistics

namespace eval roleak::moments {
    # Gauss-Legendre points that stand in for the half-line when the
    # half-normal rule's recurrence is worked out, and where the line is cut
    variable discrete_count 120
    variable discrete_end 9.0

    # Node counts a half are raised until two in turn agree to this share
    variable agreement 1e-8
    variable most_nodes 16

    # Closed-form slopes of the self-check, and the samples of the second method
    variable closed_slopes {0.6 -1.5}
    variable closed_tolerance 1e-6
    variable samples 100000
    variable sample_spread 4.0

    variable rules
    array set rules {}
}
namespace eval roleak::cmd {}

proc roleak::moments::folder {corner} {
    return [roleak::build annex $corner]
}

# Gauss-Legendre nodes and weights on [-1, 1]
proc roleak::moments::legendre {count} {
    set pi [expr {acos(-1.0)}]
    set nodes {}
    set weights {}
    for {set i 1} {$i <= $count} {incr i} {
        set x [expr {cos($pi * ($i - 0.25) / ($count + 0.5))}]
        for {set step 0} {$step < 100} {incr step} {
            set previous 1.0
            set value $x
            for {set k 2} {$k <= $count} {incr k} {
                set next [expr {((2 * $k - 1) * $x * $value - ($k - 1) * $previous) / $k}]
                set previous $value
                set value $next
            }
            set slope [expr {$count * ($x * $value - $previous) / ($x * $x - 1.0)}]
            set change [expr {$value / $slope}]
            set x [expr {$x - $change}]
            if {abs($change) < 1e-16} {
                break
            }
        }
        lappend nodes $x
        lappend weights [expr {2.0 / ((1.0 - $x * $x) * $slope * $slope)}]
    }
    return [list $nodes $weights]
}

# Gauss rule for the weight exp(-t^2) on [0, inf)
#
# The recurrence of the polynomials orthogonal on the half-line is worked out
# by the Stieltjes procedure on a fine Gauss-Legendre discretisation of
# [0, 9], where the weight has fallen to 7e-36, and the rule follows from the
# eigen-decomposition of its Jacobi matrix. The weights add up to sqrt(pi)/2.
proc roleak::moments::half_rule {count} {
    variable rules
    variable discrete_count
    variable discrete_end
    if {[info exists rules($count)]} {
        return $rules($count)
    }
    if {$count < 1 || $count > $discrete_count / 4} {
        roleak::fail "half_rule: $count nodes is outside 1 to [expr {$discrete_count / 4}]"
    }

    # Discretise the weight
    lassign [legendre $discrete_count] nodes weights
    set points {}
    set masses {}
    foreach u $nodes w $weights {
        set t [expr {0.5 * $discrete_end * ($u + 1.0)}]
        lappend points $t
        lappend masses [expr {0.5 * $discrete_end * $w * exp(-$t * $t)}]
    }

    # Run the Stieltjes procedure
    set previous [lrepeat $discrete_count 0.0]
    set current [lrepeat $discrete_count 1.0]
    set alphas {}
    set betas {}
    set lastNorm 1.0
    for {set k 0} {$k < $count} {incr k} {
        set norm 0.0
        set moment 0.0
        foreach t $points m $masses p $current {
            set norm [expr {$norm + $m * $p * $p}]
            set moment [expr {$moment + $m * $t * $p * $p}]
        }
        set alpha [expr {$moment / $norm}]
        set beta [expr {$k == 0 ? $norm : $norm / $lastNorm}]
        lappend alphas $alpha
        lappend betas $beta
        set next [lmap t $points p $current q $previous {expr {($t - $alpha) * $p - ($k == 0 ? 0.0 : $beta) * $q}}]
        set previous $current
        set current $next
        set lastNorm $norm
    }

    # Solve the Jacobi matrix
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set row [lrepeat $count 0.0]
        lset row $i [lindex $alphas $i]
        if {$i > 0} {
            lset row [expr {$i - 1}] [expr {sqrt([lindex $betas $i])}]
        }
        if {$i < $count - 1} {
            lset row [expr {$i + 1}] [expr {sqrt([lindex $betas [expr {$i + 1}]])}]
        }
        lappend matrix $row
    }
    if {$count == 1} {
        set pairs [list [list [lindex $alphas 0] [lindex $betas 0]]]
    } else {
        lassign [::math::linearalgebra::eigenvectorsSVD $matrix] vectors values
        set pairs {}
        foreach value $values column [Indices $count] {
            set first [lindex $vectors 0 $column]
            set length 0.0
            foreach row $vectors {
                set length [expr {$length + [lindex $row $column] ** 2}]
            }
            lappend pairs [list $value [expr {[lindex $betas 0] * $first * $first / $length}]]
        }
        set pairs [lsort -real -index 0 $pairs]
    }
    set rules($count) [list [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}]]
    return $rules($count)
}

proc roleak::moments::Indices {count} {
    set indices {}
    for {set i 0} {$i < $count} {incr i} {
        lappend indices $i
    }
    return $indices
}

# Nodes and weights of one coded axis, a Gaussian of the given sigma, split at 0
#
# With x = sigma sqrt(2) t each half of the normal density becomes
# exp(-t^2) / sqrt(pi) on the half-line, so the weights add up to 1.
proc roleak::moments::axis_rule {count sigma} {
    lassign [half_rule $count] nodes weights
    set scale [expr {$sigma * sqrt(2.0)}]
    set norm [expr {sqrt(acos(-1.0))}]
    set rule {}
    foreach t [lreverse $nodes] w [lreverse $weights] {
        lappend rule [expr {-$scale * $t}] [expr {$w / $norm}]
    }
    foreach t $nodes w $weights {
        lappend rule [expr {$scale * $t}] [expr {$w / $norm}]
    }
    return $rule
}

# Factors of a hybrid model that hold a term, as 0-based positions
proc roleak::moments::axes {model} {
    set axes {}
    set position 0
    foreach piece [dict get $model pieces] {
        set used 0
        foreach value $piece {
            if {$value != 0} {
                set used 1
            }
        }
        foreach entry [dict get $model cross] {
            lassign $entry i j coefficient
            if {($i == $position || $j == $position) && $coefficient != 0} {
                set used 1
            }
        }
        if {$used} {
            lappend axes $position
        }
        incr position
    }
    return $axes
}

# Mean and sigma of P over a product rule of count nodes a half on each axis
proc roleak::moments::product {model axes sigma count} {
    set rule [axis_rule $count $sigma]
    set cross [dict create]
    foreach entry [dict get $model cross] {
        lassign $entry i j coefficient
        dict set cross $i $j $coefficient
        dict set cross $j $i $coefficient
    }

    # Expand the grid one axis at a time, with ln P, weight and coordinates so far
    set entries [list [list [dict get $model y0] 1.0 {}]]
    set done {}
    foreach axis $axes {
        lassign [lindex [dict get $model pieces] $axis] minusLinear minusQuadratic plusLinear plusQuadratic
        set couplings [lmap earlier $done {
            expr {[dict exists $cross $axis $earlier] ? [dict get $cross $axis $earlier] : 0.0}
        }]
        set expanded {}
        foreach {x weight} $rule {
            set own [expr {$x < 0 ? $minusLinear * $x + $minusQuadratic * $x * $x
                                  : $plusLinear * $x + $plusQuadratic * $x * $x}]
            foreach entry $entries {
                lassign $entry log mass coordinates
                set log [expr {$log + $own}]
                foreach coupling $couplings coordinate $coordinates {
                    set log [expr {$log + $coupling * $coordinate * $x}]
                }
                lappend expanded [list $log [expr {$mass * $weight}] [linsert $coordinates end $x]]
            }
        }
        set entries $expanded
        lappend done $axis
    }

    # Sum about the nominal power to keep the digits of sigma
    set nominal [expr {exp([dict get $model y0])}]
    set first 0.0
    set second 0.0
    foreach entry $entries {
        lassign $entry log mass
        set rise [expr {exp($log) - $nominal}]
        set first [expr {$first + $mass * $rise}]
        set second [expr {$second + $mass * $rise * $rise}]
    }
    set variance [expr {$second - $first * $first}]
    return [list [expr {$nominal + $first}] [expr {sqrt(max($variance, 0.0))}]]
}

# Raise the node count until n and n + 1 agree, and answer the n + 1 result
#
# The answer is mean, sigma and the node count a half that gave them.
proc roleak::moments::moments {model sigma} {
    variable agreement
    variable most_nodes
    set axes [axes $model]
    if {![llength $axes]} {
        return [list [expr {exp([dict get $model y0])}] 0.0 0]
    }
    set last [product $model $axes $sigma 1]
    for {set count 2} {$count <= $most_nodes} {incr count} {
        set next [product $model $axes $sigma $count]
        lassign $last mean sd
        lassign $next nextMean nextSd
        if {abs($nextMean - $mean) <= $agreement * abs($nextMean) && abs($nextSd - $sd) <= $agreement * abs($nextSd)} {
            return [list $nextMean $nextSd $count]
        }
        set last $next
    }
    roleak::fail "moments: $most_nodes nodes a half still move the mean or sigma by more than $agreement"
}

# First-order transmission of moments about nominal
#
# The hybrid model has a kink at 0, so the slope of ln P there is taken as
# the mean of its two one-sided slopes.
proc roleak::moments::transmission {model sigma} {
    set nominal [expr {exp([dict get $model y0])}]
    set sum 0.0
    foreach piece [dict get $model pieces] {
        lassign $piece minusLinear minusQuadratic plusLinear
        set slope [expr {0.5 * ($minusLinear + $plusLinear)}]
        set sum [expr {$sum + ($slope * $sigma) ** 2}]
    }
    return [list $nominal [expr {$nominal * sqrt($sum)}]]
}

# Agreement of a value with its reference to a share of the reference
proc roleak::moments::agrees {value reference share} {
    return [expr {abs($value - $reference) <= $share * abs($reference)}]
}

# Closed form of a lognormal P = exp(a x), x Gaussian with the given sigma
proc roleak::moments::closed_form {slope sigma} {
    set spread [expr {$slope * $slope * $sigma * $sigma}]
    set mean [expr {exp($spread / 2.0)}]
    return [list $mean [expr {$mean * sqrt(exp($spread) - 1.0)}]]
}

# Hold the quadrature against the closed form of a linear ln P on one axis
#
# The answer is a list of rows: slope, the quadrature's and the closed form's
# mean and sigma, and the node count.
proc roleak::moments::closed_check {sigma} {
    variable closed_slopes
    variable closed_tolerance
    set rows {}
    foreach slope $closed_slopes {
        set model [dict create y0 0.0 pieces [list [list $slope 0.0 $slope 0.0]] cross {}]
        lassign [moments $model $sigma] mean sd count
        lassign [closed_form $slope $sigma] exactMean exactSd
        if {![agrees $mean $exactMean $closed_tolerance] || ![agrees $sd $exactSd $closed_tolerance]} {
            roleak::fail [format "closed-form check failed: ln P = %g x gives mean %.9g and sigma %.9g, the closed form %.9g and %.9g" \
                              $slope $mean $sd $exactMean $exactSd]
        }
        lappend rows [list $slope $mean $sd $exactMean $exactSd $count]
    }
    return $rows
}

# Mean of P over samples of the model, with its standard error
proc roleak::moments::sampled {model sigma count seed} {
    expr {srand($seed)}
    set axes [axes $model]
    set columns [lmap axis $axes {::math::statistics::random-normal 0.0 $sigma $count}]
    set factors [llength [dict get $model pieces]]
    set sum 0.0
    set squares 0.0
    for {set i 0} {$i < $count} {incr i} {
        set run [lrepeat $factors 0.0]
        foreach axis $axes column $columns {
            lset run $axis [lindex $column $i]
        }
        set power [expr {exp([roleak::hybrid::predict $model $run])}]
        set sum [expr {$sum + $power}]
        set squares [expr {$squares + $power * $power}]
    }
    set mean [expr {$sum / $count}]
    set spread [expr {sqrt(max($squares / $count - $mean * $mean, 0.0) * $count / ($count - 1))}]
    return [list $mean [expr {$spread / sqrt($count)}]]
}

# The state with the largest sigma/mean: cell, state index and ratio
proc roleak::moments::widest {found} {
    set widest ""
    dict for {cell states} $found {
        dict for {index row} $states {
            set ratio [expr {[dict get $row sigma] / [dict get $row mean]}]
            if {$widest eq "" || $ratio > [lindex $widest 2]} {
                set widest [list $cell $index $ratio]
            }
        }
    }
    if {$widest eq ""} {
        roleak::fail "moments: no state to sample"
    }
    return $widest
}

# Whether a quadrature mean lies within the allowed standard errors of a sample mean
proc roleak::moments::sample_agrees {mean sampleMean error} {
    variable sample_spread
    return [expr {abs($mean - $sampleMean) <= $sample_spread * $error}]
}

# Moments of every kept state, with the time each took
#
# The answer is a dict of cell and state index and the dict of when, class,
# nominal, mean, sigma, nodes, transmission mean and sigma, and seconds.
proc roleak::moments::states {models cells sigma} {
    set found [dict create]
    foreach cell $cells {
        if {![dict exists $models $cell]} {
            continue
        }
        dict for {index entry} [dict get $models $cell] {
            set model [dict get $entry model]
            set start [clock microseconds]
            lassign [moments $model $sigma] mean sd nodes
            set seconds [expr {([clock microseconds] - $start) / 1e6}]
            lassign [transmission $model $sigma] tomMean tomSd
            dict set found $cell $index [dict create when [dict get $entry when] class [dict get $entry class] \
                nominal [expr {exp([dict get $model y0])}] mean $mean sigma $sd nodes $nodes \
                tom_mean $tomMean tom_sigma $tomSd seconds $seconds axes [llength [axes $model]]]
        }
    }
    return $found
}

# Write the annex: a header of comments, then one row per kept state
proc roleak::moments::annex {path corner made found leftOut {missed {}}} {
    set kit [roleak::setting kit]
    set lines [list "# Statistical annex of $kit at $corner" "# Generated by Roleak ($made); do not edit" \
        "# Each kept process parameter is a Gaussian of sigma 1/[roleak::limit process_span_sigmas] in coded units,\
        a coded 1 being [roleak::limit process_span_pct]% of its reference quantity"]
    foreach row $leftOut {
        lassign $row cell index when relative
        lappend lines [format "# Left out by the unseen-point gate: %s state %s (%s), %.2f%%" $cell $index $when [expr {100.0 * $relative}]]
    }
    foreach row $missed {
        lassign $row cell index when meanError sigmaError
        lappend lines [format "# Left out by the Monte Carlo gate: %s state %s (%s), mean %.2f%%, sigma %.2f%%" $cell $index \
                           $when [expr {100.0 * $meanError}] [expr {100.0 * $sigmaError}]]
    }
    lappend lines "cell,state,when,class,nominal (W),mean (W),sigma (W),sigma/mean,nodes per half,TOM mean (W),TOM sigma (W)"
    dict for {cell states} $found {
        dict for {index row} $states {
            foreach text [list [dict get $row when] [dict get $row class]] {
                if {[string first , $text] >= 0} {
                    roleak::fail "annex: $cell state $index has a comma in \"$text\""
                }
            }
            lappend lines [join [list $cell $index [dict get $row when] [dict get $row class] \
                [format %.12g [dict get $row nominal]] [format %.12g [dict get $row mean]] \
                [format %.12g [dict get $row sigma]] [format %.12g [expr {[dict get $row sigma] / [dict get $row mean]}]] \
                [dict get $row nodes] [format %.12g [dict get $row tom_mean]] [format %.12g [dict get $row tom_sigma]]] ,]
        }
    }
    roleak::write_file $path [join $lines \n]\n
}

# Write the moments report
proc roleak::moments::report {path corner found closed second leftOut sigma {missed {}}} {
    set lines [list "# Moments at $corner" "" \
        "Made by `make statistics` (`bin/roleak moments -corner $corner`) from [roleak::report::revision]." "" \
        "The mean and sigma of P of every state that passed the unseen-point gate come from a product\
        quadrature of its hybrid model over the active factors, each a Gaussian of sigma [format %.4g $sigma]\
        in coded units. Each axis is split at 0, where the model has a kink, and each half is integrated\
        with its own Gauss rule for the half-normal weight. The node count a half is raised until n and\
        n + 1 agree to [set ::roleak::moments::agreement] in mean and sigma, and the n + 1 result is used.\
        An axis without a term is left out. The first-order transmission of moments (mean at nominal,\
        sigma from the slopes at nominal, the mean of both sides' slopes) is printed beside it, as in\
        the response-surface paper. The annex is `reports/annex_$corner.csv`." "" \
        "## Closed form" "" "A linear ln P = a x against the lognormal closed form:" "" \
        "| a | Mean | Closed form | Sigma | Closed form | Nodes a half |" "| ---: | ---: | ---: | ---: | ---: | ---: |"]
    foreach row $closed {
        lassign $row slope mean sd exactMean exactSd count
        lappend lines [format "| %g | %.10f | %.10f | %.10f | %.10f | %d |" $slope $mean $exactMean $sd $exactSd $count]
    }
    lappend lines "" "## States" "" \
        "| Cell | States | Axes | Nodes a half | sigma/mean | TOM sigma/mean | Seconds a state, mean and largest |" \
        "| --- | ---: | ---: | --- | --- | --- | --- |"
    set all {}
    dict for {cell states} $found {
        set ratios {}
        set tomRatios {}
        set nodes {}
        set seconds {}
        set axes {}
        dict for {index row} $states {
            lappend ratios [expr {100.0 * [dict get $row sigma] / [dict get $row mean]}]
            lappend tomRatios [expr {100.0 * [dict get $row tom_sigma] / [dict get $row tom_mean]}]
            lappend nodes [dict get $row nodes]
            lappend seconds [dict get $row seconds]
            lappend axes [dict get $row axes]
        }
        lappend all {*}$seconds
        lappend lines [format "| %s | %d | %s | %s | %.2f%% to %.2f%% | %.2f%% to %.2f%% | %.3f, %.3f |" $cell [dict size $states] \
            [Range $axes] [Range $nodes] [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios] \
            [tcl::mathfunc::min {*}$tomRatios] [tcl::mathfunc::max {*}$tomRatios] \
            [::math::statistics::mean $seconds] [tcl::mathfunc::max {*}$seconds]]
    }
    lappend lines "" [format "The paper reports sigma/mean of 2.97%% for its statistical design. The quadrature took %.3f s a state on average over %d states, %.3f s at most." \
        [::math::statistics::mean $all] [llength $all] [tcl::mathfunc::max {*}$all]]
    lassign $second cell index when mean sampleMean error count seed
    lappend lines "" "## Second method" "" [format "%s state %s (`%s`), the state with the largest sigma/mean: the\
        quadrature mean is %.6g W and the mean of %d samples of the same model (seed %d) is %.6g W, with a\
        standard error of %.3g W. They are %.2f standard errors apart, within the %g allowed." \
        $cell $index [string map {| \\|} $when] $mean $count $seed $sampleMean $error \
        [expr {abs($mean - $sampleMean) / $error}] $::roleak::moments::sample_spread]
    lappend lines "" "## States left out"  ""
    if {![llength $leftOut]} {
        lappend lines "No state was left out by the unseen-point gate."
    } else {
        lappend lines "These states missed the unseen-point gate, stand on the pending list and are not in the annex:" ""
        foreach row $leftOut {
            lassign $row cell index when relative
            lappend lines [format "- %s state %s (`%s`), %.2f%%" $cell $index $when [expr {100.0 * $relative}]]
        }
    }
    if {![llength $missed]} {
        lappend lines "" "No state was left out by the Monte Carlo gate."
    } else {
        lappend lines "" "These states missed the Monte Carlo gate, stand on the pending list and are not in the annex:" ""
        foreach row $missed {
            lassign $row cell index when meanError sigmaError
            lappend lines [format "- %s state %s (`%s`), mean %.2f%%, sigma %.2f%%" $cell $index $when \
                               [expr {100.0 * $meanError}] [expr {100.0 * $sigmaError}]]
        }
    }
    roleak::write_file $path [join $lines \n]\n
}

proc roleak::moments::Range {values} {
    set least [tcl::mathfunc::min {*}$values]
    set most [tcl::mathfunc::max {*}$values]
    return [expr {$least == $most ? $least : "$least to $most"}]
}

proc roleak::cmd::moments {corner cells} {
    set sigma [expr {1.0 / [roleak::limit process_span_sigmas]}]

    # Hold the quadrature to the closed form first
    set closed [roleak::moments::closed_check $sigma]
    foreach row $closed {
        lassign $row slope mean sd exactMean exactSd count
        puts [format "moments %s: closed form at a = %g, mean %.10f against %.10f, sigma %.10f against %.10f, %d nodes a half" \
                  $corner $slope $mean $exactMean $sd $exactSd $count]
    }

    # Load the kept states' models
    set record [roleak::hybrid::load moments $corner $cells]

    # Leave out the states that miss the Monte Carlo gate
    set path [roleak::montecarlo_record_path $corner]
    if {![file exists $path]} {
        roleak::fail "$path is missing: run roleak montecarlo first"
    }
    set carlo [roleak::load_record $path]
    if {[dict get $carlo hybrid] ne [roleak::runner::checksum [roleak::hybrid_record_path $corner]]} {
        roleak::fail "moments $corner: the Monte Carlo record judged another hybrid record; run roleak montecarlo again"
    }
    foreach cell $cells {
        if {$cell ni [dict get $carlo cells]} {
            roleak::fail "moments $corner: $cell is not in the Monte Carlo record of $corner"
        }
    }
    set models [dict get $record models]
    foreach row [dict get $carlo missed] {
        lassign $row cell index
        if {[dict exists $models $cell $index]} {
            dict unset models $cell $index
        }
    }

    # Integrate every kept state
    set start [clock milliseconds]
    set found [roleak::moments::states $models $cells $sigma]
    set total 0
    dict for {cell states} $found {
        set ratios [lmap {index row} $states {expr {100.0 * [dict get $row sigma] / [dict get $row mean]}}]
        set seconds [lmap {index row} $states {dict get $row seconds}]
        puts [format "moments %s: %s %d states, sigma/mean %.2f%% to %.2f%%, nodes %s, %.3f s a state at most" $corner $cell \
                  [dict size $states] [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios] \
                  [roleak::moments::Range [lmap {index row} $states {dict get $row nodes}]] [tcl::mathfunc::max {*}$seconds]]
        incr total [dict size $states]
    }
    puts [format "moments %s: %d states in %.1f s" $corner $total [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Sample the state with the largest sigma/mean as a second method
    lassign [roleak::moments::widest $found] cell index
    set row [dict get $found $cell $index]
    set seed [roleak::hybrid::seed]
    lassign [roleak::moments::sampled [dict get $record models $cell $index model] $sigma \
                 $::roleak::moments::samples $seed] sampleMean error
    set second [list $cell $index [dict get $row when] [dict get $row mean] $sampleMean $error $::roleak::moments::samples $seed]
    puts [format "moments %s: %s state %s, quadrature mean %.6g W, sample mean %.6g W, standard error %.3g W" \
              $corner $cell $index [dict get $row mean] $sampleMean $error]
    if {![roleak::moments::sample_agrees [dict get $row mean] $sampleMean $error]} {
        roleak::fail [format "moments %s: %s state %s: the quadrature mean %.6g W is more than %g standard errors from the sample mean %.6g W" \
                          $corner $cell $index [dict get $row mean] $::roleak::moments::sample_spread $sampleMean]
    }

    # Write the annex and the report
    set leftOut [lmap row [dict get $record left_out] {expr {[lindex $row 0] in $cells ? $row : [continue]}}]
    set missed [lmap row [dict get $carlo missed] {expr {[lindex $row 0] in $cells ? $row : [continue]}}]
    set made "bin/roleak moments -corner $corner from [roleak::report::revision]"
    set annex [file join [roleak::moments::folder $corner] annex.csv]
    roleak::moments::annex $annex $corner $made $found $leftOut $missed
    file copy -force $annex [file join $::roleak::report::reports annex_$corner.csv]
    set report [file join $::roleak::report::reports moments_$corner.md]
    roleak::moments::report $report $corner $found $closed $second $leftOut $sigma $missed
    puts "moments $corner: wrote $annex, its copy in reports and $report"
}
