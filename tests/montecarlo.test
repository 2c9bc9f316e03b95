# Monte Carlo gate of the hybrid model

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch montecarlo]
set sigma [expr {1.0 / 3.0}]

proc pending_file {lines} {
    set roleak::montecarlo::pending_list [roleak::write_file [file join $::folder pending] [join $lines \n]\n]
}

# Direct runs and a model that is off by a shift of the mean or a scale of the spread
set direct {}
for {set index 1} {$index <= 200} {incr index} {
    lappend direct [expr {1e-12 * (1.0 + 0.01 * $index)}]
}
lassign [roleak::montecarlo::spread $direct] directMean directSigma

proc shifted {share} {
    lmap value $::direct {expr {$value + $share * $::directMean}}
}

proc scaled {share} {
    lmap value $::direct {expr {$::directMean + ($value - $::directMean) * (1.0 + $share)}}
}

test samples-count {a sample count other than the specification's 200 fails, on either side} -body {
    list [catch {roleak::montecarlo::samples 199 6 $sigma 7} first] $first \
        [catch {roleak::montecarlo::samples 201 6 $sigma 7} second] $second
} -result {1 {the Monte Carlo takes 200 samples, not 199} 1 {the Monte Carlo takes 200 samples, not 201}}

test samples-seed {the same seed gives the same samples and another seed others} -body {
    set first [roleak::montecarlo::samples 200 6 $sigma 7]
    set again [roleak::montecarlo::samples 200 6 $sigma 7]
    set other [roleak::montecarlo::samples 200 6 $sigma 8]
    list [llength $first] [llength [lindex $first 0]] [expr {$first eq $again}] [expr {$first eq $other}]
} -result {200 6 1 0}

test samples-spread {1200 coordinates have a sigma within 10% of 1/3 and four decimals each} -body {
    set values [concat {*}[roleak::montecarlo::samples 200 6 $sigma 7]]
    lassign [roleak::montecarlo::spread $values] mean spread
    list [expr {abs($mean) < 0.05}] [expr {abs($spread - $sigma) < 0.1 * $sigma}] \
        [llength [lmap value $values {expr {[regexp {^-?\d+(\.\d{1,4})?$} $value] ? [continue] : $value}}]]
} -result {1 1 0}

test samples-seed-garbled {a seed that is not a positive integer fails} -body {
    roleak::montecarlo::samples 200 6 $sigma seven
} -returnCodes error -result {the Monte Carlo seed must be an integer from 1 to 2147483646, not "seven"}

test samples-seed-range {a seed at 2^31 - 1, where Tcl's generator wraps, fails and one below it is taken} -body {
    list [catch {roleak::montecarlo::samples 200 1 $sigma 2147483647} message] $message \
        [llength [roleak::montecarlo::samples 200 1 $sigma 2147483646]]
} -result {1 {the Monte Carlo seed must be an integer from 1 to 2147483646, not "2147483647"} 200}

test paired-hand {four direct runs and a model 10% high give a mean and sigma error of 10%} -body {
    set figures [roleak::montecarlo::paired {1.0 2.0 3.0 4.0} {1.1 2.2 3.3 4.4}]
    list [format %.6f [dict get $figures direct_mean]] [format %.6f [dict get $figures direct_sigma]] \
        [format %.6f [dict get $figures mean_error]] [format %.6f [dict get $figures sigma_error]]
} -result {2.500000 1.290994 0.100000 0.100000}

test gate-mean-limit {a mean 4.99% off passes and 5.01% off fails, high and low} -body {
    lmap share {0.0499 -0.0499 0.0501 -0.0501} {
        roleak::montecarlo::passes [roleak::montecarlo::paired $direct [shifted $share]]
    }
} -result {1 1 0 0}

test gate-sigma-limit {a sigma 14.99% off passes and 15.01% off fails, high and low} -body {
    lmap share {0.1499 -0.1499 0.1501 -0.1501} {
        set figures [roleak::montecarlo::paired $direct [scaled $share]]
        list [roleak::montecarlo::passes $figures] [expr {abs([dict get $figures mean_error]) < 1e-12}]
    }
} -result {{1 1} {1 1} {0 1} {0 1}}

test paired-count {direct runs and model values of different counts fail} -body {
    roleak::montecarlo::paired {1.0 2.0 3.0} {1.0 2.0}
} -returnCodes error -result {paired: 3 direct runs and 2 model values}

test paired-garbled {a power that is not a positive number fails} -body {
    roleak::montecarlo::paired {1.0 2.0 none} {1.0 2.0 3.0}
} -returnCodes error -result {paired: a power of "none"}

test bootstrap-normal {the bootstrap spread of a normal sample's sigma is near sigma over the root of 2n} -body {
    set values [lmap point [roleak::montecarlo::samples 200 1 1.0 3] {lindex $point 0}]
    set spread [roleak::montecarlo::bootstrap $values 1000 1]
    set expected [expr {1.0 / sqrt(400.0)}]
    list [expr {abs($spread - $expected) < 0.3 * $expected}] \
        [expr {$spread == [roleak::montecarlo::bootstrap $values 1000 1]}]
} -result {1 1}

test bootstrap-constant {a sample without spread has a bootstrap spread of 0} -body {
    roleak::montecarlo::bootstrap [lrepeat 200 2.0] 1000 1
} -result 0.0

test drop-largest-order {the cross term of largest magnitude is dropped, in either order and with either sign} -body {
    set first [dict create y0 0.0 pieces {} cross {{0 1 0.02} {0 2 -0.05} {1 2 0.03}}]
    set second [dict create y0 0.0 pieces {} cross {{1 2 0.03} {0 2 -0.05} {0 1 0.02}}]
    lassign [roleak::montecarlo::drop_largest $first] one dropped
    lassign [roleak::montecarlo::drop_largest $second] two droppedAgain
    list $dropped [dict get $one cross] $droppedAgain [dict get $two cross]
} -result {{0 2 -0.05} {{0 1 0.02} {1 2 0.03}} {0 2 -0.05} {{1 2 0.03} {0 1 0.02}}}

test drop-largest-none {a model without cross terms drops nothing} -body {
    lindex [roleak::montecarlo::drop_largest [dict create y0 0.0 pieces {} cross {}]] 1
} -result {}

test verdicts-missing {a missing direct run fails and names its sample} -body {
    set model [dict create y0 [expr {log(1e-12)}] pieces {{0.1 0.0 0.1 0.0}} cross {}]
    set records [dict create mc_0 [dict create cell_a [dict create states {{index 0 power 1e-12}}]]]
    roleak::montecarlo::verdicts [dict create cell_a [dict create 0 [dict create when A model $model]]] \
        {{0.1} {-0.1}} {mc_0 mc_1} $records $sigma
} -returnCodes error -result {montecarlo: cell_a has no direct run at sample mc_1}

test listed-rows {rows of the corner are read by cell and state} -body {
    pending_file {"spec:part4:monte-carlo:sky130_fd_sc_hd__fa_1/3/tt_025C_1v80  mean 1.00%, sigma 16.00%"
        "spec:part4:monte-carlo:sky130_fd_sc_hd__fa_1/4/tt_100C_1v80  another corner"
        "spec:part4:lookup-table  not built"}
    roleak::montecarlo::listed tt_025C_1v80
} -result {sky130_fd_sc_hd__fa_1 {3 {mean 1.00%, sigma 16.00%}}}

test listed-garbled {a row without a decimal state fails} -body {
    pending_file {"spec:part4:monte-carlo:sky130_fd_sc_hd__fa_1/x/tt_025C_1v80  reason"}
    roleak::montecarlo::listed tt_025C_1v80
} -returnCodes error -match glob -result {*pending:1: spec:part4:monte-carlo:sky130_fd_sc_hd__fa_1/x/tt_025C_1v80 is not spec:part4:monte-carlo:CELL/STATE/CORNER with a decimal state index}

test listed-twice {a row given twice fails} -body {
    pending_file {"spec:part4:monte-carlo:sky130_fd_sc_hd__fa_1/3/tt_025C_1v80  first"
        "spec:part4:monte-carlo:sky130_fd_sc_hd__fa_1/3/tt_025C_1v80  second"}
    roleak::montecarlo::listed tt_025C_1v80
} -returnCodes error -match glob -result {*pending:2: spec:part4:monte-carlo:sky130_fd_sc_hd__fa_1/3/tt_025C_1v80 is listed twice}

test listed-no-reason {a row without a reason fails} -body {
    pending_file {"spec:part4:monte-carlo:sky130_fd_sc_hd__fa_1/3/tt_025C_1v80"}
    roleak::montecarlo::listed tt_025C_1v80
} -returnCodes error -match glob -result {*pending:1: spec:part4:monte-carlo:sky130_fd_sc_hd__fa_1/3/tt_025C_1v80 gives no reason}

test reconcile-both-ways {a miss that no row lists, a listed pass and a row for a state not judged are problems} -body {
    set verdicts [dict create cell_a [dict create 0 {passed 0 mean_error 0.06 sigma_error 0.01} \
                                          1 {passed 1 mean_error 0.01 sigma_error 0.02}]]
    roleak::montecarlo::reconcile tt_025C_1v80 $verdicts [dict create cell_a {1 listed 5 listed}]
} -result {{cell_a state 0 misses the Monte Carlo gate (mean 6.00%, sigma 1.00%) and spec:part4:monte-carlo:cell_a/0/tt_025C_1v80 is not listed} {cell_a state 1 passes the Monte Carlo gate (mean 1.00%, sigma 2.00%), but spec:part4:monte-carlo:cell_a/1/tt_025C_1v80 lists it} {spec:part4:monte-carlo:cell_a/5/tt_025C_1v80 names a state that this run did not judge}}

test reconcile-agree {a listed miss with its measured errors and an unlisted pass are no problem} -body {
    set verdicts [dict create cell_a [dict create 0 {passed 0 mean_error 0.06 sigma_error 0.01} \
                                          1 {passed 1 mean_error 0.01 sigma_error 0.02}]]
    roleak::montecarlo::reconcile tt_025C_1v80 $verdicts [dict create cell_a {0 {mean 6.00%, sigma 1.00%}}]
} -result {}

test reconcile-stale-errors {a listed miss whose row gives other errors than measured is a problem} -body {
    set verdicts [dict create cell_a [dict create 0 {passed 0 mean_error 0.09 sigma_error 0.30}]]
    roleak::montecarlo::reconcile tt_025C_1v80 $verdicts [dict create cell_a {0 {mean 1.00%, sigma 16.00%}}]
} -result {{spec:part4:monte-carlo:cell_a/0/tt_025C_1v80 does not give the measured mean 9.00%, sigma 30.00%}}

test reconcile-other-cell {a row for a cell outside the run is left for a run of that cell} -body {
    set verdicts [dict create cell_a [dict create 1 {passed 1 mean_error 0.01 sigma_error 0.02}]]
    roleak::montecarlo::reconcile tt_025C_1v80 $verdicts [dict create cell_b {0 {mean 6.00%, sigma 1.00%}}]
} -result {}

# Cross-term study against the pending list
proc carlo_verdicts {moved} {
    dict create cell_a [dict create 0 [dict create dropped_sigma_error $moved] 1 {dropped_sigma_error 0.01}]
}

test cross-term-within {the cross-term fault may stay listed while every sigma without it is within 15%, either side} -body {
    pending_file {"spec:fault:cross-term  the gate cannot catch it"}
    list [roleak::montecarlo::cross_term [carlo_verdicts 0.1499] $roleak::montecarlo::pending_list] \
        [roleak::montecarlo::cross_term [carlo_verdicts -0.1499] $roleak::montecarlo::pending_list]
} -result {{} {}}

test cross-term-past {a sigma without the largest cross term just past 15% fails while the fault is listed, either side} -body {
    pending_file {"spec:fault:cross-term  the gate cannot catch it"}
    list [llength [roleak::montecarlo::cross_term [carlo_verdicts 0.1501] $roleak::montecarlo::pending_list]] \
        [llength [roleak::montecarlo::cross_term [carlo_verdicts -0.1501] $roleak::montecarlo::pending_list]] \
        [string match "*15.01%*past the gate's 15%*" [lindex [roleak::montecarlo::cross_term [carlo_verdicts 0.1501] $roleak::montecarlo::pending_list] 0]]
} -result {1 1 1}

test cross-term-planted {a sigma past 15% is no problem once the fault is no longer listed} -body {
    pending_file {"spec:part4:lookup-table  not built"}
    roleak::montecarlo::cross_term [carlo_verdicts 0.30] $roleak::montecarlo::pending_list
} -result {}

cleanupTests
