# Rule engine

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scales [dict create leakage 1e-9 leakage_unit 1nW capacitance 1e-12 capacitance_unit pf]

# Parse one cell group from Liberty text
proc group {text} {
    return [lindex [roleak::lib::parse $text test] 0]
}

# A cell of two inputs with the given leakage groups, total and output pin
proc nand2 {groups {total 2.0} {output ""}} {
    if {$output eq ""} {
        set output {pin ("Y") { direction : "output"; function : "(!A) | (!B)"; }}
    }
    set body ""
    foreach {when value} $groups {
        append body "leakage_power () { related_pg_pin : \"VPWR\"; value : $value; when : \"$when\"; }\n"
    }
    return [group "cell (\"nand2\") {
        cell_leakage_power : $total;
        $body
        pg_pin (\"VPWR\") { pg_type : \"primary_power\"; }
        pin (\"A\") { direction : \"input\"; capacitance : 0.002; }
        pin (\"B\") { direction : \"input\"; capacitance : 0.002; }
        $output
    }"]
}
set full {!A&!B 1.0 !A&B 2.0 A&!B 2.5 A&B 3.0}

# Findings of a cell as rule and when pairs
proc rules_of {found} {
    return [lmap entry $found {list [dict get $entry rule] [dict get $entry when]}]
}

# Mechanism splits as the leakage stage writes them, one mostly GIDL at VPB and one mostly channel at VPWR
set gidl {status ok reason {} dominant {mechanism gidl type sky130_fd_pr__pfet_01v8_hvt share 0.99652 type_share 1.0}
    top {VPWR {device X1 fingers 1 model sky130_fd_pr__pfet_01v8_hvt w 1.0 current 4.57e-15 mechanism channel share 0.003}
         VPB {device X1 fingers 1 model sky130_fd_pr__pfet_01v8_hvt w 1.0 current 1.4997e-12 mechanism gidl share 0.997}}}
set channel {status ok reason {} dominant {mechanism channel type sky130_fd_pr__nfet_01v8 share 0.6 type_share 0.639}
    top {VPWR {device X3 fingers 1 model sky130_fd_pr__nfet_01v8 w 0.65 current 2.0e-11 mechanism channel share 0.4}}}

# A measured state with its mechanism split
proc measured {vector power {split ""}} {
    if {$split eq ""} {
        set split $::gidl
    }
    return [dict create vector $vector power $power mechanism $split]
}

# Run a script with one setting replaced, or removed where the value is "-"
proc with_setting {key value script} {
    roleak::setting kit
    set savedSettings $roleak::cache(settings)
    if {$value eq "-"} {
        dict unset roleak::cache(settings) $key
    } else {
        dict set roleak::cache(settings) $key $value
    }
    set code [catch {uplevel 1 $script} result options]
    set roleak::cache(settings) $savedSettings
    return -options $options $result
}

test clean {a cell with one when per state, a supply each and its total inside passes} -body {
    roleak::rules::cell [nand2 $full] $scales "" ""
} -result {}

test state-missing {a state without a when is named, with the edit that adds it} -body {
    set found [roleak::rules::cell [nand2 [lrange $full 0 5]] $scales "" ""]
    list [rules_of $found] [dict get [lindex $found 0] edit]
} -result {{{state-missing A&B}} {add leakage_power { when : "A&B"; related_pg_pin : "VPWR"; }}}

test state-missing-measured {with a measurement the edit gives the measured value in the header's unit} -body {
    set leak [dict create states [list [dict create vector {A 1 B 1} power 3.5e-12]]]
    set found [roleak::rules::cell [nand2 [lrange $full 0 5]] $scales $leak ""]
    list [dict get [lindex $found 0] measured] [dict get [lindex $found 0] edit]
} -result {0.0035 {add leakage_power { when : "A&B"; value : 0.0035; related_pg_pin : "VPWR"; }}}

test state-duplicated {two whens that hold in the same states are named on each} -body {
    set found [roleak::rules::cell [nand2 [concat $full {A 2.7}]] $scales "" ""]
    list [rules_of $found] [dict get [lindex $found 0] edit]
} -result {{{state-duplicated A&!B} {state-duplicated A&B}} {remove leakage_power { when : "A"; }}}

test when-stranger {a when that names a pin that is not an input contradicts the function} -body {
    rules_of [roleak::rules::cell [nand2 [concat $full {A&C 2.7}]] $scales "" ""]
} -result {{when-contradicts-function A&C}}

test when-never {a when that can never be true contradicts the function} -body {
    rules_of [roleak::rules::cell [nand2 [concat $full {A&!A 2.7}]] $scales "" ""]
} -result {{when-contradicts-function A&!A}}

test when-output {a when that fixes the output to a value that the inputs cannot give contradicts, and a right one does not} -body {
    set wrong {!A&!B&!Y 1.0 !A&B 2.0 A&!B 2.5 A&B 3.0}
    set right {!A&!B&Y 1.0 !A&B 2.0 A&!B 2.5 A&B&!Y 3.0}
    list [rules_of [roleak::rules::cell [nand2 $wrong] $scales "" ""]] \
        [rules_of [roleak::rules::cell [nand2 $right] $scales "" ""]]
} -result {{{when-contradicts-function !A&!B&!Y} {state-missing !A&!B}} {}}

test range-above {a total just above the greatest state fires, in either order of the states} -body {
    set up [roleak::rules::cell [nand2 $full 3.0000001] $scales "" ""]
    set down [roleak::rules::cell [nand2 {A&B 3.0 A&!B 2.5 !A&B 2.0 !A&!B 1.0} 3.0000001] $scales "" ""]
    list [dict get [lindex $up 0] reason] [dict get [lindex $up 0] edit] [dict get [lindex $down 0] reason]
} -result {{cell_leakage_power lies outside its states, which range from 1 to 3} {set cell_leakage_power : 2.125;} {cell_leakage_power lies outside its states, which range from 1 to 3}}

test range-below {a total just below the least state fires, in either order of the states} -body {
    set up [roleak::rules::cell [nand2 $full 0.9999999] $scales "" ""]
    set down [roleak::rules::cell [nand2 {A&B 3.0 A&!B 2.5 !A&B 2.0 !A&!B 1.0} 0.9999999] $scales "" ""]
    list [rules_of $up] [dict get [lindex $up 0] shipped] [dict get [lindex $down 0] reason]
} -result {{{leakage-range {}}} 0.9999999 {cell_leakage_power lies outside its states, which range from 1 to 3}}

test range-edges {a total equal to the least or the greatest state does not fire} -body {
    list [roleak::rules::cell [nand2 $full 1.0] $scales "" ""] [roleak::rules::cell [nand2 $full 3.0] $scales "" ""]
} -result {{} {}}

test range-rejected {the range leaves out the whens that contradict the function, and the reason says so} -body {
    set found [roleak::rules::range_findings nand2 test:1 [nand2 $full 3.5] {{value 1.0} {value 3.0}} 1 $scales]
    list [rules_of $found] [dict get [lindex $found 0] reason] [dict get [lindex $found 0] edit]
} -result {{{leakage-range {}}} {cell_leakage_power lies outside its states, which range from 1 to 3 without the whens that contradict the function} {set cell_leakage_power : 2;}}

test related-pg-pin {a leakage group without related_pg_pin fires with the cell's primary power pin} -body {
    set cell [group {cell ("inv") {
        cell_leakage_power : 1.5;
        leakage_power () { value : 1.0; when : "A"; }
        leakage_power () { related_pg_pin : "VPWR"; value : 2.0; when : "!A"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }}]
    set found [roleak::rules::cell $cell $scales "" ""]
    list [rules_of $found] [dict get [lindex $found 0] edit]
} -result {{{related-pg-pin-missing A}} {set related_pg_pin : "VPWR";}}

test units-header {a header unit that differs from the shipped one fires, and equal ones do not} -body {
    set shipped {leakage_power_unit 1nW capacitive_load_unit 1,pf}
    list [rules_of [roleak::rules::header_findings {leakage_power_unit 1pW capacitive_load_unit 1,pf} $shipped]] \
        [dict get [lindex [roleak::rules::header_findings {leakage_power_unit 1pW capacitive_load_unit 1,pf} $shipped] 0] edit] \
        [roleak::rules::header_findings $shipped $shipped]
} -result {{{units {}}} {set leakage_power_unit : "1nW";} {}}

test units-thousand {a value within a factor of 2 of 1000 times its measurement fires, and one just past it does not} -body {
    list [roleak::rules::thousands 1.99e-9 1e-12 2] [roleak::rules::thousands 2.01e-9 1e-12 2] \
        [roleak::rules::thousands 0.51e-15 1e-12 2] [roleak::rules::thousands 0.49e-15 1e-12 2] \
        [roleak::rules::thousands 1.9e-12 1e-12 2] [roleak::rules::thousands 1e-6 1e-12 2]
} -result {1 0 1 0 0 1}

test units-value {a state written 1000 times its measurement in the header's unit fires as units alone, with the measured value} -body {
    set leak [dict create states [list [measured {A 1 B 1} 3.0e-12] [measured {A 0 B 0} 1.0e-12]]]
    set found [roleak::rules::cell [nand2 {!A&!B 0.001 !A&B 2.0 A&!B 2.5 A&B 3.0}] $scales $leak ""]
    list [rules_of $found] [dict get [lindex $found 0] measured] [dict get [lindex $found 0] edit]
} -result {{{units A&B}} 0.003 {set value : 0.003;}}

test units-capacitance {a pin capacitance 1000 times its measurement fires} -body {
    set cap [dict create pins [dict create A [dict create capacitance 2e-18] B [dict create capacitance 2e-15]]]
    set found [roleak::rules::cell [nand2 $full] $scales "" $cap]
    list [rules_of $found] [dict get [lindex $found 0] reason]
} -result {{{units {}}} {capacitance of pin A lies a power of 1000 from its measurement in the header's unit}}

test three-state {a three-state pin without capacitance fires, and one with it does not} -body {
    set bare {pin ("Z") { direction : "output"; function : "(A)"; three_state : "(B)"; }}
    set loaded {pin ("Z") { direction : "output"; function : "(A)"; three_state : "(B)"; capacitance : 0.01; }}
    set groups {!A&!B 1.0 !A&B 2.0 A&!B 2.5 A&B 3.0}
    set found [roleak::rules::cell [nand2 $groups 2.0 $bare] $scales "" ""]
    list [rules_of $found] [dict get [lindex $found 0] edit] [roleak::rules::cell [nand2 $groups 2.0 $loaded] $scales "" ""]
} -result {{{three-state-capacitance-missing {}}} {measure pin Z and add its capacitance} {}}

test three-state-when {a when that fixes a floating output never holds} -body {
    set pin {pin ("Z") { direction : "output"; function : "(A)"; three_state : "(B)"; capacitance : 0.01; }}
    rules_of [roleak::rules::cell [nand2 {!A&!B 1.0 !A&B&!Z 2.0 A&!B 2.5 A&B 3.0} 2.0 $pin] $scales "" ""]
} -result {{when-contradicts-function !A&B&!Z} {state-missing !A&B}}

# A flip-flop and a latch whose whens name their outputs
set flop {cell ("dff") {
    cell_leakage_power : 2.0;
    BODY
    pg_pin ("VPWR") { pg_type : "primary_power"; }
    ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }
    pin ("CLK") { direction : "input"; }
    pin ("D") { direction : "input"; }
    pin ("Q") { direction : "output"; function : "IQ"; }
}}
proc flop {whens} {
    set body ""
    foreach when $whens {
        append body "leakage_power () { related_pg_pin : \"VPWR\"; value : 2.0; when : \"$when\"; }\n"
    }
    return [group [string map [list BODY $body] $::flop]]
}
set flopWhens {CLK&D&!Q !CLK&!D&!Q CLK&!D&Q !CLK&D&Q !CLK&D&!Q CLK&!D&!Q CLK&D&Q !CLK&!D&Q}

test flop-states {a flip-flop's stored bit may take either value, so eight whens cover it and seven do not} -body {
    list [roleak::rules::cell [flop $flopWhens] $scales "" ""] [rules_of [roleak::rules::cell [flop [lrange $flopWhens 1 end]] $scales "" ""]]
} -result {{} {{state-missing CLK&D&!Q}}}

test latch-states {an enabled latch holds its data, so a when against it contradicts the function} -body {
    set latch {cell ("dlat") {
        cell_leakage_power : 2.0;
        BODY
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        latch ("IQ","IQ_N") { enable : "GATE"; data_in : "D"; }
        pin ("GATE") { direction : "input"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }}
    set body ""
    foreach when {GATE&D&Q GATE&!D&!Q !GATE&D&Q !GATE&D&!Q !GATE&!D&Q !GATE&!D&!Q GATE&D&!Q} {
        append body "leakage_power () { related_pg_pin : \"VPWR\"; value : 2.0; when : \"$when\"; }\n"
    }
    rules_of [roleak::rules::cell [group [string map [list BODY $body] $latch]] $scales "" ""]
} -result {{when-contradicts-function GATE&D&!Q}}

test statetable-states {a statetable node that a row fixes takes that value only} -body {
    set table {L L : - : L,L H : - : H,H - : - : N}
    list [roleak::rules::Statetable $table {CLK GATE} M0 {CLK 0 GATE 1}] [roleak::rules::Statetable $table {CLK GATE} M0 {CLK 1 GATE 0}]
} -result {{M0 1} {}}

test statetable-two-nodes {a row sets each of two nodes from its own column} -body {
    set table {H L : - - : H L, L H : - - : L H, L L : - - : N N}
    list [roleak::rules::reachable [list [list statetable {{S R} {IQ IQN}} [dict create table $table]]] {S 1 R 0}] \
        [llength [roleak::rules::reachable [list [list statetable {{S R} {IQ IQN}} [dict create table $table]]] {S 0 R 0}]]
} -result {{{IQ 1 IQN 0}} 4}

test statetable-garbled {a row whose columns do not fit the inputs and nodes fails} -body {
    roleak::rules::Statetable {H : - : H} {S R} IQ {S 1 R 0}
} -returnCodes error -result {statetable row "H : - : H" does not give 2 inputs and 1 nodes}

test clear-and-preset {clear and preset together take clear_preset_var1 and var2} -body {
    set storage [list [list ff {IQ IQ_N} [dict create clear "!RESET_B" preset "!SET_B" clear_preset_var1 L clear_preset_var2 L]]]
    list [roleak::rules::reachable $storage {RESET_B 0 SET_B 0}] [roleak::rules::reachable $storage {RESET_B 0 SET_B 1}] \
        [roleak::rules::reachable $storage {RESET_B 1 SET_B 0}] [llength [roleak::rules::reachable $storage {RESET_B 1 SET_B 1}]]
} -result {{{IQ 0 IQ_N 0}} {{IQ 0 IQ_N 1}} {{IQ 1 IQ_N 0}} 2}

test measured-output-when {a measured state whose when names an output takes its measurement through the function} -body {
    set leak [dict create states [list [measured {B 1 A 1} 3.0e-12]]]
    set found [roleak::rules::cell [nand2 {!A&!B&Y 1.0 !A&B&Y 2.0 A&!B&Y 2.5 A&B&!Y 3.0}] $scales $leak ""]
    list [rules_of $found] [dict get [lindex $found 0] measured]
} -result {{{units A&B&!Y}} 0.003}

test against-above {a value just past the factor above its measurement fires with the mechanism, and one just inside does not} -body {
    set leak [dict create states [list [measured {A 1 B 1} 1.0e-9]]]
    set found [roleak::rules::cell [nand2 {!A&!B 1.0 !A&B 2.0 A&!B 2.5 A&B 2.0001}] $scales $leak ""]
    set entry [lindex $found 0]
    list [rules_of $found] [dict get $entry measured] [dict get $entry shipped] [dict get $entry reason] [dict get $entry edit] \
        [roleak::rules::cell [nand2 {!A&!B 1.0 !A&B 2.0 A&!B 2.5 A&B 1.9999}] $scales $leak ""]
} -result {{{state-against-measurement A&B}} 1 2.0001 {the shipped value is 2.0001 times the measured one, whose current is 99.7% GIDL and GISL, with 100% of the state in sky130_fd_pr__pfet_01v8_hvt devices, and the device of greatest current is X1 (sky130_fd_pr__pfet_01v8_hvt, W 1 um) at VPB, with 99.7% of the state, mostly GIDL and GISL} {set value : 1;} {}}

test against-below {a value just past the factor below its measurement fires, and one just inside does not} -body {
    set leak [dict create states [list [measured {A 1 B 1} 1.0e-9 $channel]]]
    set below [expr {1 / 2.0001}]
    set inside [expr {1 / 1.9999}]
    list [dict get [lindex [roleak::rules::cell [nand2 "!A&!B 1.0 !A&B 2.0 A&!B 2.5 A&B $below"] $scales $leak ""] 0] reason] \
        [roleak::rules::cell [nand2 "!A&!B 1.0 !A&B 2.0 A&!B 2.5 A&B $inside"] $scales $leak ""]
} -result {{the shipped value is a factor of 2.0001 below the measured one, whose current is 60% channel current of off devices, with 63.9% of the state in sky130_fd_pr__nfet_01v8 devices, and the device of greatest current is X3 (sky130_fd_pr__nfet_01v8, W 0.65 um) at VPWR, with 40% of the state, mostly channel current of off devices} {}}

# Worked by hand: 10.5 pW shipped against 2.725 pW measured is 3.853 times
test against-hand {the ratio of inv_1's state A, 10.5 pW shipped against 2.725 pW measured, is 3.85} -body {
    set leak [dict create states [list [measured {A 1 B 1} 2.725e-12]]]
    set found [roleak::rules::cell [nand2 {!A&!B 0.009 !A&B 0.01 A&!B 0.011 A&B 0.0105} 0.01] $scales $leak ""]
    list [dict get [lindex $found 0] measured] [lindex [split [dict get [lindex $found 0] reason] ,] 0]
} -result {0.002725 {the shipped value is 3.85 times the measured one}}

test against-zero {a shipped value of zero fires against any measurement} -body {
    set leak [dict create states [list [measured {A 1 B 1} 1.0e-9]]]
    set found [roleak::rules::cell [nand2 {!A&!B 1.0 !A&B 2.0 A&!B 2.5 A&B 0} 1.0] $scales $leak ""]
    list [rules_of $found] [lindex [split [dict get [lindex $found 0] reason] ,] 0]
} -result {{{state-against-measurement A&B}} {the shipped value is not above zero}}

test against-top-device {the device with the largest current over the supplies is named, in either order of the supplies} -body {
    set names {}
    set fingers {fingers 1 model sky130_fd_pr__pfet_01v8_hvt mechanism gidl share 0.5}
    foreach top {
        {VPWR {device X4 w 0.42 current 3.0e-12} VPB {device X7 w 1.0 current 2.0e-12}}
        {VPB {device X7 w 1.0 current 2.0e-12} VPWR {device X4 w 0.42 current 3.0e-12}}
        {VPWR {device X4 w 0.42 current 2.0e-12} VPB {device X7 w 1.0 current 3.0e-12}}
        {VPB {device X7 w 1.0 current 3.0e-12} VPWR {device X4 w 0.42 current 2.0e-12}}
    } {
        set top [dict map {supply device} $top {dict merge $fingers $device}]
        set split [dict replace $gidl top $top]
        set leak [dict create states [list [measured {A 1 B 1} 1.0e-9 $split]]]
        set reason [dict get [lindex [roleak::rules::cell [nand2 {!A&!B 1.0 !A&B 2.0 A&!B 2.5 A&B 3.0}] $scales $leak ""] 0] reason]
        regexp {device of greatest current is (\S+) .* at (\S+),} $reason -> device supply
        lappend names $device $supply
    }
    set names
} -result {X4 VPWR X4 VPWR X7 VPB X7 VPB}

test against-line {the line names the top device with its fingers, own model, share and mechanism, apart from the dominant type} -body {
    set split {status ok reason {} dominant {mechanism channel type sky130_fd_pr__nfet_01v8 share 0.547 type_share 0.547}
        top {VPWR {device X3 fingers 4 model sky130_fd_pr__nfet_01v8 w 2.6 current 4.5e-13 mechanism channel share 0.137}
             VPB {device X17 fingers 1 model sky130_fd_pr__pfet_01v8_hvt w 1.0 current 1.5e-12 mechanism gidl share 0.452}}}
    set leak [dict create states [list [measured {A 1 B 1} 1.0e-9 $split]]]
    dict get [lindex [roleak::rules::cell [nand2 {!A&!B 1.0 !A&B 2.0 A&!B 2.5 A&B 3.0}] $scales $leak ""] 0] reason
} -result {the shipped value is 3 times the measured one, whose current is 54.7% channel current of off devices, with 54.7% of the state in sky130_fd_pr__nfet_01v8 devices, and the device of greatest current is X17 (sky130_fd_pr__pfet_01v8_hvt, W 1 um) at VPB, with 45.2% of the state, mostly GIDL and GISL}

test against-fingers {a device with parallel fingers is named with their count and total width} -body {
    set split [dict replace $gidl top {VPB {device X0 fingers 8 model sky130_fd_pr__pfet_01v8_hvt w 8.0 current 1.2e-11
                                            mechanism gidl share 0.97}}]
    set leak [dict create states [list [measured {A 1 B 1} 1.0e-9 $split]]]
    set reason [dict get [lindex [roleak::rules::cell [nand2 {!A&!B 1.0 !A&B 2.0 A&!B 2.5 A&B 3.0}] $scales $leak ""] 0] reason]
    lindex [regexp -inline {device of greatest current is [^)]*\)} $reason] 0
} -result {device of greatest current is X0 with 7 more fingers (sky130_fd_pr__pfet_01v8_hvt, W 8 um)}

test against-greatest-state {a when whose vector was measured twice takes the state of greatest power, in either order} -body {
    set small [dict create vector {CLK 1 D 1} power 0.5e-9 mechanism $gidl]
    set large [dict create vector {CLK 1 D 1} power 0.8e-9 mechanism $channel]
    set answers {}
    foreach states [list [list $small $large] [list $large $small]] {
        set found [roleak::rules::cell [flop $flopWhens] $scales [dict create states $states] ""]
        lappend answers [lmap entry $found {list [dict get $entry when] [dict get $entry measured] [lindex [split [dict get $entry reason] ,] 1]}]
    }
    set answers
} -result {{{CLK&D&!Q 0.8 { whose current is 60% channel current of off devices}} {CLK&D&Q 0.8 { whose current is 60% channel current of off devices}}} {{CLK&D&!Q 0.8 { whose current is 60% channel current of off devices}} {CLK&D&Q 0.8 { whose current is 60% channel current of off devices}}}}

test against-void {a void split is named with its reason} -body {
    set split {status void reason {the attributed currents sum to 1e-12 A against 2e-12 A delivered, more than 0.01 of it apart}}
    set leak [dict create states [list [measured {A 1 B 1} 1.0e-9 $split]]]
    dict get [lindex [roleak::rules::cell [nand2 {!A&!B 1.0 !A&B 2.0 A&!B 2.5 A&B 3.0}] $scales $leak ""] 0] reason
} -result {the shipped value is 3 times the measured one, whose split by mechanism is void because the attributed currents sum to 1e-12 A against 2e-12 A delivered, more than 0.01 of it apart}

test against-no-split {a measured state without a mechanism split fails and names its record, even within the factor} -body {
    set leak [dict create path build/meas/tt_025C_1v80/nand2.leak states [list [dict create vector {A 1 B 1} power 3.0e-12]]]
    roleak::rules::cell [nand2 {!A&!B 1.0 !A&B 2.0 A&!B 2.5 A&B 0.003}] $scales $leak ""
} -returnCodes error -result {build/meas/tt_025C_1v80/nand2.leak: state A&B has no mechanism split, so the record predates it and the cell must be measured again}

test against-garbled-split {a split with an unknown status or a share that is not a number fails} -body {
    set answers {}
    foreach split [list [dict replace $gidl status maybe] [dict replace $gidl dominant {mechanism gidl type x share high type_share 1.0}]] {
        set leak [dict create path nand2.leak states [list [measured {A 1 B 1} 1.0e-9 $split]]]
        catch {roleak::rules::cell [nand2 {!A&!B 1.0 !A&B 2.0 A&!B 2.5 A&B 3.0}] $scales $leak ""} message
        lappend answers $message
    }
    set answers
} -result {{nand2.leak: the mechanism split of state A&B has status "maybe"} {nand2.leak: the dominant share of state A&B is not a number}}

test against-bad-power {a measured power that is not above zero fails} -body {
    set leak [dict create path nand2.leak states [list [measured {A 1 B 1} 0.0]]]
    roleak::rules::cell [nand2 $full] $scales $leak ""
} -returnCodes error -result {nand2.leak: state A&B has power "0.0", not a positive number}

test factor-setting {measurement_factor must be a number above 1, and a missing one fails by name} -body {
    set answers {}
    foreach value {two 1 0.5 Inf 1.0001 -} {
        set code [catch {with_setting measurement_factor $value {roleak::rules::measurement_factor}} message]
        lappend answers $code $message
    }
    set answers
} -result {1 {config/cells.tcl: measurement_factor must be a number above 1, not "two"} 1 {config/cells.tcl: measurement_factor must be a number above 1, not "1"} 1 {config/cells.tcl: measurement_factor must be a number above 1, not "0.5"} 1 {config/cells.tcl: measurement_factor must be a number above 1, not "Inf"} 0 1.0001 1 {config/cells.tcl has no setting measurement_factor}}

test factor-garbled-cell {a garbled measurement_factor fails the rules on a cell} -body {
    with_setting measurement_factor 2x {roleak::rules::cell [nand2 $full] $scales "" ""}
} -returnCodes error -result {config/cells.tcl: measurement_factor must be a number above 1, not "2x"}

test no-input-duplicated {a cell without inputs whose two whens both hold is named} -body {
    set cell [group {cell ("conb") {
        cell_leakage_power : 1.0;
        leakage_power () { related_pg_pin : "VPWR"; value : 1.0; when : "HI"; }
        leakage_power () { related_pg_pin : "VPWR"; value : 1.0; when : "!LO"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("HI") { direction : "output"; function : "1"; }
        pin ("LO") { direction : "output"; function : "0"; }
    }}]
    rules_of [roleak::rules::cell $cell $scales "" ""]
} -result {{state-duplicated {}}}

test output-without-function {a when naming an output without a function says so} -body {
    set found [roleak::rules::cell [nand2 [concat $full {A&W 2.7}] 2.0 {pin ("Y") { direction : "output"; function : "(!A) | (!B)"; } pin ("W") { direction : "output"; }}] $scales "" ""]
    dict get [lindex $found 0] reason
} -result {the when names W, an output without a function}

test two-supplies {with two primary supplies the edit names both} -body {
    set cell [group {cell ("shift") {
        cell_leakage_power : 1.0;
        leakage_power () { value : 1.0; when : "A"; }
        leakage_power () { related_pg_pin : "VPWR"; value : 1.0; when : "!A"; }
        pg_pin ("LOWLVPWR") { pg_type : "primary_power"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("A") { direction : "input"; }
        pin ("X") { direction : "output"; function : "A"; }
    }}]
    dict get [lindex [roleak::rules::cell $cell $scales "" ""] 0] edit
} -result {give one leakage_power group for each of "LOWLVPWR", "VPWR", each with its related_pg_pin}

test no-supply {without a primary power pin the edit adds one, and a group with its supply passes} -body {
    set groups {{when A value 1.0 pg {}} {when !A value 2.0 pg VPWR}}
    set found [roleak::rules::supply_findings inv $groups {} $scales]
    list [rules_of $found] [dict get [lindex $found 0] shipped] [dict get [lindex $found 0] edit]
} -result {{{related-pg-pin-missing A}} 1 {add a pg_pin of pg_type primary_power and set related_pg_pin to it}}

test units-header-scale {units of the same scale in another spelling agree} -body {
    roleak::rules::header_findings {leakage_power_unit 1.0nW capacitive_load_unit 1,pF} {leakage_power_unit 1nW capacitive_load_unit 1.0000000000,pf}
} -result {}

test garbled-when {a when that cannot be read fails and names its line} -body {
    roleak::rules::cell [nand2 [concat $full {A&&B 2.0}]] $scales "" ""
} -returnCodes error -match glob -result {test:*: cannot read when "A&&B" of nand2*}

test garbled-value {a leakage value that is not a number fails} -body {
    roleak::rules::cell [nand2 {!A&!B 1.0 !A&B 2.0 A&!B 2.5 A&B three}] $scales "" ""
} -returnCodes error -match glob -result {*value of leakage_power is not a number: three}

test report-factor {the report gives the factor as a project setting, and its paragraph stays on one line} -setup {
    set folder [scratch rules_report]
} -body {
    set path [file join $folder rules.md]
    set entry [dict create file small.lib cell inv when A rule state-against-measurement measured 1 shipped 3 unit 1nW \
                   reason "the shipped value is 3 times the measured one" edit "set value : 1;"]
    roleak::rules::report $path tt_025C_1v80 small.lib [list $entry] 1 1 inv {} small.lib
    set lines [split [roleak::read_file $path] \n]
    list [lsearch -inline -glob $lines {*| `state-against-measurement` |*}] \
        [lsearch -inline -glob $lines {*The factor of 2 in `state-against-measurement` is the project's setting*A finding in a written file fails the stage.}]
} -result {{| `state-against-measurement` | 1 | 0 |} {0 of the 1 shipped leakage_power groups carry no related_pg_pin. The factor of 2 in `state-against-measurement` is the project's setting `measurement_factor` in `config/cells.tcl`, not a limit of the specification. A finding in a written file fails the stage.}}

# A small library file whose header and cells the file reader takes
proc library {folder body} {
    set text [string map [list BODY $body] {library ("small") {
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
BODY
}
}]
    return [roleak::write_file [file join $folder small.lib] $text]
}

test file-reads {a file's cells are each judged and its header held against the shipped units} -setup {
    set folder [scratch rules_file]
    set ::env(ROLEAK_BUILD) $folder
} -body {
    set path [library $folder {
    cell ("inv") {
        cell_leakage_power : 1.5;
        leakage_power () { related_pg_pin : "VPWR"; value : 1.0; when : "A"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }}]
    lassign [roleak::rules::findings $path tt_025C_1v80 {leakage_power_unit 1pW capacitive_load_unit 1.0000000000,pf}] found measured cells groups
    list [rules_of $found] $measured $cells $groups
} -cleanup {
    unset ::env(ROLEAK_BUILD)
} -result {{{units {}} {state-missing !A} {leakage-range {}}} {} 1 1}

test file-garbled {a garbled line of a file fails} -setup {
    set folder [scratch rules_file]
} -body {
    set path [library $folder {
    cell ("inv") {
        cell_leakage_power 1.5;
    }}]
    roleak::rules::findings $path tt_025C_1v80 {}
} -returnCodes error -match glob -result {*small.lib:*}

test file-garbled-between {a garbled line between two cells fails} -setup {
    set folder [scratch rules_file]
} -body {
    set path [library $folder {
    cell ("inv") {
        cell_leakage_power : 1.5;
    }
    this line is garbled ;;; ((
    cell ("buf") {
        cell_leakage_power : 1.5;
    }}]
    roleak::rules::findings $path tt_025C_1v80 {}
} -returnCodes error -match glob -result {*small.lib:*}

test file-records {a cell's leakage record loads with its path, and one whose power no longer sums from its currents fails} -setup {
    set folder [scratch rules_file]
    set ::env(ROLEAK_BUILD) $folder
    set path [roleak::record_path leakage tt_025C_1v80 inv]
    set state {index 0 vector {A 0} when !A currents {VPWR 1e-12 VPB 2e-12 VGND -1.5e-12 VNB -1.5e-12} power 5.4e-12}
    set record [dict create cell inv corner tt_025C_1v80 supplies {VPWR 1.8 VPB 1.8 VGND 0.0 VNB 0.0} \
                    states [list $state]]
} -body {
    roleak::save_record $path $record
    set good [dict get [lindex [roleak::rules::records tt_025C_1v80 inv] 0] path]
    roleak::save_record $path [dict set record states [list [dict set state currents VPWR 9.99e-3]]]
    list [expr {$good eq $path}] [catch {roleak::rules::records tt_025C_1v80 inv} message] \
        [string equal $message "$path: state 0 (!A) has power 5.4e-12 W, but V times I over its supplies gives 0.0179820000036 W"]
} -cleanup {
    unset ::env(ROLEAK_BUILD)
} -result {1 1 1}

test file-missing {a missing file fails} -body {
    roleak::rules::findings [file join [scratch rules_file] none.lib] tt_025C_1v80 {}
} -returnCodes error -match glob -result {cannot read *none.lib}

cleanupTests
