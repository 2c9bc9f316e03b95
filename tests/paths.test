# Path cross-check against write_path_spice

source [file join [file dirname [file normalize [info script]]] common.tcl]

set inverter [dict create name cell_inv inputs {A} outputs {Y} \
    pins {A {direction input} Y {direction output function !A}}]
set gate [dict create name cell_nand inputs {A B} outputs {Y} \
    pins {A {direction input} B {direction input} Y {direction output function !(A&B)}}]
set bindings [dict create \
    cell_inv {ports {A VGND VNB VPB VPWR Y} supplies {VPWR 1.8 VPB 1.8 VGND 0.0 VNB 0.0}} \
    cell_nand {ports {A B VGND VNB VPB VPWR Y} supplies {VPWR 1.8 VPB 1.8 VGND 0.0 VNB 0.0}}]

# A path as write_path_spice writes it, with the supply levels given
proc written {{vpwr 1.800} {order {u2/A u2/B u2/VGND u2/VNB u2/VPB u2/VPWR u2/Y}}} {
    return [join [list \
        "v1 path_in 0 pwl(" "+0.000e+00 1.800e+00" "+)" \
        "xstage2 u1/A u1/Y u2/A stage2" \
        ".subckt stage2 u1/A u1/Y u2/A" \
        "xu1 u1/A u1/VGND u1/VNB u1/VPB u1/VPWR u1/Y cell_inv" \
        "v1 u1/VGND 0 0.000" "v2 u1/VNB 0 0.000" "v3 u1/VPB 0 1.800" "v4 u1/VPWR 0 $vpwr" \
        ".ends" ".subckt stage3 u2/A u2/Y path_out" \
        "xu2 $order cell_nand" \
        "v1 u2/B 0 1.800" "v2 u2/VGND 0 0.000" "v3 u2/VNB 0 0.000" "v4 u2/VPB 0 1.800" \
        "v5 u2/VPWR 0 1.800" ".ends"] \n]
}
set stages [dict get [roleak::paths::chain [list $inverter $gate]] stages]
proc judged {text {binding {}}} {
    if {$binding eq ""} {
        set binding $::bindings
    }
    set parsed [roleak::paths::parse_spice $text {cell_inv cell_nand} test]
    roleak::paths::compare $::stages $parsed $binding
}

# Chain
test chain-wiring {the chain drives each cell's first input from the one before} -body {
    set verilog [dict get [roleak::paths::chain [list $inverter $gate]] verilog]
    list [regexp {cell_inv u1 \(\.A\(path_in\), \.Y\(u1_Y\)\)} $verilog] \
        [regexp {cell_nand u2 \(\.A\(u1_Y\), \.B\(u2_B\), \.Y\(path_out\)\)} $verilog] \
        [regexp {input u2_B;} $verilog]
} -result {1 1 1}

test chain-empty {a chain of no cells is an error} -body {
    roleak::paths::chain {}
} -returnCodes error -result {a path needs at least one cell}

# Subckt file for sta
test split-body {the port line stays whole and the devices go to the body} -body {
    set parts [roleak::paths::split_netlist c ".subckt c A B\n+ Y\nX0 A B Y b m w=1 l=2\n.ends\n"]
    list [dict get $parts header] [string trim [dict get $parts body]]
} -result {{.subckt c A B Y} {X0 A B Y b m w=1 l=2}}

test split-missing {a netlist without the cell's subckt is an error} -body {
    roleak::paths::split_netlist c ".subckt d A\n.ends\n"
} -returnCodes error -result {c: its netlist holds no .subckt c}

test split-no-ends {a subckt without .ends is an error} -body {
    roleak::paths::split_netlist c ".subckt c A\nX0 A A A A m\n"
} -returnCodes error -result {c: .subckt c has no .ends}

# Port order and supplies
test compare-match {a path written in the binding's order passes} -body {
    judged [written]
} -result {}

test compare-swapped-binding {two ports exchanged in a copy of the binding fail} -body {
    set copy $bindings
    dict set copy cell_nand ports {B A VGND VNB VPB VPWR Y}
    llength [judged [written] $copy]
} -result 1

test compare-swapped-written {two ports exchanged in the written line fail} -body {
    judged [written 1.800 {u2/A u2/B u2/VGND u2/VNB u2/VPWR u2/VPB u2/Y}]
} -result {{u2 (cell_nand): written port order A B VGND VNB VPWR VPB Y, deck writer's binding A B VGND VNB VPB VPWR Y}}

test compare-volts-inside {a supply 0.9 uV off its bound level passes} -body {
    judged [written 1.8000009]
} -result {}

test compare-volts-past {a supply 1.1 uV off its bound level fails} -body {
    judged [written 1.8000011]
} -result {{u1 (cell_inv): VPWR written at 1.8000011 V, bound at 1.8 V}}

test compare-missing-instance {a stage with no instance line fails} -body {
    judged [string map {"xu2 " "* xu2 "} [written]]
} -result {{u2 (cell_nand): no instance line in the written path}}

test compare-missing-supply {a supply without a source fails} -body {
    judged [string map {"v4 u1/VPWR 0 1.800" ""} [written]]
} -result {{u1 (cell_inv): no supply source on VPWR, bound at 1.8 V}}

test parse-garbled {a supply source whose value is not a number is an error} -body {
    judged [written 1.8V]
} -returnCodes error -result {test: source on u1/VPWR has the value "1.8V"}

test parse-twice {an instance written twice is an error} -body {
    judged "[written]\nxu1 a b cell_inv"
} -returnCodes error -result {test: instance u1 is written twice}

# Levels along the chain and the solved operating point
test levels-chain {the path input at 1 gives the inverter 0 and the NAND 1} -body {
    roleak::paths::levels $stages [list $inverter $gate] [written] 1.8
} -result {u1/y 0 u2/y 1}

test levels-no-source {a path without its pwl source is an error} -body {
    roleak::paths::levels $stages [list $inverter $gate] [string map {pwl dc} [written]] 1.8
} -returnCodes error -result {the written path has no pwl source on path_in}

test settled-band {a stage output 0.17 V off its rail passes and 0.19 V fails, on both rails} -body {
    set expected {u1/y 0 u2/y 1}
    list [roleak::paths::settled $expected "\tu1/y 0.17\n\tu2/y 1.63\n" 1.8] \
        [llength [roleak::paths::settled $expected "\tu1/y 0.19\n\tu2/y 1.63\n" 1.8]] \
        [llength [roleak::paths::settled $expected "\tu1/y 0.17\n\tu2/y 1.61\n" 1.8]]
} -result {{} 1 1}

test settled-missing {a stage output that ngspice did not print fails} -body {
    roleak::paths::settled {u1/y 0} "\tother 0.0\n" 1.8
} -result {{u1/y: ngspice printed no voltage}}

# The stage on kit cells, through sta and ngspice
set realCells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__ebufn_8}
kit_build paths $realCells

test stage-kit {write_path_spice through three kit cells matches the binding and settles} -body {
    quietly {roleak::cmd::paths tt_025C_1v80 $realCells}
    puts $::quiet_output
    set log [roleak::read_file [file join [roleak::paths::folder tt_025C_1v80] ngspice.log]]
    list [regexp {3 instance lines match} $::quiet_output] [regexp {settles the written path's 3} $::quiet_output] \
        [regexp {analysis at TEMP = 25\.0+ } $log]
} -result {1 1 1}

test simulate-temperature {a written path solved at another temperature than the corner's fails} -body {
    set folder [roleak::paths::folder tt_025C_1v80]
    roleak::paths::simulate $folder [file join $folder path_1.sp] 100
} -returnCodes error -match glob -result {ngspice solved the written path at 25.000000 C, not 100 C (log *ngspice.log)}

test stage-kit-swapped {the written kit path against a binding with A and TE_B exchanged fails} -body {
    set folder [roleak::paths::folder tt_025C_1v80]
    set views [lmap cell $realCells {roleak::view tt_025C_1v80 $cell}]
    set copy {}
    foreach cell $realCells {
        lassign [roleak::deck::bind tt_025C_1v80 $cell] view bound ports
        dict set copy $cell [dict create ports $ports supplies $bound]
    }
    dict set copy sky130_fd_sc_hd__ebufn_8 ports {TE_B A VGND VNB VPB VPWR Z}
    set parsed [roleak::paths::parse_spice [roleak::read_file [file join $folder path_1.sp]] $realCells path]
    roleak::paths::compare [dict get [roleak::paths::chain $views] stages] $parsed $copy
} -result {{u3 (sky130_fd_sc_hd__ebufn_8): written port order A TE_B VGND VNB VPB VPWR Z, deck writer's binding TE_B A VGND VNB VPB VPWR Z}}

test fault-binding-swap {a copy whose deck writer exchanges ebufn_8's A and TE_B fails the check} -setup {
    set copy [scratch paths_fault_copy]
    foreach part {bin tcl sta config decks} {
        file copy [file join $home $part] [file join $copy $part]
    }
    exec patch -p1 -s -d $copy -i [file join $home tests faults binding_port_swap.patch]
} -body {
    catch {exec [info nameofexecutable] [file join $copy bin roleak] paths -corner tt_025C_1v80 {*}$realCells} message
    set message
} -match glob -result {*roleak: path cross-check failed at tt_025C_1v80:
u3 (sky130_fd_sc_hd__ebufn_8): written port order A TE_B VGND VNB VPB VPWR Z, deck writer's binding TE_B A VGND VNB VPB VPWR Z*}

unset ::env(ROLEAK_BUILD)
cleanupTests
