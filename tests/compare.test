# Kit comparison

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $cases lib_small setup.tcl]

# Two-input states in the leakage record's shape
set states {}
foreach vector {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} {
    lappend states [dict create index [llength $states] vector $vector when [roleak::logic::when $vector]]
}

proc shipped {args} {
    lmap {when value} $args {dict create when $when value $value}
}

# Merge gate
test gate-1 {a kit median just inside the limit passes} {
    roleak::compare::passes [expr {([roleak::limit kit_median_pct] - 1e-6) / 100.0}]
} 1

test gate-2 {a kit median on the limit passes} {
    roleak::compare::passes [expr {[roleak::limit kit_median_pct] / 100.0}]
} 1

test gate-3 {a kit median just past the limit fails} {
    roleak::compare::passes [expr {([roleak::limit kit_median_pct] + 1e-6) / 100.0}]
} 0

# Matching shipped whens to states
test match-1 {every state pairs with its shipped when in any order} {
    set paired [roleak::compare::match cell $states \
        [shipped "A&B" 4e-12 "!A&B" 2e-12 "!A&!B" 1e-12 "A&!B" 3e-12]]
    lmap index {0 1 2 3} {dict get $paired $index value}
} {1e-12 2e-12 3e-12 4e-12}

test match-2 {a shipped when that matches no state fails} -body {
    roleak::compare::match cell $states [shipped "A&!A" 1e-12 "!A&B" 2e-12 "A&!B" 3e-12 "A&B" 4e-12]
} -returnCodes error -result {cell: shipped when "A&!A" matches no state}

test match-3 {a shipped when that matches two states fails} -body {
    roleak::compare::match cell $states [shipped "!A" 1e-12 "A&!B" 3e-12 "A&B" 4e-12]
} -returnCodes error -result {cell: shipped when "!A" matches 2 states (!A&!B, !A&B)}

test match-4 {a state with no shipped when fails} -body {
    roleak::compare::match cell $states [shipped "!A&!B" 1e-12 "!A&B" 2e-12 "A&B" 4e-12]
} -returnCodes error -result {cell: state A&!B has no shipped leakage_power}

test match-5 {two shipped whens on one state fail} -body {
    roleak::compare::match cell $states [shipped "!A&!B" 1e-12 "!B&!A" 2e-12 "A&!B" 3e-12 "A&B" 4e-12]
} -returnCodes error -result {cell: state !A&!B matches two shipped whens ("!A&!B" and "!B&!A")}

test match-6 {a shipped when naming a pin the cell lacks fails} -body {
    roleak::compare::match cell $states [shipped "!A&!C" 1e-12]
} -returnCodes error -result {no value given for C}

# Errors and kit median of a cell
test cell-1 {errors are signed and taken against the shipped value} {
    set measured [lmap state $states power {2e-12 1e-12 3e-12 1.5e-12} {
        dict merge $state [dict create power $power power_vpwr 0 power_vpb $power class Y=1]
    }]
    set result [roleak::compare::cell cell $measured \
        [shipped "!A&!B" 1e-12 "!A&B" 2e-12 "A&!B" 3e-12 "A&B" 1e-12]]
    list [lmap row [dict get $result states] {format %.12g [dict get $row error]}] [dict get $result median]
} {{1 -0.5 0 0.5} 0.5}

test cell-2 {a shipped value of zero fails} -body {
    set measured [lmap state $states {
        dict merge $state {power 1e-12 power_vpwr 0 power_vpb 1e-12 class Y=1}
    }]
    roleak::compare::cell cell $measured [shipped "!A&!B" 1e-12 "!A&B" 0 "A&!B" 3e-12 "A&B" 1e-12]
} -returnCodes error -result {cell: shipped leakage of !A&B is 0}

# The compare command on the hand-made case
test command-1 {the command writes the comparison records and reports} -setup {
    set folder [lib_small_build lib_compare]
} -body {
    lib_quiet {roleak::cmd::compare $lib_corner $lib_cells}
    set medians [lmap cell $lib_cells {
        format %.4f [dict get [roleak::load_record [file join $folder meas $lib_corner $cell.cmp]] median_pct]
    }]
    set csv [split [string trim [roleak::read_file [file join $folder reports kit_comparison_$lib_corner.csv]]] \n]
    set markdown [roleak::read_file [file join $folder reports kit_comparison_$lib_corner.md]]
    list $medians [llength $csv] [string match "# Made by make reports (bin/roleak compare -corner $lib_corner)*" [lindex $csv 0]] \
        [regexp {\| sky130_fd_sc_hd__ebufn_8 \| 4 \| 15.00% \| 18.00% \| yes \|} $markdown] \
        [regexp {\| sky130_fd_sc_hd__nand2_1 \| 4 \| 45.00% \| 20.00% \| no \|} $markdown] \
        [regexp {Made by `make reports` \(`bin/roleak compare -corner tt_025C_1v80`\)} $markdown]
} -result {{15.0000 45.0000} 11 1 1 1 1}

test command-2 {the report carries both supply parts, both netlists and the pin capacitance} -setup {
    set folder [lib_small_build lib_compare]
} -body {
    lib_quiet {roleak::cmd::compare $lib_corner $lib_cells}
    set markdown [roleak::read_file [file join $folder reports kit_comparison_$lib_corner.md]]
    list [regexp {\| `A&!TE_B` \| Z=1 \| 34 \| 3.4 \| 30.6 \| 26.15 \| 30.00% \| 27.2 \| 4.00% \|} $markdown] \
        [regexp {\| Z \| 8 \| not measured \| not measured \| 7.2 \| 9.75 \| -17.95% \| -26.15% \|} $markdown]
} -result {1 1}

test command-2a {the least and greatest over side states are reported} -setup {
    set folder [lib_small_build lib_compare]
    lib_edit [file join $folder meas $lib_corner sky130_fd_sc_hd__ebufn_8.cap] {
        dict set record pins Z least 6e-15
        dict set record pins Z greatest 1.1e-14
    }
} -body {
    lib_quiet {roleak::cmd::compare $lib_corner $lib_cells}
    set markdown [roleak::read_file [file join $folder reports kit_comparison_$lib_corner.md]]
    regexp {\| Z \| 8 \| 6 \| 11 \| 7.2 \|} $markdown
} -result 1

test command-2b {a missing kit netlist record refuses the cell, names the file and keeps the other} -setup {
    set folder [lib_small_build lib_compare]
    file delete [file join $folder meas $lib_corner kit sky130_fd_sc_hd__ebufn_8.leak]
} -body {
    list [catch {lib_quiet {roleak::cmd::compare $lib_corner $lib_cells}} message] $message \
        [lib_refusal sky130_fd_sc_hd__ebufn_8] [file exists [file join $folder meas $lib_corner sky130_fd_sc_hd__nand2_1.cmp]]
} -match glob -result {1 {compare tt_025C_1v80: 1 of 2 cells done, 1 refused} {cannot read */meas/tt_025C_1v80/kit/sky130_fd_sc_hd__ebufn_8.leak} 1}

test command-2c {the comparison record keeps the kit netlist's median beside the gate's} -setup {
    set folder [lib_small_build lib_compare]
} -body {
    lib_quiet {roleak::cmd::compare $lib_corner $lib_cells}
    set record [roleak::load_record [file join $folder meas $lib_corner sky130_fd_sc_hd__nand2_1.cmp]]
    list [format %.4f [dict get $record median]] [format %.4f [dict get $record kit_netlist_median]]
} -result {0.4500 0.2000}

test command-3 {a missing leakage record refuses the cell, names the file and keeps the other} -setup {
    set folder [lib_small_build lib_compare]
    file delete [file join $folder meas $lib_corner sky130_fd_sc_hd__nand2_1.leak]
} -body {
    list [catch {lib_quiet {roleak::cmd::compare $lib_corner $lib_cells}} message] $message \
        [lib_refusal sky130_fd_sc_hd__nand2_1] [file exists [file join $folder meas $lib_corner sky130_fd_sc_hd__ebufn_8.cmp]]
} -match glob -result {1 {compare tt_025C_1v80: 1 of 2 cells done, 1 refused} {cannot read */meas/tt_025C_1v80/sky130_fd_sc_hd__nand2_1.leak} 1}

test command-3a {the reports of a run that refused a cell name it} -setup {
    set folder [lib_small_build lib_compare]
    file delete [file join $folder meas $lib_corner sky130_fd_sc_hd__nand2_1.leak]
} -body {
    catch {lib_quiet {roleak::cmd::compare $lib_corner $lib_cells}}
    set markdown [roleak::read_file [file join $folder reports kit_comparison_$lib_corner.md]]
    set csv [roleak::read_file [file join $folder reports kit_comparison_$lib_corner.csv]]
    list [regexp -line {^- sky130_fd_sc_hd__nand2_1: cannot read .*nand2_1\.leak$} $markdown] \
        [regexp -line {^# Refused, so not in the table: sky130_fd_sc_hd__nand2_1 \(cannot read } $csv]
} -result {1 1}

test command-4 {a missing capacitance record fails} -setup {
    set folder [lib_small_build lib_compare]
    file delete [file join $folder meas $lib_corner sky130_fd_sc_hd__ebufn_8.cap]
} -body {
    list [catch {lib_quiet {roleak::cmd::compare $lib_corner $lib_cells}} message] $message \
        [lib_refusal sky130_fd_sc_hd__ebufn_8] [file exists [file join $folder meas $lib_corner sky130_fd_sc_hd__nand2_1.cmp]]
} -match glob -result {1 {compare tt_025C_1v80: 1 of 2 cells done, 1 refused} {cannot read */sky130_fd_sc_hd__ebufn_8.cap} 1}

test command-5 {a garbled leakage record fails} -setup {
    set folder [lib_small_build lib_compare]
    set path [file join $folder meas $lib_corner sky130_fd_sc_hd__ebufn_8.leak]
    roleak::write_file $path [string range [roleak::read_file $path] 0 400]
} -body {
    list [catch {lib_quiet {roleak::cmd::compare $lib_corner $lib_cells}} message] $message \
        [lib_refusal sky130_fd_sc_hd__ebufn_8] [file exists [file join $folder meas $lib_corner sky130_fd_sc_hd__nand2_1.cmp]]
} -match glob -result {1 {compare tt_025C_1v80: 1 of 2 cells done, 1 refused} {*sky130_fd_sc_hd__ebufn_8.leak: *} 1}

test command-6 {a state without its power fails} -setup {
    set folder [lib_small_build lib_compare]
    lib_edit [file join $folder meas $lib_corner sky130_fd_sc_hd__ebufn_8.leak] {
        dict set record states [lmap state [dict get $record states] {dict remove $state power}]
    }
} -body {
    list [catch {lib_quiet {roleak::cmd::compare $lib_corner $lib_cells}} message] $message \
        [lib_refusal sky130_fd_sc_hd__ebufn_8] [file exists [file join $folder meas $lib_corner sky130_fd_sc_hd__nand2_1.cmp]]
} -match glob -result {1 {compare tt_025C_1v80: 1 of 2 cells done, 1 refused} {*sky130_fd_sc_hd__ebufn_8.leak: a state has no power} 1}

test command-7 {a record of another cell fails} -setup {
    set folder [lib_small_build lib_compare]
    lib_edit [file join $folder meas $lib_corner sky130_fd_sc_hd__ebufn_8.leak] {
        dict set record cell sky130_fd_sc_hd__nand2_1
    }
} -body {
    list [catch {lib_quiet {roleak::cmd::compare $lib_corner $lib_cells}} message] $message \
        [lib_refusal sky130_fd_sc_hd__ebufn_8] [file exists [file join $folder meas $lib_corner sky130_fd_sc_hd__nand2_1.cmp]]
} -match glob -result {1 {compare tt_025C_1v80: 1 of 2 cells done, 1 refused} {*ebufn_8.leak: holds sky130_fd_sc_hd__nand2_1, not sky130_fd_sc_hd__ebufn_8} 1}

test command-8 {a copy of a good record whose VPWR current was edited to 9.99 mA is refused and named} -setup {
    set folder [lib_small_build lib_compare]
    lib_edit [file join $folder meas $lib_corner sky130_fd_sc_hd__nand2_1.leak] {
        set state [lindex [dict get $record states] 0]
        dict set state currents VPWR 9.99e-3
        dict set record states [lreplace [dict get $record states] 0 0 $state]
    }
} -body {
    list [catch {lib_quiet {roleak::cmd::compare $lib_corner $lib_cells}} message] $message \
        [lib_refusal sky130_fd_sc_hd__nand2_1] [file exists [file join $folder meas $lib_corner sky130_fd_sc_hd__ebufn_8.cmp]]
} -match glob -result {1 {compare tt_025C_1v80: 1 of 2 cells done, 1 refused} {*/meas/tt_025C_1v80/sky130_fd_sc_hd__nand2_1.leak: state 0 (!A&!B) has power 1.5e-12 W, but V times I over its supplies gives 0.0179820000014 W} 1}

test command-histograms {the report's header and both histogram captions name one revision} -setup {
    set folder [lib_small_build lib_compare_histograms]
} -body {
    lib_quiet {roleak::cmd::compare $lib_corner $lib_cells}
    set markdown [roleak::read_file [file join $folder reports kit_comparison_$lib_corner.md]]
    regexp {\) from (.*?) and the leakage sessions} $markdown -> header
    set captions [regexp -all -inline {Drawn by gnuplot from `[^`]+` at ([^,]+), the run} $markdown]
    set table [lrange [split [lindex [regexp -inline {### By cell\n\n(.*?)\n\n} $markdown] 1] \n] 2 end]
    set sums {}
    foreach column {2 3} {
        lappend sums [tcl::mathop::+ {*}[lmap row $table {string trim [lindex [split $row |] $column]}]]
    }
    list [llength $captions] [expr {[lindex $captions 1] eq $header}] [expr {[lindex $captions 3] eq $header}] \
        [expr {[lindex $captions 5] eq $header}] \
        [file exists [file join $folder reports histograms kit_comparison_${lib_corner}_class.png]] $sums
} -result {6 1 1 1 1 {4 4}}

cleanupTests
