# Piece-wise quadratic fit, hybrid model and unseen-point gate

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# Axial runs
test axial-runs {the centre comes first, then each active factor from -1 to 1 without 0} -body {
    set runs [roleak::hybrid::axial 3 {1 3}]
    list [llength $runs] [lindex $runs 0] [lmap run [lrange $runs 1 8] {lindex $run 0}] [lindex $runs 9]
} -result {17 {0 0 0} {-1 -0.75 -0.5 -0.25 0.25 0.5 0.75 1} {0 0 -1}}

# Piece-wise fit on a hand case: y0 -25, b- -0.4, q- 0.1, b+ -0.3, q+ 0.05
proc hand_values {} {
    set values [dict create]
    foreach x {-1 -0.75 -0.5 -0.25} {
        dict set values $x [expr {-25.0 - 0.4 * $x + 0.1 * $x * $x}]
    }
    foreach x {0.25 0.5 0.75 1} {
        dict set values $x [expr {-25.0 - 0.3 * $x + 0.05 * $x * $x}]
    }
    return $values
}

test piecewise-hand {known terms on each side are recovered exactly, with no residual} -body {
    lassign [roleak::hybrid::piecewise [hand_values] -25.0 hand] terms worst
    list [lmap found $terms expected {-0.4 0.1 -0.3 0.05} {near $found $expected}] [expr {$worst < 1e-12}]
} -result {{1 1 1 1} 1}

# A cubic side, y - y0 = 0.3 x^3, fitted with the intercept held at y0
#
# The normal equations over x = 0.25, 0.5, 0.75 and 1 are
# 1.875 b + 1.5625 q = 0.41484375 and 1.5625 b + 1.3828125 q = 0.380859375,
# so b = -0.021441650390625 / 0.1513671875 and q = 0.06591796875 / 0.1513671875.
# A fit with a free intercept gives other terms.
test piecewise-cubic {a side that no quadratic holds is fitted with its intercept held at the centre} -body {
    set values [dict create]
    foreach x {-1 -0.75 -0.5 -0.25 0.25 0.5 0.75 1} {
        dict set values $x [expr {-25.0 + ($x > 0 ? 0.3 * $x ** 3 : 0.0)}]
    }
    lassign [roleak::hybrid::piecewise $values -25.0 cubic] terms
    list [near [lindex $terms 2] [expr {-0.021441650390625 / 0.1513671875}]] \
        [near [lindex $terms 3] [expr {0.06591796875 / 0.1513671875}]] [lrange $terms 0 1]
} -result {1 1 {0.0 0.0}}

test piecewise-missing {a side without one of its runs fails and names the run} -body {
    roleak::hybrid::piecewise [dict remove [hand_values] -0.5] -25.0 "inv_1 state 0 factor 2 (sw_activecd)"
} -returnCodes error -result {inv_1 state 0 factor 2 (sw_activecd) has no axial run at x = -0.5 on the minus side}

test piecewise-missing-plus {the plus side is held to its runs too} -body {
    roleak::hybrid::piecewise [dict remove [hand_values] 1] -25.0 hand
} -returnCodes error -result {hand has no axial run at x = 1 on the plus side}

# Model and prediction
set coefficients [lrepeat 28 0.0]
lset coefficients [lsearch -exact [roleak::rsm::terms 6] x1*x3] 0.2
set model [roleak::hybrid::model -25.0 [list {-0.4 0.1 -0.3 0.05} {0.0 0.0 0.0 0.0} {0.5 0.0 0.7 0.0} \
    {0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0}] $coefficients]

test predict-sides {each factor takes the terms of its own side, and the cross term adds in either sign} -body {
    list [roleak::hybrid::predict $model {0 0 0 0 0 0}] \
        [near [roleak::hybrid::predict $model {-0.5 0 0 0 0 0}] [expr {-25.0 + 0.2 + 0.025}]] \
        [near [roleak::hybrid::predict $model {0.5 0 0 0 0 0}] [expr {-25.0 - 0.15 + 0.0125}]] \
        [near [roleak::hybrid::predict $model {0 0 -1 0 0 0}] -25.5] \
        [near [roleak::hybrid::predict $model {0 0 1 0 0 0}] -24.3] \
        [near [roleak::hybrid::predict $model {1 0 -1 0 0 0}] [expr {-25.0 - 0.3 + 0.05 - 0.5 - 0.2}]]
} -result {-25.0 1 1 1 1 1}

test predict-continuous {the model is continuous at 0 on every axis} -body {
    set steps {}
    foreach x {-1e-9 1e-9} {
        lappend steps [expr {abs([roleak::hybrid::predict $model [list $x 0 0 0 0 0]] + 25.0) < 1e-8}]
    }
    set steps
} -result {1 1}

# Correlation on four points worked by hand
#
# x = 1 2 3 4 and y = 2 4 5 4: means 2.5 and 3.75, sum of products of
# deviations 3.5, sums of squares 5 and 4.75, r = 3.5 / sqrt(23.75).
test correlation-hand {four points give 3.5 over the root of 23.75} -body {
    set r [roleak::hybrid::correlation {1 2 3 4} {2 4 5 4}]
    list [near $r 0.71818484646] [near [roleak::hybrid::correlation {2 4 5 4} {1 2 3 4}] $r] \
        [near [roleak::hybrid::correlation {1 2 3 4} {4 5 4 2}] -0.71818484646 1e-10]
} -result {1 1 1}

test correlation-scale {powers of a few pW give the same correlation as their ratios} -body {
    near [roleak::hybrid::correlation {1e-12 2e-12 3e-12 4e-12} {2e-12 4e-12 5e-12 4e-12}] 0.71818484646 1e-9
} -result 1

test correlation-short {lists of different lengths fail} -body {
    roleak::hybrid::correlation {1 2 3 4} {2 4 5}
} -returnCodes error -result {correlation: 4 and 3 values, at least three pairs needed}

test correlation-garbled {a value that is not a number fails} -body {
    roleak::hybrid::correlation {1 2 3 4} {2 4 {} 4}
} -returnCodes error -result {correlation: "" is not a number}

test correlation-flat {a list without spread fails} -body {
    roleak::hybrid::correlation {1 2 3 4} {2 2 2 2}
} -returnCodes error -result {correlation: a list of equal values has no spread}

# Points that the fits have seen
test fitted-points {lattice and axial points are seen, others are not} -body {
    lmap point {
        {1 -1 0 1 1 -1} {0 0 0 0 0 0} {0 0 -0.75 0 0 0} {0.25 0 0 0 0 0}
        {0.3 0 0 0 0 0} {0.25 0.25 0 0 0 0} {1 -1 0 1 1 -0.9999}
    } {roleak::hybrid::fitted $point}
} -result {1 1 1 1 0 0 0}

# Replay a fixed list of uniform numbers as a generator
proc replay {args} {
    set ::replayed $args
    return {apply {{} {
        set ::replayed [lassign $::replayed value]
        return $value
    }}}
}

test draw-refused {a draw on the centre and one on an axial run are refused and drawn again} -body {
    set generator [replay {*}[lrepeat 6 0.5] 0.875 0.5 0.5 0.5 0.5 0.5 0.1 0.2 0.3 0.4 0.6 0.7]
    roleak::hybrid::draw 1 6 $generator
} -result {{{-0.8 -0.6 -0.4 -0.2 0.2 0.4}} 2}

test draw-inert {a point on an axial run in its active coordinates is refused whatever its inert ones hold} -body {
    list [roleak::hybrid::fitted {0.25 0 0 0 0.3 -0.7} {0 1 2 3}] [roleak::hybrid::fitted {0.25 0 0 0 0.3 -0.7}] \
        [roleak::hybrid::draw 1 3 [replay 0.625 0.5 0.9 0.1 0.2 0.3] {0 1}]
} -result {1 0 {{{-0.8 -0.6 -0.4}} 1}}

test draw-twice {a point drawn twice is refused the second time} -body {
    roleak::hybrid::draw 2 2 [replay 0.1 0.2 0.1 0.2 0.3 0.4]
} -result {{{-0.8 -0.6} {-0.4 -0.2}} 1}

test draw-garbled {a generator that answers outside [0, 1) fails} -body {
    roleak::hybrid::draw 1 2 [replay 0.1 1.0]
} -returnCodes error -result {draw: the generator gave "1.0", not a number in [0, 1)}

test draw-seeded {the same seed draws the same points, another seed others} -body {
    set first [roleak::hybrid::draw 3 6 [roleak::hybrid::seeded 13]]
    set again [roleak::hybrid::draw 3 6 [roleak::hybrid::seeded 13]]
    set other [roleak::hybrid::draw 3 6 [roleak::hybrid::seeded 14]]
    list [expr {$first eq $again}] [expr {$first ne $other}] [llength [lindex $first 0 0]]
} -result {1 1 6}

test seed-garbled {a seed that is not a positive integer fails} -body {
    roleak::hybrid::seeded 1.5
} -returnCodes error -result {the seed must be a positive integer, not "1.5"}

# The unseen-point gate, with 5% and 0.5 pW each the larger bound in turn
test judge-share {with 5% of P above 0.5 pW, 5% passes and a little more misses} -body {
    list [dict get [roleak::hybrid::judge {{100e-12 104.99e-12}}] passed] \
        [dict get [roleak::hybrid::judge {{100e-12 95.01e-12}}] passed] \
        [dict get [roleak::hybrid::judge {{100e-12 105.01e-12}}] passed] \
        [dict get [roleak::hybrid::judge {{100e-12 94.99e-12}}] passed]
} -result {1 1 0 0}

test judge-floor {with 0.5 pW above 5% of P, 0.5 pW passes and a little more misses} -body {
    list [dict get [roleak::hybrid::judge {{1e-12 1.499e-12}}] passed] \
        [dict get [roleak::hybrid::judge {{1e-12 1.501e-12}}] passed] \
        [dict get [roleak::hybrid::judge {{1e-12 0.499e-12}}] passed]
} -result {1 0 0}

test judge-worst {the point furthest past its own bound is the worst in either order, not the largest relative error} -body {
    set points {{1e-12 1.4e-12} {100e-12 104.5e-12}}
    set forward [roleak::hybrid::judge $points]
    set backward [roleak::hybrid::judge [lreverse $points]]
    list [dict get $forward point] [dict get $backward point] [dict get $forward passed] \
        [format %.3f [dict get $forward relative]] [format %.3f [dict get $backward relative]] \
        [format %.2f [dict get $forward share]]
} -result {1 0 1 0.045 0.045 0.90}

test judge-exact {an error exactly at its bound passes, under the floor and under the share} -body {
    lmap direct {0.5e-12 75e-12} {
        set allowed [roleak::hybrid::allowed $direct]
        set predicted [expr {$direct + $allowed}]
        list [expr {$predicted - $direct == $allowed}] \
            [dict get [roleak::hybrid::judge [list [list $direct $predicted]]] passed]
    }
} -result {{1 1} {1 1}}

test judge-garbled {a point whose power is not a number fails} -body {
    roleak::hybrid::judge {{1e-12 1e-12} {nothing 1e-12}}
} -returnCodes error -result {judge: point 1 has direct "nothing" and predicted "1e-12"}

test judge-empty {a state without points fails} -body {
    roleak::hybrid::judge {}
} -returnCodes error -result {judge: no points}

test largest-order {the largest relative error keeps its sign in either order} -body {
    list [roleak::largest [roleak::hybrid::errors {{1.0 1.02} {1.0 0.9}}]] [roleak::largest [roleak::hybrid::errors {{1.0 0.9} {1.0 1.02}}]]
} -result {-0.09999999999999998 -0.09999999999999998}

# The gate against the pending list
set pending [file join [scratch hybrid] pending]
roleak::write_file $pending [join {
    "spec:part1:other  not a hybrid row"
    "spec:part3:hybrid:cell_a/1/tt_025C_1v80  misses by 9%"
    "spec:part3:hybrid:cell_a/2/tt_100C_1v80  another corner"
} \n]\n
set roleak::hybrid::pending_list $pending

test listed-corner {only the corner's hybrid rows are read} -body {
    roleak::hybrid::listed tt_025C_1v80
} -result {cell_a {1 {misses by 9%}}}

proc verdict {passed} {
    dict create passed $passed when A relative 0.09 absolute 0.6e-12 allowed 0.5e-12 point 27 draw seed2312 draw_point 3
}

test reconcile-agree {a listed miss and an unlisted pass agree} -body {
    roleak::hybrid::reconcile tt_025C_1v80 [dict create cell_a [dict create 0 [verdict 1] 1 [verdict 0]]] \
        [roleak::hybrid::listed tt_025C_1v80]
} -result {}

test reconcile-kept-miss {a miss that is not listed is a problem} -body {
    roleak::hybrid::reconcile tt_025C_1v80 [dict create cell_a [dict create 0 [verdict 0] 1 [verdict 0]]] \
        [roleak::hybrid::listed tt_025C_1v80]
} -match glob -result {{cell_a state 0 (A) has an error of 9.00% (0.600 pW) at point 3 of seed 2312, past its bound there of 0.500 pW, and * has no row spec:part3:hybrid:cell_a/0/tt_025C_1v80}}

test reconcile-stale {a listed state that passes is a problem} -body {
    roleak::hybrid::reconcile tt_025C_1v80 [dict create cell_a [dict create 0 [verdict 1] 1 [verdict 1]]] \
        [roleak::hybrid::listed tt_025C_1v80]
} -match glob -result {{cell_a state 1 (A) passes the unseen-point bound, but * lists it as spec:part3:hybrid:cell_a/1/tt_025C_1v80}}

test reconcile-unjudged {a listed state that the run did not judge is a problem} -body {
    roleak::hybrid::reconcile tt_025C_1v80 [dict create cell_a [dict create 0 [verdict 1]]] \
        [roleak::hybrid::listed tt_025C_1v80]
} -match glob -result {{* lists spec:part3:hybrid:cell_a/1/tt_025C_1v80, a state that this run did not judge}}

test listed-garbled {a hybrid row whose key cannot be read fails and names its line} -body {
    set garbled [file join [scratch hybrid_garbled] pending]
    roleak::write_file $garbled "spec:part1:other  fine\nspec:part3:hybrid:cell_a/one/tt_025C_1v80  garbled\n"
    set roleak::hybrid::pending_list $garbled
    try {
        roleak::hybrid::listed tt_025C_1v80
    } finally {
        set roleak::hybrid::pending_list $pending
    }
} -returnCodes error -match glob -result {*/pending:2: spec:part3:hybrid:cell_a/one/tt_025C_1v80 is not spec:part3:hybrid:CELL/STATE/CORNER with a decimal state index}

test listed-bare {a hybrid row without a reason still lists its state} -body {
    set bare [file join [scratch hybrid_bare] pending]
    roleak::write_file $bare "spec:part3:hybrid:cell_a/4/tt_025C_1v80\n"
    set roleak::hybrid::pending_list $bare
    try {
        roleak::hybrid::listed tt_025C_1v80
    } finally {
        set roleak::hybrid::pending_list $pending
    }
} -result {cell_a {4 {}}}

test listed-missing {a missing pending list fails} -body {
    set roleak::hybrid::pending_list [file join [scratch hybrid_missing] pending]
    roleak::hybrid::listed tt_025C_1v80
} -returnCodes error -match glob -result {cannot read */pending}
set roleak::hybrid::pending_list $pending

# A garbled cached axial result, on inv_1 with sw_polycd a coded 0.25 up
kit_build hybrid_cache {sky130_fd_sc_hd__inv_1}
set plan [dict create params [list [dict create name sw_polycd nominal 0.0 step 6.3e-9]]]
set points [dict create axial_1 [roleak::params::point $plan {sw_polycd 0.25}]]

proc edit_cached {records replacement} {
    set folder [file dirname [dict get $records axial_1 sky130_fd_sc_hd__inv_1 deck]]
    set output [file join $folder output.txt]
    set text [roleak::read_file $output]
    regexp -line {^i\(vvpwr\) = (\S+)} $text line value
    roleak::write_file $output [string map [list $line "i(vvpwr) = [{*}$replacement $value]"] $text]
    return $folder
}

test cache-garbled {an axial result garbled in the cache fails and names its folder} -body {
    quietly {set records [roleak::points::leakage tt_025C_1v80 {sky130_fd_sc_hd__inv_1} $points]}
    set folder [edit_cached $records {apply {value {string cat $value x}}}]
    set code [catch {quietly {roleak::points::leakage tt_025C_1v80 {sky130_fd_sc_hd__inv_1} $points}} message]
    list $code [string match "1 cached results were changed after ngspice wrote them;*\n$folder" $message]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test cache-edited {an axial result whose current was tripled in the cache fails rather than being read} -body {
    quietly {set records [roleak::points::leakage tt_025C_1v80 {sky130_fd_sc_hd__inv_1} $points]}
    set folder [edit_cached $records {apply {value {expr {3.0 * $value}}}}]
    set code [catch {quietly {roleak::points::leakage tt_025C_1v80 {sky130_fd_sc_hd__inv_1} $points}} message]
    list $code [string match "1 cached results were changed after ngspice wrote them;*\n$folder" $message]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test points-crashed {a point whose ngspice exits with an error fails and names it, rather than going missing} -body {
    set bad [dict create bad [roleak::params::point $plan {sw_polycd -20}]]
    set code [catch {quietly {roleak::points::leakage tt_025C_1v80 {sky130_fd_sc_hd__inv_1} $bad}} message]
    list $code [string match "leakage failed at 1 cell points:\nsky130_fd_sc_hd__inv_1 at point bad: *ngspice failed (exit status 1)*Effective channel length <= 0*" $message]
} -result {1 1}

unset ::env(ROLEAK_BUILD)
# Fixed points of earlier draws
set factor_names {vth activecd polycd pvth nsd psd}
proc fixed_file {name lines} {
    roleak::write_file [file join [scratch hybrid_fixed_$name] unseen_points.tcl] [join [concat {"# Fixed points" "# label {factor coded ...}"} $lines] \n]\n
}

proc fixed_line {seed index args} {
    list seed${seed}_unseen_$index $args
}

test fixed-read {each fixed draw is read in index order, an inert factor left out at 0} -body {
    set path [fixed_file read [list [fixed_line 7 1 vth 0.5 activecd -0.25 polycd 0.1 pvth 0.3] \
        [fixed_line 7 0 vth -0.3 activecd 0.2 polycd 0.4 pvth 0.6 psd 0.7] \
        [fixed_line 9 0 vth 0.9 activecd 0.1 polycd -0.9 pvth 0.1]]]
    roleak::hybrid::fixed $path $factor_names {0 1 2 3} 13
} -result {seed7 {{-0.3 0.2 0.4 0.6 0 0.7} {0.5 -0.25 0.1 0.3 0 0}} seed9 {{0.9 0.1 -0.9 0.1 0 0}}}

test fixed-own-seed {the draw of the run's own seed is left out} -body {
    set path [fixed_file own [list [fixed_line 7 0 vth 0.5 activecd 0.2 polycd 0.1 pvth 0.3] \
        [fixed_line 13 0 vth 0.3 activecd 0.2 polycd 0.1 pvth 0.3]]]
    dict keys [roleak::hybrid::fixed $path $factor_names {0 1 2 3} 13]
} -result seed7

test fixed-active {a point that leaves out an active factor fails} -body {
    roleak::hybrid::fixed [fixed_file active [list [fixed_line 7 0 vth 0.5 activecd 0.2 polycd 0.1]]] $factor_names {0 1 2 3} 13
} -returnCodes error -match glob -result {*unseen_points.tcl:3: point seed7_unseen_0 leaves out the active factor pvth}

test fixed-unknown-factor {a factor that screening did not keep fails} -body {
    roleak::hybrid::fixed [fixed_file unknown [list [fixed_line 7 0 vth 0.5 activecd 0.2 polycd 0.1 pvth 0.3 tox 0.2]]] \
        $factor_names {0 1 2 3} 13
} -returnCodes error -match glob -result {*unseen_points.tcl:3: tox is not one of the screened factors}

test fixed-outside {a coded value just past 1 fails} -body {
    roleak::hybrid::fixed [fixed_file outside [list [fixed_line 7 0 vth 1.0001 activecd 0.2 polycd 0.1 pvth 0.3]]] \
        $factor_names {0 1 2 3} 13
} -returnCodes error -match glob -result {*unseen_points.tcl: seed7_unseen_0 gives vth 1.0001, outside the coded cube \[-1, 1\]}

test fixed-outside-low {a coded value just past -1 fails} -body {
    roleak::hybrid::fixed [fixed_file outside-low [list [fixed_line 7 0 vth 0.5 activecd -1.0001 polycd 0.1 pvth 0.3]]] \
        $factor_names {0 1 2 3} 13
} -returnCodes error -match glob -result {*: seed7_unseen_0 gives activecd -1.0001, outside the coded cube \[-1, 1\]}

test fixed-edge {a coded value of exactly -1 off the lattice passes} -body {
    roleak::hybrid::fixed [fixed_file edge [list [fixed_line 7 0 vth -1 activecd 0.2 polycd 0.1 pvth 0.3]]] \
        $factor_names {0 1 2 3} 13
} -result {seed7 {{-1.0 0.2 0.1 0.3 0 0}}}

test fixed-fitted {a point on an axial run fails} -body {
    roleak::hybrid::fixed [fixed_file fitted [list [fixed_line 7 0 vth 0 activecd 0 polycd 0.75 pvth 0 nsd 0.3]]] \
        $factor_names {0 1 2 3} 13
} -returnCodes error -match glob -result {*unseen_points.tcl: seed7_unseen_0 lies on a run that the fits have seen}

test fixed-garbled {a line that is not a label and a dict fails} -body {
    roleak::hybrid::fixed [fixed_file garbled [list "seed7_unseen_0 {vth 0.5 activecd}"]] $factor_names {0 1 2 3} 13
} -returnCodes error -match glob -result {*:3: not a label and a list of factors and coded values}

test fixed-label {a label that names no seed fails} -body {
    roleak::hybrid::fixed [fixed_file label [list [list unseen_0 {vth 0.5 activecd 0.2 polycd 0.1 pvth 0.3}]]] \
        $factor_names {0 1 2 3} 13
} -returnCodes error -match glob -result {*unseen_points.tcl: unseen_0 is not seedSEED_unseen_INDEX}

test fixed-twice {a label given twice fails} -body {
    roleak::hybrid::fixed [fixed_file twice [list [fixed_line 7 0 vth 0.5 activecd 0.2 polycd 0.1 pvth 0.3] \
        [fixed_line 7 0 vth 0.4 activecd 0.2 polycd 0.1 pvth 0.3]]] $factor_names {0 1 2 3} 13
} -returnCodes error -match glob -result {*:4: point seed7_unseen_0 appears twice}

test fixed-gap {a draw with an index missing fails} -body {
    roleak::hybrid::fixed [fixed_file gap [list [fixed_line 7 0 vth 0.5 activecd 0.2 polycd 0.1 pvth 0.3] \
        [fixed_line 7 2 vth 0.4 activecd 0.2 polycd 0.1 pvth 0.3]]] $factor_names {0 1 2 3} 13
} -returnCodes error -match glob -result {*unseen_points.tcl: seed7 has 2 points numbered up to 2}

test fixed-missing {a missing file fails} -body {
    roleak::hybrid::fixed [file join [scratch hybrid_fixed_missing] unseen_points.tcl] $factor_names {0 1 2 3} 13
} -returnCodes error -match glob -result {cannot read *unseen_points.tcl}

test fixed-committed {the committed file holds the 24 points of seeds 2312 and 90017, as the stage's generator draws them} -body {
    set draws [roleak::hybrid::fixed $roleak::hybrid::fixed_points \
        {sw_vth0_sky130_fd_pr__nfet_01v8_mc sw_activecd sw_polycd sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc sw_nsd_pw_cj sw_psd_nw_cj} \
        {0 1 2 3} 13]
    lassign [roleak::hybrid::draw 24 6 [roleak::hybrid::seeded 90017] {0 1 2 3}] again
    list [dict keys $draws] [llength [dict get $draws seed2312]] [expr {[dict get $draws seed90017] eq $again}] \
        [lindex [dict get $draws seed90017] 2]
} -result {{seed2312 seed90017} 24 1 {-0.8447 -0.088 -0.9554 0.7082 0.9353 0.8533}}

# Verdicts per draw: one state of one cell, two points in each of two draws
proc draw_case {second} {
    set model [dict create y0 [expr {log(1e-11)}] pieces [lrepeat 2 {0.0 0.0 0.0 0.0}] cross {}]
    set records [dict create]
    foreach label {p0 p1 q0 q1} power [list 1e-11 1e-11 1e-11 $second] {
        dict set records $label cell_a [dict create states [list [dict create index 0 power $power]]]
    }
    set fits [dict create cell_a [dict create 0 [dict create coefficients [list [expr {log(1e-11)}] 0 0 0 0 0]]]]
    roleak::hybrid::verdicts [dict create cell_a [dict create 0 [dict create when A model $model]]] $fits \
        {{0.1 0.2} {0.3 0.4} {0.5 0.6} {0.7 0.8}} {p0 p1 q0 q1} $records {{seed1 0} {seed1 1} {seed2 0} {seed2 1}}
}

test verdict-draws {a miss at one draw names that draw and point and leaves the other draw passed} -body {
    set verdict [dict get [draw_case 1.06e-11] cell_a 0]
    list [dict get $verdict passed] [dict get $verdict draw] [dict get $verdict draw_point] \
        [dict get $verdict draws seed1 passed] [dict get $verdict draws seed2 passed] \
        [format %.4f [dict get $verdict draws seed2 relative]]
} -result {0 seed2 1 1 0 -0.0566}

test verdict-draws-inside {an error just inside the bound at a fixed draw passes} -body {
    dict get [draw_case 1.0526e-11] cell_a 0 passed
} -result 1

# Terms of the worst state at its worst point, by hand: y0 = ln 1e-11, x1 = -0.5
# on a minus side of b = 2, q = 1 gives -1 + 0.25 = -0.75; x2 = 0.5 on a plus
# side of b = -1, q = 0 gives -0.5; the cross term 0.4 x1 x2 gives -0.1. The sum
# is ln 1e-11 - 1.35, so the model gives 1e-11 exp(-1.35) = 2.592 pW. The
# surface has b1 = 1.5, q11 = 0.5 and b2 = -1, so its own parts are -0.625 and
# -0.5, and with the same cross term it gives 1e-11 exp(-1.225) = 2.938 pW.
# Against a direct 3 pW the two err by -13.59% and -2.08%.
test terms-hand {the report's terms add up to the model and the surface at the worst point} -setup {
    set kept $roleak::hybrid::terms_cell
    set roleak::hybrid::terms_cell cell_a
} -body {
    set y0 [expr {log(1e-11)}]
    set model [roleak::hybrid::model $y0 {{2.0 1.0 0.0 0.0} {0.0 0.0 -1.0 0.0}} [list $y0 1.5 -1.0 0.5 0.0 0.4]]
    set direct 3e-12
    set hybrid [expr {exp([roleak::hybrid::predict $model {-0.5 0.5}])}]
    set surface [expr {exp([roleak::rsm::predict [list $y0 1.5 -1.0 0.5 0.0 0.4] {-0.5 0.5}])}]
    set verdict [dict create passed 0 when A share 2.0 point 0 draw seed7 draw_point 4 rows [list [list $direct $hybrid $surface]]]
    set lines [roleak::hybrid::Terms {vth activecd} [dict create cell_a [dict create 5 [dict create model $model]]] \
        [dict create cell_a [dict create 5 $verdict]] {{-0.5 0.5}} \
        [dict create cell_a [dict create 5 [dict create coefficients [list $y0 1.5 -1.0 0.5 0.0 0.4]]]]]
    lmap line $lines {expr {[string match "| *" $line] ? $line : [continue]}}
} -cleanup {
    set roleak::hybrid::terms_cell $kept
} -result [list {| Term | x | Hybrid model | Response surface |} {| --- | ---: | ---: | ---: |} \
    {| Centre | | -25.3284 | -25.3284 |} {| x1 `vth`, minus side | -0.5 | -0.7500 | -0.6250 |} \
    {| x2 `activecd`, plus side | 0.5 | -0.5000 | -0.5000 |} {| x1 x2 | | -0.1000 | -0.1000 |} \
    {| Sum, ln P | | -26.6784 | -26.5534 |} {| Power | | 2.592 pW | 2.938 pW |} \
    {| Error against the direct run | | -13.59% | -2.08% |}]

cleanupTests
