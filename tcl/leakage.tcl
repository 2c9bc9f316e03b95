# Leakage

namespace eval roleak::leakage {
    # Supply currents must cancel to this share of the largest
    variable supply_sum 1e-3

    # Applied input levels must match the state to this many volts
    variable input_volts 1e-6
}
namespace eval roleak::cmd {}

# What the measurement stage needs of a leakage run
#
# The layout netlist's sessions also print every device's operating-point
# values for the mechanism split.
proc roleak::leakage::kind {} {
    return [dict create name leakage solves $::roleak::measure::solves \
                sessions roleak::leakage::sessions parse roleak::leakage::parse record roleak::leakage::cell_record \
                summary roleak::leakage::summary setting roleak::leakage::setting \
                layout {mechanism 1} kit {}]
}

proc roleak::leakage::sessions {corner cell options} {
    return [list [roleak::deck::leakage $corner $cell {*}$options]]
}

# Parse a leakage session: two complete records per state
#
# The ground record (VGND at 0 V) gives the output voltages and the currents
# of the supplies at 0 V, the power record (VPWR at 0 V) those of the others.
proc roleak::leakage::parse {session output} {
    variable input_volts
    set names [dict get $session names]
    set supplies [dict get $session supplies]
    set level [list 0 [dict get $supplies VGND] 1 [dict get $supplies VPWR]]
    set deviceNames {ground {} power {}}
    if {[dict exists $session device_names]} {
        set deviceNames [dict get $session device_names]
    }
    set frames {}
    foreach frame {ground power} {
        dict set frames $frame [roleak::measure::records $output roleak-$frame [concat $names [dict get $deviceNames $frame]]]
    }
    set shifts [list ground 0.0 power [dict get $session shift]]
    set parsed {}
    foreach state [dict get $session states] {
        set index [dict get $state index]
        foreach frame {ground power} {
            if {![dict exists $frames $frame $index]} {
                roleak::fail "state $index ([dict get $state when]) has no $frame record"
            }

            # Refuse a record whose inputs are not the state's, as a stale plot would be
            set values [dict get $frames $frame $index]
            dict for {input value} [dict get $state vector] {
                set volts [expr {[dict get $values v([string tolower $input])] - [dict get $shifts $frame]}]
                if {abs($volts - [dict get $level $value]) > $input_volts} {
                    roleak::fail "state $index: input $input is at $volts V in the $frame record"
                }
            }
        }
        set values [dict get $frames ground $index]
        dict for {supply volts} $supplies {
            if {$volts != 0.0} {
                set name i(v[string tolower $supply])
                dict set values $name [dict get $frames power $index $name]
            }
        }
        foreach name [dict get $deviceNames power] {
            dict set values $name [dict get $frames power $index $name]
        }
        lappend parsed $index $values
    }
    foreach frame {ground power} {
        if {[dict size [dict get $frames $frame]] != [llength [dict get $session states]]} {
            roleak::fail "[dict size [dict get $frames $frame]] $frame records for\
                [llength [dict get $session states]] states"
        }
    }
    return $parsed
}

# Turn one state's printed values into currents, power and outputs, checking each
proc roleak::leakage::state {state values supplies} {
    variable supply_sum
    set railShare [expr {[roleak::limit state_rail_pct] / 100.0}]
    set low [dict get $supplies VGND]
    set high [dict get $supplies VPWR]
    set swing [expr {$high - $low}]
    if {$low != 0.0} {
        roleak::fail "VGND must be at 0 V for the leakage power sum"
    }

    # A source's current flows into its positive node, so the delivered current is its negative
    set currents {}
    set total 0.0
    set largest 0.0
    dict for {supply volts} $supplies {
        set current [expr {-[dict get $values i(v[string tolower $supply])]}]
        dict set currents $supply $current
        set total [expr {$total + $current}]
        set largest [expr {max($largest, abs($current))}]
    }

    # Hold every driven output to its rail and record a floating one as it lies
    set outputs {}
    dict for {output expect} [dict get $state expect] {
        set volts [dict get $values v([string tolower $output])]
        if {$expect eq "off"} {
            dict set outputs $output [dict create expect off voltage $volts floating 1]
            continue
        }
        set rail [expr {$expect ? $high : $low}]
        if {abs($volts - $rail) > $railShare * $swing} {
            roleak::fail [format "output %s is at %.6g V, more than %s%% of the swing from %s V" \
                              $output $volts [roleak::limit state_rail_pct] $rail]
        }
        dict set outputs $output [dict create expect $expect voltage $volts floating 0]
    }

    # Refuse a state without current, on which the sum check would pass on nothing
    if {$largest == 0.0} {
        roleak::fail "no supply draws any current, so the netlist gives this state no leakage path"
    }
    if {abs($total) > $supply_sum * $largest} {
        roleak::fail [format "supply currents sum to %.4g A, more than %g of the largest (%.4g A)" \
                          $total $supply_sum $largest]
    }

    # Sum V times I over the supplies; VPWR and VPB are also kept apart
    set parts [roleak::measure::supply_power $supplies $currents]
    set power [tcl::mathop::+ 0.0 {*}[dict values $parts]]
    set powerVpb [expr {[dict exists $parts VPB] ? [dict get $parts VPB] : 0.0}]
    return [dict create index [dict get $state index] vector [dict get $state vector] \
                when [dict get $state when] class [dict get $state class] currents $currents \
                power $power power_vpwr [dict get $parts VPWR] power_vpb $powerVpb parts $parts \
                outputs $outputs]
}

# Check every state of a finished session and build its record
#
# A session that printed its devices' values gives each state a mechanism
# split as well, and the record says whether the models give gate current.
proc roleak::leakage::record {session result} {
    set values [parse $session [dict get $result output]]
    set devices [expr {[dict exists $session devices] ? [dict get $session devices] : {}}]
    set states {}
    foreach state [dict get $session states] {
        set where "[dict get $session cell] state [dict get $state index] ([dict get $state when])"
        set printed [dict get $values [dict get $state index]]
        if {[catch {state $state $printed [dict get $session supplies]} record]} {
            roleak::fail "$where in [dict get $session deck]: $record"
        }
        if {[llength $devices]} {
            set levels {}
            dict for {input value} [dict get $state vector] {
                dict set levels $input [dict get $session supplies [expr {$value ? "VPWR" : "VGND"}]]
            }
            dict set record mechanism [roleak::mechanism::split_state $devices $printed [dict get $record currents] \
                                          [dict get $session supplies] [dict get $session gate] $levels]
        }
        lappend states $record
    }
    set record [dict create cell [dict get $session cell] corner [dict get $session corner] \
                gmin [dict get $session gmin] key [dict get $result key] \
                deck [file join [dict get $result folder] deck.sp] seconds [dict get $result seconds] \
                supplies [dict get $session supplies] states $states]
    if {[llength $devices]} {
        dict set record gate [dict get $session gate]
    }
    return $record
}

# Record of a cell from its one session
proc roleak::leakage::cell_record {corner cell sessions results} {
    return [record [lindex $sessions 0] [lindex $results 0]]
}

proc roleak::leakage::summary {record} {
    set powers [lmap state [dict get $record states] {dict get $state power}]
    return [format "%d states, %.4g to %.4g W" [llength $powers] \
                [tcl::mathfunc::min {*}$powers] [tcl::mathfunc::max {*}$powers]]
}

# Name a solve's settings (" with gmin 1e-18, abstol 1e-16, reltol 1e-6, vntol 1e-5")
proc roleak::leakage::setting {solve} {
    set options [dict merge $::roleak::deck::solve $solve]
    return " with gmin [dict get $options gmin], abstol [dict get $options abstol], reltol [dict get $options reltol],\
        vntol [dict get $options vntol]"
}

# Measure the cells on both netlists; answer the refused ones
#
# Order names the settings of the ladder in the order to try them, where a
# run's own cost table ranks them otherwise than the flow's.
proc roleak::leakage::stage {corner cells {order {}}} {
    set kind [kind]
    if {[llength $order]} {
        dict set kind solves [roleak::measure::ordered $order]
    }
    return [roleak::measure::stage $kind $corner $cells]
}

proc roleak::cmd::leakage {corner cells} {
    roleak::settle leakage $corner $cells [roleak::leakage::stage $corner $cells]
}
