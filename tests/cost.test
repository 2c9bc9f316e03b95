# Solver cost ledger

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch cost]
set ::env(ROLEAK_BUILD) $folder

# Write a cost file by hand
proc cost_file {corner stage lines} {
    roleak::write_file [roleak::build cost $corner $stage.tsv] [join $lines \n]\n
}

proc header {stage corner {status complete}} {
    list "# Roleak solver cost of $stage at $corner from commit 1234567, 10 cells, $status" \
        [join $roleak::cost::columns \t]
}

proc table_text {corners stages} {
    lindex [roleak::cost::table $corners $stages] 0
}

# Two stages whose first setting is dearer in one and cheaper in the other
proc two_stages {} {
    file delete -force [roleak::build cost]
    cost_file tt_025C_1v80 leakage [concat [header leakage tt_025C_1v80] [list \
        "default\t20\t0\t40.000\t0.000\t18\t2" \
        "abstol_1e-18\t2\t0\t2.000\t0.000\t1\t1" \
        "gmin_1e-21\t1\t0\t8.000\t0.000\t1\t0"]]
    cost_file tt_025C_1v80 hybrid [concat [header hybrid tt_025C_1v80] [list \
        "default\t10\t5\t1.000\t4.000\t9\t1" \
        "abstol_1e-18\t1\t0\t5.000\t0.000\t1\t0"]]
}

test book-started-cached {a run session adds CPU seconds, a cached one its stored seconds} -body {
    roleak::cost::begin leakage tt_025C_1v80
    roleak::cost::book default {cached 0 cpu 1.5}
    roleak::cost::book default {cached 1 cpu 2.25}
    roleak::cost::book abstol_1e-18 {cached 0 cpu 0.5}
    roleak::cost::outcome default 3 1
    roleak::cost::outcome abstol_1e-18 1 0
    set rows $roleak::cost::rows
    list [dict keys $rows] [dict get $rows default] [dict get $rows abstol_1e-18 cpu]
} -result {{default abstol_1e-18} {started 1 cached 1 cpu 1.5 stored 2.25 answered 3 failed 1} 0.5}

test finish-read {a finished ledger reads back with its stage, corner and rows} -body {
    roleak::cost::begin capacitance tt_100C_1v80
    roleak::cost::book default {cached 0 cpu 3.125}
    roleak::cost::outcome default 1 0
    set path [roleak::cost::finish]
    set read [roleak::cost::read $path]
    list [file tail $path] [dict get $read stage] [dict get $read corner] [dict get $read rows default cpu]
} -result {capacitance.tsv capacitance tt_100C_1v80 3.125}

test finish-empty {a stage that ran no session writes no file and leaves no earlier one} -body {
    roleak::write_file [roleak::build cost tt_025C_1v80 compare.tsv] "an earlier run\n"
    roleak::cost::begin compare tt_025C_1v80
    list [roleak::cost::finish] [file exists [roleak::build cost tt_025C_1v80 compare.tsv]]
} -result {{} 0}

test finish-failed {a stage that fails is written as failed, and the table names its run} -body {
    roleak::cost::begin rsm tt_100C_1v80 {cell_a cell_b}
    roleak::cost::book default {cached 0 cpu 1.0}
    set read [roleak::cost::read [roleak::cost::finish failed]]
    list [dict get $read status] [dict get $read cells] \
        [lsearch -inline [split [table_text tt_100C_1v80 rsm] \n] "run *"]
} -match glob -result {failed 2 {run * 2 cells, failed: rsm at tt_100C_1v80}}

test table-share {further solves are the later settings' seconds over the seconds run, and apart over those cached} -body {
    two_stages
    lassign [roleak::cost::table tt_025C_1v80 {leakage hybrid}] text share
    list [lindex [split $text \n] end] [format %.2f $share]
} -result {{ngspice CPU 56.0 s run now, further solves 15.0 s of it (26.79%); cached sessions took 4.0 s when they ran, counted in every stage that shares them, further solves 0.0 s of it (0.00%)} 26.79}

test table-share-cached {a stage whose later setting was cached counts those seconds apart} -body {
    file delete -force [roleak::build cost]
    cost_file tt_025C_1v80 rsm [concat [header rsm tt_025C_1v80] [list \
        "default\t0\t10\t0.000\t30.000\t10\t1" "reltol_1e-5\t0\t1\t0.000\t6.000\t1\t0"]]
    lassign [roleak::cost::table tt_025C_1v80 rsm] text share
    list [lindex [split $text \n] end] [format %.2f $share]
} -result {{ngspice CPU 0.0 s run now, further solves 0.0 s of it (none); cached sessions took 36.0 s when they ran, counted in every stage that shares them, further solves 6.0 s of it (16.67%)} 16.67}

test table-rows {the first setting shows no rescue and later ones their answered count} -body {
    two_stages
    set lines [split [table_text tt_025C_1v80 {leakage hybrid}] \n]
    list [llength $lines] [regexp {^leakage +tt_025C_1v80 +default +20 +0 +- +40.0 +0.0 +- +2$} [lindex $lines 1]] \
        [regexp {^leakage +tt_025C_1v80 +gmin_1e-21 +1 +0 +1 +8.0 +0.0 +1 +0$} [lindex $lines 3]] \
        [regexp {^hybrid +tt_025C_1v80 +default +10 +5 +- +1.0 +4.0 +- +1$} [lindex $lines 4]]
} -result {8 1 1 1}

test table-order {stages are listed once in the order asked, whichever is dearer} -body {
    two_stages
    set first [lmap line [lrange [split [table_text tt_025C_1v80 {hybrid leakage}] \n] 1 end-2] {lindex $line 0}]
    set second [lmap line [lrange [split [table_text tt_025C_1v80 {leakage hybrid hybrid}] \n] 1 end-2] {lindex $line 0}]
    list $first $second
} -result {{hybrid hybrid leakage leakage leakage} {leakage leakage leakage hybrid hybrid}}

# Share files: leakage at CPU seconds first and further, rsm with nothing further
proc share_files {first further} {
    file delete -force [roleak::build cost]
    cost_file tt_025C_1v80 leakage [concat [header leakage tt_025C_1v80] [list \
        "default\t10\t0\t$first\t0.000\t9\t1" "reltol_1e-5\t1\t0\t$further\t0.000\t1\t0"]]
    cost_file tt_025C_1v80 rsm [concat [header rsm tt_025C_1v80] [list "default\t10\t0\t50.000\t0.000\t10\t0"]]
}

test gate-at-limit {further solves of exactly 5% pass, in either stage order} -body {
    share_files 45.000 5.000
    quietly {roleak::cmd::cost tt_025C_1v80 {leakage rsm}}
    quietly {roleak::cmd::cost tt_025C_1v80 {rsm leakage}}
    lindex [split $::quiet_output \n] end-1
} -match glob -result {*further solves 5.0 s of it (5.00%)*}

test gate-past-limit {further solves just past 5% fail, in either stage order} -body {
    share_files 44.990 5.010
    set one [catch {quietly {roleak::cmd::cost tt_025C_1v80 {leakage rsm}}} first]
    set two [catch {quietly {roleak::cmd::cost tt_025C_1v80 {rsm leakage}}} second]
    list $one $first $two $second
} -result {1 {cost: further solves took 5.01% of the ngspice CPU seconds, more than 5%} 1 {cost: further solves took 5.01% of the ngspice CPU seconds, more than 5%}}

test gate-nothing {a table without any CPU seconds fails} -body {
    share_files 0.000 0.000
    cost_file tt_025C_1v80 rsm [concat [header rsm tt_025C_1v80] [list "default\t0\t0\t0.000\t0.000\t0\t0"]]
    quietly {roleak::cmd::cost tt_025C_1v80 {leakage rsm}}
} -returnCodes error -result {cost: no ngspice CPU seconds to hold the further solves to}

test cost-corner-only {with no stage named, only the corners asked are read} -body {
    share_files 45.000 5.000
    cost_file tt_100C_1v80 screening [concat [header screening tt_100C_1v80] [list "default\t1\t0\t1.000\t0.000\t1\t0"]]
    quietly {roleak::cmd::cost tt_025C_1v80 {}}
    list [regexp {screening} $::quiet_output] [regexp {leakage +tt_025C_1v80} $::quiet_output]
} -result {0 1}

test table-missing-stage {a stage without a cost file fails} -body {
    two_stages
    two_stages
    roleak::cost::table tt_025C_1v80 {leakage moments}
} -returnCodes error -match glob -result {no cost file of stage moments at tt_025C_1v80 under */cost}

test read-garbled-number {a CPU figure that is not a number fails} -body {
    two_stages
    cost_file tt_025C_1v80 rsm [concat [header rsm tt_025C_1v80] [list "default\t1\t0\tfast\t0.000\t1\t0"]]
    roleak::cost::read [roleak::build cost tt_025C_1v80 rsm.tsv]
} -returnCodes error -match glob -result {*rsm.tsv line 3: cpu is "fast"}

test read-short-line {a row with a field missing fails} -body {
    cost_file tt_025C_1v80 rsm [concat [header rsm tt_025C_1v80] [list "default\t1\t0\t1.0\t0.000\t1"]]
    roleak::cost::read [roleak::build cost tt_025C_1v80 rsm.tsv]
} -returnCodes error -match glob -result {*rsm.tsv line 3: 6 fields, not 7}

test read-no-title {a file without the title line fails} -body {
    roleak::write_file [roleak::build cost tt_025C_1v80 rsm.tsv] "default\t1\t0\t1.0\t0.000\t1\t0\n"
    roleak::cost::read [roleak::build cost tt_025C_1v80 rsm.tsv]
} -returnCodes error -match glob -result {*rsm.tsv: not a Roleak cost file}

test read-twice {a setting listed twice fails} -body {
    cost_file tt_025C_1v80 rsm [concat [header rsm tt_025C_1v80] [list "default\t1\t0\t1.0\t0.000\t1\t0" \
        "default\t1\t0\t1.0\t0.000\t1\t0"]]
    roleak::cost::read [roleak::build cost tt_025C_1v80 rsm.tsv]
} -returnCodes error -match glob -result {*rsm.tsv line 4: setting default appears twice}

test read-nan {a CPU figure of NaN fails} -body {
    cost_file tt_025C_1v80 rsm [concat [header rsm tt_025C_1v80] [list "default\t1\t0\tNaN\t0.000\t1\t0"]]
    roleak::cost::read [roleak::build cost tt_025C_1v80 rsm.tsv]
} -returnCodes error -match glob -result {*rsm.tsv line 3: cpu is "NaN"}

test read-missing {a missing cost file fails} -body {
    roleak::cost::read [roleak::build cost tt_025C_1v80 none.tsv]
} -returnCodes error -match glob -result {cannot read *none.tsv}

test cpu-parse {GNU time's user and system seconds are added} -body {
    roleak::write_file [file join $folder cpu.txt] "1.25 0.50\n"
    roleak::runner::cpu [file join $folder cpu.txt]
} -result {1.75 {}}

test cpu-signal {a session killed by a signal is named so, not by time's exit status} -body {
    roleak::write_file [file join $folder cpu.txt] "Command terminated by signal 9\n0.40 0.01\n"
    lassign [roleak::runner::cpu [file join $folder cpu.txt]] cpu killed
    list [format %.2f $cpu] $killed
} -result {0.41 {killed by signal 9}}

test cpu-garbled {a timing file without seconds fails} -body {
    roleak::write_file [file join $folder cpu.txt] "Command exited with non-zero status 1\n"
    roleak::runner::cpu [file join $folder cpu.txt]
} -returnCodes error -match glob -result {*cpu.txt: "Command exited with non-zero status 1" is not user and system seconds}

test cpu-missing {a missing timing file fails} -body {
    file delete [file join $folder cpu.txt]
    roleak::runner::cpu [file join $folder cpu.txt]
} -returnCodes error -match glob -result {GNU time left no CPU seconds in *cpu.txt}

# Write a small deck that prints one record after a transient long enough to time
proc tiny_session {name volts setting} {
    set path [file join $::folder decks $name.sp]
    roleak::write_file $path [join [list "* Cost test $name" "V1 a 0 $volts" "R1 a 0 1k" "C1 a 0 1p" ".control" \
        "tran 1p 20n" "op" "echo roleak-sample 0" "print v(a)" "echo roleak-end" ".endc" ".end"] \n]\n
    dict create deck $path files {} setting $setting check tiny_check
}

proc tiny_check {output} {
    roleak::measure::records $output roleak-sample {v(a)}
}

test ledger-sums {the ledger holds the CPU seconds of the sessions' results and cache folders} -body {
    file delete -force [roleak::build cache]
    set sessions [list [tiny_session first 1.0 default] [tiny_session second 2.0 default] \
                      [tiny_session third 3.0 abstol_1e-18]]
    roleak::cost::begin leakage ff_100C_1v95
    set results [roleak::runner::run $sessions]
    set rows [dict get [roleak::cost::read [roleak::cost::finish]] rows]
    set byResult [format %.3f [expr {[dict get [lindex $results 0] cpu] + [dict get [lindex $results 1] cpu]}]]
    set byFolder [format %.3f [expr {[roleak::read_file [file join [dict get [lindex $results 0] folder] cpu]]
                                     + [roleak::read_file [file join [dict get [lindex $results 1] folder] cpu]]}]]
    list [dict get $rows default started] [dict get $rows abstol_1e-18 started] \
        [expr {[dict get $rows default cpu] == $byResult}] [expr {$byResult == $byFolder}] \
        [expr {[dict get $rows default cpu] > 0}]
} -result {2 1 1 1 1}

test ledger-cached {a second run books the stored seconds of cached sessions and starts none} -body {
    set sessions [list [tiny_session first 1.0 default] [tiny_session second 2.0 default] \
                      [tiny_session third 3.0 abstol_1e-18]]
    set first [dict get [roleak::cost::read [roleak::build cost ff_100C_1v95 leakage.tsv]] rows]
    roleak::cost::begin leakage ff_100C_1v95
    roleak::runner::run $sessions
    set rows [dict get [roleak::cost::read [roleak::cost::finish]] rows]
    list [dict get $rows default started] [dict get $rows default cached] \
        [expr {[dict get $rows default stored] == [dict get $first default cpu]}] [dict get $rows default cpu]
} -result {0 2 1 0.000}

cleanupTests
