# Deck writer

source [file join [file dirname [file normalize [info script]]] common.tcl]

set corner tt_025C_1v80
set ebufn sky130_fd_sc_hd__ebufn_8
set folder [kit_build deck [list $ebufn]]

proc deck_text {session} {
    roleak::read_file [dict get $session deck]
}

# Templates
test fill-unfilled {a template with a placeholder left fails} -body {
    roleak::deck::fill leakage {@CELL@ inv}
} -returnCodes error -match glob -result {*leakage.sp: placeholder @CORNER@ is not filled}

test fill-last {a template missing only its end marker fails} -body {
    roleak::deck::fill leakage {@CELL@ c @CORNER@ k @GMIN@ 1 @ABSTOL@ 1 @RELTOL@ 1 @VNTOL@ 1 @ITL1@ 1 @GMINSTEPS@ 1 @SRCSTEPS@ 1 @MODELS@ m @TEMPERATURE@ 25 @POINT@ p
        @SUPPLIES@ s @INPUTS@ i @INSTANCE@ x @STATES@ op}
} -returnCodes error -match glob -result {*placeholder @END@ is not filled}

test fill-missing-template {a template that does not exist fails} -body {
    roleak::deck::fill no_such_deck {}
} -returnCodes error -match glob -result {cannot read */decks/no_such_deck.sp}

# Device prints of the mechanism split
test mechanism-prints {each nfet prints in the ground frame and each pfet in the power frame, one print a device} -body {
    set session [roleak::deck::leakage $corner $ebufn mechanism 1 name leakage_mechanism]
    set text [deck_text $session]
    set devices [dict get $session devices]
    set nfets [llength [lsearch -all -index 5 $devices nfet]]
    set pfets [llength [lsearch -all -index 5 $devices pfet]]
    set blocks [regexp -all -inline {echo roleak-(ground|power) 0\n[^\n]*\n((?:print @m[^\n]*\n)*)} $text]
    set printed [lmap {all frame lines} $blocks {list $frame [regexp -all {print @m} $lines]}]
    list [expr {$nfets + $pfets == [llength $devices]}] [expr {$nfets > 0 && $pfets > 0}] \
        [string equal $printed [list [list ground $nfets] [list power $pfets]]] \
        [regexp -line {^print @m\.xcell\.x\S+\.msky130_fd_pr__nfet_01v8\[id\] .*\[vth\]$} $text]
} -result {1 1 1 1}

test mechanism-names {the names of each frame follow the devices, twelve values a device} -body {
    set names [roleak::deck::device_names {
        {name X1 type pfet prefix @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt}
        {name R0 type other prefix ""}
        {name X0 type nfet prefix @m.xcell.x0.msky130_fd_pr__nfet_01v8}}]
    list [llength [dict get $names ground]] [lindex [dict get $names ground] 0] \
        [llength [dict get $names power]] [lindex [dict get $names power] end]
} -result {12 {@m.xcell.x0.msky130_fd_pr__nfet_01v8[id]} 12 {@m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[vth]}}

test mechanism-kit-models {the split with the kit's whole library fails} -body {
    roleak::deck::leakage $corner $ebufn mechanism 1 models kit name leakage_kit_models
} -returnCodes error -result {the mechanism split needs the run-time models, not kit}

# BSIM4 instances and gate current of a model file
proc model_file {text} {
    roleak::write_file [file join [scratch deck_models] models.spice] $text
}

test instances-one {the single M line of each device subckt is named in lower case} -body {
    roleak::models::instances [model_file ".subckt dev_a d g s b\nMdev_a d g s b nmod l=1 w=1\n.ends\n"] dev_a
} -result {dev_a mdev_a}

test instances-two {a device subckt with two M lines fails} -body {
    roleak::models::instances [model_file ".subckt dev_a d g s b\nm1 d g s b nmod\nm2 d g s b nmod\n.ends\n"] dev_a
} -returnCodes error -match glob -result {*models.spice: subckt dev_a holds 2 M lines, not the one whose currents the mechanism split reads}

test instances-missing {a device that the file does not define fails} -body {
    roleak::models::instances [model_file ".subckt dev_a d g s b\nm1 d g s b nmod\n.ends\n"] dev_b
} -returnCodes error -match glob -result {*models.spice defines no subckt dev_b}

test gate-none {cards that set igcmod and igbmod to 0, or leave them out, give no gate current} -body {
    roleak::models::gate_current [model_file ".model n.0 nmos level = 54\n+ igcmod = 0 igbmod = 0.0\n.model p.0 pmos level = 54\n"]
} -result {cards 2 modelled {}}

test gate-modelled {a card that sets igbmod is named} -body {
    roleak::models::gate_current [model_file ".model n.0 nmos level = 54\n+ igcmod = 0 igbmod = 1\n.model p.0 pmos level = 54 igcmod=0\n"]
} -result {cards 2 modelled n.0}

test gate-garbled {a card whose igcmod cannot be read fails} -body {
    roleak::models::gate_current [model_file ".model n.0 nmos level = 54\n+ igcmod = x\n"]
} -returnCodes error -match glob -result {*models.spice: cannot read igcmod of model card n.0}

test gate-no-cards {a file without a model card fails} -body {
    roleak::models::gate_current [model_file "* nothing\n"]
} -returnCodes error -match glob -result {*models.spice holds no .model card}

# Leakage deck
test leakage-options {the leakage deck sets gmin 1e-18, vntol 10 uV and the Newton bound, and switches off the transient fallback} -body {
    set text [deck_text [roleak::deck::leakage $corner $ebufn]]
    list [regexp -line {^\.option gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-5 itl1=5000$} $text] \
        [regexp -line {^optran 1 1 1 0 0 0$} $text] [regexp -line {^rusage totiter$} $text] [regexp -line {^\.include models\.spice$} $text]
} -result {1 1 1 1}

test one-thread {every deck holds ngspice to one OpenMP thread} -body {
    set texts [list [deck_text [roleak::deck::leakage $corner $ebufn]] \
                   [deck_text [roleak::deck::capacitance $corner $ebufn pin A]] \
                   [deck_text [roleak::deck::ac_capacitance $corner $ebufn A {TE_B 0}]]]
    lmap text $texts {regexp -line {^\.option num_threads=1$} $text}
} -result {1 1 1}

test leakage-frames {each state is solved in the ground and the power frame} -body {
    set session [roleak::deck::leakage $corner $ebufn]
    set text [deck_text $session]
    list [llength [dict get $session states]] [regexp -all -line {^alter VREF dc=0$} $text] \
        [regexp -all -line {^alter VREF dc=-1\.8$} $text] [regexp -all -line {^destroy all$} $text]
} -result {4 4 4 8}

test leakage-gmin {the gmin option reaches the deck} -body {
    set session [roleak::deck::leakage $corner $ebufn gmin 1e-21 name leakage_gmin]
    list [dict get $session gmin] [regexp -line {^\.option gmin=1e-21 } [deck_text $session]] \
        [file tail [dict get $session deck]]
} -result {1e-21 1 leakage_gmin.sp}

test leakage-subset {a subset of the states gets a deck of its own} -body {
    set states [lrange [roleak::logic::states [roleak::view $corner $ebufn]] 3 3]
    set session [roleak::deck::leakage $corner $ebufn states $states name one]
    list [llength [dict get $session states]] [regexp -all {echo roleak-ground} [deck_text $session]]
} -result {1 1}

test leakage-files {the runtime deck names its model file and the layout netlist} -body {
    set files [dict get [roleak::deck::leakage $corner $ebufn] files]
    list [dict keys $files] [file tail [dict get $files cell.spice]] \
        [regexp {ad=\S+ as=\S+ pd=\S+ ps=\S+} [roleak::read_file [dict get $files cell.spice]]]
} -result {{models.spice cell.spice} layout.spice 1}

test leakage-point {a point's deck takes its parameter file and the shared device file} -body {
    quietly {roleak::cmd::models $corner [list $ebufn]}
    set session [roleak::deck::leakage $corner $ebufn point {sw_polycd 6.3e-09} name leakage_point]
    set text [deck_text $session]
    set params [roleak::read_file [dict get [dict get $session files] params.spice]]
    list [lsort [dict keys [dict get $session files]]] [regexp -line {^\.include params\.spice$} $text] \
        [regexp -line {^\* sw_polycd = 6\.3e-09$} $text] [regexp -line {^\.param sw_polycd = 6\.3e-09$} $params]
} -result {{cell.spice devices.spice params.spice} 1 1 1}

test capacitance-point {a capacitance deck at a parameter point fails} -body {
    roleak::deck::capacitance $corner $ebufn pin A point {sw_polycd 6.3e-09}
} -returnCodes error -result {capacitance is measured at the nominal point only}

test leakage-kit-netlist {the kit netlist gets decks and a subckt of its own} -body {
    set session [roleak::deck::leakage $corner $ebufn netlist kit]
    set files [dict get $session files]
    list [file tail [dict get $session deck]] [file tail [dict get $files cell.spice]] \
        [regexp {ad=} [roleak::read_file [dict get $files cell.spice]]]
} -result {kit_leakage.sp kit.spice 0}

test leakage-no-netlist {a deck without its layout netlist fails} -body {
    file rename [roleak::netlists::path $ebufn] [roleak::netlists::path $ebufn].away
    roleak::deck::leakage $corner $ebufn
} -cleanup {
    file rename [roleak::netlists::path $ebufn].away [roleak::netlists::path $ebufn]
} -returnCodes error -match glob -result {*netlists/sky130_fd_sc_hd__ebufn_8.spice is missing: run roleak netlists first}

test leakage-kit {the kit variant reads the whole library in place} -body {
    set session [roleak::deck::leakage $corner $ebufn models kit name leakage_kit]
    list [dict keys [dict get $session files]] \
        [regexp -line {^\.lib ".*/libs\.tech/combined/sky130\.lib\.spice" tt$} [deck_text $session]]
} -result {cell.spice 1}

test leakage-models-kind {an unknown kind of models fails} -body {
    roleak::deck::leakage $corner $ebufn models other
} -returnCodes error -result {models must be runtime or kit, not other}

test leakage-no-models {a deck without its run-time model file fails} -body {
    file rename [roleak::models::path $corner] [roleak::models::path $corner].away
    roleak::deck::leakage $corner $ebufn
} -cleanup {
    file rename [roleak::models::path $corner].away [roleak::models::path $corner]
} -returnCodes error -match glob -result {*models/tt_025C_1v80.spice is missing: run roleak models first}

# Supplies and ports
test supplies-missing {a cell without a VGND port fails} -body {
    set view [roleak::view $corner $ebufn]
    dict set view ports [lsearch -all -inline -not -exact [dict get $view ports] VGND]
    roleak::deck::supplies [roleak::header $corner] $view
} -returnCodes error -result {sky130_fd_sc_hd__ebufn_8 has no supply port VGND}

test supplies-unmapped {a supply without a voltage_map entry fails and names the cell and pin} -body {
    set header [roleak::header $corner]
    dict unset header voltage_map VNB
    roleak::deck::supplies $header [roleak::view $corner $ebufn]
} -returnCodes error -result {sky130_fd_sc_hd__ebufn_8: pg_pin VNB (voltage_name VNB) has no voltage_map in the header of sky130_fd_sc_hd__tt_025C_1v80}

test supplies-voltage-name {a supply is mapped by its pg_pin's voltage_name} -body {
    set header [roleak::header $corner]
    dict set header voltage_map KAPWR 1.8
    set view [roleak::view $corner $ebufn]
    dict lappend view ports KAPWR
    dict set view pg_pins KAPWR {voltage_name KAPWR pg_type backup_power}
    roleak::deck::supplies $header $view
} -result {VPWR 1.8 VPB 1.8 VGND 0.0 VNB 0.0 KAPWR 1.8}

test supplies-third-level {a supply at neither 0 V nor VPWR's voltage fails} -body {
    set header [roleak::header $corner]
    dict set header voltage_map LOWLVPWR 1.2
    set view [roleak::view $corner $ebufn]
    dict lappend view ports LOWLVPWR
    dict set view pg_pins LOWLVPWR {voltage_name LOWLVPWR pg_type primary_power}
    roleak::deck::supplies $header $view
} -returnCodes error -result {sky130_fd_sc_hd__ebufn_8: pg_pin LOWLVPWR is at 1.2 V, neither 0 V nor VPWR's 1.8 V}

test supplies-no-vnb {a cell whose pg_pins hold no VNB binds the others} -body {
    set view [roleak::view $corner $ebufn]
    dict set view ports [lsearch -all -inline -not -exact [dict get $view ports] VNB]
    dict unset view pg_pins VNB
    roleak::deck::supplies [roleak::header $corner] $view
} -result {VPWR 1.8 VPB 1.8 VGND 0.0}

test ports-unknown {a port that is neither supply nor pin fails} -body {
    set view [roleak::view $corner $ebufn]
    set bound [roleak::deck::supplies [roleak::header $corner] $view]
    dict lappend view ports EXTRA
    roleak::deck::ports $view $bound
} -returnCodes error -result {sky130_fd_sc_hd__ebufn_8: port EXTRA is neither a supply nor a pin of the view}

# Capacitance samples and decks
test samples-three-state {inputs against every side state, Z only where its driver is off} -body {
    lmap sample [roleak::deck::samples [roleak::view $corner $ebufn]] {
        list [dict get $sample pin] [dict get $sample side]
    }
} -result {{A {TE_B 0}} {A {TE_B 1}} {TE_B {A 0}} {TE_B {A 1}} {Z {A 0 TE_B 1}} {Z {A 1 TE_B 1}}}

test capacitance-pin {a capacitance deck holds the side states of one pin and saves only its ramps} -body {
    set session [roleak::deck::capacitance $corner $ebufn pin Z]
    set text [deck_text $session]
    list [file tail [dict get $session deck]] [llength [dict get $session samples]] \
        [regexp -all -line {^Xcell} $text] [regexp -line {^save i\(vramp0\) i\(vramp1\)$} $text]
} -result {capacitance_Z.sp 2 2 1}

test capacitance-part {a part of a pin keeps its slice of the side states, numbered from 0} -body {
    set session [roleak::deck::capacitance $corner $ebufn pin Z part {1 1}]
    set text [deck_text $session]
    list [file tail [dict get $session deck]] [dict get $session samples] \
        [regexp -all -line {^Xcell} $text] [regexp -line {^save i\(vramp0\)$} $text]
} -result {capacitance_Z_part1.sp {{pin Z side {A 1 TE_B 1}}} 1 1}

test capacitance-part-past {a part just past the pin's last side state fails} -body {
    roleak::deck::capacitance $corner $ebufn pin Z part {2 1}
} -returnCodes error -result {sky130_fd_sc_hd__ebufn_8 pin Z has no part "2 1" of its 2 side states}

test capacitance-part-garbled {a part that is not an index and a size fails} -body {
    roleak::deck::capacitance $corner $ebufn pin Z part {first 1}
} -returnCodes error -result {sky130_fd_sc_hd__ebufn_8 pin Z has no part "first 1" of its 2 side states}

test capacitance-part-empty {a part of size zero fails} -body {
    roleak::deck::capacitance $corner $ebufn pin Z part {0 0}
} -returnCodes error -result {sky130_fd_sc_hd__ebufn_8 pin Z has no part "0 0" of its 2 side states}

test capacitance-sessions-split {a pin with more side states than copies is split into parts, others are not} -setup {
    set kept $roleak::capacitance::copies
    set roleak::capacitance::copies 1
} -body {
    lmap session [roleak::capacitance::sessions $corner $ebufn {}] {file tail [dict get $session deck]}
} -cleanup {
    set roleak::capacitance::copies $kept
} -result {capacitance_A_part0.sp capacitance_A_part1.sp capacitance_TE_B_part0.sp capacitance_TE_B_part1.sp capacitance_Z_part0.sp capacitance_Z_part1.sp}

test capacitance-sessions-whole {a pin with as many side states as copies keeps one session} -setup {
    set kept $roleak::capacitance::copies
    set roleak::capacitance::copies 2
} -body {
    lmap session [roleak::capacitance::sessions $corner $ebufn {}] {file tail [dict get $session deck]}
} -cleanup {
    set roleak::capacitance::copies $kept
} -result {capacitance_A.sp capacitance_TE_B.sp capacitance_Z.sp}

test capacitance-no-pin {a capacitance deck for a pin that is not measured fails} -body {
    roleak::deck::capacitance $corner $ebufn pin VPWR
} -returnCodes error -result {sky130_fd_sc_hd__ebufn_8 has no pin VPWR to measure}

test pins-order {the pins are measured in sample order} -body {
    roleak::deck::pins [roleak::view $corner $ebufn]
} -result {A TE_B Z}

test ac-biases {the AC deck steps 19 biases from rail to rail} -body {
    set session [roleak::deck::ac_capacitance $corner $ebufn Z {A 1 TE_B 1}]
    set text [deck_text $session]
    list [llength [dict get $session biases]] [lindex [dict get $session biases] 0] \
        [lindex [dict get $session biases] end] [regexp -all -line {^ac lin 1 } $text] \
        [regexp -line {^Xcell VPWR VPWR VGND VNB VPB VPWR pin sky130_fd_sc_hd__ebufn_8$} $text]
} -result {19 0 1.8 19 1}

test ac-unknown-pin {an AC deck for a pin the cell lacks fails} -body {
    roleak::deck::ac_capacitance $corner $ebufn Q {}
} -returnCodes error -result {sky130_fd_sc_hd__ebufn_8 has no pin Q}

cleanupTests
