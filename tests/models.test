# Run-time model file

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch models]
set ::env(ROLEAK_BUILD) $folder
set ::env(PDK_ROOT) [file join $cases models_small]

# Give a made-up cell a view that lists its devices
proc cell_with {corner cell devices} {
    roleak::save_record [roleak::build views $corner $cell.dict] [dict create name $cell devices $devices]
}

test write-subset {only the listed devices are copied, with the corner's parameters} -body {
    cell_with tt_025C_1v80 cell_one {dev_a dev_b}
    roleak::models::write tt_025C_1v80 {cell_one}
    set path [roleak::models::path tt_025C_1v80]
    set text [roleak::read_file $path]
    list [roleak::models::defined $path] [regexp -line {^\.param mc_mm_switch=0$} $text] \
        [regexp {sw_vth0_dev_a} $text] [regexp {sw_polycd} $text] [regexp {dev_c} $text] \
        [regexp {\* section tt of sky130A/libs\.tech/combined/sky130\.lib\.spice} $text]
} -result {{dev_a dev_b} 1 1 1 0 1}

test write-own-file {a device with a file of its own is copied whole} -body {
    cell_with tt_025C_1v80 cell_one {dev_a}
    roleak::models::write tt_025C_1v80 {cell_one}
    set text [roleak::read_file [roleak::models::path tt_025C_1v80]]
    list [regexp {Stand-in device with a file of its own} $text] [regexp {Stand-in file that holds} $text]
} -result {1 0}

test write-shared-file {a device in a shared file is cut out alone} -body {
    cell_with tt_025C_1v80 cell_one {dev_c}
    roleak::models::write tt_025C_1v80 {cell_one}
    roleak::models::defined [roleak::models::path tt_025C_1v80]
} -result dev_c

test write-missing-device {a cell with a device that the kit does not define is refused, the others kept} -body {
    cell_with tt_025C_1v80 cell_one {dev_a}
    cell_with tt_025C_1v80 cell_two {dev_b dev_z}
    set refused [roleak::models::write tt_025C_1v80 {cell_one cell_two}]
    list $refused [roleak::models::defined [roleak::models::path tt_025C_1v80]]
} -result {{cell_two {the kit defines no device dev_z in section tt}} {dev_a dev_b}}

test write-missing-view {a cell without a view is refused} -body {
    cell_with tt_025C_1v80 cell_one {dev_a}
    dict keys [roleak::models::write tt_025C_1v80 {cell_one cell_nothing}]
} -result cell_nothing

test write-file-parameters {a block cut from a shared file takes the file's own parameters} -body {
    cell_with tt_025C_1v80 cell_one {dev_c}
    roleak::models::write tt_025C_1v80 {cell_one}
    set text [roleak::read_file [roleak::models::path tt_025C_1v80]]
    list [regexp -line {^\.param shared_tc = 1e-3$} $text] [regexp {inside_only} $text]
} -result {1 0}

test write-missing-section {a corner whose process has no section fails} -body {
    cell_with ff_100C_1v95 cell_one {dev_a}
    roleak::models::write ff_100C_1v95 {cell_one}
} -returnCodes error -result {sky130A/libs.tech/combined/sky130.lib.spice: no .lib section ff}

test write-missing-file {a section that includes a missing file fails} -body {
    cell_with ss_n40C_1v60 cell_one {dev_a}
    roleak::models::write ss_n40C_1v60 {cell_one}
} -returnCodes error -match glob -result {cannot read */combined/parameters_ss.spice}

test write-no-pdk {an unset PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    roleak::models::library
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

test block-found {one subckt block is cut out to its .ends} -body {
    set text [roleak::read_file [file join $::env(PDK_ROOT) sky130A libs.tech combined devices shared.spice]]
    split [roleak::models::block $text dev_c] \n
} -result {{.subckt dev_c d g s b} {.model pch_c pmos level=1} {m1 d g s b pch_c w=1u l=1u} {.ends dev_c}}

test block-absent {a subckt that is not there gives nothing} -body {
    roleak::models::block ".subckt dev_b a\n.ends\n" dev_q
} -result {}

test statements-joined {continuation lines join their statement} -body {
    roleak::models::statements ".model n nmos\n+ level=1\n* note"
} -result [list ".model n nmos\n+ level=1" "* note"]

cleanupTests
