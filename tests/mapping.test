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

# Gate kinds
test kind-gates {an inverter, a NAND2 and a NOR2 are known by their truth tables} -body {
    list [roleak::mapping::kind [gate_view {A} !A]] [roleak::mapping::kind [gate_view {A B} !(A&B)]] \
        [roleak::mapping::kind [gate_view {A B} !(A|B)]] [roleak::mapping::kind [gate_view {A B} !A|!B]]
} -result {inverter nand2 nor2 nand2}

test kind-others {a buffer, an AND2, a three-state inverter and a NAND3 are none of them} -body {
    list [roleak::mapping::kind [gate_view {A} A]] [roleak::mapping::kind [gate_view {A B} A&B]] \
        [roleak::mapping::kind [gate_view {A TE_B} !A TE_B]] [roleak::mapping::kind [gate_view {A B C} !(A&B&C)]]
} -result {{} {} {} {}}

test lacks {a library lacks what ABC needs until it has an inverter and a NAND2 or NOR2} -body {
    list [roleak::mapping::lacks {}] [roleak::mapping::lacks {inverter}] [roleak::mapping::lacks {nor2}] \
        [roleak::mapping::lacks {inverter nor2}] [roleak::mapping::lacks {nand2 inverter}]
} -result {{{an inverter} {a two-input NAND or NOR}} {{a two-input NAND or NOR}} {{an inverter}} {} {}}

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
set roleak::compare::reports [file join $folder reports]
quietly {
    foreach stage {leakage capacitance compare liberty merge} {
        roleak::cmd::$stage tt_025C_1v80 $realCells
    }
}

test stage-kit {both designs map to the three cells and are proved equal to their sources} -body {
    quietly {roleak::cmd::mapping tt_025C_1v80 $realCells}
    puts $::quiet_output
    list [regexp {Yosys reads [34] written files with no warning} $::quiet_output] \
        [regexp {adder4 mapped to \d+ cells of \S+ and proved equal} $::quiet_output] \
        [regexp {mux4 mapped to \d+ cells of \S+ and proved equal} $::quiet_output]
} -result {1 1 1}

test proof-planted {a mapped adder with one NAND2 turned into a NOR2 fails the proof} -body {
    set work [roleak::mapping::folder tt_025C_1v80]
    set mapped [file join $work adder4_mapped.v]
    set text [roleak::read_file $mapped]
    set at [string first sky130_fd_sc_hd__nand2_1 $text]
    if {$at < 0} {
        error "the mapped adder holds no nand2_1 to plant the fault in"
    }
    roleak::write_file $mapped [string replace $text $at [expr {$at + 22}] sky130_fd_sc_hd__nor2_1]
    roleak::mapping::run prove.tcl [file join $work adder4.job.tcl] [file join $work planted.log] roleak-proved
} -returnCodes error -match glob -result {Yosys did not finish prove.tcl (log *planted.log)}

unset ::env(ROLEAK_BUILD)
cleanupTests
