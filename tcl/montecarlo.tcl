# Monte Carlo gate of the hybrid model

package require csv
package require math::statistics

namespace eval roleak::montecarlo {
    # Sample coordinates are rounded to this many decimals, so that a point is
    # written and cached as it was drawn
    variable digits 4

    # Resamples of the bootstrap of each state's sample sigma, and its seed
    variable resamples 1000
    variable bootstrap_seed 1

    # The pending list; tests point it at a scratch copy
    variable pending_list [file join [roleak::home] signoff pending]
}
namespace eval roleak::cmd {}

proc roleak::montecarlo::folder {corner} {
    return [roleak::build montecarlo $corner]
}

# The seed of the samples: ROLEAK_MC_SEED, else the default run's
proc roleak::montecarlo::seed {} {
    if {[info exists ::env(ROLEAK_MC_SEED)] && $::env(ROLEAK_MC_SEED) ne ""} {
        return $::env(ROLEAK_MC_SEED)
    }
    return [roleak::setting mc_seed]
}

# Draw count points of dimension coordinates, each from N(0, sigma)
#
# The count must be the specification's.
proc roleak::montecarlo::samples {count dimension sigma seed} {
    variable digits
    if {$count != [roleak::limit mc_samples]} {
        roleak::fail "the Monte Carlo takes [roleak::limit mc_samples] samples, not $count"
    }
    set normals [normals [expr {$count * $dimension}] $seed]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set point {}
        foreach x [lrange $normals [expr {$index * $dimension}] [expr {($index + 1) * $dimension - 1}]] {
            set value [format %.${digits}f [expr {$sigma * $x}]]
            lappend point [expr {$value == 0 ? 0 : double($value)}]
        }
        lappend points $point
    }
    return $points
}

# Draw count standard normals from a seed
#
# Normals come from Tcl's own generator by the Box-Muller transform, so that a
# seed gives the same values on every machine.
proc roleak::montecarlo::normals {count seed} {
    if {![string is integer -strict $seed] || $seed < 1 || $seed >= 2147483647} {
        roleak::fail "the Monte Carlo seed must be an integer from 1 to 2147483646, not \"$seed\""
    }
    expr {srand($seed)}
    set normals {}
    set pi [expr {acos(-1.0)}]
    while {[llength $normals] < $count} {
        set first [expr {1.0 - rand()}]
        set second [expr {rand()}]
        set radius [expr {sqrt(-2.0 * log($first))}]
        lappend normals [expr {$radius * cos(2.0 * $pi * $second)}] [expr {$radius * sin(2.0 * $pi * $second)}]
    }
    return [lrange $normals 0 [expr {$count - 1}]]
}

# Mean and sample sigma of a list of powers
proc roleak::montecarlo::spread {values} {
    if {[llength $values] < 2} {
        roleak::fail "spread: [llength $values] values, at least two needed"
    }
    return [list [::math::statistics::mean $values] [::math::statistics::stdev $values]]
}

# Paired figures of one state: the direct runs' and the model's mean and sigma
# at the same points, and the model's errors against the direct runs
proc roleak::montecarlo::paired {direct modelled} {
    if {[llength $direct] != [llength $modelled]} {
        roleak::fail "paired: [llength $direct] direct runs and [llength $modelled] model values"
    }
    foreach value [concat $direct $modelled] {
        if {![string is double -strict $value] || $value <= 0} {
            roleak::fail "paired: a power of \"$value\""
        }
    }
    lassign [spread $direct] directMean directSigma
    lassign [spread $modelled] modelMean modelSigma
    if {$directSigma <= 0} {
        roleak::fail "paired: the direct runs have no spread"
    }
    return [dict create direct_mean $directMean direct_sigma $directSigma model_mean $modelMean \
                model_sigma $modelSigma mean_error [expr {($modelMean - $directMean) / $directMean}] \
                sigma_error [expr {($modelSigma - $directSigma) / $directSigma}]]
}

# Whether paired errors meet the specification's bounds
proc roleak::montecarlo::passes {figures} {
    expr {abs([dict get $figures mean_error]) <= [roleak::limit mc_mean_pct] / 100.0
          && abs([dict get $figures sigma_error]) <= [roleak::limit mc_sigma_pct] / 100.0}
}

# Standard deviation of the sample sigma over bootstrap resamples
proc roleak::montecarlo::bootstrap {values resamples seed} {
    expr {srand($seed)}
    set count [llength $values]
    set sigmas {}
    for {set round 0} {$round < $resamples} {incr round} {
        set drawn {}
        for {set index 0} {$index < $count} {incr index} {
            lappend drawn [lindex $values [expr {int(rand() * $count)}]]
        }
        lappend sigmas [lindex [spread $drawn] 1]
    }
    return [lindex [spread $sigmas] 1]
}

# The model without its cross term of largest magnitude, and that term
proc roleak::montecarlo::drop_largest {model} {
    set cross [dict get $model cross]
    set largest -1
    set position 0
    foreach entry $cross {
        if {$largest < 0 || abs([lindex $entry 2]) > abs([lindex $cross $largest 2])} {
            set largest $position
        }
        incr position
    }
    if {$largest < 0} {
        return [list $model {}]
    }
    set dropped [lindex $cross $largest]
    dict set model cross [lreplace $cross $largest $largest]
    return [list $model $dropped]
}

# Powers of a model at the sample points
proc roleak::montecarlo::powers {model points} {
    lmap point $points {expr {exp([roleak::hybrid::predict $model $point])}}
}

# States that the pending list leaves out at a corner, with their reasons
proc roleak::montecarlo::listed {corner} {
    variable pending_list
    return [roleak::pending::listed_states $pending_list spec:part4:monte-carlo: $corner 1]
}

# Hold the gate's verdicts to the pending list, both ways
#
# A listed miss must give the errors that this run measured, and a row for a
# cell outside the run is left for a run of that cell.
proc roleak::montecarlo::reconcile {corner verdicts listed} {
    set problems {}
    dict for {cell states} $verdicts {
        dict for {index figures} $states {
            set key spec:part4:monte-carlo:$cell/$index/$corner
            set errors [format "mean %.2f%%, sigma %.2f%%" [expr {100.0 * [dict get $figures mean_error]}] \
                            [expr {100.0 * [dict get $figures sigma_error]}]]
            if {![dict get $figures passed] && ![dict exists $listed $cell $index]} {
                lappend problems "$cell state $index misses the Monte Carlo gate ($errors) and $key is not listed"
            } elseif {[dict get $figures passed] && [dict exists $listed $cell $index]} {
                lappend problems "$cell state $index passes the Monte Carlo gate ($errors), but $key lists it"
            } elseif {![dict get $figures passed] && [string first $errors [dict get $listed $cell $index]] < 0} {
                lappend problems "$key does not give the measured $errors"
            }
        }
    }
    foreach pair [roleak::pending::unjudged $listed $verdicts] {
        lassign $pair cell index
        lappend problems "spec:part4:monte-carlo:$cell/$index/$corner names a state that this run did not judge"
    }
    return $problems
}

# Whether the cross-term fault may stay on the pending list: only while no
# state's sigma, without its largest cross term, lies past the gate's bound
proc roleak::montecarlo::cross_term {verdicts pending} {
    set largest 0.0
    dict for {cell states} $verdicts {
        dict for {index figures} $states {
            set largest [expr {max($largest, abs([dict get $figures dropped_sigma_error]))}]
        }
    }
    set listed [llength [roleak::pending::rows $pending spec:fault:cross-term]]
    if {$listed && $largest > [roleak::limit mc_sigma_pct] / 100.0} {
        return [list [format "without its largest cross term a state's sigma lies %.2f%% from the direct runs',\
            past the gate's %s%%, so the cross-term fault must be planted and caught, not listed" \
            [expr {100.0 * $largest}] [roleak::limit mc_sigma_pct]]]
    }
    return {}
}

# Judge every kept state of the hybrid record against its direct runs
#
# Records is a dict of label and cell and leakage record, labels the sample
# labels in the order of points. The answer is a dict of cell and state index
# and the state's figures.
proc roleak::montecarlo::verdicts {models points labels records sigma} {
    variable resamples
    variable bootstrap_seed
    set verdicts [dict create]
    dict for {cell states} $models {
        dict for {index entry} $states {
            set direct [lmap label $labels {
                if {![dict exists $records $label $cell]} {
                    roleak::fail "montecarlo: $cell has no direct run at sample $label"
                }
                set state [lsearch -inline -index 1 [lmap state [dict get $records $label $cell states] {
                    list $state [dict get $state index]
                }] $index]
                if {$state eq ""} {
                    roleak::fail "montecarlo: $cell has no state $index at sample $label"
                }
                dict get [lindex $state 0] power
            }]
            set model [dict get $entry model]
            set modelled [powers $model $points]
            set figures [paired $direct $modelled]
            dict set figures direct $direct
            dict set figures modelled $modelled
            dict set figures passed [passes $figures]
            dict set figures when [dict get $entry when]
            dict set figures spread [bootstrap $direct $resamples $bootstrap_seed]
            lassign [roleak::moments::moments $model $sigma] mean sd
            dict set figures quadrature_mean $mean
            dict set figures quadrature_sigma $sd
            lassign [drop_largest $model] without dropped
            dict set figures dropped $dropped
            if {[llength $dropped]} {
                set movedFigures [paired $direct [powers $without $points]]
                dict set figures dropped_sigma_error [dict get $movedFigures sigma_error]
            } else {
                dict set figures dropped_sigma_error 0.0
            }
            dict set verdicts $cell $index $figures
        }
    }
    return $verdicts
}

# Write the samples and the verdicts for the independent check
proc roleak::montecarlo::export {folder made points verdicts listed} {
    set samples [list "# $made" [csv::join [concat {cell state point} \
        [lmap index [roleak::rsm::indices [llength [lindex $points 0]]] {string cat x $index}] {direct hybrid}]]]
    set gate [list "# $made" [csv::join {cell state direct_mean direct_sigma model_mean model_sigma mean_error sigma_error passed listed}]]
    dict for {cell states} $verdicts {
        dict for {index figures} $states {
            set number 0
            foreach point $points direct [dict get $figures direct] modelled [dict get $figures modelled] {
                lappend samples [csv::join [concat [list $cell $index $number] $point \
                                                [list [format %.17g $direct] [format %.17g $modelled]]]]
                incr number
            }
            lappend gate [csv::join [concat [list $cell $index] [lmap key {direct_mean direct_sigma model_mean model_sigma mean_error sigma_error} {
                format %.17g [dict get $figures $key]
            }] [list [dict get $figures passed] [dict exists $listed $cell $index]]]]
        }
    }
    file mkdir $folder
    foreach name {samples gate} lines [list $samples $gate] {
        roleak::write_file [file join $folder $name.csv] [join $lines \n]\n
    }
}

# Write the report: per cell the largest paired errors, per state the figures
proc roleak::montecarlo::report {path corner factors seed count verdicts listed sessions} {
    set lines [list "# Monte Carlo at $corner" "" \
        "Made by `make statistics` (`bin/roleak montecarlo -corner $corner`) from [roleak::report::revision]." "" \
        "$count points are drawn with seed $seed, each of the [llength $factors] kept factors a Gaussian of sigma\
        1/[roleak::limit process_span_sigmas] in coded units, rounded to four decimals. Each point is a direct\
        ngspice session on every cell: [lindex $sessions 0] sessions. This run started [lindex $sessions 1],\
        counting the further solves of sessions that failed a check.\
        The hybrid model of every state that passed the unseen-point gate is evaluated at the same points,\
        and its mean must lie within [roleak::limit mc_mean_pct]% and its sigma within\
        [roleak::limit mc_sigma_pct]% of the direct runs' (both from `config/limits.tcl`). The quadrature\
        moments of the annex and the direct sample sigma with its bootstrap spread\
        ($::roleak::montecarlo::resamples resamples, seed $::roleak::montecarlo::bootstrap_seed) stand beside\
        them. The cross-term study drops each state's cross term of largest magnitude and gives how far\
        the model's sigma then lies from the direct runs'. The factors are [join [lmap name $factors {
            string cat x[expr {[lsearch -exact $factors $name] + 1}] " `$name`"
        }] {, }]." "" \
        "| Cell | States | Largest mean error | Largest sigma error | Misses | Largest sigma error without the largest cross term |" \
        "| --- | ---: | ---: | ---: | ---: | ---: |"]
    dict for {cell states} $verdicts {
        set meanErrors [lmap {index figures} $states {dict get $figures mean_error}]
        set sigmaErrors [lmap {index figures} $states {dict get $figures sigma_error}]
        set moved [lmap {index figures} $states {dict get $figures dropped_sigma_error}]
        set misses [llength [lmap {index figures} $states {expr {[dict get $figures passed] ? [continue] : $index}}]]
        lappend lines [format "| %s | %d | %s | %s | %d | %s |" $cell [dict size $states] \
                           [roleak::report::percent [roleak::largest $meanErrors]] [roleak::report::percent [roleak::largest $sigmaErrors]] \
                           $misses [roleak::report::percent [roleak::largest $moved]]]
    }
    lappend lines "" "## States" "" \
        "| Cell | State | When | Direct mean, pW | Model mean, pW | Mean error | Direct sigma, pW | Bootstrap spread, pW | Model sigma, pW | Sigma error | Quadrature mean, pW | Quadrature sigma, pW | Largest cross term | Sigma error without it | Passed |" \
        "| --- | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | ---: | --- |"
    dict for {cell states} $verdicts {
        dict for {index figures} $states {
            set dropped [dict get $figures dropped]
            set term [expr {[llength $dropped] ? [format "x%d*x%d, %.4g" [expr {[lindex $dropped 0] + 1}] \
                                                       [expr {[lindex $dropped 1] + 1}] [lindex $dropped 2]] : "none"}]
            lappend lines [format "| %s | %s | `%s` | %.4g | %.4g | %s | %.4g | %.3g | %.4g | %s | %.4g | %.4g | %s | %s | %s |" \
                               $cell $index [dict get $figures when] \
                               [expr {[dict get $figures direct_mean] * 1e12}] [expr {[dict get $figures model_mean] * 1e12}] \
                               [roleak::report::percent [dict get $figures mean_error]] \
                               [expr {[dict get $figures direct_sigma] * 1e12}] [expr {[dict get $figures spread] * 1e12}] \
                               [expr {[dict get $figures model_sigma] * 1e12}] \
                               [roleak::report::percent [dict get $figures sigma_error]] \
                               [expr {[dict get $figures quadrature_mean] * 1e12}] \
                               [expr {[dict get $figures quadrature_sigma] * 1e12}] $term \
                               [roleak::report::percent [dict get $figures dropped_sigma_error]] \
                               [expr {[dict get $figures passed] ? "yes" : "no"}]]
        }
    }
    roleak::write_file $path [join $lines \n]\n
}

proc roleak::cmd::montecarlo {corner cells} {
    file delete [roleak::montecarlo_record_path $corner]
    set record [roleak::hybrid::load montecarlo $corner $cells]
    lassign [roleak::rsm::setup $corner $cells] screening factors inert plan
    if {[dict get $record factors] ne $factors || [dict get $record inert] ne $inert} {
        roleak::fail "montecarlo $corner: the hybrid record was fitted over other factors than the screening keeps;\
            run roleak hybrid again"
    }
    set sigma [expr {1.0 / [roleak::limit process_span_sigmas]}]

    # Draw and run the samples
    set seed [roleak::montecarlo::seed]
    set count [roleak::limit mc_samples]
    set samples [roleak::montecarlo::samples $count [llength $factors] $sigma $seed]
    set points [dict create]
    foreach run $samples {
        set coded [dict create]
        foreach name $factors x $run {
            dict set coded $name $x
        }
        dict set points mc_[dict size $points] [roleak::params::point $plan $coded]
    }
    set before [roleak::runner::launched]
    set records [roleak::points::leakage $corner $cells $points]
    set launched [expr {[roleak::runner::launched] - $before}]
    puts "montecarlo $corner: $count samples from seed $seed, $launched sessions started"

    # Judge every kept state
    set models [dict filter [dict get $record models] script {cell states} {expr {$cell in $cells}}]
    set verdicts [roleak::montecarlo::verdicts $models $samples [dict keys $points] $records $sigma]
    set listed [roleak::montecarlo::listed $corner]
    dict for {cell states} $verdicts {
        set misses [llength [lmap {index figures} $states {expr {[dict get $figures passed] ? [continue] : $index}}]]
        puts [format "montecarlo %s: %s largest mean error %s, largest sigma error %s, %d of %d states miss, sigma error %s without the largest cross term" \
                  $corner $cell \
                  [roleak::report::percent [roleak::largest [lmap {index figures} $states {dict get $figures mean_error}]]] \
                  [roleak::report::percent [roleak::largest [lmap {index figures} $states {dict get $figures sigma_error}]]] \
                  $misses [dict size $states] \
                  [roleak::report::percent [roleak::largest [lmap {index figures} $states {dict get $figures dropped_sigma_error}]]]]
    }
    roleak::montecarlo::export [roleak::montecarlo::folder $corner] \
        "Written by bin/roleak montecarlo -corner $corner from [roleak::report::revision]" $samples $verdicts $listed
    set report [file join $::roleak::report::reports montecarlo_$corner.md]
    roleak::montecarlo::report $report $corner $factors $seed $count $verdicts $listed \
        [list [expr {$count * [llength $cells]}] $launched]
    puts "montecarlo $corner: wrote $report"

    # Hold the misses to the pending list
    set problems [concat [roleak::montecarlo::reconcile $corner $verdicts $listed] \
                      [roleak::montecarlo::cross_term $verdicts $roleak::montecarlo::pending_list]]
    if {[llength $problems]} {
        roleak::fail "montecarlo $corner: the Monte Carlo gate and the pending list disagree:\n[join $problems \n]"
    }

    # Save the states that miss for the annex to leave out
    set missed {}
    dict for {cell states} $verdicts {
        dict for {index figures} $states {
            if {![dict get $figures passed]} {
                lappend missed [list $cell $index [dict get $figures when] [dict get $figures mean_error] \
                                    [dict get $figures sigma_error]]
            }
        }
    }
    roleak::save_record [roleak::montecarlo_record_path $corner] [dict create corner $corner cells $cells \
        seed $seed count $count missed $missed hybrid [roleak::runner::checksum [roleak::hybrid_record_path $corner]]]
}
