# Leakage checks, session parsers, the mechanism split and record read-back

source [file join [file dirname [file normalize [info script]]] common.tcl]

set supplies {VPWR 1.8 VPB 1.8 VGND 0.0 VNB 0.0}

# A state of a one-input inverter
proc inverter_state {index} {
    set value [expr {$index & 1}]
    dict create index $index vector [list A $value] when [expr {$value ? "A" : "!A"}] \
        class "Y=[expr {!$value}]" expect [list Y [expr {!$value}]]
}

# Printed values for delivered currents: a source's current is the negative
proc printed {delivered {output 0.0} {input 0.0}} {
    set values [list v(a) $input v(y) $output]
    dict for {supply current} $delivered {
        dict set values i(v[string tolower $supply]) [expr {-$current}]
    }
    return $values
}

# Currents of which one supply carries the largest and the rest sum to excess
proc currents {largest excess} {
    set others [lsearch -all -inline -not -exact {VPWR VPB VGND VNB} $largest]
    set size 1e-11
    return [dict create $largest $size [lindex $others 0] [expr {-0.6 * $size}] \
                [lindex $others 1] [expr {-0.4 * $size + $excess * $size}] [lindex $others 2] 0.0]
}

# Current sum, with the largest current in each supply in turn
foreach supply {VPWR VPB VGND VNB} {
    test sum-over-$supply "a sum just past 1e-3 of the largest ($supply) fails" -body {
        roleak::leakage::state [inverter_state 0] [printed [currents $supply 1.001e-3] 1.8] $supplies
    } -returnCodes error -match glob -result {supply currents sum to 1.001e-14 A, more than 0.001 of the largest (1e-11 A)}

    test sum-under-$supply "a sum just inside 1e-3 of the largest ($supply) passes" -body {
        dict get [roleak::leakage::state [inverter_state 0] [printed [currents $supply 0.999e-3] 1.8] $supplies] index
    } -result 0
}

test sum-no-current {a state in which no supply draws current fails} -body {
    roleak::leakage::state [inverter_state 0] [printed {VPWR 0.0 VPB 0.0 VGND 0.0 VNB 0.0} 1.8] $supplies
} -returnCodes error -result {no supply draws any current, so the netlist gives this state no leakage path}

test sum-negative {a sum just past the limit on the negative side fails} -body {
    roleak::leakage::state [inverter_state 0] [printed [currents VPWR -1.001e-3] 1.8] $supplies
} -returnCodes error -match glob -result {supply currents sum to -1.001e-14 A*}

# Rail check at 10% of the swing
test rail-high-over {an output just over 10% below VPWR fails} -body {
    roleak::leakage::state [inverter_state 0] [printed [currents VPWR 0] [expr {1.8 - 0.18 * 1.001}]] $supplies
} -returnCodes error -match glob -result {output Y is at 1.61982 V, more than 10% of the swing from 1.8 V}

test rail-high-under {an output just inside 10% below VPWR passes} -body {
    set record [roleak::leakage::state [inverter_state 0] \
                    [printed [currents VPWR 0] [expr {1.8 - 0.18 * 0.999}]] $supplies]
    dict get $record outputs Y floating
} -result 0

test rail-low-over {an output just over 10% above VGND fails} -body {
    roleak::leakage::state [inverter_state 1] [printed [currents VGND 0] [expr {0.18 * 1.001}] 1.8] $supplies
} -returnCodes error -match glob -result {output Y is at 0.18018 V, more than 10% of the swing from 0.0 V}

test rail-low-under {an output just inside 10% above VGND passes} -body {
    set record [roleak::leakage::state [inverter_state 1] [printed [currents VGND 0] [expr {0.18 * 0.999}] 1.8] \
                    $supplies]
    format %.6g [dict get $record outputs Y voltage]
} -result 0.17982

test rail-floating {a three-state output that is off is recorded as floating} -body {
    set state [dict replace [inverter_state 0] expect {Y off} class Y=off]
    dict get [roleak::leakage::state $state [printed [currents VPB 0] 0.93] $supplies] outputs Y
} -result {expect off voltage 0.93 floating 1}

test rail-ground {a VGND away from 0 V is refused} -body {
    roleak::leakage::state [inverter_state 0] [printed [currents VPWR 0] 1.8] {VPWR 1.8 VPB 1.8 VGND 0.1 VNB 0.0}
} -returnCodes error -result {VGND must be at 0 V for the leakage power sum}

test power-sum {power is VPWR times its current plus VPB times its current} -body {
    set delivered {VPWR 2e-12 VPB 3e-12 VGND -4.5e-12 VNB -0.5e-12}
    set record [roleak::leakage::state [inverter_state 0] [printed $delivered 1.8] $supplies]
    lmap key {power power_vpwr power_vpb} {format %.6g [dict get $record $key]}
} -result {9e-12 3.6e-12 5.4e-12}

# A leakage session of the inverter with printed records
proc inverter_session {} {
    dict create deck /build/decks/tt_025C_1v80/inv/leakage.sp cell inv corner tt_025C_1v80 gmin 1e-18 \
        supplies $::supplies shift -1.8 inputs A outputs Y \
        names {v(a) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb) v(y)} \
        states [list [inverter_state 0] [inverter_state 1]]
}

proc inverter_output {args} {
    set options [dict merge {drop {} twice {} input {} end 1} $args]
    set lines {"Circuit: * inverter"}
    foreach index {0 1} {
        foreach frame {ground power} shift {0.0 -1.8} {
            set level [expr {$index ? 1.8 : 0.0}]
            if {[dict get $options input] eq "$frame $index"} {
                set level 0.9
            }
            set output [expr {$index ? 0.0 : 1.8}]
            set record [list "roleak-$frame $index" "v(a) = [expr {$level + $shift}]" \
                "i(vvpwr) = -2e-12" "i(vvpb) = -3e-12" "i(vvgnd) = 4.5e-12" "i(vvnb) = 5e-13" \
                "v(y) = [expr {$output + $shift}]"]
            if {[dict get $options drop] eq "$frame $index"} {
                set record [lreplace $record 3 3]
            }
            lappend lines {*}$record
            if {[dict get $options twice] eq "$frame $index"} {
                lappend lines {*}$record
            }
        }
    }
    if {[dict get $options end]} {
        lappend lines roleak-end
    }
    return [join $lines \n]\n
}

proc parse_through_runner {output} {
    set session [inverter_session]
    dict set session check [list roleak::leakage::parse $session]
    roleak::runner::check $session $output
}

test parse-whole {a whole session parses to one value set per state} -body {
    set parsed [parse_through_runner [inverter_output]]
    list [dict keys $parsed] [dict get $parsed 1 i(vvpb)] [dict get $parsed 1 v(y)]
} -result {{0 1} -3e-12 0.0}

test parse-truncated {a session cut in the middle fails with its deck named} -body {
    set output [inverter_output]
    parse_through_runner [string range $output 0 [expr {[string length $output] / 2}]]
} -returnCodes error -result {/build/decks/tt_025C_1v80/inv/leakage.sp: end marker roleak-end missing, the session is incomplete}

test parse-no-end {a session without its end marker fails with its deck named} -body {
    parse_through_runner [inverter_output end 0]
} -returnCodes error -result {/build/decks/tt_025C_1v80/inv/leakage.sp: end marker roleak-end missing, the session is incomplete}

test parse-missing-name {a record with a missing name fails with its deck named} -body {
    parse_through_runner [inverter_output drop {power 1}]
} -returnCodes error -match glob -result {/build/decks/tt_025C_1v80/inv/leakage.sp: output line *: roleak-power 1 wants i(vvpb), got "i(vvgnd) = 4.5e-12"}

test parse-twice {a duplicated record fails with its deck named} -body {
    parse_through_runner [inverter_output twice {ground 0}]
} -returnCodes error -match glob -result {/build/decks/tt_025C_1v80/inv/leakage.sp: output line *: roleak-ground 0 appears twice}

test parse-stale {a record whose input is not the state's fails} -body {
    parse_through_runner [inverter_output input {power 1}]
} -returnCodes error -match glob -result {/build/decks/*: state 1: input A is at 0.9 V in the power record}

test parse-garbled {a value that is not a number fails} -body {
    parse_through_runner [string map {"i(vvnb) = 5e-13" "i(vvnb) = 5e-1x3"} [inverter_output]]
} -returnCodes error -match glob -result {/build/decks/*: output line *: roleak-ground 0 wants i(vvnb), got "i(vvnb) = 5e-1x3"}

test parse-state-missing {a state with no record fails} -body {
    set output [inverter_output]
    set start [string first "roleak-ground 1" $output]
    set stop [string first "roleak-power 1" $output]
    parse_through_runner [string replace $output $start [expr {$stop - 1}]]
} -returnCodes error -match glob -result {/build/decks/*: state 1 (A) has no ground record}

foreach {name text} {
    failed "Error: The operating point could not be simulated successfully."
    aborted "op simulation(s) aborted"
    fallback "Note: Transient op finished successfully"
} {
    test parse-solver-$name "a session that shows a $name operating point fails" -body {
        parse_through_runner "$text\n[inverter_output]"
    } -returnCodes error -match glob -result "/build/decks/*: * (\"$text\")"
}

# Mechanism split of an inverter at A=1: the nfet X0 is on, the pfet X1 is off
set fets {
    {name X0 model sky130_fd_pr__nfet_01v8 type nfet drain VGND gate A source Y bulk VNB w 0.65
     prefix @m.xcell.x0.msky130_fd_pr__nfet_01v8}
    {name X1 model sky130_fd_pr__pfet_01v8_hvt type pfet drain VPWR gate A source Y bulk VPB w 1.0
     prefix @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt}
}
set no_gate {cards 2 modelled {}}

# Printed values of a device at the given net voltages, with vgs and vds turned for a pfet
proc fet {device volts args} {
    set sign [expr {[dict get $device type] eq "pfet" ? -1.0 : 1.0}]
    set source [dict get $volts [dict get $device source]]
    set values [dict create id 0.0 igidl 0.0 igisl 0.0 igs 0.0 igd 0.0 igb 0.0 ibd 0.0 ibs 0.0 isub 0.0 \
        vgs [expr {$sign * ([dict get $volts [dict get $device gate]] - $source)}] \
        vds [expr {$sign * ([dict get $volts [dict get $device drain]] - $source)}] vth 0.8]
    set printed {}
    dict for {name value} [dict merge $values $args] {
        dict set printed "[dict get $device prefix]\[$name\]" $value
    }
    return $printed
}

# The off pfet carries 4e-15 A of channel, 1.5e-12 A of GISL and 6e-16 A of junction at Y
proc inverter_printed {args} {
    set options [dict merge {a 1.8 y 0.0 pfet {} nfet {}} $args]
    set volts [dict create VGND 0.0 VPWR 1.8 VNB 0.0 VPB 1.8 A [dict get $options a] Y [dict get $options y]]
    dict merge [fet [lindex $::fets 0] $volts {*}[dict get $options nfet]] \
        [fet [lindex $::fets 1] $volts id 4e-15 igisl 1.5e-12 ibs -6e-16 {*}[dict get $options pfet]]
}

proc inverter_currents {{vpwr 4e-15} {vpb 1.5006e-12} {vnb 0.0}} {
    dict create VPWR $vpwr VPB $vpb VGND [expr {-($vpwr + $vpb + $vnb)}] VNB $vnb
}

proc inverter_split {printed {currents ""} {levels {A 1.8}} {devices ""}} {
    if {$currents eq ""} {
        set currents [inverter_currents]
    }
    if {$devices eq ""} {
        set devices $::fets
    }
    roleak::mechanism::split_state $devices $printed $currents $::supplies $::no_gate $levels
}

test split-parts {the off pfet's channel, GISL and junction make the parts, and the on nfet adds nothing} -body {
    set split [inverter_split [inverter_printed]]
    list [dict get $split status] [lmap part {channel gidl junction impact} {format %.4g [dict get $split parts $part]}] \
        [dict get $split off] [dict get $split dominant mechanism] [dict get $split dominant type] \
        [dict get $split top VPB device] [dict get $split top VPB mechanism] [dict get $split top VPWR device]
} -result {ok {4e-15 1.5e-12 6e-16 0} X1 gidl sky130_fd_pr__pfet_01v8_hvt X1 gidl X1}

# Body rails: the nfet's 3e-12 A at VNB is the larger rail, and VPB is moved from the pfet's 1.5006e-12 A
foreach {name gap expect} {over 1.0011e-3 void under 0.999e-3 ok below -1.0011e-3 void above -0.999e-3 ok} {
    test split-body-$name "a VPB current $gap of the larger body rail from its pfet's gives a $expect split" -body {
        set split [inverter_split [inverter_printed nfet {ibd 3e-12}] \
                       [inverter_currents 4e-15 [expr {1.5006e-12 + $gap * 3e-12}] 3e-12]]
        list [dict get $split status] [string match "*devices on VPB sum to*" [dict get $split reason]]
    } -result [list $expect [expr {$expect eq "void"}]]
}

foreach {name gap expect} {over 1.0011e-3 void under 0.999e-3 ok} {
    test split-body-vnb-$name "a VNB current $gap of the larger body rail from its nfet's gives a $expect split" -body {
        set split [inverter_split [inverter_printed nfet {ibs -1e-15}] \
                       [inverter_currents 4e-15 1.5006e-12 [expr {-1e-15 - $gap * 1.5006e-12}]]]
        list [dict get $split status] [string match "*devices on VNB sum to -1e-15 A*" [dict get $split reason]]
    } -result [list $expect [expr {$expect eq "void"}]]
}

# Attributed currents against the 1.5046e-12 A delivered, with VPWR moved to open a gap
foreach {name gap expect} {over 1.0011e-2 void under 0.999e-2 ok low -1.0011e-2 void high -0.999e-2 ok} {
    test split-sum-$name "attributed currents $gap of the delivered current apart give a $expect split" -body {
        set delivered [expr {1.5046e-12 / (1.0 - $gap)}]
        set split [inverter_split [inverter_printed] [inverter_currents [expr {$delivered - 1.5006e-12}]]]
        list [dict get $split status] [string match "*attributed currents sum to*" [dict get $split reason]]
    } -result [list $expect [expr {$expect eq "void"}]]
}

test split-missing-device {a device whose values were not printed fails and names it} -body {
    inverter_split [dict remove [inverter_printed] {@m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[igisl]}]
} -returnCodes error -result {device X1 has no printed igisl (@m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[igisl])}

test split-gate-printed {a printed gate current where no card models it gives a void split} -body {
    dict get [inverter_split [inverter_printed pfet {igb 1e-18}]] reason
} -result {device X1 prints 1e-18 A of gate current although no model card sets igcmod or igbmod}

test split-gate-modelled {models that give gate current make the split void and are named} -body {
    dict get [roleak::mechanism::split_state $fets [inverter_printed] [inverter_currents] $supplies \
                  {cards 2 modelled {nshort_model.0}} {A 1.8}] reason
} -result {the model cards nshort_model.0 give gate current, which the split does not attribute}

test split-other {an element that is no transistor gives a void split that names it} -body {
    set devices [linsert $fets end {name R0 model sky130_fd_pr__res_generic_po type other drain VPWR gate ""
                                    source HI bulk "" w 0.48 prefix ""}]
    dict get [inverter_split [inverter_printed] "" {A 1.8} $devices] reason
} -result {element R0 (sky130_fd_pr__res_generic_po) is not a transistor, and the split does not read it}

test split-body-net {a body on a net that is no supply gives a void split} -body {
    set devices [lreplace $fets 1 1 [dict replace [lindex $fets 1] bulk nwell]]
    dict get [inverter_split [inverter_printed] "" {A 1.8} $devices] reason
} -result {device X1 has its body on nwell, which is not a supply}

test split-body-on-ground {an nfet whose body is on VGND is held with its channel current on that rail} -body {
    set devices [lreplace $fets 0 0 [dict replace [lindex $fets 0] bulk VGND]]
    set currents [inverter_currents]
    dict set currents VNB 0.0
    set split [inverter_split [inverter_printed y 1e-9 nfet {id 1.5046e-12 ibs -2e-16}] $currents {A 1.8} $devices]
    list [dict get $split status] [format %.4g [dict get $split rails VGND devices]]
} -result {ok -1.505e-12}

# On and off: by the gate's rail, and between the rails by max(vgs, vgs - vds) against vth 0.8
foreach {name a expect} {nfet-on 0.8001 {} nfet-off 0.7999 X0} {
    test split-threshold-$name "with A at $a V, between the rails, the devices left off are $expect" -body {
        dict get [inverter_split [inverter_printed a $a] "" [list A $a]] off
    } -result $expect
}

foreach {name a expect} {pfet-on 0.9999 {} pfet-off 1.0001 X1} {
    test split-threshold-$name "with A at $a V the pfet, whose drive is 1.8 - A, is off: $expect" -body {
        dict get [inverter_split [inverter_printed a $a y 1.8] "" [list A $a]] off
    } -result $expect
}

test split-gate-rail {a device that conducts with its gate at its off rail gives a void split} -body {
    dict get [inverter_split [inverter_printed a 0.0 y 1.8 nfet {vth -2.0} pfet {vth 0.8}] "" {A 0.0}] reason
} -result {device X0 conducts at its operating point although its gate sits at its off rail}

test split-net-volts {a net that two devices put more than 1 mV apart gives a void split} -body {
    set printed [inverter_printed]
    dict set printed {@m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[vds]} -1.7985
    dict get [inverter_split $printed] reason
} -match glob -result {net * lies at * V by the supplies and inputs but at * V through device *}

# A NAND2 at A=1, B=0: XA, whose gate is high, is pulled towards cut-off by its own source at mid
set nand {
    {name XA model sky130_fd_pr__nfet_01v8 type nfet drain Y gate A source mid bulk VNB w 0.65
     prefix @m.xcell.xa.msky130_fd_pr__nfet_01v8}
    {name XB model sky130_fd_pr__nfet_01v8 type nfet drain mid gate B source VGND bulk VNB w 0.65
     prefix @m.xcell.xb.msky130_fd_pr__nfet_01v8}
    {name XC model sky130_fd_pr__pfet_01v8_hvt type pfet drain Y gate A source VPWR bulk VPB w 1.0
     prefix @m.xcell.xc.msky130_fd_pr__pfet_01v8_hvt}
    {name XD model sky130_fd_pr__pfet_01v8_hvt type pfet drain Y gate B source VPWR bulk VPB w 1.0
     prefix @m.xcell.xd.msky130_fd_pr__pfet_01v8_hvt}
}

proc nand_printed {a b mid args} {
    set volts [dict create VGND 0.0 VPWR 1.8 VNB 0.0 VPB 1.8 A $a B $b Y 1.8 mid $mid]
    set printed {}
    foreach device $::nand {
        set extra {}
        if {[dict exists $args [dict get $device name]]} {
            set extra [dict get $args [dict get $device name]]
        }
        set printed [dict merge $printed [fet $device $volts {*}$extra]]
    }
    return $printed
}

foreach order {forward reverse} {
    test split-stack-gate-$order "a stacked device whose gate is high joins its nets, so the off one below is named ($order)" -body {
        set devices [expr {$order eq "forward" ? $nand : [lreverse $nand]}]
        set printed [nand_printed 1.8 0.0 1.5 XB {id 3e-14}]
        set split [roleak::mechanism::split_state $devices $printed [dict create VPWR 3e-14 VPB 0.0 VGND -3e-14 VNB 0.0] \
                       $supplies $no_gate {A 1.8 B 0.0}]
        list [dict get $split status] [lsort [dict get $split off]] [dict get $split top VPWR device]
    } -result {ok {XB XC} XB}
}

test split-stack {a stack of off devices counts its current once, where it leaves the high side} -body {
    set printed [nand_printed 0.0 0.0 0.1 XA {id 3e-14 igidl 2e-13 ibd -5e-15} XB {id 3e-14}]
    set split [roleak::mechanism::split_state $nand $printed \
                   [dict create VPWR 2.35e-13 VPB 0.0 VGND -3e-14 VNB -2.05e-13] $supplies $no_gate {A 0.0 B 0.0}]
    list [dict get $split status] [format %.4g [dict get $split parts channel]] \
        [format %.4g [dict get $split attributed]] [dict get $split top VPWR device] [dict get $split dominant mechanism]
} -result {ok 3e-14 2.35e-13 XA gidl}

# The device of greatest current at a supply: two parallel fingers of 2e-13 A against one of 3e-13 A
foreach order {{X0 X1 X2} {X2 X1 X0}} {
    test split-top-[join $order -] "parallel fingers are taken together and outweigh a single device, listed as $order" -body {
        set pfets {}
        foreach name $order {
            lappend pfets [dict create name $name model sky130_fd_pr__pfet_01v8_hvt type pfet drain VPWR gate A \
                               source [expr {$name eq "X2" ? "Z" : "Y"}] bulk VPB w 1.0 \
                               prefix @m.xcell.[string tolower $name].msky130_fd_pr__pfet_01v8_hvt]
        }
        set volts {VPWR 1.8 VPB 1.8 A 1.8 Y 0.0 Z 0.0}
        set printed {}
        foreach device $pfets {
            set current [expr {[dict get $device name] eq "X2" ? 3e-13 : 2e-13}]
            set printed [dict merge $printed [fet $device $volts igisl $current]]
        }
        set split [roleak::mechanism::split_state $pfets $printed [dict create VPWR 0.0 VPB 7e-13 VGND -7e-13 VNB 0.0] \
                       $supplies $no_gate {A 1.8}]
        set top [dict get $split top VPB]
        list [dict get $top device] [dict get $top fingers] [dict get $top w] [format %.4g [dict get $top share]]
    } -result [list [expr {[lindex $order 0] eq "X0" ? "X0" : "X1"}] 2 2.0 0.5714]
}

foreach values {{channel 1.0 gidl 2.0} {gidl 2.0 channel 1.0}} {
    test greatest-[lindex $values 0] "the greatest of two unequal values is picked, given as $values" -body {
        roleak::mechanism::Greatest $values
    } -result gidl
}

test greatest-tie {of two equal values the first is picked} -body {
    roleak::mechanism::Greatest {junction 1.0 channel 1.0}
} -result junction

# Printed device lines in a session's output
proc mechanism_session {} {
    set session [inverter_session]
    set names {ground {} power {}}
    foreach value $::roleak::deck::device_values {
        dict lappend names ground "@m.xcell.x0.msky130_fd_pr__nfet_01v8\[$value\]"
        dict lappend names power "@m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt\[$value\]"
    }
    dict set session device_names $names
    dict set session devices $::fets
    dict set session gate $::no_gate
    return $session
}

proc mechanism_output {{drop ""}} {
    set lines {}
    foreach line [split [inverter_output] \n] {
        lappend lines $line
        if {[regexp {^v\(y\) = } $line]} {
            set frame [expr {[string match *ground* $marker] ? "ground" : "power"}]
            set prefix [expr {$frame eq "ground" ? "@m.xcell.x0.msky130_fd_pr__nfet_01v8"
                                                  : "@m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt"}]
            foreach value $::roleak::deck::device_values {
                if {"$marker $value" ne $drop} {
                    lappend lines "$prefix\[$value\] = 0.0"
                }
            }
        }
        if {[string match roleak-* $line]} {
            set marker $line
        }
    }
    return [join $lines \n]
}

test parse-devices {each frame's device lines are read into the state's values} -body {
    set session [mechanism_session]
    set parsed [roleak::leakage::parse $session [mechanism_output]]
    list [dict exists $parsed 1 {@m.xcell.x0.msky130_fd_pr__nfet_01v8[igidl]}] \
        [dict exists $parsed 1 {@m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[igisl]}]
} -result {1 1}

test parse-device-missing {a device line missing from the output fails and names the line it wanted} -body {
    set session [mechanism_session]
    dict set session check [list roleak::leakage::parse $session]
    roleak::runner::check $session [mechanism_output "roleak-power 1 igisl"]
} -returnCodes error -match glob -result {/build/decks/tt_025C_1v80/inv/leakage.sp: output line *: roleak-power 1 wants @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt\[igisl\], got *}

# Hand check on inv_1 at tt_025C_1v80, state A, from the session of the report's run
# (tests/cases/inv_1_mechanism holds its deck, layout netlist and ngspice output). The power frame prints,
# for the off pfet X1:
#   id 4.570836333536e-15, igisl 1.499078281239e-12, ibs -6.63512444593e-16, isub 2.636630903876e-20,
#   ibd 3.6e-25 and igidl 0. Its gate A sits at VPWR, so X1 is off (and with vgs = vds = -1.8,
#   max(vgs, vgs - vds) = 0 < vth 0.835 agrees).
# X1's drain and body sit on VPWR and VPB, both high, so only its Y end crosses:
#   channel  4.570836333536e-15 A  (0.304% of the sum)
#   GISL     1.499078281239e-12 A  (99.652%)
#   junction 6.63512444593e-16 A   (0.044%)
#   impact   2.636630903876e-20 A  (0.000%)
#   sum      1.504312656383e-12 A
# The on nfet X0 joins Y to VGND, and its body is VNB, so it crosses nothing.
# The supplies deliver 4.57083633385e-15 + 1.49974182005e-12 = 1.50431265638385e-12 A, so the
# power is 1.8 x 1.50431265638385e-12 = 2.7078 pW.
test hand-inv-1 {inv_1 at A: the split of the report's session against the parts worked by hand} -body {
    set folder [file join $cases inv_1_mechanism]
    set session [dict create deck [file join $folder deck.sp] cell sky130_fd_sc_hd__inv_1 corner tt_025C_1v80 \
        gmin 1e-18 supplies $supplies shift -1.8 inputs A outputs Y \
        names {v(a) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb) v(y)} \
        states [list [dict replace [inverter_state 0] class Y=1] [dict replace [inverter_state 1] class Y=0]] \
        gate $no_gate]
    set models [roleak::write_file [file join [scratch hand_inv_1] models.spice] [join {
        ".subckt sky130_fd_pr__nfet_01v8 d g s b" "Msky130_fd_pr__nfet_01v8 d g s b nshort_model" ".ends"
        ".subckt sky130_fd_pr__pfet_01v8_hvt d g s b" "Msky130_fd_pr__pfet_01v8_hvt d g s b phighvt_model" ".ends"
    } \n]]
    set devices [roleak::deck::device_list sky130_fd_sc_hd__inv_1 layout \
                     [roleak::read_file [file join $folder cell.spice]] $models]
    dict set session devices $devices
    dict set session device_names [roleak::deck::device_names $devices]
    set record [roleak::leakage::record $session \
        [dict create key k folder $folder seconds 0 output [roleak::read_file [file join $folder output.txt]]]]
    set state [lindex [dict get $record states] 1]
    set split [dict get $state mechanism]
    set hand {channel 4.570836333536e-15 gidl 1.499078281239e-12 junction 6.63512444593e-16 impact 2.636630903876e-20}
    set worst 0.0
    dict for {part value} $hand {
        set worst [expr {max($worst, abs([dict get $split parts $part] - $value) / $value)}]
    }
    set other [dict get [lindex [dict get $record states] 0] mechanism]
    list [expr {$worst < 1e-12}] [format %.4f [expr {[dict get $state power] * 1e12}]] \
        [lmap part {channel gidl junction impact} {
            roleak::report::percent [expr {[dict get $split parts $part] / [dict get $split attributed]}]
        }] [dict get $split top VPB device] [dict get $split top VPWR device] \
        [dict get $other status] [dict get $other dominant mechanism] [dict get $other dominant type] \
        [dict get $other off]
} -result {1 2.7078 {0.30% 99.65% 0.04% 0.00%} X1 X1 ok channel sky130_fd_pr__nfet_01v8 X0}

# Reading a leakage record back
#
# Each state of the inverter's record delivers 2 pA from VPWR and 3 pA from
# VPB, so its power is 1.8 V x 5 pA = 9 pW.
set delivered {VPWR 2e-12 VPB 3e-12 VGND -4.5e-12 VNB -0.5e-12}

# Save the inverter's record, its first state changed by a script, and give the path
proc saved_record {{script ""}} {
    set states [lmap index {0 1} {
        set high [expr {$index ? 0.0 : 1.8}]
        roleak::leakage::state [inverter_state $index] [printed $::delivered $high [expr {1.8 - $high}]] $::supplies
    }]
    lset states 0 [apply [list state "$script\nset state"] [lindex $states 0]]
    set path [file join [scratch measure_readback] inv.leak]
    roleak::save_record $path [dict create cell inv corner tt_025C_1v80 supplies $::supplies states $states]
    return $path
}

test readback-written {a record saved from the stage's own sum reads back with the hand power} -body {
    set record [roleak::measure::leakage_record [saved_record] cell corner]
    lmap state [dict get $record states] {format %.6g [dict get $state power]}
} -result {9e-12 9e-12}

# The power frame of inv_1's state !A gives 1.13817761761e-13 A from VPWR and
# 9.7e-24 A from VPB, so 1.8 V gives 2.0487e-13 W. State A gives the hand
# check's 2.7078 pW below.
test readback-ngspice {a record built from the inv_1 session reads back with no tolerance at all} -setup {
    set tolerance $::roleak::measure::readback_power
    set ::roleak::measure::readback_power 0.0
} -body {
    set folder [file join $cases inv_1_mechanism]
    set session [dict create deck [file join $folder deck.sp] cell sky130_fd_sc_hd__inv_1 corner tt_025C_1v80 \
        gmin 1e-18 supplies $supplies shift -1.8 inputs A outputs Y \
        names {v(a) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb) v(y)} \
        states [list [dict replace [inverter_state 0] class Y=1] [dict replace [inverter_state 1] class Y=0]]]
    set record [roleak::leakage::record $session \
        [dict create key k folder $folder seconds 0 output [roleak::read_file [file join $folder output.txt]]]]
    set path [roleak::save_record [file join [scratch measure_readback] sky130_fd_sc_hd__inv_1.leak] $record]
    lmap state [dict get [roleak::measure::leakage_record $path] states] {format %.5g [dict get $state power]}
} -cleanup {
    set ::roleak::measure::readback_power $tolerance
} -result {2.0487e-13 2.7078e-12}

foreach {side sign} {high 1 low -1} {
    test readback-$side-inside "a power $side by just under 1e-9 of the sum passes" -body {
        set path [saved_record [list dict set state power [expr {9e-12 * (1 + $sign * 0.99e-9)}]]]
        llength [dict get [roleak::measure::leakage_record $path] states]
    } -result 2

    test readback-$side-past "a power $side by just over 1e-9 of the sum fails with both values" -body {
        roleak::measure::leakage_record [saved_record [list dict set state power [expr {9e-12 * (1 + $sign * 1.01e-9)}]]]
    } -returnCodes error -match glob \
        -result [format {*/inv.leak: state 0 (!A) has power %s W, but V times I over its supplies gives 9e-12 W} \
                     [expr {$sign > 0 ? "9.00000000909e-12" : "8.99999999091e-12"}]]
}

test readback-edited-current {a VPWR current edited to 9.99 mA fails} -body {
    roleak::measure::leakage_record [saved_record {dict set state currents VPWR 9.99e-3}]
} -returnCodes error -match glob \
    -result {*/inv.leak: state 0 (!A) has power 9e-12 W, but V times I over its supplies gives 0.0179820000054 W}

test readback-missing-current {a state without the current of a supply at 1.8 V fails and names it} -body {
    roleak::measure::leakage_record [saved_record {dict unset state currents VPB}]
} -returnCodes error -match glob -result {*/inv.leak: state 0 (!A) has no current for VPB, which is at 1.8 V}

test readback-ground-current {a state without the current of a supply at 0 V passes} -body {
    set path [saved_record {dict unset state currents VNB}]
    llength [dict get [roleak::measure::leakage_record $path] states]
} -result 2

test readback-garbled-current {a current that is not a finite number fails and is named} -body {
    lmap current {2e-12x NaN} {
        catch {roleak::measure::leakage_record [saved_record [list dict set state currents VPWR $current]]} message
        string range $message [string first "state 0" $message] end
    }
} -result {{state 0 (!A) has VPWR current "2e-12x", not a number} {state 0 (!A) has VPWR current "NaN", not a number}}

test readback-garbled-power {a power that is not a number fails} -body {
    roleak::measure::leakage_record [saved_record {dict set state power 9e-12x}]
} -returnCodes error -match glob -result {*/inv.leak: state 0 (!A) has power "9e-12x", not a number}

test readback-no-currents {a state without its currents fails} -body {
    roleak::measure::leakage_record [saved_record {dict unset state currents}]
} -returnCodes error -match glob -result {*/inv.leak: a state has no currents}

test readback-garbled-supply {a supply whose voltage is not a number fails} -body {
    set path [saved_record]
    set record [roleak::load_record $path]
    dict set record supplies VPB 1.8V
    roleak::save_record $path $record
    roleak::measure::leakage_record $path
} -returnCodes error -match glob -result {*/inv.leak: supply VPB is at "1.8V" V, not a number}

test readback-missing-file {a missing record fails and names the file} -body {
    roleak::measure::leakage_record [file join [scratch measure_readback] none.leak]
} -returnCodes error -match glob -result {cannot read */none.leak}

test readback-screening {the centre check of screening refuses a nominal record whose current was edited} -setup {
    set ::env(ROLEAK_BUILD) [scratch measure_screening]
    set record [roleak::load_record [saved_record {dict set state currents VPWR 9.99e-3}]]
    roleak::save_record [roleak::record_path leakage tt_025C_1v80 inv] $record
} -body {
    roleak::screening::centre_check tt_025C_1v80 inv [dict create centre [dict create inv $record]]
} -cleanup {
    unset ::env(ROLEAK_BUILD)
} -returnCodes error -match glob -result {*/meas/tt_025C_1v80/inv.leak: state 0 (!A) has power 9e-12 W, but V times I over its supplies gives 0.0179820000054 W}

# A kind whose cells need no ngspice: "late" fails its check at the first
# setting and is answered at the second, "stuck" fails at every setting,
# and "broken" has a deck that cannot be written
proc stub_sessions {corner cell options} {
    if {$cell eq "broken"} {
        roleak::fail "broken: no deck"
    }
    return {}
}

proc stub_record {corner cell sessions results} {
    upvar #0 stub_rung rung
    if {$cell eq "stuck" || ($cell eq "late" && $rung == 0)} {
        roleak::fail "$cell misses a check"
    }
    return [dict create cell $cell corner $corner supplies {VPWR 1.8} states {}]
}

proc stub_settled {solve answered failed} {
    lappend ::stub_log [list [roleak::measure::solve_name $solve] [dict keys $answered] [dict keys $failed]]
    incr ::stub_rung
}

proc stub_kind {args} {
    dict merge [dict create name leakage solves {{} {reltol 1e-5 name leakage_again}} \
        sessions stub_sessions parse list record stub_record summary {apply {{record} {return ""}}} \
        layout {} kit {}] $args
}

test ladder-settled {each setting hands its answers and failures over before the next runs} -setup {
    set ::stub_rung 0
    set ::stub_log {}
} -body {
    set solved [roleak::measure::ladder [stub_kind] tt_025C_1v80 \
        [roleak::measure::items {early late stuck broken} {}] stub_settled]
    list $::stub_log [dict keys [dict get $solved answers]] [dict get $solved broken] [dict get $solved unanswered]
} -result {{{default early {late stuck broken}} {again late stuck}} {early late} broken stuck}

test ladder-deck-raise {a deck that cannot be written stops a kind whose deck errors raise} -setup {
    set ::stub_rung 0
    set ::stub_log {}
} -body {
    roleak::measure::ladder [stub_kind deck_errors raise] tt_025C_1v80 [roleak::measure::items {early broken} {}]
} -returnCodes error -result {broken: no deck}

test stage-keeps-rung {records of a setting are kept when a later setting stops the stage} -setup {
    set ::env(ROLEAK_BUILD) [scratch stage_keeps]
    set ::stub_rung 0
    set ::stub_log {}
    roleak::save_record [roleak::record_path leakage tt_025C_1v80 late] {cell late stale 1}
} -body {
    set kind [stub_kind deck_errors raise sessions {apply {{corner cell options} {
        if {[dict exists $options name]} { roleak::fail "$cell: no deck at the second setting" }
        return {}
    }}}]
    set code [catch {quietly {roleak::measure::stage $kind tt_025C_1v80 {early late}}} message]
    list $code $message [file exists [roleak::record_path leakage tt_025C_1v80 early]] \
        [file exists [roleak::record_path leakage tt_025C_1v80 late]]
} -cleanup {
    unset ::env(ROLEAK_BUILD)
} -result {1 {late: no deck at the second setting} 1 0}

# The ladder in another order
test ordered-names {the settings come back in the order named} -body {
    lmap solve [roleak::measure::ordered {default abstol_1e-18 reltol_1e-5 vntol_1e-4}] {roleak::measure::solve_name $solve}
} -result {default abstol_1e-18 reltol_1e-5 vntol_1e-4}

test ordered-first {an order that does not begin with default fails} -body {
    roleak::measure::ordered {abstol_1e-18 default reltol_1e-5 vntol_1e-4}
} -returnCodes error -result {a ladder order must begin with default, not "abstol_1e-18"}

test ordered-missing {an order that leaves a setting out fails} -body {
    roleak::measure::ordered {default abstol_1e-18 reltol_1e-5}
} -returnCodes error -match glob -result {a ladder order must name each of default, reltol_1e-5, abstol_1e-18, vntol_1e-4 once, not *}

test ordered-unknown {an order that names an unknown setting fails} -body {
    roleak::measure::ordered {default abstol_1e-18 reltol_1e-5 vntol_1e-4 gmin_1e-21}
} -returnCodes error -match glob -result {a ladder order must name each of *}

cleanupTests
