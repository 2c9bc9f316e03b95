# Session runner and result cache

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch runner]
set ::env(ROLEAK_BUILD) $folder

# Write a small deck that prints one record
proc tiny_deck {name {volts 1} {extra ""}} {
    set path [file join $::folder decks $name.sp]
    roleak::write_file $path [join [list "* Runner test $name" $extra \
        "V1 a 0 $volts" "R1 a 0 1k" ".control" "set numdgt=12" "op" \
        "echo roleak-sample 0" "print v(a)" "echo roleak-end" ".endc" ".end"] \n]\n
    return $path
}

proc tiny_check {output} {
    set records [roleak::measure::records $output roleak-sample {v(a)}]
    if {![dict exists $records 0]} {
        roleak::fail "no record 0"
    }
    return $records
}

proc tiny_session {deck {files {}}} {
    dict create deck $deck files $files check tiny_check
}

proc value_of {result} {
    expr {double([dict get [tiny_check [dict get $result output]] 0 v(a)])}
}

test run-fresh {a new session runs once and is stored} -body {
    set before [roleak::runner::launched]
    set result [lindex [roleak::runner::run [list [tiny_session [tiny_deck fresh 1.25]]]] 0]
    list [expr {[roleak::runner::launched] - $before}] [dict get $result cached] [value_of $result] \
        [file exists [file join [dict get $result folder] output.txt]]
} -result {1 0 1.25 1}

test run-cached {a stored session is read, not run} -body {
    set before [roleak::runner::launched]
    set result [lindex [roleak::runner::run [list [tiny_session [tiny_deck fresh 1.25]]]] 0]
    list [expr {[roleak::runner::launched] - $before}] [dict get $result cached] [value_of $result]
} -result {0 1 1.25}

test run-cut {a stored output that was cut is refused and its folder named} -body {
    set result [lindex [roleak::runner::run [list [tiny_session [tiny_deck fresh 1.25]]]] 0]
    set stored [file join [dict get $result folder] output.txt]
    set text [roleak::read_file $stored]
    roleak::write_file $stored [string range $text 0 [expr {[string first roleak-end $text] - 1}]]
    set before [roleak::runner::launched]
    set code [catch {roleak::runner::run [list [tiny_session [tiny_deck fresh 1.25]]]} message]
    list $code [expr {[roleak::runner::launched] - $before}] \
        [expr {$message eq "1 cached results were changed after ngspice wrote them; delete these folders to run them again:\n[dict get $result folder]"}]
} -cleanup {
    file delete -force [dict get $result folder]
} -result {1 0 1}

test run-changed {stored outputs whose values were edited are refused, every folder named} -body {
    set sessions [list [tiny_session [tiny_deck edited_a 0.5]] [tiny_session [tiny_deck edited_b 0.75]]]
    set results [roleak::runner::run $sessions]
    foreach result $results {
        set stored [file join [dict get $result folder] output.txt]
        roleak::write_file $stored [regsub {v\(a\) = (\S+)} [roleak::read_file $stored] {v(a) = 3.0}]
    }
    set code [catch {roleak::runner::run $sessions} message]
    list $code [llength [lsearch -all [split $message \n] */cache/*]] [string match "2 cached results were changed*" $message]
} -result {1 2 1}

proc refusing_check {output} {
    roleak::fail "no record 7"
}

test run-moved {an output and checksum moved in from another session's folder are refused} -body {
    set first [lindex [roleak::runner::run [list [tiny_session [tiny_deck moved_a 1.25]]]] 0]
    set second [lindex [roleak::runner::run [list [tiny_session [tiny_deck moved_b 0.5]]]] 0]
    foreach name {output.txt checksum} {
        file copy -force [file join [dict get $first folder] $name] [file join [dict get $second folder] $name]
    }
    set code [catch {roleak::runner::run [list [tiny_session [tiny_deck moved_b 0.5]]]} message]
    list $code [string match "1 cached results were changed*[dict get $second folder]" $message]
} -result {1 1}

test run-failed-stored {a session that ends but fails its check is kept as a failure and not run again} -body {
    set deck [tiny_deck refused 0.5]
    set session [dict create deck $deck files {} check refusing_check]
    set first [lindex [roleak::runner::run_each [list $session]] 0]
    set before [roleak::runner::launched]
    set second [lindex [roleak::runner::run_each [list $session]] 0]
    list [string match "*/decks/refused.sp: no record 7" [dict get $first error]] [dict get $first cached] \
        [expr {[dict get $second error] eq [dict get $first error]}] [dict get $second cached] \
        [expr {[roleak::runner::launched] - $before}] [dict exists $second output]
} -result {1 0 1 1 0 0}

test run-failed-unmarked {a stored output that its check now refuses, without the failure mark, is run again} -body {
    set deck [tiny_deck refused 0.5]
    set session [dict create deck $deck files {} check refusing_check]
    set first [lindex [roleak::runner::run_each [list $session]] 0]
    file delete [file join [dict get $first folder] failed]
    set before [roleak::runner::launched]
    set second [lindex [roleak::runner::run_each [list $session]] 0]
    list [dict get $second cached] [expr {[roleak::runner::launched] - $before}] \
        [file exists [file join [dict get $second folder] failed]]
} -result {0 1 1}

test run-exit {a failed ngspice exit names its deck and ngspice's complaint} -body {
    roleak::runner::run [list [tiny_session [tiny_deck broken 1 ".include no_such_file.spice"]]]
} -returnCodes error -match glob -result {*/decks/broken.sp: ngspice failed (exit status 1): *no_such_file.spice*}

# Write a deck whose only op fails on a loop of two sources, with the transient fallback off
proc failing_deck {name extra} {
    set path [file join $::folder decks $name.sp]
    roleak::write_file $path [join [list "* Runner test $name" "V1 a 0 1" "V2 a 0 2" "R1 a 0 1k" {*}$extra \
        ".control" "optran 1 1 1 0 0 0" "op" "echo roleak-sample 0" "print v(a)" "destroy all" \
        "echo roleak-end" ".endc" ".end"] \n]\n
    return $path
}

test run-last-op-failed {a deck whose last op fails reaches its end and fails its check, not as a crash} -body {
    set result [lindex [roleak::runner::run_each [list [tiny_session [failing_deck last_op_failed {}]]]] 0]
    list [dict get $result status] [string match "*/last_op_failed.sp: an operating point did not converge*" [dict get $result error]]
} -result {{} 1}

test run-last-op-error {a deck whose last op fails after another error stays a crash} -body {
    set result [lindex [roleak::runner::run_each [list [tiny_session [failing_deck last_op_error {"X1 a b nothing"}]]]] 0]
    list [dict get $result status] [string match "*/last_op_error.sp: ngspice failed (exit status 1)*" [dict get $result error]]
} -result {{exit status 1} 1}

test run-incomplete {an output that its check refuses names the deck and is not stored} -body {
    set deck [tiny_deck noend 1]
    roleak::write_file $deck [string map {"echo roleak-end\n" ""} [roleak::read_file $deck]]
    set session [tiny_session $deck]
    set code [catch {roleak::runner::run [list $session]} message]
    list $code [string match "*/decks/noend.sp: end marker roleak-end missing*" $message] \
        [file exists [file join $::folder cache [roleak::runner::key $session] output.txt]]
} -result {1 1 0}

test run-several {several sessions come back in their own order} -body {
    set sessions [lmap volts {0.5 0.25 0.75 1.5} {tiny_session [tiny_deck many$volts $volts]}]
    lmap result [roleak::runner::run $sessions] {value_of $result}
} -result {0.5 0.25 0.75 1.5}

test run-worker-folders {each worker runs in its own folder} -body {
    lsort [glob -tails -directory [file join $::folder runs] worker-*]
} -match glob -result {worker-1*}

# Cache key
test key-deck {a change to the deck changes the key} -body {
    set first [roleak::runner::key [tiny_session [tiny_deck keyed 1]]]
    set second [roleak::runner::key [tiny_session [tiny_deck keyed 2]]]
    expr {$first ne $second}
} -result 1

test key-file {a change to an included file changes the key} -body {
    set included [file join $::folder decks part.spice]
    roleak::write_file $included "* part one\n"
    set session [tiny_session [tiny_deck keyed 1] [list part.spice $included]]
    set first [roleak::runner::key $session]
    after 1100
    roleak::write_file $included "* part two\n"
    set second [roleak::runner::key $session]
    expr {$first ne $second}
} -result 1

test key-version {the key holds the ngspice version line} -body {
    roleak::runner::version
} -match glob -result {ngspice-4*}

test jobs-garbled {a worker count that is not a number fails} -body {
    set ::env(ROLEAK_JOBS) two
    roleak::runner::jobs
} -cleanup {
    unset ::env(ROLEAK_JOBS)
} -returnCodes error -result {ROLEAK_JOBS or nproc gave two, not a worker count}

test jobs-zero {a worker count of zero fails} -body {
    set ::env(ROLEAK_JOBS) 0
    roleak::runner::jobs
} -cleanup {
    unset ::env(ROLEAK_JOBS)
} -returnCodes error -result {ROLEAK_JOBS or nproc gave 0, not a worker count}

test run-stderr {ngspice's stderr is kept apart, so a note cannot split a printed line} -setup {
    set stand [scratch runner_stand_in]
    roleak::write_file [file join $stand ngspice] [join {
        "#!/bin/sh"
        "# Stand-in for ngspice that writes a note to stderr in the middle of a record"
        "printf 'roleak-sample 0\nv(a) = '"
        "printf 'Note: Starting dynamic gmin stepping\n' >&2"
        "printf '1.25\nroleak-end\n'"
    } \n]\n
    file attributes [file join $stand ngspice] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $stand:$saved
} -body {
    set result [lindex [roleak::runner::run [list [tiny_session [tiny_deck stderr 1.25 "* stand-in"]]]] 0]
    list [value_of $result] [string match "*roleak-end\n\nNote: Starting dynamic gmin stepping*" [dict get $result output]]
} -cleanup {
    set ::env(PATH) $saved
} -result {1.25 1}

test jobs-openmp {the worker count does not follow OMP_NUM_THREADS} -setup {
    set saved [array get ::env OMP_NUM_THREADS]
} -body {
    set ::env(OMP_NUM_THREADS) 1
    expr {[roleak::runner::jobs] == [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]}
} -cleanup {
    unset ::env(OMP_NUM_THREADS)
    array set ::env $saved
} -result 1

cleanupTests
