# Read-back in sta and units check

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $cases lib_small setup.tcl]

# Build the hand-made case up to the merged library
proc written_case {name} {
    set folder [lib_small_build $name]
    lib_quiet {
        roleak::cmd::compare $::lib_corner $::lib_cells
        roleak::cmd::liberty $::lib_corner $::lib_cells
        roleak::cmd::merge $::lib_corner $::lib_cells
    }
    return $folder
}

proc candidate {folder cell} {
    file join $folder cells $::lib_corner $cell.lib
}

# Move one measured state after the Liberty is written
#
# Its currents move with its power, since a record whose power no longer
# sums from its currents is refused on loading.
proc shift_state {folder cell index factor} {
    set path [file join $folder meas $::lib_corner $cell.leak]
    set record [roleak::load_record $path]
    set states [dict get $record states]
    set state [lindex $states $index]
    foreach key {power power_vpwr power_vpb} {
        dict set state $key [expr {[dict get $state $key] * $factor}]
    }
    dict set state currents [dict map {supply current} [dict get $state currents] {expr {$current * $factor}}]
    dict set record states [lreplace $states $index $index $state]
    roleak::save_record $path $record
}

# Scale every leakage number in a written file
proc scale_values {path factor} {
    set lines {}
    foreach line [split [roleak::read_file $path] \n] {
        if {[regexp {^(\s*(?:value|cell_leakage_power) : )([0-9.eE+-]+);$} $line -> head value]} {
            set line "$head[roleak::liberty::number [expr {$value * $factor}]];"
        }
        lappend lines $line
    }
    roleak::write_file $path [join $lines \n]
}

proc edit_text {path from to} {
    roleak::write_file $path [string map [list $from $to] [roleak::read_file $path]]
}

proc units_problems {folder path} {
    set shipped [roleak::lib::parse [roleak::liberty::header_of [roleak::liberty::shipped_path $::lib_corner]] \
        shipped -open 1]
    roleak::units::units_file $path $::lib_corner [roleak::units::units_of [lindex $shipped 0]]
}

# Read-back in sta
test readback-1 {every state of every written file reads back} -setup {
    set folder [written_case lib_readback]
} -body {
    lib_quiet {roleak::cmd::readback $lib_corner $lib_cells}
    list [regexp -all {4 states, 0 off} $lib_output] [regexp {every state at tt_025C_1v80 agrees} $lib_output]
} -result {3 1}

test readback-2 {a state off by just over 1e-4 fails with both values} -setup {
    set folder [written_case lib_readback]
    shift_state $folder sky130_fd_sc_hd__ebufn_8 2 [expr {1 + 1.05e-4}]
} -body {
    lib_quiet {roleak::cmd::readback $lib_corner $lib_cells}
} -returnCodes error -match glob -result {read-back failed at tt_025C_1v80:
*sky130_fd_sc_hd__ebufn_8.lib: sky130_fd_sc_hd__ebufn_8 state A&!TE_B: report_power gives 3.400000e-11 W, measured 3.400357e-11 W
*sky130_fd_sc_hd__tt_025C_1v80.lib: sky130_fd_sc_hd__ebufn_8 state A&!TE_B: report_power gives 3.400000e-11 W, measured 3.400357e-11 W}

test readback-3 {a state off by just under 1e-4 passes} -setup {
    set folder [written_case lib_readback]
    shift_state $folder sky130_fd_sc_hd__ebufn_8 2 [expr {1 + 0.95e-4}]
} -body {
    lib_quiet {roleak::cmd::readback $lib_corner $lib_cells}
    regexp {every state at tt_025C_1v80 agrees} $lib_output
} -result 1

test readback-4 {a state low by just over 1e-4 fails too} -setup {
    set folder [written_case lib_readback]
    shift_state $folder sky130_fd_sc_hd__nand2_1 0 [expr {1 - 1.05e-4}]
} -body {
    lib_quiet {roleak::cmd::readback $lib_corner $lib_cells}
} -returnCodes error -match glob -result {*nand2_1 state !A&!B: report_power gives 1.500000e-12 W, measured 1.499843e-12 W}

test readback-5 {swapped whens fail the read-back} -setup {
    set folder [written_case lib_readback]
    edit_text [candidate $folder sky130_fd_sc_hd__ebufn_8] {"!A&TE_B"} {"A&!TE_B_"}
    edit_text [candidate $folder sky130_fd_sc_hd__ebufn_8] {"A&!TE_B"} {"!A&TE_B"}
    edit_text [candidate $folder sky130_fd_sc_hd__ebufn_8] {"A&!TE_B_"} {"A&!TE_B"}
} -body {
    lib_quiet {roleak::cmd::readback $lib_corner sky130_fd_sc_hd__ebufn_8}
} -returnCodes error -match glob -result {*state !A&TE_B: report_power gives 3.400000e-11 W, measured 1.200000e-11 W*}

test readback-6 {a file that sta warns about fails} -setup {
    set folder [written_case lib_readback]
    edit_text [candidate $folder sky130_fd_sc_hd__nand2_1] {related_pg_pin : "VPWR";} {related_pg_pin : "VDD";}
} -body {
    lib_quiet {roleak::cmd::readback $lib_corner $lib_cells}
} -returnCodes error -match glob -result {sta complains reading *sky130_fd_sc_hd__nand2_1.lib for sky130_fd_sc_hd__nand2_1 *
Warning*VDD not found.*}

test readback-7 {a garbled file fails} -setup {
    set folder [written_case lib_readback]
    set path [candidate $folder sky130_fd_sc_hd__nand2_1]
    roleak::write_file $path [string range [roleak::read_file $path] 0 1200]
} -body {
    lib_quiet {roleak::cmd::readback $lib_corner $lib_cells}
} -returnCodes error -match glob -result {sta complains reading *nand2_1.lib*}

test readback-8 {a missing candidate file fails} -setup {
    set folder [written_case lib_readback]
    file delete [candidate $folder sky130_fd_sc_hd__nand2_1]
} -body {
    lib_quiet {roleak::cmd::readback $lib_corner $lib_cells}
} -returnCodes error -match glob -result {no candidate Liberty */sky130_fd_sc_hd__nand2_1.lib; run liberty first}

test readback-9 {a missing leakage record fails} -setup {
    set folder [written_case lib_readback]
    file delete [file join $folder meas $lib_corner sky130_fd_sc_hd__ebufn_8.leak]
} -body {
    lib_quiet {roleak::cmd::readback $lib_corner $lib_cells}
} -returnCodes error -match glob -result {cannot read */sky130_fd_sc_hd__ebufn_8.leak}

test readback-10 {a missing merged library fails while a cell passes} -setup {
    set folder [written_case lib_readback]
    file delete [file join $folder lib $lib_corner sky130_fd_sc_hd__$lib_corner.lib]
} -body {
    lib_quiet {roleak::cmd::readback $lib_corner $lib_cells}
} -returnCodes error -match glob -result {no merged library * although sky130_fd_sc_hd__ebufn_8 passed; run merge first}

test readback-11 {a log without the instance line of a state gives no value} -body {
    roleak::readback::mismatches file cell {states {{index 0 when !A power 1e-12}}} \
        [roleak::readback::parse_log "roleak-state 0\nroleak-done\n" log]
} -result {{file: cell state !A: report_power gave no leakage}}

test readback-12 {a leakage record whose VPWR current was edited fails and is named} -setup {
    set folder [written_case lib_readback]
    lib_edit [file join $folder meas $lib_corner sky130_fd_sc_hd__ebufn_8.leak] {
        set state [lindex [dict get $record states] 1]
        dict set state currents VPWR 9.99e-3
        dict set record states [lreplace [dict get $record states] 1 1 $state]
    }
} -body {
    lib_quiet {roleak::cmd::readback $lib_corner $lib_cells}
} -returnCodes error -match glob -result {*/sky130_fd_sc_hd__ebufn_8.leak: state 1 (!A&TE_B) has power 1.2e-11 W, but V times I over its supplies gives 0.0179820000108 W}

# Units check
test units-1 {values at the measured figure pass} -setup {
    set folder [written_case lib_units]
} -body {
    lib_quiet {roleak::cmd::units $lib_corner $lib_cells}
    regexp {every written value at tt_025C_1v80 is in the shipped header's units} $lib_output
} -result 1

test units-2 {values 1000 times too large are a units fault} -setup {
    set folder [written_case lib_units]
    scale_values [candidate $folder sky130_fd_sc_hd__ebufn_8] 1000
} -body {
    set problems [units_problems $folder [candidate $folder sky130_fd_sc_hd__ebufn_8]]
    list [llength $problems] [lindex $problems 0]
} -match glob -result {5 {*ebufn_8.lib:*: sky130_fd_sc_hd__ebufn_8 leakage_power of !A&!TE_B is 22.5 1nW, 1000 times the measured 2.250000e-11 W: units fault, written in 1pW under a 1nW header}}

test units-3 {values 1000 times too small are a units fault} -setup {
    set folder [written_case lib_units]
    scale_values [candidate $folder sky130_fd_sc_hd__nand2_1] 0.001
} -body {
    lindex [units_problems $folder [candidate $folder sky130_fd_sc_hd__nand2_1]] end
} -match glob -result {*nand2_1 cell_leakage_power is 3.5e-6 1nW, 0.001 times the measured 3.500000e-12 W: units fault, written in 1uW under a 1nW header}

test units-4 {the command fails on a units fault} -setup {
    set folder [written_case lib_units]
    scale_values [candidate $folder sky130_fd_sc_hd__nand2_1] 1000
} -body {
    lib_quiet {roleak::cmd::units $lib_corner $lib_cells}
} -returnCodes error -match glob -result {units check failed at tt_025C_1v80:*written in 1pW under a 1nW header*}

test units-5 {a value off by more than 1e-6 but not a power of 1000 fails} -setup {
    set folder [written_case lib_units]
    scale_values [candidate $folder sky130_fd_sc_hd__nand2_1] [expr {1 + 2e-6}]
} -body {
    lindex [units_problems $folder [candidate $folder sky130_fd_sc_hd__nand2_1]] 0
} -match glob -result {*nand2_1 leakage_power of !A&!B is 0.001500003 1nW, measured 1.500000e-12 W (2e-06 relative off)}

test units-6 {a value off by less than 1e-6 passes} -setup {
    set folder [written_case lib_units]
    scale_values [candidate $folder sky130_fd_sc_hd__nand2_1] [expr {1 + 0.5e-6}]
} -body {
    units_problems $folder [candidate $folder sky130_fd_sc_hd__nand2_1]
} -result {}

test units-7 {a header unit other than the shipped one fails} -setup {
    set folder [written_case lib_units]
    set path [candidate $folder sky130_fd_sc_hd__nand2_1]
    edit_text $path {leakage_power_unit : "1nW";} {leakage_power_unit : "1pW";}
    scale_values $path 1000
} -body {
    units_problems $folder [candidate $folder sky130_fd_sc_hd__nand2_1]
} -match glob -result {{*nand2_1.lib: header leakage_power_unit is "1pW", the shipped header has "1nW"}}

test units-8 {a garbled written file fails and names the line} -setup {
    set folder [written_case lib_units]
    edit_text [candidate $folder sky130_fd_sc_hd__nand2_1] {cell_leakage_power : } {cell_leakage_power  }
} -body {
    lib_quiet {roleak::cmd::units $lib_corner $lib_cells}
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nand2_1.lib:*: *}

test units-9 {a state without its leakage_power fails} -setup {
    set folder [written_case lib_units]
    edit_text [candidate $folder sky130_fd_sc_hd__nand2_1] {when : "A&B";} {when : "A&!B";}
} -body {
    units_problems $folder [candidate $folder sky130_fd_sc_hd__nand2_1]
} -match glob -result {{*: sky130_fd_sc_hd__nand2_1 state A&!B has a second leakage_power} {*: sky130_fd_sc_hd__nand2_1 has no leakage_power for state A&B}}

test units-10 {power units are read with their multiplier} {
    list [format %g [roleak::units::power_scale 1nW]] [format %g [roleak::units::power_scale 10pW]] \
        [roleak::units::shifted_unit 1nW 1] [roleak::units::shifted_unit 1nW -1]
} {1e-09 1e-11 1pW 1uW}

test units-11 {a power unit that is not one fails} -body {
    roleak::units::power_scale 1nV
} -returnCodes error -result {leakage_power_unit "1nV" is not a power unit}

# Planted faults, applied to a scratch copy of the package
proc faulty_copy {name patch} {
    set folder [scratch $name]
    foreach part {bin tcl sta config} {
        file copy [file join $::home $part] [file join $folder $part]
    }
    exec patch -p1 -s -d $folder -i [file join $::home tests faults $patch.patch]
    return $folder
}

# Run the stages of a copy on the scratch build and return the last one's message
proc run_copy {copy cells check} {
    set roleak [file join $copy bin roleak]
    foreach command {compare liberty merge} {
        exec [info nameofexecutable] $roleak $command -corner $::lib_corner {*}$cells
    }
    if {![catch {exec [info nameofexecutable] $roleak $check -corner $::lib_corner {*}$cells} message]} {
        return "passed"
    }
    return $message
}

test fault-1 {the clean writer passes the read-back of mux4_2} -setup {
    set folder [lib_small_build lib_fault]
} -body {
    lib_quiet {
        foreach command {compare liberty merge readback} {
            roleak::cmd::$command $lib_corner sky130_fd_sc_hd__mux4_2
        }
    }
    regexp {every state at tt_025C_1v80 agrees} $lib_output
} -result 1

test fault-2 {swapped select bits in mux4_2's whens fail the read-back} -setup {
    set folder [lib_small_build lib_fault]
    set copy [faulty_copy lib_fault_copy mux4_select_swap]
} -body {
    run_copy $copy sky130_fd_sc_hd__mux4_2 readback
} -match glob -result {*roleak: read-back failed at tt_025C_1v80:
*cells/tt_025C_1v80/sky130_fd_sc_hd__mux4_2.lib: sky130_fd_sc_hd__mux4_2 state !A0&!A1&!A2&!A3&!S0&S1: report_power gives *}

test fault-3 {leakage written in pW under the nW header fails the units check} -setup {
    set folder [lib_small_build lib_fault]
    set copy [faulty_copy lib_fault_copy leakage_units]
} -body {
    run_copy $copy $lib_cells units
} -match glob -result {*roleak: units check failed at tt_025C_1v80:
*units fault, written in 1pW under a 1nW header*}

cleanupTests
