# Capacitance records

source [file join [file dirname [file normalize [info script]]] common.tcl]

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
    dict set session check [list roleak::capacitance::parse $session]
    set output [charges 2e-15 3e-15]
    roleak::runner::check $session [string range $output 0 [string first "roleak-sample 1" $output]+20]
} -returnCodes error -result {/build/decks/cap.sp: end marker roleak-end missing, the session is incomplete}

test cap-cut-record {a capacitance session that lost a sample's record fails} -body {
    set session [capacitance_session]
    dict set session check [list roleak::capacitance::parse $session]
    set output [charges 2e-15 3e-15]
    set start [string first "roleak-sample 1" $output]
    roleak::runner::check $session [string replace $output $start [expr {[string first roleak-end $output] - 1}]]
} -returnCodes error -result {/build/decks/cap.sp: sample 1 (pin A, side B 1) has no record}

test cap-mean {rise and fall capacitance are the charge over the swing} -body {
    set record [roleak::capacitance::record [list [capacitance_session]] \
                    [list [dict create key k folder f seconds 1 output [charges 2e-15 3e-15]]]]
    set pin [dict get $record pins A]
    list [dict get $pin rise] [dict get $pin fall] [dict get $pin capacitance] [dict get $pin sides]
} -result {2e-15 3e-15 2.5e-15 2}

test cap-spread {the least and greatest side state are kept, in both orders} -body {
    set output [string map {"q_rise_1 = -3.6e-15" "q_rise_1 = -7.2e-15"} [charges 2e-15 3e-15]]
    set first [roleak::capacitance::record [list [capacitance_session]] \
                   [list [dict create key k folder f seconds 1 output $output]]]
    set session [capacitance_session]
    dict set session samples [lreverse [dict get $session samples]]
    set second [roleak::capacitance::record [list $session] \
                    [list [dict create key k folder f seconds 1 output $output]]]
    lmap record [list $first $second] {
        list [format %.3g [dict get $record pins A least]] [format %.3g [dict get $record pins A greatest]]
    }
} -result {{2.5e-15 3.5e-15} {2.5e-15 3.5e-15}}

test cap-sessions {the sessions of one cell's pins join in one record} -body {
    set other [dict create deck /build/decks/cap_B.sp cell buf corner tt_025C_1v80 swing 1.8 \
                   samples {{pin B side {A 0}} {pin B side {A 1}}}]
    set record [roleak::capacitance::record [list [capacitance_session] $other] \
                    [list [dict create key k1 folder f1 seconds 1 output [charges 2e-15 3e-15]] \
                         [dict create key k2 folder f2 seconds 2 output [charges 4e-15 4e-15]]]]
    list [dict keys [dict get $record pins]] [dict get $record pins B capacitance] [dict get $record keys] \
        [dict get $record seconds]
} -result {{A B} 4e-15 {k1 k2} 3.0}

test cap-sign {a charge of the wrong sign fails} -body {
    roleak::capacitance::record [list [capacitance_session]] \
        [list [dict create key k folder f seconds 1 output [charges -2e-15 3e-15]]]
} -returnCodes error -match glob -result {buf pin A side B 0 in /build/decks/cap.sp: rise charge * has the wrong sign}

test cap-settle {a pin that has not settled fails} -body {
    roleak::capacitance::record [list [capacitance_session]] \
        [list [dict create key k folder f seconds 1 output [charges 2e-15 3e-15 0.0101]]]
} -returnCodes error -match glob -result {*has not settled on the rise ramp*}

test cap-settle-inside {a tail just inside 1% of the charge passes} -body {
    set record [roleak::capacitance::record [list [capacitance_session]] \
                    [list [dict create key k folder f seconds 1 output [charges 2e-15 3e-15 0.0099]]]]
    dict get $record pins A sides
} -result 2

# AC capacitance records
test ac-mean {the AC capacitance is the trapezoid mean over the swing} -body {
    set session [dict create deck ac.sp cell buf corner tt_025C_1v80 pin A side {} swing 1.8 \
                     biases {0.0 0.9 1.8}]
    set output "roleak-bias 0\ncpin = 1e-15\nroleak-bias 1\ncpin = 3e-15\nroleak-bias 2\ncpin = 1e-15\nroleak-end\n"
    dict get [roleak::capacitance::ac_record $session [dict create key k output $output]] capacitance
} -result 2e-15

test ac-missing {an AC session with a bias missing fails} -body {
    set session [dict create deck ac.sp cell buf corner tt_025C_1v80 pin A side {} swing 1.8 \
                     biases {0.0 0.9 1.8}]
    roleak::capacitance::parse_ac $session "roleak-bias 0\ncpin = 1e-15\nroleak-bias 2\ncpin = 1e-15\nroleak-end\n"
} -returnCodes error -result {bias 1 (0.9 V) has no record}

cleanupTests
