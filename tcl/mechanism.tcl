# Leakage by mechanism and device

namespace eval roleak::mechanism {
    # Each body rail's current against its devices' body currents, as a share
    # of the larger body rail's current, and the attributed currents against
    # the current the supplies deliver
    variable body_sum 1e-3
    variable attributed_sum 1e-2

    # Two devices must put a net within this many volts of each other
    variable net_volts 1e-3

    # Words for the parts of the split
    variable names {
        channel "channel current of off devices" gidl "GIDL and GISL"
        junction "junction current" impact "impact ionisation"
    }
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
proc roleak::mechanism::split_state {devices printed currents supplies gate levels} {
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
proc roleak::mechanism::Greatest {values} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $key
        }
    }
    return $best
}

# Name a mechanism of the split in words
proc roleak::mechanism::name {part} {
    variable names
    return [dict get $names $part]
}

# Dominant mechanism and device type of a row, or void
proc roleak::mechanism::dominant {row} {
    set split [dict get $row mechanism]
    if {[dict get $split status] ne "ok"} {
        return [list void void]
    }
    return [list [name [dict get $split dominant mechanism]] \
                [string map {sky130_fd_pr__ ""} [dict get $split dominant type]]]
}

# Name the device that carries most of a supply's current (X0 and 7 more fingers, pfet_01v8_hvt, W 8 um, 97% GIDL and GISL)
proc roleak::mechanism::top_device {split supply} {
    if {![dict exists $split top $supply]} {
        return "none"
    }
    set top [dict get $split top $supply]
    set name [dict get $top device]
    if {[dict get $top fingers] > 1} {
        append name " and [expr {[dict get $top fingers] - 1}] more fingers"
    }
    return [format "%s, %s, W %.3g um, %s of the state, mostly %s" $name \
                [string map {sky130_fd_pr__ ""} [dict get $top model]] [dict get $top w] \
                [roleak::report::percent [dict get $top share]] [name [dict get $top mechanism]]]
}
