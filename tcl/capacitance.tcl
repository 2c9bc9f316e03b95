# Pin capacitance

package require sha256

namespace eval roleak::capacitance {
    # A pin has settled when the last 0.4 ns of its window holds less than this
    # share of its charge. Floating internal nodes (a three-state output with
    # its driver off) keep drawing charge through subthreshold channels at
    # about 2% per decade of time, so a tighter share is never reached.
    variable settle 1e-2

    # Copies of the cell in one capacitance session. Each sky130 device carries
    # its own model card, and ngspice expands a deck of 32 copies of mux4_2 in
    # 9.6 s against 0.3 s for 4, so a pin's side states are run 4 to a session.
    variable copies 4
}
namespace eval roleak::cmd {}

# What the measurement stage needs of a capacitance run
proc roleak::capacitance::kind {} {
    return [dict create name capacitance solves {{}} \
                sessions roleak::capacitance::sessions parse roleak::capacitance::parse \
                record roleak::capacitance::cell_record summary roleak::capacitance::summary \
                layout {} kit {}]
}

# What the measurement stage needs of an AC run of one pin, the cross-check of a transient
proc roleak::capacitance::ac_kind {} {
    return [dict create name ac_capacitance solves {{}} \
                sessions roleak::capacitance::ac_sessions parse roleak::capacitance::parse_ac \
                record roleak::capacitance::ac_cell_record layout {} kit {}]
}

# Sessions of one cell: one per part of each pin
proc roleak::capacitance::sessions {corner cell options} {
    variable copies
    set view [roleak::view $corner $cell]
    set sides [dict create]
    foreach sample [roleak::deck::samples $view] {
        dict incr sides [dict get $sample pin]
    }
    set sessions {}
    foreach pin [roleak::deck::pins $view] {
        if {[dict get $sides $pin] <= $copies} {
            lappend sessions [roleak::deck::capacitance $corner $cell {*}$options pin $pin]
            continue
        }
        for {set part 0} {$part * $copies < [dict get $sides $pin]} {incr part} {
            lappend sessions [roleak::deck::capacitance $corner $cell {*}$options pin $pin part [list $part $copies]]
        }
    }
    return $sessions
}

# Parse a capacitance session: one record of four charges per sample
proc roleak::capacitance::parse {session output} {
    set names [lmap part {rise rise_tail fall fall_tail} {string cat q_ $part _%}]
    set records [roleak::measure::records $output roleak-sample $names]
    set parsed {}
    set number 0
    foreach sample [dict get $session samples] {
        if {![dict exists $records $number]} {
            roleak::fail "sample $number (pin [dict get $sample pin], side [dict get $sample side]) has no record"
        }
        lappend parsed [dict get $records $number]
        incr number
    }
    if {[dict size $records] != $number} {
        roleak::fail "[dict size $records] records for $number samples"
    }
    return $parsed
}

# Charge over the swing for each sample, then means per pin
#
# A cell has one session per pin. Each pin gets the mean of its side states
# and the least and greatest of them.
proc roleak::capacitance::record {sessions results} {
    variable settle
    set pins {}
    set keys {}
    set decks {}
    set seconds 0.0
    foreach session $sessions result $results {
        set swing [dict get $session swing]
        set charges [parse $session [dict get $result output]]
        set number 0
        foreach sample [dict get $session samples] values $charges {
            set where "[dict get $session cell] pin [dict get $sample pin] side [dict get $sample side]\
                in [dict get $session deck]"

            # The source takes charge in on the rising ramp and gives it back on the falling one
            set rise [expr {-[dict get $values q_rise_$number] / $swing}]
            set fall [expr {[dict get $values q_fall_$number] / $swing}]
            foreach edge {rise fall} {
                set whole [dict get $values q_${edge}_$number]
                set tail [dict get $values q_${edge}_tail_$number]
                if {[set $edge] <= 0} {
                    roleak::fail "$where: $edge charge [format %.4g $whole] C has the wrong sign"
                }
                if {abs($tail) > $settle * abs($whole)} {
                    roleak::fail [format "%s: the pin has not settled on the %s ramp (%.3g of its charge in the last part)" \
                                      $where $edge [expr {abs($tail / $whole)}]]
                }
            }
            dict lappend pins [dict get $sample pin] \
                [dict create side [dict get $sample side] rise $rise fall $fall]
            incr number
        }
        lappend keys [dict get $result key]
        lappend decks [file join [dict get $result folder] deck.sp]
        set seconds [expr {$seconds + [dict get $result seconds]}]
    }

    set summary {}
    dict for {pin samples} $pins {
        set rise [mean [lmap sample $samples {dict get $sample rise}]]
        set fall [mean [lmap sample $samples {dict get $sample fall}]]
        set each [lmap sample $samples {expr {([dict get $sample rise] + [dict get $sample fall]) / 2.0}}]
        dict set summary $pin [dict create rise $rise fall $fall capacitance [expr {($rise + $fall) / 2.0}] \
                                   least [tcl::mathfunc::min {*}$each] greatest [tcl::mathfunc::max {*}$each] \
                                   sides [llength $samples] samples $samples]
    }
    set cell [dict get [lindex $sessions 0] cell]
    return [dict create cell $cell corner [dict get [lindex $sessions 0] corner] \
                key [sha2::sha256 -hex [join $keys]] keys $keys decks $decks seconds $seconds pins $summary]
}

# Parse an AC capacitance session: one capacitance per bias
proc roleak::capacitance::parse_ac {session output} {
    set records [roleak::measure::records $output roleak-bias {cpin}]
    set values {}
    set number 0
    foreach bias [dict get $session biases] {
        if {![dict exists $records $number]} {
            roleak::fail "bias $number ($bias V) has no record"
        }
        lappend values [dict get $records $number cpin]
        incr number
    }
    if {[dict size $records] != $number} {
        roleak::fail "[dict size $records] records for $number biases"
    }
    return $values
}

# Average the capacitance over the swing with the trapezoid rule
proc roleak::capacitance::ac_record {session result} {
    set biases [dict get $session biases]
    set values [parse_ac $session [dict get $result output]]
    set area 0.0
    foreach low [lrange $biases 0 end-1] high [lrange $biases 1 end] \
        first [lrange $values 0 end-1] second [lrange $values 1 end] {
        set area [expr {$area + ($high - $low) * ($first + $second) / 2.0}]
    }
    return [dict create cell [dict get $session cell] corner [dict get $session corner] \
                pin [dict get $session pin] side [dict get $session side] \
                key [dict get $result key] biases $biases values $values \
                capacitance [expr {$area / [dict get $session swing]}]]
}

# Record of a cell from its sessions
#
# A cell with no input and no three-state output (conb_1) has no pin to
# measure and no session, and its record holds no pin.
proc roleak::capacitance::cell_record {corner cell sessions results} {
    if {![llength $sessions]} {
        return [dict create cell $cell corner $corner key [sha2::sha256 -hex ""] keys {} decks {} seconds 0.0 pins {}]
    }
    return [record $sessions $results]
}

proc roleak::capacitance::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Options of an AC session are the pin, its side state and the deck writer's own
proc roleak::capacitance::ac_sessions {corner cell options} {
    return [list [roleak::deck::ac_capacitance $corner $cell {*}$options]]
}

proc roleak::capacitance::ac_cell_record {corner cell sessions results} {
    return [ac_record [lindex $sessions 0] [lindex $results 0]]
}

proc roleak::capacitance::summary {record} {
    set parts {}
    dict for {pin values} [dict get $record pins] {
        lappend parts [format "%s %.4g F" $pin [dict get $values capacitance]]
    }
    return [join $parts ", "]
}

# Measure the cells on both netlists; answer the refused ones
proc roleak::capacitance::stage {corner cells} {
    return [roleak::measure::stage [kind] $corner $cells]
}

proc roleak::cmd::capacitance {corner cells} {
    roleak::settle capacitance $corner $cells [roleak::capacitance::stage $corner $cells]
}
