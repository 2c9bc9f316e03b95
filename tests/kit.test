# Kit reader

source [file join [file dirname [file normalize [info script]]] common.tcl]

set corner tt_025C_1v80
set ebufn sky130_fd_sc_hd__ebufn_8
set adder sky130_fd_sc_hd__fa_1

# Build a small kit under scratch from the case files, leaving out some of them
proc fake_kit {name args} {
    set root [scratch kit_$name]
    set folder [file join $root sky130A libs.ref sky130_fd_sc_hd]
    foreach {kind source target} {
        lib   kit_small.lib   sky130_fd_sc_hd__tt_025C_1v80.lib
        spice kit_small.spice sky130_fd_sc_hd.spice
        lef   kit_small.lef   sky130_fd_sc_hd.lef
    } {
        file mkdir [file join $folder $kind]
        if {$kind ni $args} {
            file copy [file join $::cases $source] [file join $folder $kind $target]
        }
    }
    return $root
}

# Run a script with PDK_ROOT and the kit setting replaced
proc with_kit {root kit script} {
    set savedRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    roleak::setting kit
    set savedSettings $roleak::cache(settings)
    if {$root eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $root
    }
    dict set roleak::cache(settings) kit $kit
    set code [catch {uplevel 1 $script} result options]
    set roleak::cache(settings) $savedSettings
    if {$savedRoot eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $savedRoot
    }
    return -options $options $result
}

puts "== header"

test header-1 {units and scales} {
    set header [roleak::kit::header $corner]
    list [dict get $header units] [dict get $header leakage_scale] [dict get $header capacitance_scale]
} {{time_unit 1ns voltage_unit 1V leakage_power_unit 1nW current_unit 1mA pulling_resistance_unit 1kohm capacitive_load_unit {1.0 pf}} 1e-9 1e-12}

test header-2 {library, conditions, supplies and nominal values} {
    set header [roleak::kit::header $corner]
    list [dict get $header library] [dict get $header default_operating_conditions] \
        [dict get $header operating_conditions] \
        [dict get $header voltage_map VPWR] [dict get $header voltage_map VGND] \
        [dict get $header thresholds slew_upper_threshold_pct_rise] [dict get $header nom]
} {sky130_fd_sc_hd__tt_025C_1v80 tt_025C_1v80 {tt_025C_1v80 {voltage 1.8 process 1.0 temperature 25.0 tree_type balanced_tree}} 1.8 0.0 80.0 {nom_process 1.0 nom_temperature 25.0 nom_voltage 1.8}}

test header-3 {the header text runs from the first line to the first cell} {
    set text [dict get [roleak::kit::header $corner] text]
    list [string match {library ("sky130_fd_sc_hd__tt_025C_1v80") ?*} $text] \
        [regexp -line {^\s*cell\s*\(} $text] [string match "*switching_power_split_model*" $text]
} {1 0 1}

test header-4 {a unit in another scale is converted} -setup {
    set root [fake_kit units]
    set path [file join $root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    roleak::write_file $path [string map {1nW 1pW {1.0000000000, "pf"} {1.0000000000, "ff"}} \
                                  [roleak::read_file $path]]
} -body {
    with_kit $root sky130_fd_sc_hd {
        set header [roleak::kit::header $corner]
        list [dict get $header leakage_scale] [dict get $header capacitance_scale]
    }
} -result {1e-12 1e-15}

test header-5 {a header that does not fit the corner fails} -setup {
    set root [fake_kit corner]
    set folder [file join $root sky130A libs.ref sky130_fd_sc_hd lib]
    file rename [file join $folder sky130_fd_sc_hd__tt_025C_1v80.lib] \
        [file join $folder sky130_fd_sc_hd__tt_100C_1v80.lib]
} -body {
    with_kit $root sky130_fd_sc_hd {
        roleak::kit::header tt_100C_1v80
    }
} -returnCodes error -match glob -result {*__tt_100C_1v80.lib:1: nom_voltage 1.8 and nom_temperature 25.0 do not fit corner tt_100C_1v80}

puts "== netlist and area"

test area-1 {area is the product of the LEF SIZE line} {
    set lines [split [roleak::read_file [roleak::kit::path lef]] \n]
    set start [lsearch -exact $lines "MACRO $ebufn"]
    set line [lindex $lines [lsearch -start $start -glob $lines "*SIZE *"]]
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $line -> width height
    list $line [roleak::kit::area $ebufn] [expr {abs([roleak::kit::area $ebufn] - $width * $height) < 1e-9}]
} {{  SIZE 9.660 BY 2.720 ;} 26.2752 1}

test ports-1 {port order follows the kit subckt} {
    list [dict get [roleak::kit::subckt $ebufn] ports] [dict get [roleak::kit::subckt $adder] ports]
} {{A TE_B VGND VNB VPB VPWR Z} {A B CIN VGND VNB VPB VPWR COUT SUM}}

test devices-1 {device models are listed once and sorted} {
    list [dict get [roleak::kit::subckt $ebufn] devices] \
        [dict get [roleak::kit::subckt sky130_fd_sc_hd__mux4_2] devices]
} {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8}}

test subckt-1 {the subckt text runs from .subckt to .ends} {
    set text [dict get [roleak::kit::subckt $ebufn] text]
    list [lindex [split $text \n] 0] [lindex [split [string trim $text] \n] end] \
        [regexp -all -line {^X} $text]
} {{.subckt sky130_fd_sc_hd__ebufn_8 A TE_B VGND VNB VPB VPWR Z} .ends 38}

test subckt-2 {continuation lines and instances of kit subckts are followed} -body {
    with_kit [fake_kit nested] sky130_fd_sc_hd {
        set netlist [roleak::kit::subckt sky130_fd_sc_hd__buf_2]
        list [dict get $netlist ports] [dict get $netlist devices] \
            [regexp -all -line {^\.subckt} [dict get $netlist text]]
    }
} -result {{A VGND VNB VPB VPWR X} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} 2}

puts "== cell views"

test view-1 {pins keep only their logic and supply attributes} {
    set view [roleak::kit::view $corner $ebufn]
    list [dict get $view pins Z] [dict get $view pins A] [dict get $view inputs] [dict get $view outputs] \
        [dict get $view footprint] [dict get $view area]
} {{direction output function (A) three_state (TE_B) related_power_pin VPWR related_ground_pin VGND power_down_function {(!VPWR + VGND)}} {direction input related_power_pin VPWR related_ground_pin VGND} {A TE_B} Z sky130_fd_sc_hd__ebufn 26.2752}

test view-2 {pg pins keep every attribute} {
    dict get [roleak::kit::view $corner $ebufn] pg_pins
} {VGND {pg_type primary_ground related_bias_pin VNB voltage_name VGND} VNB {pg_type pwell physical_connection device_layer voltage_name VNB} VPB {pg_type nwell physical_connection device_layer voltage_name VPB} VPWR {pg_type primary_power related_bias_pin VPB voltage_name VPWR}}

test view-3 {shipped leakage and capacitance are converted to SI} {
    set view [roleak::kit::view $corner $ebufn]
    list [lindex [dict get $view shipped_leakage] 0] [dict get $view shipped_cell_leakage] \
        [dict get $view shipped_capacitance A] [dict get $view shipped_capacitance Z]
} {{when !A&TE_B value 3.7873e-12} 6.327649e-12 {capacitance 4.474e-15 rise 4.695e-15 fall 4.254e-15} {capacitance 9.75e-15}}

test view-4 {a two-output cell lists both outputs} {
    set view [roleak::kit::view $corner $adder]
    list [dict get $view inputs] [dict get $view outputs]
} {{A B CIN} {COUT SUM}}

puts "== states"

test states-1 {three-state cell: states, expected levels and classes} {
    lmap state [roleak::logic::states [roleak::kit::view $corner $ebufn]] {
        list [dict get $state index] [dict get $state when] [dict get $state expect] [dict get $state class]
    }
} {{0 !A&!TE_B {Z 0} Z=0} {1 !A&TE_B {Z off} Z=off} {2 A&!TE_B {Z 1} Z=1} {3 A&TE_B {Z off} Z=off}}

test states-2 {two-output cell: sum and carry of every state} {
    lmap state [roleak::logic::states [roleak::kit::view $corner $adder]] {
        list [dict get $state when] [dict get $state class]
    }
} {{!A&!B&!CIN {COUT=0 SUM=0}} {!A&!B&CIN {COUT=0 SUM=1}} {!A&B&!CIN {COUT=0 SUM=1}} {!A&B&CIN {COUT=1 SUM=0}} {A&!B&!CIN {COUT=0 SUM=1}} {A&!B&CIN {COUT=1 SUM=0}} {A&B&!CIN {COUT=1 SUM=0}} {A&B&CIN {COUT=1 SUM=1}}}

# Match the states of every default cell against its shipped when strings
foreach cell [roleak::setting cells] {
    test when-$cell "every shipped when of $cell holds in exactly one state, and the strings agree" {
        set view [roleak::kit::view $corner $cell]
        set states [roleak::logic::states $view]
        set counts {}
        foreach group [dict get $view shipped_leakage] {
            set count 0
            foreach state $states {
                incr count [roleak::logic::satisfies [dict get $group when] [dict get $state vector]]
            }
            lappend counts $count
        }
        set ours [lsort [lmap state $states {dict get $state when}]]
        set shipped [lsort [lmap group [dict get $view shipped_leakage] {dict get $group when}]]
        list [llength $states] [expr {$counts eq [lrepeat [llength $states] 1]}] [expr {$ours eq $shipped}]
    } [list [expr {1 << [llength [dict get [roleak::kit::view $corner $cell] inputs]]}] 1 1]
}

test when-count {mux4_2 has 64 states} {
    llength [roleak::logic::states [roleak::kit::view $corner sky130_fd_sc_hd__mux4_2]]
} 64

puts "== views command"

test command-1 {records are written and read back} -setup {
    set folder [scratch kit_views]
    set ::env(ROLEAK_BUILD) $folder
} -body {
    roleak::cmd::views $corner [list $ebufn $adder]
    set header [roleak::load_record [file join $folder views $corner header.dict]]
    set view [roleak::load_record [file join $folder views $corner $ebufn.dict]]
    list [expr {[lrange $header 0 end] eq [roleak::kit::header $corner]}] \
        [expr {[lrange $view 0 end] eq [roleak::kit::view $corner $ebufn]}] \
        [file exists [file join $folder views $corner $adder.dict]]
} -cleanup {
    unset ::env(ROLEAK_BUILD)
} -result {1 1 1} -match glob -output {*header of sky130_fd_sc_hd__tt_025C_1v80*ebufn_8*4 states in 3 classes*}

puts "== errors"

test error-1 {PDK_ROOT not set} -body {
    with_kit "" sky130_fd_sc_hd {
        roleak::kit::view $corner $ebufn
    }
} -returnCodes error -result {PDK_ROOT is not set; it must name the folder that holds sky130A}

test error-2 {kit nokit} -body {
    with_kit $env(PDK_ROOT) nokit {
        roleak::kit::view $corner $ebufn
    }
} -returnCodes error -match glob -result {kit nokit not found: */sky130A/libs.ref/nokit is not a folder}

foreach kind {lib spice lef} file {sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd.spice sky130_fd_sc_hd.lef} {
    test error-missing-$kind "a missing kit $kind file fails naming it" -body {
        with_kit [fake_kit missing_$kind $kind] sky130_fd_sc_hd {
            roleak::kit::view $corner sky130_fd_sc_hd__inv_1
        }
    } -returnCodes error -match glob -result "kit file missing: */libs.ref/sky130_fd_sc_hd/$kind/$file"
}

test error-3 {a cell not in the kit Liberty} -body {
    roleak::kit::view $corner sky130_fd_sc_hd__nosuch_1
} -returnCodes error -match glob -result {*/sky130_fd_sc_hd__tt_025C_1v80.lib has no cell sky130_fd_sc_hd__nosuch_1}

test error-4 {a cell not in the kit SPICE} -body {
    roleak::kit::subckt sky130_fd_sc_hd__nosuch_1
} -returnCodes error -match glob -result {*/sky130_fd_sc_hd.spice has no subckt sky130_fd_sc_hd__nosuch_1}

test error-5 {a cell not in the kit LEF} -body {
    with_kit [fake_kit nolef] sky130_fd_sc_hd {
        roleak::kit::view $corner sky130_fd_sc_hd__einvp_1
    }
} -returnCodes error -match glob -result {*/sky130_fd_sc_hd.lef has no MACRO sky130_fd_sc_hd__einvp_1}

test error-6 {a garbled function fails naming file and line} -body {
    with_kit [fake_kit function] sky130_fd_sc_hd {
        roleak::kit::view $corner sky130_fd_sc_hd__and2_1
    }
} -returnCodes error -match glob -result {*/sky130_fd_sc_hd__tt_025C_1v80.lib:122: function of pin X: expression "(A&B": missing ")"}

test error-7 {a garbled LEF SIZE line fails naming file and line} -setup {
    set root [fake_kit size]
    set path [file join $root sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    roleak::write_file $path [string map {{SIZE 1.380 BY 2.720 ;} {SIZE 1.380 2.720 ;}} [roleak::read_file $path]]
} -body {
    with_kit $root sky130_fd_sc_hd {
        roleak::kit::area sky130_fd_sc_hd__inv_1
    }
} -returnCodes error -match glob -result {*/sky130_fd_sc_hd.lef:6: cannot read SIZE of sky130_fd_sc_hd__inv_1}

test error-8 {a small kit cell is read whole} -body {
    with_kit [fake_kit good] sky130_fd_sc_hd {
        set view [roleak::kit::view $corner sky130_fd_sc_hd__inv_1]
        list [dict get $view area] [dict get $view inputs] [dict get $view shipped_leakage]
    }
} -result {3.7536 A {{when !A value 1e-12} {when A value 3e-12}}}

cleanupTests
