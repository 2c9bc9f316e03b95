# Hard points of the leakage solver

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch hardpoints]
set factors {vth activecd polycd}

proc case_file {lines} {
    roleak::write_file [file join $::folder cases.txt] [join $lines \n]\n
}

proc pending_file {lines} {
    set roleak::hard_points::pending_list [roleak::write_file [file join $::folder pending] [join $lines \n]\n]
}

test cases-read {labels keep their coded values, comments and blank lines are passed over} -body {
    case_file {"# title" "" "first {vth 1.2 polycd -1.2}" "second {activecd 0.5}"}
    roleak::params::read_points [file join $folder cases.txt] $factors
} -result {first {vth 1.2 polycd -1.2} second {activecd 0.5}}

test cases-factor {a factor that screening did not keep fails} -body {
    case_file {"first {vth 1.2 oxide 1.0}"}
    roleak::params::read_points [file join $folder cases.txt] $factors
} -returnCodes error -match glob -result {*cases.txt:1: oxide is not one of the screened factors}

test cases-value {a coded value that is not a number fails} -body {
    case_file {"# title" "first {vth high}"}
    roleak::params::read_points [file join $folder cases.txt] $factors
} -returnCodes error -match glob -result {*cases.txt:2: vth has coded value "high"}

test cases-garbled {a line that is not a label and a dict fails} -body {
    case_file {"first {vth 1.2 polycd}"}
    roleak::params::read_points [file join $folder cases.txt] $factors
} -returnCodes error -match glob -result {*cases.txt:1: not a label and a list of factors and coded values}

test cases-twice {a label given twice fails} -body {
    case_file {"first {vth 1.2}" "first {vth -1.2}"}
    roleak::params::read_points [file join $folder cases.txt] $factors
} -returnCodes error -match glob -result {*cases.txt:2: point first appears twice}

test cases-empty {a file with no point fails} -body {
    case_file {"# title"}
    roleak::params::read_points [file join $folder cases.txt] $factors
} -returnCodes error -match glob -result {*cases.txt holds no point}

test cases-active {a point that leaves out an active factor fails} -body {
    case_file {"first {vth 1.2 polycd -1.2}"}
    roleak::params::read_points [file join $folder cases.txt] $factors {vth activecd}
} -returnCodes error -match glob -result {*cases.txt:1: point first leaves out the active factor activecd}

test cases-missing {a missing case file fails} -body {
    roleak::params::read_points [file join $folder none.txt] $factors
} -returnCodes error -match glob -result {cannot read *none.txt}

test listed-rows {rows of the corner are read by point and cell, others passed over} -body {
    pending_file {"spec:solver:sky130_fd_sc_hd__nor4b_4/seed14_unseen_13/tt_025C_1v80  no setting converges"
        "spec:solver:sky130_fd_sc_hd__fa_1/corner_pppp/tt_100C_1v80  another corner"
        "spec:part4:lookup-table  not built"}
    roleak::hard_points::listed tt_025C_1v80
} -result {{seed14_unseen_13 sky130_fd_sc_hd__nor4b_4} {no setting converges}}

test listed-garbled {a solver row without cell, point and corner fails} -body {
    pending_file {"spec:solver:sky130_fd_sc_hd__nor4b_4/tt_025C_1v80  no point"}
    roleak::hard_points::listed tt_025C_1v80
} -returnCodes error -match glob -result {*pending:1: spec:solver:sky130_fd_sc_hd__nor4b_4/tt_025C_1v80 is not spec:solver:CELL/POINT/CORNER}

test listed-no-reason {a solver row without a reason fails} -body {
    pending_file {"spec:solver:sky130_fd_sc_hd__fa_1/corner_pppp/tt_025C_1v80"}
    roleak::hard_points::listed tt_025C_1v80
} -returnCodes error -match glob -result {*pending:1: spec:solver:sky130_fd_sc_hd__fa_1/corner_pppp/tt_025C_1v80 gives no reason}

test listed-twice {a solver row listed twice fails} -body {
    pending_file {"spec:solver:sky130_fd_sc_hd__fa_1/corner_pppp/tt_025C_1v80  first"
        "spec:solver:sky130_fd_sc_hd__fa_1/corner_pppp/tt_025C_1v80  second"}
    roleak::hard_points::listed tt_025C_1v80
} -returnCodes error -match glob -result {*pending:2: spec:solver:sky130_fd_sc_hd__fa_1/corner_pppp/tt_025C_1v80 is listed twice}

set run_cells {sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1}
set run_labels {corner_pppp corner_mmmm}

test reconcile-unlisted {an unanswered cell point that no row lists is a problem that names it} -body {
    roleak::hard_points::reconcile tt_025C_1v80 {{corner_pppp sky130_fd_sc_hd__fa_1} {no operating point}} {} {} \
        $run_cells $run_labels
} -result {{sky130_fd_sc_hd__fa_1 at point corner_pppp has no answer, and no spec:solver:sky130_fd_sc_hd__fa_1/corner_pppp/tt_025C_1v80 row lists it: no operating point}}

test reconcile-stale {a listed cell point that a setting answered is a problem} -body {
    roleak::hard_points::reconcile tt_025C_1v80 {} {} {{corner_pppp sky130_fd_sc_hd__fa_1} {no operating point}} \
        $run_cells $run_labels
} -result {{spec:solver:sky130_fd_sc_hd__fa_1/corner_pppp/tt_025C_1v80 is listed, but a setting answered it}}

test reconcile-agree {an unanswered cell point that a row lists is no problem} -body {
    roleak::hard_points::reconcile tt_025C_1v80 {{corner_pppp sky130_fd_sc_hd__fa_1} {no operating point}} {} \
        {{corner_pppp sky130_fd_sc_hd__fa_1} {listed}} $run_cells $run_labels
} -result {}

test reconcile-crash {a crashed cell point is a problem even when a row lists it} -body {
    roleak::hard_points::reconcile tt_025C_1v80 {{corner_pppp sky130_fd_sc_hd__fa_1} {ngspice failed (exit status 1)}} \
        {{corner_pppp sky130_fd_sc_hd__fa_1}} {{corner_pppp sky130_fd_sc_hd__fa_1} {listed}} $run_cells $run_labels
} -result {{sky130_fd_sc_hd__fa_1 at point corner_pppp crashed, which no row can excuse: ngspice failed (exit status 1)}}

test reconcile-other-run {a row for a cell or a point that this run did not solve is a problem} -body {
    roleak::hard_points::reconcile tt_025C_1v80 {} {} \
        {{corner_pppp sky130_fd_sc_hd__mux4_2} {listed} {corner_pmpm sky130_fd_sc_hd__fa_1} {listed}} $run_cells $run_labels
} -result {{spec:solver:sky130_fd_sc_hd__mux4_2/corner_pppp/tt_025C_1v80 names a cell point that this run did not solve} {spec:solver:sky130_fd_sc_hd__fa_1/corner_pmpm/tt_025C_1v80 names a cell point that this run did not solve}}

test report-counts {the report counts the cell points each setting answered and those left} -body {
    set records {first {cell_a {setting default} cell_b {setting reltol_1e-5}} second {cell_a {setting default}}}
    set failures {{second cell_b} {no operating point}}
    set path [file join $folder report.md]
    set counts [roleak::hard_points::report $path tt_025C_1v80 $factors {first {vth 1.2} second {polycd -1.2}} \
                    {cell_a cell_b} $records $failures]
    list $counts [lindex [lsearch -all -inline [split [roleak::read_file $path] \n] "| second *"] end]
} -result {{default 2 reltol_1e-5 1 {no answer} 1} {| second | default | no answer |}}

cleanupTests
