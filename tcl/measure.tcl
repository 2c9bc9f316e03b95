# Leakage and capacitance measurements

package require sha256

namespace eval roleak::measure {
    # Supply currents must cancel to this share of the largest
    variable supply_sum 1e-3

    # The mechanism split: each body rail's current against its devices' body
    # currents, as a share of the larger body rail's current, and the
    # attributed currents against the current the supplies deliver
    variable body_sum 1e-3
    variable attributed_sum 1e-2

    # Two devices must put a net within this many volts of each other
    variable net_volts 1e-3

    # Words for the parts of the split
    variable mechanism_names {
        channel "channel current of off devices" gidl "GIDL and GISL"
        junction "junction current" impact "impact ionisation"
    }

    # A pin has settled when the last 0.4 ns of its window holds less than this
    # share of its charge. Floating internal nodes (a three-state output with
    # its driver off) keep drawing charge through subthreshold channels at
    # about 2% per decade of time, so a tighter share is never reached.
    variable settle 1e-2

    # Applied input levels must match the state to this many volts
    variable input_volts 1e-6

    # Copies of the cell in one capacitance session. Each sky130 device carries
    # its own model card, and ngspice expands a deck of 32 copies of mux4_2 in
    # 9.6 s against 0.3 s for 4, so a pin's side states are run 4 to a session.
    variable copies 4

    # Leakage solves in turn for a cell whose session ran but failed a check,
    # in the order of cell points rescued per CPU second in the flow's own cost
    # tables. fa_1, nor4b_4 and nand2_1 find no operating point at some
    # parameter points until reltol is eased to 1e-5. nand3_4 and o2111ai_4
    # leave 10 fA currents that cancel only at a tighter abstol. mux4_2 at two
    # Monte Carlo samples finds no operating point in one state until vntol is
    # eased to 100 uV, whose powers lie within 6.1e-7 of those at the tightest
    # vntol that converges there (30 or 50 uV). Every solve is held to every
    # check.
    variable solves {
        {}
        {reltol 1e-5 name leakage_reltol_1e-5}
        {abstol 1e-18 name leakage_abstol_1e-18}
        {vntol 1e-4 name leakage_vntol_1e-4}
    }
}
namespace eval roleak::cmd {}

# Read the records of a session's output
#
# Each record is a marker line (roleak-state 3) followed by one "name = value"
# line per expected name, where % in a name stands for the record's index.
# Other lines are ngspice's own and are passed over.
proc roleak::measure::records {output marker names} {
    foreach {pattern meaning} {
        {could not be simulated} {an operating point did not converge}
        {simulation\(s\) aborted} {an analysis was aborted}
        {Transient op} {ngspice fell back to its transient operating point}
    } {
        if {[regexp -line "^.*$pattern.*$" $output line]} {
            roleak::fail "$meaning (\"[string trim $line]\")"
        }
    }
    set lines [split $output \n]
    set end [lsearch -exact $lines $roleak::deck::end]
    if {$end < 0} {
        roleak::fail "end marker $roleak::deck::end missing, the session is incomplete"
    }
    set records {}
    for {set number 0} {$number < $end} {incr number} {
        if {![regexp "^$marker (\\d+)\\s*$" [lindex $lines $number] -> index]} {
            continue
        }
        if {[dict exists $records $index]} {
            roleak::fail "output line [expr {$number + 1}]: $marker $index appears twice"
        }
        set values {}
        foreach name [string map [list % $index] $names] {
            incr number
            set line [lindex $lines $number]
            if {$number >= $end || ![regexp {^(\S+) = (\S+)\s*$} $line -> found value]
                || $found ne $name || ![string is double -strict $value]} {
                roleak::fail "output line [expr {$number + 1}]: $marker $index wants $name, got \"$line\""
            }
            dict set values $name $value
        }
        dict set records $index $values
    }
    return $records
}

# Parse a leakage session: two complete records per state
#
# The ground record (VGND at 0 V) gives the output voltages and the currents
# of the supplies at 0 V, the power record (VPWR at 0 V) those of the others.
proc roleak::measure::parse_leakage {session output} {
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
        dict set frames $frame [records $output roleak-$frame [concat $names [dict get $deviceNames $frame]]]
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
proc roleak::measure::state {state values supplies} {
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
    set parts {}
    set power 0.0
    dict for {supply volts} $supplies {
        if {$volts != 0.0} {
            dict set parts $supply [expr {$volts * [dict get $currents $supply]}]
            set power [expr {$power + [dict get $parts $supply]}]
        }
    }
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
proc roleak::measure::leakage_record {session result} {
    set values [parse_leakage $session [dict get $result output]]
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
            dict set record mechanism [mechanism $devices $printed [dict get $record currents] \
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

# Split one state's leakage by mechanism and device
#
# devices are those of roleak::deck::devices, printed the state's printed
# values (each device's from the frame where its body rail is at 0 V),
# currents the current that each supply delivers (A), supplies their volts,
# gate roleak::models::gate_current's answer for the models and levels the
# volts of the inputs in the state.
#
# Sign conventions. ngspice gives a BSIM4 instance's values in the device's
# own sense, with the signs turned for a pfet, so one rule serves both:
# - id is the channel current from the end that acts as the drain (the
#   drain when vds >= 0, else the source) to the other, as a magnitude;
# - ibd and ibs are the junction currents from the body into the drain and
#   the source, negative when the junction is reverse-biased;
# - igidl, igisl and isub (impact ionisation, at the end that acts as the
#   drain) and igb flow from the diffusion or gate into the body.
# The current into the drain is then (+-id) + igidl + isub - ibd, into the
# source (-+id) + igisl - ibs and into the body ibd + ibs - igidl - igisl -
# isub - igb, and a pfet's real currents are these with the sign turned. A
# supply delivers the current that flows from it into the cell, which is the
# sum of the real currents into every device terminal on it. Each rail that
# carries a body must agree with that sum within body_sum of the larger of
# the body rails' currents (at 1e-24 A a rail's own current is rounding, and
# the larger rail sets what the state resolves).
#
# On and off. Every net's voltage follows from the supplies and inputs
# through the printed vgs and vds. A device whose gate sits within the
# state's rail share of a rail is on or off by that rail, so a stacked
# device that its own source pulls towards cut-off still joins its nets.
# A device with its gate between the rails is on when max(vgs, vgs - vds) >
# vth. A device whose gate sits at its off rail but that is on by the second
# rule, or a net that two devices put more than net_volts apart, makes the
# split void.
#
# Attribution. The supplies that are not at 0 V and every net that on
# devices join to them make up the high side. Each current that crosses
# from the high side to the rest is attributed once, where it crosses: an
# off device's channel current (|id|), GIDL or GISL, a junction or impact
# ionisation between a diffusion and a body on opposite sides. A stack of
# off devices thus counts its current once, and an on device's channel is
# never read. Each such current flows from the high side, so its magnitude
# is taken. The attributed currents must add up to the current that the
# supplies deliver within attributed_sum of it, or the split is void.
#
# The answer is a dict of status (ok or void), reason, parts (channel, gidl,
# junction and impact, in A), attributed, delivered, off (the off devices),
# types (attributed current of each device model), dominant (mechanism,
# type and their shares of the attributed current), top (at each supply not
# at 0 V, the device that carries most of its current, its parallel fingers
# taken together: device, fingers, model, w, current, mechanism and share of
# the attributed current) and rails (each body rail's own current and its
# devices' sum).
proc roleak::measure::mechanism {devices printed currents supplies gate levels} {
    variable body_sum
    variable attributed_sum
    variable net_volts
    set answer [dict create status ok reason ""]

    # Refuse what the split cannot read
    if {[llength [dict get $gate modelled]]} {
        return [dict replace $answer status void reason "the model cards\
            [join [dict get $gate modelled] {, }] give gate current, which the split does not attribute"]
    }
    set values {}
    foreach device $devices {
        set name [dict get $device name]
        if {[dict get $device type] eq "other"} {
            return [dict replace $answer status void reason \
                "element $name ([dict get $device model]) is not a transistor, and the split does not read it"]
        }
        foreach value $::roleak::deck::device_values {
            set key "[dict get $device prefix]\[$value\]"
            if {![dict exists $printed $key]} {
                roleak::fail "device $name has no printed $value ($key)"
            }
            dict set values $name $value [dict get $printed $key]
        }
        set sum [expr {abs([dict get $values $name igs]) + abs([dict get $values $name igd]) \
                           + abs([dict get $values $name igb])}]
        if {$sum != 0.0} {
            return [dict replace $answer status void reason [format "device %s prints %.4g A of gate current\
                although no model card sets igcmod or igbmod" $name $sum]]
        }
        if {![dict exists $supplies [dict get $device bulk]]} {
            return [dict replace $answer status void reason \
                "device $name has its body on [dict get $device bulk], which is not a supply"]
        }
    }

    # Sum the real terminal currents on each net
    set into {}
    set bodies {}
    foreach device $devices {
        set v [dict get $values [dict get $device name]]
        set sign [expr {[dict get $device type] eq "pfet" ? -1.0 : 1.0}]
        set forward [expr {[dict get $v vds] >= 0}]
        set channel [expr {$forward ? [dict get $v id] : -[dict get $v id]}]
        set impact [dict get $v isub]
        set terminals [list \
            [dict get $device drain] [expr {$channel + [dict get $v igidl] - [dict get $v ibd] + ($forward ? $impact : 0.0)}] \
            [dict get $device source] [expr {-$channel + [dict get $v igisl] - [dict get $v ibs] + ($forward ? 0.0 : $impact)}] \
            [dict get $device bulk] [expr {[dict get $v ibd] + [dict get $v ibs] - [dict get $v igidl] \
                                               - [dict get $v igisl] - $impact - [dict get $v igb]}]]
        foreach {net current} $terminals {
            dict set into $net [expr {([dict exists $into $net] ? [dict get $into $net] : 0.0) + $sign * $current}]
        }
        dict set bodies [dict get $device bulk] 1
    }

    # Hold each body rail to its devices' currents
    set rails {}
    set larger 0.0
    foreach rail [dict keys $bodies] {
        set larger [expr {max($larger, abs([dict get $currents $rail]))}]
        dict set rails $rail [dict create devices [dict get $into $rail] supply [dict get $currents $rail]]
    }
    dict set answer rails $rails
    dict for {rail sums} $rails {
        set gap [expr {[dict get $sums devices] - [dict get $sums supply]}]
        if {abs($gap) > $body_sum * $larger} {
            return [dict replace $answer status void reason [format "the currents of the devices on %s sum to\
                %.4g A against its own %.4g A, more than %g of the larger body rail's %.4g A apart" $rail \
                [dict get $sums devices] [dict get $sums supply] $body_sum $larger]]
        }
    }

    # Work out every net's voltage from the supplies and inputs
    set volts [dict merge $supplies $levels]
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $devices {
            set v [dict get $values [dict get $device name]]
            set sign [expr {[dict get $device type] eq "pfet" ? -1.0 : 1.0}]
            set source [dict get $device source]
            set offsets [list $source 0.0 [dict get $device gate] [expr {$sign * [dict get $v vgs]}] \
                             [dict get $device drain] [expr {$sign * [dict get $v vds]}]]
            set base ""
            foreach {net offset} $offsets {
                if {[dict exists $volts $net]} {
                    set base [expr {[dict get $volts $net] - $offset}]
                    break
                }
            }
            if {$base eq ""} {
                continue
            }
            foreach {net offset} $offsets {
                set found [expr {$base + $offset}]
                if {![dict exists $volts $net]} {
                    dict set volts $net $found
                    set grown 1
                } elseif {abs([dict get $volts $net] - $found) > $net_volts} {
                    return [dict replace $answer status void reason [format "net %s lies at %.6g V by the\
                        supplies and inputs but at %.6g V through device %s" $net [dict get $volts $net] $found \
                        [dict get $device name]]]
                }
            }
        }
    }

    # Tell on from off, by the gate's rail where it sits at one
    set high [dict get $supplies VPWR]
    set share [expr {[roleak::limit state_rail_pct] / 100.0 * $high}]
    set off {}
    foreach device $devices {
        set name [dict get $device name]
        set v [dict get $values $name]
        set conducts [expr {max([dict get $v vgs], [dict get $v vgs] - [dict get $v vds]) > [dict get $v vth]}]
        set level ""
        if {[dict exists $volts [dict get $device gate]]} {
            set at [dict get $volts [dict get $device gate]]
            if {$at >= $high - $share} {
                set level 1
            } elseif {$at <= $share} {
                set level 0
            }
        }
        if {$level eq ""} {
            set on $conducts
        } else {
            set on [expr {$level == ([dict get $device type] eq "nfet")}]
            if {!$on && $conducts} {
                return [dict replace $answer status void reason "device $name conducts at its operating point\
                    although its gate sits at its off rail"]
            }
        }
        if {!$on} {
            lappend off $name
        }
    }

    # The high side: the supplies not at 0 V and the nets that on devices join to them
    set feeds {}
    dict for {supply level} $supplies {
        if {$level != 0.0} {
            dict set feeds $supply $supply
        }
    }
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $devices {
            if {[dict get $device name] in $off} {
                continue
            }
            foreach {one other} [list [dict get $device drain] [dict get $device source] \
                                     [dict get $device source] [dict get $device drain]] {
                if {[dict exists $feeds $one] && ![dict exists $feeds $other]} {
                    dict set feeds $other [dict get $feeds $one]
                    set grown 1
                }
            }
        }
    }

    # Attribute each current that crosses from the high side, at the supply that feeds it
    set parts {channel 0.0 gidl 0.0 junction 0.0 impact 0.0}
    set carried {}
    set types {}
    foreach device $devices {
        set name [dict get $device name]
        set v [dict get $values $name]
        foreach key {drain source bulk model gate} {
            set $key [dict get $device $key]
        }
        set group [list $model $gate $bulk [lsort [list $drain $source]]]
        set end [expr {[dict get $v vds] >= 0 ? $drain : $source}]
        set crossings [list [list channel $drain $source [dict get $v id] [expr {$name in $off}]] \
            [list gidl $drain $bulk [dict get $v igidl] 1] [list gidl $source $bulk [dict get $v igisl] 1] \
            [list junction $drain $bulk [dict get $v ibd] 1] [list junction $source $bulk [dict get $v ibs] 1] \
            [list impact $end $bulk [dict get $v isub] 1]]
        foreach crossing $crossings {
            lassign $crossing part one other current counted
            if {!$counted || [dict exists $feeds $one] == [dict exists $feeds $other]} {
                continue
            }
            set supply [dict get $feeds [expr {[dict exists $feeds $one] ? $one : $other}]]
            set current [expr {abs($current)}]
            dict set parts $part [expr {[dict get $parts $part] + $current}]
            if {![dict exists $carried $supply $group]} {
                dict set carried $supply $group [dict create names {} w 0.0 parts {channel 0.0 gidl 0.0 junction 0.0 impact 0.0}]
            }
            set entry [dict get $carried $supply $group]
            if {$name ni [dict get $entry names]} {
                dict lappend entry names $name
                dict set entry w [expr {[dict get $entry w] + [dict get $device w]}]
            }
            dict set entry parts $part [expr {[dict get $entry parts $part] + $current}]
            dict set carried $supply $group $entry
            dict set types $model [expr {([dict exists $types $model] ? [dict get $types $model] : 0.0) + $current}]
        }
    }
    set attributed [tcl::mathop::+ 0.0 {*}[dict values $parts]]
    set delivered 0.0
    dict for {supply level} $supplies {
        if {$level != 0.0} {
            set delivered [expr {$delivered + [dict get $currents $supply]}]
        }
    }
    dict set answer parts $parts
    dict set answer attributed $attributed
    dict set answer delivered $delivered
    dict set answer off $off
    dict set answer types $types
    if {$delivered <= 0.0 || abs($attributed - $delivered) > $attributed_sum * $delivered} {
        return [dict replace $answer status void reason [format "the attributed currents sum to %.4g A\
            against %.4g A delivered, more than %g of it apart" $attributed $delivered $attributed_sum]]
    }

    # Pick the greatest part, device model and finger group at each supply; a tie goes to the first
    dict set answer dominant [dict create mechanism [Greatest $parts] type [Greatest $types] \
        share [expr {[dict get $parts [Greatest $parts]] / $attributed}] \
        type_share [expr {[dict get $types [Greatest $types]] / $attributed}]]
    set top {}
    dict for {supply groups} $carried {
        set totals [dict map {group entry} $groups {tcl::mathop::+ {*}[dict values [dict get $entry parts]]}]
        set group [Greatest $totals]
        set entry [dict get $groups $group]
        dict set top $supply [dict create device [lindex [dict get $entry names] 0] \
            fingers [llength [dict get $entry names]] model [lindex $group 0] w [dict get $entry w] \
            current [dict get $totals $group] mechanism [Greatest [dict get $entry parts]] \
            share [expr {[dict get $totals $group] / $attributed}]]
    }
    dict set answer top $top
    return $answer
}

# Key of the greatest value of a dict; of equal values the first
proc roleak::measure::Greatest {values} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $key
        }
    }
    return $best
}

# Parse a capacitance session: one record of four charges per sample
proc roleak::measure::parse_capacitance {session output} {
    set names [lmap part {rise rise_tail fall fall_tail} {string cat q_ $part _%}]
    set records [records $output roleak-sample $names]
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
proc roleak::measure::capacitance_record {sessions results} {
    variable settle
    set pins {}
    set keys {}
    set decks {}
    set seconds 0.0
    foreach session $sessions result $results {
        set swing [dict get $session swing]
        set charges [parse_capacitance $session [dict get $result output]]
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
proc roleak::measure::parse_ac_capacitance {session output} {
    set records [records $output roleak-bias {cpin}]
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
proc roleak::measure::ac_capacitance_record {session result} {
    set biases [dict get $session biases]
    set values [parse_ac_capacitance $session [dict get $result output]]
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

proc roleak::measure::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Sessions of one cell: one for leakage, one per part of each pin for capacitance
proc roleak::measure::sessions {kind corner cell options} {
    variable copies
    if {$kind ne "capacitance"} {
        return [list [roleak::deck::$kind $corner $cell {*}$options]]
    }
    set view [roleak::deck::view $corner $cell]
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

# Write each cell's decks, run them together and check every result
#
# Options go to the deck writer. Each entry of the answer holds the cell, its
# sessions and results (the first of each also as session and result), and
# either the record or the reason that the cell failed (failed 1), and retry,
# which is 1 for a failed cell whose every session ran to its end. A cell whose
# decks cannot be written or whose session fails is failed alone.
proc roleak::measure::run {kind corner cells {options {}}} {
    set sessions {}
    set owners {}
    set refused {}
    foreach cell $cells {
        if {![roleak::attempt refused $cell {set own [sessions $kind $corner $cell $options]}]} {
            continue
        }
        foreach session $own {
            dict set session check [list roleak::measure::parse_$kind $session]
            dict set session setting [solve_name $options]
            lappend sessions $session
            lappend owners $cell
        }
    }
    set results [roleak::runner::run_each $sessions]

    set grouped {}
    foreach cell $owners session $sessions result $results {
        dict lappend grouped $cell [list $session $result]
    }
    set outcome {}
    foreach cell $cells {
        if {[dict exists $refused $cell]} {
            lappend outcome [dict create cell $cell sessions {} results {} session {} result {} \
                                 failed 1 retry 0 record [dict get $refused $cell]]
            continue
        }

        # A cell with no input and no three-state output (conb_1) has no pin to measure
        if {![dict exists $grouped $cell]} {
            lappend outcome [dict create cell $cell sessions {} results {} session {} result {} failed 0 retry 0 \
                record [dict create cell $cell corner $corner key [sha2::sha256 -hex ""] keys {} decks {} \
                            seconds 0.0 pins {}]]
            continue
        }
        set pairs [dict get $grouped $cell]
        set own [lmap pair $pairs {lindex $pair 0}]
        set done [lmap pair $pairs {lindex $pair 1}]
        set errors [lmap result $done {
            if {[dict get $result error] eq ""} { continue }
            dict get $result error
        }]
        if {[llength $errors]} {
            set failed 1
            set record [join $errors \n]
        } elseif {$kind eq "capacitance"} {
            set failed [catch {capacitance_record $own $done} record]
        } else {
            set failed [catch {${kind}_record [lindex $own 0] [lindex $done 0]} record]
        }
        set crashed [lsearch -all -inline -not -exact [lmap result $done {dict get $result status}] ""]
        lappend outcome [dict create cell $cell sessions $own results $done \
                             session [lindex $own 0] result [lindex $done 0] failed $failed \
                             retry [expr {$failed && ![llength $crashed]}] record $record]
    }
    return $outcome
}

# Record of a cell: the layout netlist's under meas/CORNER, the kit's under meas/CORNER/kit
proc roleak::measure::record_path {kind corner cell {netlist layout}} {
    set extension [dict get {leakage leak capacitance cap} $kind]
    if {$netlist eq "kit"} {
        return [roleak::build meas $corner kit $cell.$extension]
    }
    return [roleak::build meas $corner $cell.$extension]
}

# Run a stage on both netlists, record the cells that pass and answer the refused ones
#
# A leakage cell whose session ran to its end but failed a check is solved
# again with the next setting of solves, and its record names the setting that
# passed. A cell whose deck could not be written or whose ngspice exited with
# an error is not solved again, since another setting cannot mend it. The
# leakage sessions of the layout netlist also print every device's
# operating-point values for the mechanism split.
proc roleak::measure::stage {kind corner cells} {
    variable solves
    set start [clock milliseconds]
    set refused {}
    set rungs [expr {$kind eq "leakage" ? $solves : [list {}]}]
    foreach netlist {layout kit} {
        set pending $cells
        set reasons {}
        foreach solve $rungs {
            if {![llength $pending]} {
                break
            }
            set again {}
            set answered 0
            set options [list netlist $netlist]
            if {$kind eq "leakage" && $netlist eq "layout"} {
                lappend options mechanism 1
            }
            set entries [run $kind $corner $pending [dict merge $options $solve]]
            foreach entry $entries {
                dict with entry {}
                set path [record_path $kind $corner $cell $netlist]
                if {$failed} {
                    file delete $path
                    dict lappend reasons $cell "on the $netlist netlist[Setting $kind $solve]: $record"
                    if {$retry} {
                        lappend again $cell
                    }
                    continue
                }
                dict set record netlist $netlist
                dict set record solve [dict remove $solve name]
                roleak::save_record $path $record
                set cached [llength [lsearch -all -exact [lmap done $results {dict get $done cached}] 1]]
                puts [format "%s %s: %s on the %s netlist%s, %s, %.2f s in %d sessions%s" $kind $corner $cell \
                          $netlist [Setting $kind $solve] \
                          [Summary $kind $record] \
                          [tcl::mathop::+ {*}[lmap done $results {dict get $done seconds}]] [llength $results] \
                          [expr {$cached ? " ($cached cached)" : ""}]]
                dict unset reasons $cell
                incr answered
            }
            roleak::cost::outcome [solve_name $solve] $answered [expr {[llength $entries] - $answered}]
            set pending $again
        }
        dict for {cell reason} $reasons {
            if {[dict exists $refused $cell]} {
                dict set refused $cell [join [concat [list [dict get $refused $cell]] $reason] \n]
            } else {
                dict set refused $cell [join $reason \n]
            }
        }
    }

    # Leave no record of a refused cell on either netlist
    foreach cell [dict keys $refused] {
        foreach netlist {layout kit} {
            file delete [record_path $kind $corner $cell $netlist]
        }
    }
    puts [format "%s %s: %d cells in %.1f s, %d ngspice sessions run" $kind $corner [llength $cells] \
              [expr {([clock milliseconds] - $start) / 1000.0}] [roleak::runner::launched]]
    return $refused
}

# Name the setting that a solve's sessions are booked to (abstol_1e-18)
proc roleak::measure::solve_name {solve} {
    if {![dict exists $solve name]} {
        return default
    }
    return [regsub {^leakage_} [dict get $solve name] ""]
}

# Name a leakage solve's settings (" with gmin 1e-18, abstol 1e-16, reltol 1e-6, vntol 1e-5")
proc roleak::measure::Setting {kind solve} {
    if {$kind ne "leakage"} {
        return ""
    }
    set options [dict merge $::roleak::deck::solve $solve]
    return " with gmin [dict get $options gmin], abstol [dict get $options abstol], reltol [dict get $options reltol],\
        vntol [dict get $options vntol]"
}

proc roleak::measure::Summary {kind record} {
    if {$kind eq "leakage"} {
        set powers [lmap state [dict get $record states] {dict get $state power}]
        return [format "%d states, %.4g to %.4g W" [llength $powers] \
                    [tcl::mathfunc::min {*}$powers] [tcl::mathfunc::max {*}$powers]]
    }
    set parts {}
    dict for {pin values} [dict get $record pins] {
        lappend parts [format "%s %.4g F" $pin [dict get $values capacitance]]
    }
    return [join $parts ", "]
}

proc roleak::cmd::leakage {corner cells} {
    roleak::settle leakage $corner $cells [roleak::measure::stage leakage $corner $cells]
}

proc roleak::cmd::capacitance {corner cells} {
    roleak::settle capacitance $corner $cells [roleak::measure::stage capacitance $corner $cells]
}
