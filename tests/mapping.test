# Yosys read-back, mapping and the equivalence proof

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc gate_view {inputs function {three_state ""}} {
    set pins {}
    foreach pin $inputs {
        dict set pins $pin {direction input}
    }
    dict set pins Y [dict create direction output function $function]
    if {$three_state ne ""} {
        dict set pins Y three_state $three_state
    }
    return [dict create name gate inputs $inputs outputs {Y} pins $pins]
}

# Gate functions
test function-gates {cells are known by their input count and truth table} -body {
    list [roleak::mapping::function [gate_view {A} !A]] [roleak::mapping::function [gate_view {A B} !(A&B)]] \
        [roleak::mapping::function [gate_view {A B} !(A|B)]] [roleak::mapping::function [gate_view {A B} !A|!B]]
} -result {1:10 2:1110 2:1000 2:1110}

test function-three-state {a three-state output has no function for ABC} -body {
    roleak::mapping::function [gate_view {A TE_B} !A TE_B]
} -result {}

test lacks-none {an inverter, a NAND2 and a NOR2, or an XNOR3 for the third, are enough} -body {
    list [roleak::mapping::lacks {1:10 2:1110 2:1000}] [roleak::mapping::lacks {2:1000 3:10010110 1:10}]
} -result {{} {}}

test lacks-two {an inverter and a NAND2 alone lack a third function, in either order} -body {
    list [roleak::mapping::lacks {1:10 2:1110}] [roleak::mapping::lacks {2:1110 1:10}]
} -result {{{three distinct gate functions}} {{three distinct gate functions}}}

test lacks-same-function {two inverters count as one function} -body {
    roleak::mapping::lacks {1:10 1:10 2:1110 {}}
} -result {{three distinct gate functions}}

test lacks-gates {a library without an inverter or without a NAND2 or NOR2 lacks it} -body {
    list [roleak::mapping::lacks {2:1110 2:1000 3:10010110}] [roleak::mapping::lacks {1:10 1:01 3:10010110}] \
        [roleak::mapping::lacks {}]
} -result {{{an inverter}} {{a two-input NAND or NOR}} {{an inverter} {a two-input NAND or NOR} {three distinct gate functions}}}

# Pending row
test pending-missing {a fallback without its pending row fails} -setup {
    set folder [scratch mapping_pending]
    set saved $roleak::mapping::pending_list
    set roleak::mapping::pending_list [roleak::write_file [file join $folder pending] \
        "spec:part1:mapping-merged/tt_100C_1v80  reason\nspec:part1:mapping-merged/tt_025C_1v80x  reason\n"]
} -body {
    roleak::mapping::pending spec:part1:mapping-merged/tt_025C_1v80
} -cleanup {
    set roleak::mapping::pending_list $saved
} -returnCodes error -match glob -result {the merged library is not mapped, and */pending has no row spec:part1:mapping-merged/tt_025C_1v80 that says so}

test pending-missing-file {a pending list that cannot be read fails} -setup {
    set saved $roleak::mapping::pending_list
    set roleak::mapping::pending_list [file join [scratch mapping_nofile] pending]
} -body {
    roleak::mapping::pending spec:part1:mapping-merged/tt_025C_1v80
} -cleanup {
    set roleak::mapping::pending_list $saved
} -returnCodes error -match glob -result {cannot read */pending}

# Statistics
set statistics "=== adder4 ===\n       43 wires\n        5 ports\n       12 cells\n        4   cell_a\n        8   cell_b\n\n"
test counted-types {the types after the cell count are kept} -body {
    roleak::mapping::counted $statistics {cell_a cell_b}
} -result {cell_a 4 cell_b 8}

test counted-unmapped {a type outside the library fails} -body {
    roleak::mapping::counted $statistics {cell_a}
} -returnCodes error -result {the mapped netlist keeps 8 cell_b, which is not a cell of the library}

test counted-short {types that do not add up to the count fail} -body {
    roleak::mapping::counted [string map {"12 cells" "13 cells"} $statistics] {cell_a cell_b}
} -returnCodes error -result {Yosys's statistics count 13 cells, and their types add up to 12}

test counted-none {statistics without a cell count fail} -body {
    roleak::mapping::counted "=== adder4 ===\n  5 ports\n" {cell_a}
} -returnCodes error -result {Yosys's statistics have no cell count}

# Yosys on written and garbled Liberty
test read-garbled {Yosys reading a garbled Liberty file fails the check} -body {
    set folder [scratch mapping_garbled]
    roleak::mapping::read_liberty [file join $cases kit_garbled.lib] [file join $folder read.log]
} -returnCodes error -match glob -result {Yosys * reading *kit_garbled.lib (log *read.log)*}

test read-missing {a Liberty file that is not there fails the check} -body {
    roleak::mapping::read_liberty [file join $cases no_such.lib] [file join [scratch mapping_missing] read.log]
} -returnCodes error -match glob -result {cannot read *no_such.lib}

# The stage on three kit cells, measured here
set realCells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}
set folder [kit_build mapping $realCells]
set roleak::report::reports [file join $folder reports]
quietly {
    foreach stage {leakage capacitance compare liberty merge} {
        roleak::cmd::$stage tt_025C_1v80 $realCells
    }
}

test stage-kit {both designs map to the three cells and are proved equal to their sources} -body {
    quietly {roleak::cmd::mapping tt_025C_1v80 $realCells}
    puts $::quiet_output
    regexp {adder4 mapped to (\d+) cells} $::quiet_output -> reported
    set netlist [roleak::read_file [file join [roleak::mapping::folder tt_025C_1v80] adder4_mapped.v]]
    set instances [llength [regexp -all -inline -line {^\s*sky130_fd_sc_hd__\S+\s+\S+\s*\(} $netlist]]
    puts "mapping: adder4 has $reported cells by Yosys's statistics and $instances instance lines"
    list [regexp {Yosys reads [34] written files with no warning} $::quiet_output] \
        [regexp {adder4 mapped to \d+ cells of \S+ and proved equal} $::quiet_output] \
        [regexp {mux4 mapped to \d+ cells of \S+ and proved equal} $::quiet_output] [expr {$instances == $reported}]
} -result {1 1 1 1}

test proof-planted {a mapped adder with one NAND2 turned into a NOR2 fails the proof} -body {
    set work [roleak::mapping::folder tt_025C_1v80]
    set mapped [file join $work adder4_mapped.v]
    set text [roleak::read_file $mapped]
    set at [string first "sky130_fd_sc_hd__nand2_1 " $text]
    if {$at < 0} {
        error "the mapped adder holds no nand2_1 to plant the fault in"
    }
    set end [expr {$at + [string length "sky130_fd_sc_hd__nand2_1"] - 1}]
    roleak::write_file $mapped [string replace $text $at $end sky130_fd_sc_hd__nor2_1]
    set log [file join $work planted.log]
    set failed [catch {roleak::mapping::run prove.tcl [file join $work adder4.job.tcl] $log roleak-proved}]
    list $failed [regexp {SAT proof finished - model found: FAIL!} [roleak::read_file $log]]
} -result {1 1}

# The merged-library branch, with the gate moved by editing the comparisons
proc passed_only {cells} {
    foreach cell $::realCells {
        set path [roleak::build meas tt_025C_1v80 $cell.cmp]
        set record [roleak::load_record $path]
        dict set record median [expr {$cell in $cells ? 0.1 : 0.9}]
        roleak::save_record $path $record
    }
    quietly {roleak::cmd::merge tt_025C_1v80 $::realCells}
}

test stage-merged {with all three cells merged, both designs map to the merged library} -body {
    passed_only $realCells
    quietly {roleak::cmd::mapping tt_025C_1v80 $realCells}
    puts $::quiet_output
    list [regexp {lacks} $::quiet_output] \
        [regexp {adder4 mapped to \d+ cells of sky130_fd_sc_hd__tt_025C_1v80.lib and proved equal} $::quiet_output] \
        [regexp {mux4 mapped to \d+ cells of sky130_fd_sc_hd__tt_025C_1v80.lib and proved equal} $::quiet_output]
} -result {0 1 1}

test stage-two-functions {with only inv_1 and nand2_1 merged, the designs map to the candidates} -body {
    passed_only {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}
    quietly {roleak::cmd::mapping tt_025C_1v80 $realCells}
    puts $::quiet_output
    list [regexp {the merged library lacks three distinct gate functions} $::quiet_output] \
        [regexp {adder4 mapped to \d+ cells of candidates.lib and proved equal} $::quiet_output]
} -result {1 1}

unset ::env(ROLEAK_BUILD)
cleanupTests
