# Measurement checks and session parsers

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
        roleak::measure::state [inverter_state 0] [printed [currents $supply 1.001e-3] 1.8] $supplies
    } -returnCodes error -match glob -result {supply currents sum to 1.001e-14 A, more than 0.001 of the largest (1e-11 A)}

    test sum-under-$supply "a sum just inside 1e-3 of the largest ($supply) passes" -body {
        dict get [roleak::measure::state [inverter_state 0] [printed [currents $supply 0.999e-3] 1.8] $supplies] index
    } -result 0
}

test sum-no-current {a state in which no supply draws current fails} -body {
    roleak::measure::state [inverter_state 0] [printed {VPWR 0.0 VPB 0.0 VGND 0.0 VNB 0.0} 1.8] $supplies
} -returnCodes error -result {no supply draws any current, so the netlist gives this state no leakage path}

test sum-negative {a sum just past the limit on the negative side fails} -body {
    roleak::measure::state [inverter_state 0] [printed [currents VPWR -1.001e-3] 1.8] $supplies
} -returnCodes error -match glob -result {supply currents sum to -1.001e-14 A*}

# Rail check at 10% of the swing
test rail-high-over {an output just over 10% below VPWR fails} -body {
    roleak::measure::state [inverter_state 0] [printed [currents VPWR 0] [expr {1.8 - 0.18 * 1.001}]] $supplies
} -returnCodes error -match glob -result {output Y is at 1.61982 V, more than 10% of the swing from 1.8 V}

test rail-high-under {an output just inside 10% below VPWR passes} -body {
    set record [roleak::measure::state [inverter_state 0] \
                    [printed [currents VPWR 0] [expr {1.8 - 0.18 * 0.999}]] $supplies]
    dict get $record outputs Y floating
} -result 0

test rail-low-over {an output just over 10% above VGND fails} -body {
    roleak::measure::state [inverter_state 1] [printed [currents VGND 0] [expr {0.18 * 1.001}] 1.8] $supplies
} -returnCodes error -match glob -result {output Y is at 0.18018 V, more than 10% of the swing from 0.0 V}

test rail-low-under {an output just inside 10% above VGND passes} -body {
    set record [roleak::measure::state [inverter_state 1] [printed [currents VGND 0] [expr {0.18 * 0.999}] 1.8] \
                    $supplies]
    format %.6g [dict get $record outputs Y voltage]
} -result 0.17982

test rail-floating {a three-state output that is off is recorded as floating} -body {
    set state [dict replace [inverter_state 0] expect {Y off} class Y=off]
    dict get [roleak::measure::state $state [printed [currents VPB 0] 0.93] $supplies] outputs Y
} -result {expect off voltage 0.93 floating 1}

test rail-ground {a VGND away from 0 V is refused} -body {
    roleak::measure::state [inverter_state 0] [printed [currents VPWR 0] 1.8] {VPWR 1.8 VPB 1.8 VGND 0.1 VNB 0.0}
} -returnCodes error -result {VGND must be at 0 V for the leakage power sum}

test power-sum {power is VPWR times its current plus VPB times its current} -body {
    set delivered {VPWR 2e-12 VPB 3e-12 VGND -4.5e-12 VNB -0.5e-12}
    set record [roleak::measure::state [inverter_state 0] [printed $delivered 1.8] $supplies]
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
    dict set session check [list roleak::measure::parse_leakage $session]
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

# Capacitance records
proc capacitance_session {} {
    dict create deck /build/decks/cap.sp cell buf corner tt_025C_1v80 swing 1.8 \
        samples {{pin A side {B 0}} {pin A side {B 1}}}
}

proc charges {rise fall {tail 0.0}} {
    set lines {}
    foreach number {0 1} {
        lappend lines "roleak-sample $number" "q_rise_$number = [expr {-$rise * 1.8}]" \
            "q_rise_tail_$number = [expr {-$rise * $tail * 1.8}]" "q_fall_$number = [expr {$fall * 1.8}]" \
            "q_fall_tail_$number = [expr {$fall * $tail * 1.8}]"
    }
    return [join [concat $lines roleak-end] \n]
}

test cap-cut {a capacitance session whose output was cut fails and names its deck} -body {
    set session [capacitance_session]
    dict set session check [list roleak::measure::parse_capacitance $session]
    set output [charges 2e-15 3e-15]
    roleak::runner::check $session [string range $output 0 [string first "roleak-sample 1" $output]+20]
} -returnCodes error -result {/build/decks/cap.sp: end marker roleak-end missing, the session is incomplete}

test cap-cut-record {a capacitance session that lost a sample's record fails} -body {
    set session [capacitance_session]
    dict set session check [list roleak::measure::parse_capacitance $session]
    set output [charges 2e-15 3e-15]
    set start [string first "roleak-sample 1" $output]
    roleak::runner::check $session [string replace $output $start [expr {[string first roleak-end $output] - 1}]]
} -returnCodes error -result {/build/decks/cap.sp: sample 1 (pin A, side B 1) has no record}

test cap-mean {rise and fall capacitance are the charge over the swing} -body {
    set record [roleak::measure::capacitance_record [list [capacitance_session]] \
                    [list [dict create key k folder f seconds 1 output [charges 2e-15 3e-15]]]]
    set pin [dict get $record pins A]
    list [dict get $pin rise] [dict get $pin fall] [dict get $pin capacitance] [dict get $pin sides]
} -result {2e-15 3e-15 2.5e-15 2}

test cap-spread {the least and greatest side state are kept, in both orders} -body {
    set output [string map {"q_rise_1 = -3.6e-15" "q_rise_1 = -7.2e-15"} [charges 2e-15 3e-15]]
    set first [roleak::measure::capacitance_record [list [capacitance_session]] \
                   [list [dict create key k folder f seconds 1 output $output]]]
    set session [capacitance_session]
    dict set session samples [lreverse [dict get $session samples]]
    set second [roleak::measure::capacitance_record [list $session] \
                    [list [dict create key k folder f seconds 1 output $output]]]
    lmap record [list $first $second] {
        list [format %.3g [dict get $record pins A least]] [format %.3g [dict get $record pins A greatest]]
    }
} -result {{2.5e-15 3.5e-15} {2.5e-15 3.5e-15}}

test cap-sessions {the sessions of one cell's pins join in one record} -body {
    set other [dict create deck /build/decks/cap_B.sp cell buf corner tt_025C_1v80 swing 1.8 \
                   samples {{pin B side {A 0}} {pin B side {A 1}}}]
    set record [roleak::measure::capacitance_record [list [capacitance_session] $other] \
                    [list [dict create key k1 folder f1 seconds 1 output [charges 2e-15 3e-15]] \
                         [dict create key k2 folder f2 seconds 2 output [charges 4e-15 4e-15]]]]
    list [dict keys [dict get $record pins]] [dict get $record pins B capacitance] [dict get $record keys] \
        [dict get $record seconds]
} -result {{A B} 4e-15 {k1 k2} 3.0}

test cap-sign {a charge of the wrong sign fails} -body {
    roleak::measure::capacitance_record [list [capacitance_session]] \
        [list [dict create key k folder f seconds 1 output [charges -2e-15 3e-15]]]
} -returnCodes error -match glob -result {buf pin A side B 0 in /build/decks/cap.sp: rise charge * has the wrong sign}

test cap-settle {a pin that has not settled fails} -body {
    roleak::measure::capacitance_record [list [capacitance_session]] \
        [list [dict create key k folder f seconds 1 output [charges 2e-15 3e-15 0.0101]]]
} -returnCodes error -match glob -result {*has not settled on the rise ramp*}

test cap-settle-inside {a tail just inside 1% of the charge passes} -body {
    set record [roleak::measure::capacitance_record [list [capacitance_session]] \
                    [list [dict create key k folder f seconds 1 output [charges 2e-15 3e-15 0.0099]]]]
    dict get $record pins A sides
} -result 2

# AC capacitance records
test ac-mean {the AC capacitance is the trapezoid mean over the swing} -body {
    set session [dict create deck ac.sp cell buf corner tt_025C_1v80 pin A side {} swing 1.8 \
                     biases {0.0 0.9 1.8}]
    set output "roleak-bias 0\ncpin = 1e-15\nroleak-bias 1\ncpin = 3e-15\nroleak-bias 2\ncpin = 1e-15\nroleak-end\n"
    dict get [roleak::measure::ac_capacitance_record $session [dict create key k output $output]] capacitance
} -result 2e-15

test ac-missing {an AC session with a bias missing fails} -body {
    set session [dict create deck ac.sp cell buf corner tt_025C_1v80 pin A side {} swing 1.8 \
                     biases {0.0 0.9 1.8}]
    roleak::measure::parse_ac_capacitance $session "roleak-bias 0\ncpin = 1e-15\nroleak-bias 2\ncpin = 1e-15\nroleak-end\n"
} -returnCodes error -result {bias 1 (0.9 V) has no record}

cleanupTests
