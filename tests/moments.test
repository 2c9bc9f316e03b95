# Quadrature moments, transmission of moments and the annex

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sigma [expr {1.0 / 3.0}]

proc relative {value reference} {
    expr {abs($value - $reference) / abs($reference)}
}

# Gamma at a half-integer or integer argument, by its recurrence
proc gamma {x} {
    if {$x == 0.5} {
        return [expr {sqrt(acos(-1.0))}]
    }
    if {$x == 1.0} {
        return 1.0
    }
    return [expr {($x - 1.0) * [gamma [expr {$x - 1.0}]]}]
}

# One-factor and two-factor models
proc linear {slope} {
    dict create y0 0.0 pieces [list [list $slope 0.0 $slope 0.0]] cross {}
}

test legendre-exact {five Gauss-Legendre nodes integrate x^k exactly up to k = 9} -body {
    lassign [roleak::moments::legendre 5] nodes weights
    set worst 0.0
    for {set k 0} {$k < 10} {incr k} {
        set sum 0.0
        foreach x $nodes w $weights {
            set sum [expr {$sum + $w * $x ** $k}]
        }
        set exact [expr {$k % 2 ? 0.0 : 2.0 / ($k + 1)}]
        set worst [expr {max($worst, abs($sum - $exact))}]
    }
    expr {$worst < 1e-14}
} -result 1

test half-rule-exact {n half-normal nodes integrate t^k exp(-t^2) on the half-line exactly up to k = 2n - 1} -body {
    lmap count {1 2 4 7} {
        lassign [roleak::moments::half_rule $count] nodes weights
        set worst 0.0
        for {set k 0} {$k < 2 * $count} {incr k} {
            set sum 0.0
            foreach t $nodes w $weights {
                set sum [expr {$sum + $w * $t ** $k}]
            }
            set worst [expr {max($worst, [relative $sum [expr {[gamma [expr {($k + 1) / 2.0}]] / 2.0}]])}]
        }
        expr {$worst < 1e-12}
    }
} -result {1 1 1 1}

test half-rule-two {the two-node rule has the published nodes 0.3001939 and 1.2524210} -body {
    lassign [roleak::moments::half_rule 2] nodes weights
    lmap value [concat $nodes $weights] {format %.7f $value}
} -result {0.3001939 1.2524210 0.6405292 0.2456977}

test half-rule-range {a node count outside the discretisation's reach fails} -body {
    roleak::moments::half_rule 31
} -returnCodes error -result {half_rule: 31 nodes is outside 1 to 30}

test axis-rule {an axis rule is symmetric, its weights add to 1 and its variance is sigma squared} -body {
    set rule [roleak::moments::axis_rule 4 $sigma]
    set total 0.0
    set variance 0.0
    foreach {x w} $rule {
        set total [expr {$total + $w}]
        set variance [expr {$variance + $w * $x * $x}]
    }
    list [expr {abs($total - 1.0) < 1e-14}] [expr {[relative $variance [expr {$sigma * $sigma}]] < 1e-13}] \
        [expr {abs([lindex $rule 0] + [lindex $rule end-1]) < 1e-15}] [expr {[llength $rule] / 2}]
} -result {1 1 1 8}

# Closed forms
test closed-form-values {the lognormal closed form for a = 0.6 and sigma 1/3} -body {
    lmap value [roleak::moments::closed_form 0.6 $sigma] {format %.9f $value}
} -result {1.020201340 0.206097777}

test closed-form-slopes {the quadrature meets the closed form for a = 0.6 and a = -1.5 within 1e-6} -body {
    lmap row [roleak::moments::closed_check $sigma] {
        lassign $row slope mean sd exactMean exactSd count
        list $slope [expr {[relative $mean $exactMean] < 1e-9}] [expr {[relative $sd $exactSd] < 1e-9}] $count
    }
} -result {{0.6 1 1 6} {-1.5 1 1 8}}

test agrees-limit {a value just within 1e-6 of its reference agrees and one just past does not, on either side} -body {
    lmap share {0.99e-6 1.01e-6 -0.99e-6 -1.01e-6} {
        roleak::moments::agrees [expr {0.206097777 * (1.0 + $share)}] 0.206097777 $::roleak::moments::closed_tolerance
    }
} -result {1 0 1 0}

test closed-form-wide {nodes too wide by the root of 2 give sigma 0.300, far from the closed form} -body {
    lassign [roleak::moments::moments [linear 0.6] [expr {$sigma * sqrt(2.0)}]] mean sd
    list [format %.3f $sd] [expr {[relative $sd 0.206097777] > 1e-6}]
} -result {0.300 1}

test bilinear {a pure cross term c x1 x2 meets its closed form 1 / sqrt(1 - c^2 sigma^4)} -body {
    set coupling 0.9
    set model [dict create y0 0.0 pieces {{0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0}} cross [list [list 0 1 $coupling]]]
    lassign [roleak::moments::moments $model $sigma] mean sd
    set product [expr {$coupling * $sigma * $sigma}]
    set exactMean [expr {1.0 / sqrt(1.0 - $product ** 2)}]
    set exactSd [expr {sqrt(1.0 / sqrt(1.0 - 4.0 * $product ** 2) - $exactMean ** 2)}]
    list [expr {[relative $mean $exactMean] < 1e-9}] [expr {[relative $sd $exactSd] < 1e-7}]
} -result {1 1}

# A separable model against one-dimensional Gauss-Legendre on each half-axis
proc direct_axis {piece sigma} {
    lassign [roleak::moments::legendre 200] nodes weights
    lassign $piece minusLinear minusQuadratic plusLinear plusQuadratic
    set end [expr {10.0 * $sigma}]
    set first 0.0
    set second 0.0
    foreach u $nodes w $weights {
        set x [expr {0.5 * $end * ($u + 1.0)}]
        set density [expr {exp(-$x * $x / (2.0 * $sigma * $sigma)) / ($sigma * sqrt(2.0 * acos(-1.0)))}]
        foreach value [list [expr {$plusLinear * $x + $plusQuadratic * $x * $x}] \
                           [expr {-$minusLinear * $x + $minusQuadratic * $x * $x}]] {
            set first [expr {$first + 0.5 * $end * $w * $density * exp($value)}]
            set second [expr {$second + 0.5 * $end * $w * $density * exp(2.0 * $value)}]
        }
    }
    return [list $first $second]
}

test separable-sides {two factors with different sides match one-dimensional integration of each} -body {
    set pieces {{-0.9 0.2 -0.3 0.05} {0.5 -0.1 1.1 0.3}}
    set model [dict create y0 -25.0 pieces $pieces cross {}]
    lassign [roleak::moments::moments $model $sigma] mean sd
    set first 1.0
    set second 1.0
    foreach piece $pieces {
        lassign [direct_axis $piece $sigma] one two
        set first [expr {$first * $one}]
        set second [expr {$second * $two}]
    }
    set exactMean [expr {exp(-25.0) * $first}]
    set exactSd [expr {exp(-25.0) * sqrt($second - $first * $first)}]
    list [expr {[relative $mean $exactMean] < 1e-9}] [expr {[relative $sd $exactSd] < 1e-8}]
} -result {1 1}

test sides-order {a mirrored factor keeps its moments, and one with its sides exchanged does not} -body {
    set one [dict create y0 0.0 pieces {{-0.9 0.2 -0.3 0.05}} cross {}]
    set two [dict create y0 0.0 pieces {{-0.3 -0.05 -0.9 -0.2}} cross {}]
    lassign [roleak::moments::moments $one $sigma] meanOne sdOne
    lassign [roleak::moments::moments [dict create y0 0.0 pieces {{0.3 0.05 0.9 0.2}} cross {}] $sigma] meanMirror sdMirror
    lassign [roleak::moments::moments $two $sigma] meanTwo sdTwo
    list [expr {[relative $meanOne $meanMirror] < 1e-12}] [expr {[relative $meanOne $meanTwo] > 1e-3}]
} -result {1 1}

test axes-kept {a factor without terms is left out, one with only a cross term is kept} -body {
    set model [dict create y0 0.0 pieces {{0.1 0 0 0} {0 0 0 0} {0 0 0 0} {0.0 0.0 0.0 0.0}} \
                   cross {{0 1 0.0} {0 2 0.3} {1 3 0.0}}]
    roleak::moments::axes $model
} -result {0 2}

test nodes-limit {a model that needs more nodes than the limit fails} -body {
    set saved $::roleak::moments::most_nodes
    set ::roleak::moments::most_nodes 5
    try {
        roleak::moments::moments [linear 0.6] $sigma
    } finally {
        set ::roleak::moments::most_nodes $saved
    }
} -returnCodes error -result {moments: 5 nodes a half still move the mean or sigma by more than 1e-8}

test nodes-at-limit {a model that needs exactly the limit passes} -body {
    set saved $::roleak::moments::most_nodes
    set ::roleak::moments::most_nodes 6
    try {
        lindex [roleak::moments::moments [linear 0.6] $sigma] 2
    } finally {
        set ::roleak::moments::most_nodes $saved
    }
} -result 6

# Transmission of moments by hand: slopes -0.3 and 0.4 at nominal, so
# sigma = 2 pW x sqrt((0.3 / 3)^2 + (0.4 / 3)^2) = 2 pW x 0.5 / 3
test transmission-hand {the first-order estimate takes the mean of both sides' slopes} -body {
    set model [dict create y0 [expr {log(2e-12)}] pieces {{-0.4 0.1 -0.2 0.05} {0.6 0.0 0.2 0.0}} cross {{0 1 5.0}}]
    lassign [roleak::moments::transmission $model $sigma] mean sd
    list [expr {[relative $mean 2e-12] < 1e-12}] [expr {[relative $sd [expr {2e-12 * 0.5 / 3.0}]] < 1e-12}]
} -result {1 1}

# Samples of the same model
test sampled-closed {the sample mean of exp(0.6 x) lies within four standard errors of the closed form} -body {
    lassign [roleak::moments::sampled [linear 0.6] $sigma 20000 13] mean error
    lassign [roleak::moments::sampled [linear 0.6] $sigma 20000 13] again
    list [expr {abs($mean - 1.020201340) <= 4.0 * $error}] [expr {$error > 0.0}] [expr {$mean == $again}]
} -result {1 1 1}

# Second method
test sample-spread {a mean 3.99 standard errors from the samples agrees and one 4.01 away does not} -body {
    lmap apart {3.99 4.01 -3.99 -4.01} {
        roleak::moments::sample_agrees [expr {1e-12 + $apart * 1e-15}] 1e-12 1e-15
    }
} -result {1 0 1 0}

test widest-order {the state with the largest sigma/mean is picked in either order} -body {
    set one [dict create a [dict create 0 [dict create mean 2.0 sigma 0.5] 1 [dict create mean 1.0 sigma 0.3]] \
                 b [dict create 4 [dict create mean 3.0 sigma 0.6]]]
    set two [dict create b [dict create 4 [dict create mean 3.0 sigma 0.6]] \
                 a [dict create 1 [dict create mean 1.0 sigma 0.3] 0 [dict create mean 2.0 sigma 0.5]]]
    list [lrange [roleak::moments::widest $one] 0 1] [lrange [roleak::moments::widest $two] 0 1]
} -result {{a 1} {a 1}}

test widest-empty {no state to sample fails} -body {
    roleak::moments::widest {}
} -returnCodes error -result {moments: no state to sample}

# Annex
set folder [scratch moments]
set found [dict create cell_a [dict create 0 [dict create when A&!B class Y=1 nominal 1e-12 mean 1.1e-12 sigma 1e-13 \
    nodes 6 tom_mean 1e-12 tom_sigma 0.9e-13]]]

test annex-lines {the annex names its generator, the states left out and its units} -body {
    set path [roleak::moments::annex [file join $folder annex.csv] tt_025C_1v80 "bin/roleak moments from commit abc" \
                  $found {{cell_b 3 !A 0.09}}]
    lrange [split [roleak::read_file $path] \n] 0 5
} -result {{# Statistical annex of sky130_fd_sc_hd at tt_025C_1v80} {# Generated by Roleak (bin/roleak moments from commit abc); do not edit} {# Each kept process parameter is a Gaussian of sigma 1/3 in coded units, a coded 1 being 10% of its reference quantity} {# Left out by the unseen-point gate: cell_b state 3 (!A), 9.00%} {cell,state,when,class,nominal (W),mean (W),sigma (W),sigma/mean,nodes per half,TOM mean (W),TOM sigma (W)} cell_a,0,A&!B,Y=1,1e-12,1.1e-12,1e-13,0.0909090909091,6,1e-12,9e-14}

test annex-lines-carlo {the annex names a state that missed the Monte Carlo gate in the form the Python check reads} -body {
    set path [roleak::moments::annex [file join $folder annex.csv] tt_025C_1v80 "bin/roleak moments from commit abc" \
                  $found {} {{cell_b 2 A&!B 0.061 -0.02}}]
    lindex [split [roleak::read_file $path] \n] 3
} -result {# Left out by the Monte Carlo gate: cell_b state 2 (A&!B), mean 6.10%, sigma -2.00%}

test annex-comma {a state name with a comma fails} -body {
    dict set found cell_a 0 when A,B
    roleak::moments::annex [file join $folder annex.csv] tt_025C_1v80 made $found {}
} -returnCodes error -result {annex: cell_a state 0 has a comma in "A,B"}

test stage-missing {the stage fails without the hybrid record} -body {
    set ::env(ROLEAK_BUILD) $folder
    try {
        roleak::cmd::moments tt_025C_1v80 {cell_a}
    } finally {
        unset ::env(ROLEAK_BUILD)
    }
} -returnCodes error -match glob -result {*hybrid/tt_025C_1v80/models.dict is missing: run roleak hybrid first}

test stage-carlo-missing {the stage fails without the Monte Carlo record} -setup {
    set ::env(ROLEAK_BUILD) $folder
    roleak::save_record [roleak::hybrid_record_path tt_025C_1v80] {corner tt_025C_1v80 cells cell_a models {} left_out {}}
} -body {
    roleak::cmd::moments tt_025C_1v80 {cell_a}
} -cleanup {
    unset ::env(ROLEAK_BUILD)
} -returnCodes error -match glob -result {*montecarlo/tt_025C_1v80/montecarlo.dict is missing: run roleak montecarlo first}

test stage-carlo-stale {the stage fails on a Monte Carlo record that judged another hybrid record} -setup {
    set ::env(ROLEAK_BUILD) $folder
    roleak::save_record [roleak::hybrid_record_path tt_025C_1v80] {corner tt_025C_1v80 cells cell_a models {} left_out {}}
    roleak::save_record [roleak::montecarlo_record_path tt_025C_1v80] {corner tt_025C_1v80 cells cell_a missed {} hybrid 12345}
} -body {
    roleak::cmd::moments tt_025C_1v80 {cell_a}
} -cleanup {
    unset ::env(ROLEAK_BUILD)
} -returnCodes error -result {moments tt_025C_1v80: the Monte Carlo record judged another hybrid record; run roleak montecarlo again}

test fault-half-normal-width {a copy whose nodes lie the root of 2 too wide fails the closed-form check} -setup {
    set copy [scratch moments_fault_copy]
    foreach part {bin tcl config} {
        file copy [file join $home $part] [file join $copy $part]
    }
    exec patch -p1 -s -d $copy -i [file join $home tests faults half_normal_width.patch]
} -body {
    catch {exec [info nameofexecutable] [file join $copy bin roleak] moments -corner tt_025C_1v80} message
    set message
} -match glob -result {*roleak: closed-form check failed: ln P = 0.6 x gives mean 1.04081077 and sigma 0.300372774, the closed form 1.02020134 and 0.206097777*}

cleanupTests
