# Library-wide runs: odd cells, refusals and the QA summary

source [file join [file dirname [file normalize [info script]]] common.tcl]

set corner tt_025C_1v80
set inverter sky130_fd_sc_hd__inv_1
set tie sky130_fd_sc_hd__conb_1
set kapwr sky130_fd_sc_hd__lpflow_clkbufkapwr_1
set pair {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}
set folder [kit_build library [concat $pair [list $tie $kapwr sky130_fd_sc_hd__buf_1]] $corner]
set ::roleak::report::reports [file join $folder reports]

# Run a stage and keep its answer, what it printed and the records it left
proc stage {kind cells} {
    set code [catch {quietly {roleak::cmd::$kind $::corner $cells}} message]
    set written [lmap cell $cells {
        set both [expr {[file exists [roleak::record_path $kind $::corner $cell]]
                        && [file exists [roleak::record_path $kind $::corner $cell kit]]}]
        if {!$both} { continue }
        set cell
    }]
    list $code $message $written
}

proc refusal {cell} {
    if {[regexp -line "refused [string map {. \\.} $cell]: (.*)$" $::quiet_output -> reason]} {
        return $reason
    }
    return ""
}

# Refusals
test middle-fails {of three cells the middle one fails, is not solved again, the other two are written and the stage fails} -setup {
    set path [roleak::netlists::path sky130_fd_sc_hd__nand2_1]
    set saved [roleak::read_file $path]
    roleak::write_file $path [string map {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_nothing} $saved]
} -body {
    lassign [stage leakage $pair] code message written
    list $code $message $written [refusal sky130_fd_sc_hd__nand2_1] \
        [file exists [roleak::record_path leakage $corner sky130_fd_sc_hd__nand2_1]] \
        [file exists [roleak::record_path leakage $corner sky130_fd_sc_hd__nand2_1 kit]] \
        [file exists [roleak::build decks $corner sky130_fd_sc_hd__nand2_1 leakage_abstol_1e-18.sp]]
} -cleanup {
    roleak::write_file $path $saved
} -match glob -result {1 {leakage tt_025C_1v80: 2 of 3 cells done, 1 refused} {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor2_1} {on the layout netlist with gmin 1e-18, abstol 1e-16, reltol 1e-6, vntol 1e-5: */models/tt_025C_1v80.spice defines no subckt sky130_fd_pr__nfet_nothing} 0 0 0}

test unmapped-supply {a cell whose supply the header does not map is refused and names the pin} -setup {
    set path [roleak::build views $corner header.dict]
    set saved [roleak::read_file $path]
    set header [roleak::load_record $path]
    dict unset header voltage_map KAPWR
    roleak::save_record $path $header
} -body {
    lassign [stage leakage [list $inverter $kapwr]] code message written
    list $code $message $written [refusal $kapwr]
} -cleanup {
    roleak::write_file $path $saved
} -result {1 {leakage tt_025C_1v80: 1 of 2 cells done, 1 refused} sky130_fd_sc_hd__inv_1 {on the layout netlist with gmin 1e-18, abstol 1e-16, reltol 1e-6, vntol 1e-5: sky130_fd_sc_hd__lpflow_clkbufkapwr_1: pg_pin KAPWR (voltage_name KAPWR) has no voltage_map in the header of sky130_fd_sc_hd__tt_025C_1v80}}

test kapwr-bound {a cell with KAPWR is bound like the others and its power counts KAPWR} -body {
    lassign [stage leakage [list $kapwr]] code message written
    set record [roleak::load_record [roleak::record_path leakage $corner $kapwr]]
    set state [lindex [dict get $record states] 0]
    set parts [dict get $state parts]
    list $code $written [lsort [dict keys [dict get $record supplies]]] \
        [expr {abs([tcl::mathop::+ {*}[dict values $parts]] - [dict get $state power]) <= 1e-9 * [dict get $state power]}] \
        [expr {[dict get $parts KAPWR] > 0}]
} -result {0 sky130_fd_sc_hd__lpflow_clkbufkapwr_1 {KAPWR VGND VNB VPB VPWR} 1 1}

# Solver settings
test first-solve-wide {nand4_2 and a211oi_4, which once needed a tighter abstol and a smaller gmin, pass with the first setting} -body {
    set cells {sky130_fd_sc_hd__nand4_2 sky130_fd_sc_hd__a211oi_4}
    quietly {
        roleak::cmd::views $corner $cells
        roleak::cmd::models $corner [concat $cells [list $inverter $tie $kapwr sky130_fd_sc_hd__buf_1]]
        roleak::cmd::netlists $corner $cells
    }
    lassign [stage leakage $cells] code message written
    list $code $written [lmap cell $cells {
        list [dict get [roleak::load_record [roleak::record_path leakage $corner $cell]] solve] \
            [dict get [roleak::load_record [roleak::record_path leakage $corner $cell kit]] solve]
    }]
} -result {0 {sky130_fd_sc_hd__nand4_2 sky130_fd_sc_hd__a211oi_4} {{{} {}} {{} {}}}}

test second-solve {nand3_4 fails the first two settings on the layout netlist, abstol 1e-18 answers it and its record says so} -body {
    set cells {sky130_fd_sc_hd__nand3_4}
    quietly {
        roleak::cmd::views $corner $cells
        roleak::cmd::netlists $corner $cells
    }
    roleak::cost::begin leakage $corner
    lassign [stage leakage $cells] code message written
    set rows $roleak::cost::rows
    list $code $written [dict get [roleak::load_record [roleak::record_path leakage $corner sky130_fd_sc_hd__nand3_4]] solve] \
        [dict get $rows default failed] [dict get $rows reltol_1e-5 failed] [dict get $rows abstol_1e-18 answered] \
        [regexp {sky130_fd_sc_hd__nand3_4 on the layout netlist with gmin 1e-18, abstol 1e-18, reltol 1e-6, vntol 1e-5} $::quiet_output]
} -result {0 sky130_fd_sc_hd__nand3_4 {abstol 1e-18} 1 1 1 1}

# A cell with no input
test tie-one-state {conb_1 has one state, its outputs are held to their functions and, drawing no current, it is refused} -body {
    set session [roleak::deck::leakage $corner $tie]
    lassign [stage leakage [list $tie]] code message written
    list [llength [dict get $session states]] [dict get [lindex [dict get $session states] 0] expect] \
        $code $written [refusal $tie]
} -result {1 {HI 1 LO 0} 1 {} {on the layout netlist with gmin 1e-18, abstol 1e-16, reltol 1e-6, vntol 1e-5: sky130_fd_sc_hd__conb_1 state 0 () in */leakage.sp: no supply draws any current, so the netlist gives this state no leakage path}} -match glob

test tie-no-pin {a cell with no pin to measure gets a capacitance record without pins} -body {
    lassign [stage capacitance [list $tie]] code message written
    list $code $written [dict get [roleak::load_record [roleak::record_path capacitance $corner $tie]] pins]
} -result {0 sky130_fd_sc_hd__conb_1 {}}

test tie-wrong-function {a tie output whose function says otherwise is refused} -setup {
    set path [roleak::build views $corner $tie.dict]
    set saved [roleak::read_file $path]
    set view [roleak::load_record $path]
    dict set view pins HI function 0
    roleak::save_record $path $view
} -body {
    lassign [stage leakage [list $tie]] code message written
    list $code $written [refusal $tie]
} -cleanup {
    roleak::write_file $path $saved
} -match glob -result {1 {} {*output HI is at 1.8* V, more than 10% of the swing from 0.0 V*}}

# A cell built of kit cells, made up here: two inv_1 in a row
set twin sky130_fd_sc_hd__roleak_buf2
apply {{twin corner} {
    set path [roleak::kit::path spice]
    set netlists [roleak::kit::netlists]
    set text [list ".subckt $twin A VGND VNB VPB VPWR X" \
                  "X1 A VGND VNB VPB VPWR mid sky130_fd_sc_hd__inv_1" \
                  "X2 mid VGND VNB VPB VPWR X sky130_fd_sc_hd__inv_1" ".ends"]
    dict set netlists $twin [dict create ports {A VGND VNB VPB VPWR X} line 0 text $text \
        instances {{X1 sky130_fd_sc_hd__inv_1 2} {X2 sky130_fd_sc_hd__inv_1 3}} others {}]
    set ::roleak::kit::cache(spice,$path) $netlists
    set view [roleak::load_record [roleak::build views $corner sky130_fd_sc_hd__buf_1.dict]]
    dict set view name $twin
    dict set view devices [dict get [roleak::kit::subckt $twin] devices]
    roleak::save_record [roleak::build views $corner $twin.dict] $view
}} $twin $corner

test hierarchy-netlist {the made-up cell's netlist holds its own block and its child with geometry} -body {
    set written [quietly {roleak::netlists::write $twin}]
    set path [roleak::netlists::path $twin]
    list [roleak::models::defined $path] [dict get $written devices] \
        [regexp -all {ad=} [roleak::models::block [roleak::read_file $path] sky130_fd_sc_hd__inv_1]]
} -result {{sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__roleak_buf2} 4 2}

test hierarchy-simulated {the made-up cell is simulated with its child and draws both inverters' leakage} -body {
    lassign [stage leakage [list $twin $inverter]] code message written
    set parent [roleak::load_record [roleak::record_path leakage $corner $twin]]
    set child [roleak::load_record [roleak::record_path leakage $corner $inverter]]
    set both [tcl::mathop::+ {*}[lmap state [dict get $child states] {dict get $state power}]]
    set worst 0.0
    foreach state [dict get $parent states] {
        set worst [expr {max($worst, abs([dict get $state power] - $both) / $both)}]
        puts "library: $twin [dict get $state when] [format %.6e [dict get $state power]] W,\
            inv_1 A=0 plus A=1 [format %.6e $both] W"
    }
    list $code $written [expr {$worst <= 1e-4}]
} -result {0 {sky130_fd_sc_hd__roleak_buf2 sky130_fd_sc_hd__inv_1} 1}

# QA summary parts
test bands-edges {kit medians on and just past each band edge} -body {
    roleak::library_qa::banded {0.10 0.1000001 0.25 0.2500001 0.5 1.0 1.0000001}
} -result {1 2 2 1 1}

test bands-garbled {a median that is no number fails} -body {
    roleak::library_qa::banded {0.1 x}
} -returnCodes error -result {kit median x is not a number}

proc result_of {cell errors} {
    dict create cell $cell states [lmap error $errors {dict create when A error $error measured 1 shipped 1}]
}

test worst-order {the largest absolute error comes first whichever cell holds it} -body {
    set a [result_of cell_a {0.5 -2.0}]
    set b [result_of cell_b {1.5 -0.1}]
    list [lmap row [roleak::library_qa::worst [list $a $b] 3] {list [dict get $row cell] [dict get $row error]}] \
         [lmap row [roleak::library_qa::worst [list $b $a] 3] {list [dict get $row cell] [dict get $row error]}]
} -result {{{cell_a -2.0} {cell_b 1.5} {cell_a 0.5}} {{cell_a -2.0} {cell_b 1.5} {cell_a 0.5}}}

test qa-cells {the corner's cells with a function, no state and shipped leakage} -body {
    set cells [roleak::library_qa::cells $corner]
    list [llength $cells] [expr {$tie in $cells}] [expr {"sky130_fd_sc_hd__dfxtp_1" in $cells}] \
        [expr {"sky130_fd_sc_hd__diode_2" in $cells}]
} -result {347 1 0 0}

test qa-run {a QA run of named cells writes its summary under build, lists what it cannot take and fails} -setup {
    set saved $::roleak::report::reports
    set ::roleak::report::reports [file join $folder committed]
} -cleanup {
    set ::roleak::report::reports $saved
} -body {
    set code [catch {quietly {roleak::cmd::library-qa $corner [list $inverter sky130_fd_sc_hd__nocell_1 $tie]}} message]
    set summary [roleak::read_file [roleak::build reports library_qa_$corner.md]]
    list $code $message [regexp {\| compared \| 1 \|} $summary] \
        [regexp {\| sky130_fd_sc_hd__nocell_1 \| views \| [^|]*has no cell sky130_fd_sc_hd__nocell_1 \|} $summary] \
        [regexp {\| sky130_fd_sc_hd__conb_1 \| leakage \| [^|]*no supply draws any current} $summary] \
        [regexp {on the 3 cells named, not the whole corner} $summary] \
        [file exists [file join $folder committed library_qa_$corner.md]]
} -result {1 {library-qa tt_025C_1v80: 2 of 3 cells refused} 1 1 1 1 0}

cleanupTests
