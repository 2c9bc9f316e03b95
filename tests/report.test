# Report helpers

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $cases lib_small setup.tcl]

# Median
test median-1 {odd count, unequal values in both orders} {
    list [roleak::report::median {0.5 0.1 0.3}] [roleak::report::median {0.3 0.1 0.5}]
} {0.3 0.3}

test median-2 {even count takes the mean of the middle two, in both orders} {
    list [roleak::report::median {0.4 0.1 0.2 0.9}] [roleak::report::median {0.9 0.2 0.1 0.4}]
} {0.30000000000000004 0.30000000000000004}

test median-3 {one value} {
    roleak::report::median {0.7}
} 0.7

test median-4 {no values fail} -body {
    roleak::report::median {}
} -returnCodes error -result {median of no values}

test median-5 {a value that is not a number fails} -body {
    roleak::report::median {0.1 {} 0.2}
} -returnCodes error -result {median:  is not a number}

# Number formats
test percent {a fraction is written as a percentage with two decimals} {
    list [roleak::report::percent 0.01234] [roleak::report::percent -0.5] [roleak::report::percent 0]
} {1.23% -50.00% 0.00%}

test scaled {a value is written in the given unit with four digits} {
    list [roleak::report::scaled 1.23456e-12 1e-12] [roleak::report::scaled 2e-15 1e-15]
} {1.235 2}

# Phrases
test phrase {one, two and three items read as one phrase} -body {
    list [roleak::report::phrase {a}] [roleak::report::phrase {a b}] [roleak::report::phrase {a b c}]
} -result {a {a and b} {a, b and c}}

# Loading a record
test load-keys {a record with every required key loads} -setup {
    set path [file join [scratch report_load] cell.dict]
    roleak::save_record $path {cell inv_1 corner tt_025C_1v80}
} -body {
    set record [roleak::report::load $path cell corner]
    list [dict get $record cell] [dict get $record corner]
} -result {inv_1 tt_025C_1v80}

test load-missing-key {a record without a required key fails and names it} -setup {
    set path [file join [scratch report_load] cell.dict]
    roleak::save_record $path {cell inv_1}
} -body {
    roleak::report::load $path cell corner
} -returnCodes error -match glob -result {*/cell.dict: no corner in the record}

test load-missing-file {a record that cannot be read fails} -setup {
    set path [file join [scratch report_load] none.dict]
} -body {
    roleak::report::load $path cell
} -returnCodes error -match glob -result {cannot read */none.dict}

test load-garbled {a line with an open brace or a key without its value fails} -setup {
    set folder [scratch report_load]
    roleak::write_file [file join $folder brace.dict] "cell \x7binv_1\ncorner tt_025C_1v80\n"
    roleak::write_file [file join $folder odd.dict] "cell inv_1\ncorner\n"
} -body {
    lmap name {brace odd} {
        list [catch {roleak::report::load [file join $folder $name.dict] cell} message] \
            [string match *garbled* $message]
    }
} -result {{1 1} {1 1}}

# Loading the records of one cell
test records {the view and both leakage records of a cell load together} -setup {
    lib_small_build report_records
} -body {
    set records [roleak::measure::cell_records $lib_corner sky130_fd_sc_hd__nand2_1 {leak kit_leak}]
    list [lsort [dict keys $records]] [dict get $records view name] \
        [dict get $records leak corner] [lsort [dict keys [dict get $records files]]]
} -result {{files kit_leak leak view} sky130_fd_sc_hd__nand2_1 tt_025C_1v80 {kit_leak leak view}}

test records-corner {a record measured at another corner fails} -setup {
    set folder [lib_small_build report_records]
    lib_edit [file join $folder meas $lib_corner kit sky130_fd_sc_hd__nand2_1.leak] {
        dict set record corner tt_100C_1v80
    }
} -body {
    roleak::measure::cell_records $lib_corner sky130_fd_sc_hd__nand2_1 {leak kit_leak}
} -returnCodes error -match glob -result {*/kit/sky130_fd_sc_hd__nand2_1.leak: measured at tt_100C_1v80, not tt_025C_1v80}

# Commit named in the reports
test revision-reports {rewritten reports leave the commit clean, and a changed source does not} -setup {
    set repo [scratch revision_repo]
    file mkdir [file join $repo reports] [file join $repo tcl]
    roleak::write_file [file join $repo reports summary.md] "old\n"
    roleak::write_file [file join $repo tcl stage.tcl] "# stage\n"
    exec git -C $repo init -q
    exec git -C $repo -c user.name=roleak -c user.email=roleak@localhost add -A
    exec git -C $repo -c user.name=roleak -c user.email=roleak@localhost commit -q -m first
    set commit [exec git -C $repo rev-parse --short HEAD]
} -body {
    roleak::write_file [file join $repo reports summary.md] "new\n"
    set clean [roleak::report::revision $repo]
    roleak::write_file [file join $repo tcl stage.tcl] "# stage, changed\n"
    list [expr {$clean eq "commit $commit"}] \
        [expr {[roleak::report::revision $repo] eq "commit $commit with uncommitted changes"}]
} -result {1 1}

test revision-outside {a folder outside git is named as such} -setup {
    set outside [exec mktemp -d]
} -body {
    roleak::report::revision $outside
} -cleanup {
    file delete -force $outside
} -result {a tree outside git}

test pending-rows {rows under the prefix give line, key and trimmed reason, other rows are passed over} -body {
    set path [roleak::write_file [file join [scratch report_pending] pending] [join {
        "spec:solver:a/b/c  no setting converges  "
        "spec:part4:lookup-table  not built"
        "spec:solver:d/e/f"
    } \n]\n]
    roleak::pending::rows $path spec:solver:
} -result {{1 a/b/c {no setting converges}} {3 d/e/f {}}}

test pending-rows-missing {a missing pending list fails} -body {
    roleak::pending::rows [file join [scratch report_pending] none] spec:solver:
} -returnCodes error -match glob -result {cannot read *none}

cleanupTests
