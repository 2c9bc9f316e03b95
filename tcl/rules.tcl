# Rule engine and findings

namespace eval roleak::rules {
    variable rules {
        state-missing state-duplicated when-contradicts-function leakage-range
        related-pg-pin-missing units state-against-measurement three-state-capacitance-missing
    }
    variable columns {cell when rule measured shipped unit reason edit}
    variable header_units {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit capacitive_load_unit}

    # More inputs and internal bits than this make too many states to list
    variable most_bits 14
}
namespace eval roleak::cmd {}

proc roleak::rules::folder {corner} {
    return [roleak::build rules $corner]
}

# One finding
proc roleak::rules::finding {cell when rule measured shipped unit reason edit} {
    return [dict create cell $cell when $when rule $rule measured $measured shipped $shipped unit $unit \
                reason $reason edit $edit]
}

# A value in a header unit, for a finding
proc roleak::rules::Shown {value scale} {
    if {$value eq ""} {
        return ""
    }
    return [format %.10g [expr {$value / $scale}]]
}

# Units of a library group: the simple unit attributes and capacitive_load_unit as "1,pf"
proc roleak::rules::units {library} {
    variable header_units
    set found [dict create]
    foreach name $header_units {
        if {$name eq "capacitive_load_unit"} {
            set load [roleak::lib::complex $library $name]
            if {[llength $load] == 1} {
                dict set found $name [join [lindex $load 0] ,]
            }
        } else {
            set value [roleak::lib::attribute $library $name ""]
            if {$value ne ""} {
                dict set found $name $value
            }
        }
    }
    return $found
}

# Leakage and capacitance scales of a file's units, in W and F per unit
proc roleak::rules::scales {units where} {
    foreach name {leakage_power_unit capacitive_load_unit} {
        if {![dict exists $units $name]} {
            roleak::fail "$where: the library has no $name"
        }
    }
    lassign [split [dict get $units capacitive_load_unit] ,] amount unit
    if {![string is double -strict $amount]} {
        roleak::fail "$where: cannot read capacitive_load_unit [dict get $units capacitive_load_unit]"
    }
    return [dict create \
        leakage [roleak::kit::unit_scale [dict get $units leakage_power_unit] W "$where: leakage_power_unit"] \
        capacitance [expr {$amount * [roleak::kit::unit_scale 1$unit F "$where: capacitive_load_unit"]}] \
        leakage_unit [string trim [dict get $units leakage_power_unit] {"}] \
        capacitance_unit [string trim $unit {"}]]
}

# Findings of a header against the shipped one
#
# The leakage and capacitance units are held by their scale, so that 1nW and
# 1.0nW or pf and pF agree, and the others by their text.
proc roleak::rules::header_findings {units shipped} {
    set found {}
    dict for {name value} $shipped {
        set given [expr {[dict exists $units $name] ? [dict get $units $name] : ""}]
        if {$given ne "" && $name in {leakage_power_unit capacitive_load_unit}} {
            set same [expr {abs([UnitOf $name $given] / [UnitOf $name $value] - 1.0) < 1e-9}]
        } else {
            set same [expr {[string tolower $given] eq [string tolower $value]}]
        }
        if {$same} {
            continue
        }
        if {$name eq "capacitive_load_unit"} {
            lassign [split $value ,] amount unit
            set edit "set capacitive_load_unit ($amount,\"$unit\");"
        } else {
            set edit "set $name : \"$value\";"
        }
        lappend found [finding "" "" units "" $value "" "the header gives $name as \"$given\" and the shipped header \"$value\"" $edit]
    }
    return $found
}

# Scale of a leakage or capacitance unit as a units dict holds it
proc roleak::rules::UnitOf {name text} {
    if {$name eq "leakage_power_unit"} {
        return [roleak::kit::unit_scale $text W $name]
    }
    lassign [split $text ,] amount unit
    if {![string is double -strict $amount]} {
        roleak::fail "cannot read capacitive_load_unit $text"
    }
    return [expr {$amount * [roleak::kit::unit_scale 1$unit F $name]}]
}

# Pins of a cell group: a dict of name and attributes, in file order
proc roleak::rules::pins {group} {
    foreach kind {bus bundle} {
        if {[llength [roleak::lib::groups $group $kind]]} {
            roleak::fail "[roleak::lib::where $group]: [roleak::lib::label $group] has $kind groups, which the rules do not read"
        }
    }
    set pins [dict create]
    foreach pin [roleak::lib::groups $group pin] {
        set attributes [roleak::lib::attributes $pin]
        dict set attributes line [dict get $pin line]
        foreach name [dict get $pin args] {
            dict set pins $name $attributes
        }
    }
    return $pins
}

# Internal state bits of a cell: ff and latch variables and statetable nodes
#
# The answer is a list of storage groups: {kind names attributes}.
proc roleak::rules::storage {group} {
    set found {}
    foreach kind {ff latch} {
        foreach node [roleak::lib::groups $group $kind] {
            lappend found [list $kind [dict get $node args] [roleak::lib::attributes $node]]
        }
    }
    foreach node [roleak::lib::groups $group statetable] {
        lassign [dict get $node args] inputs nodes
        lappend found [list statetable [list [regexp -all -inline {\S+} $inputs] [regexp -all -inline {\S+} $nodes]] [roleak::lib::attributes $node]]
    }
    return $found
}

# Values of a pin expression, 1 or 0, for a dict of known values
proc roleak::rules::Value {text values} {
    return [roleak::logic::eval [roleak::logic::parse $text] $values]
}

# Internal assignments that a vector of inputs can reach
#
# A latch that is enabled and a clear or preset that is asserted fix the
# state, and otherwise the stored bit may be either value. A statetable node
# is fixed where a row that matches the inputs, whatever the node holds, gives
# L or H.
proc roleak::rules::reachable {storage vector} {
    set choices [list [dict create]]
    foreach entry $storage {
        lassign $entry kind names attributes
        set options {}
        if {$kind eq "statetable"} {
            lassign $names inputs nodes
            set fixed [Statetable [dict get $attributes table] $inputs $nodes $vector]
            set options [list [dict create]]
            foreach node $nodes {
                set values [expr {[dict exists $fixed $node] ? [list [dict get $fixed $node]] : {0 1}}]
                set options [concat {*}[lmap option $options {lmap value $values {dict merge $option [dict create $node $value]}}]]
            }
        } else {
            lassign $names bit inverse
            set clear [expr {[dict exists $attributes clear] && [Value [dict get $attributes clear] $vector]}]
            set preset [expr {[dict exists $attributes preset] && [Value [dict get $attributes preset] $vector]}]
            if {$clear && $preset} {
                set first [Level [Get $attributes clear_preset_var1 N]]
                set second [Level [Get $attributes clear_preset_var2 N]]
                foreach a [expr {$first eq "" ? {0 1} : [list $first]}] {
                    foreach b [expr {$second eq "" ? {0 1} : [list $second]}] {
                        lappend options [dict create $bit $a $inverse $b]
                    }
                }
            } else {
                if {$clear} {
                    set values 0
                } elseif {$preset} {
                    set values 1
                } elseif {$kind eq "latch" && [dict exists $attributes enable] && [Value [dict get $attributes enable] $vector]} {
                    set values [Value [dict get $attributes data_in] $vector]
                } else {
                    set values {0 1}
                }
                foreach value $values {
                    lappend options [dict create $bit $value $inverse [expr {!$value}]]
                }
            }
        }
        set grown {}
        foreach choice $choices {
            foreach option $options {
                lappend grown [dict merge $choice $option]
            }
        }
        set choices $grown
    }
    return $choices
}

# A value of a dict, or a default where the key is missing
proc roleak::rules::Get {values key default} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return $default
}

# Level of clear_preset_var: L and H fix it, anything else leaves it open
proc roleak::rules::Level {text} {
    return [Get {L 0 H 1} [string trim $text] ""]
}

proc roleak::rules::Statetable {table inputs nodes vector} {
    set fixed [dict create]
    foreach row [split $table ,] {
        set parts [lmap part [split $row :] {regexp -all -inline {\S+} $part}]
        if {[llength $parts] != 3} {
            roleak::fail "statetable row \"$row\" is not inputs : current : next"
        }
        lassign $parts given current next
        if {[llength $given] != [llength $inputs] || [llength $current] != [llength $nodes] || [llength $next] != [llength $nodes]} {
            roleak::fail "statetable row \"$row\" does not give [llength $inputs] inputs and [llength $nodes] nodes"
        }
        if {[lsearch -all -inline -not -exact $current -] ne ""} {
            continue
        }
        set matches 1
        foreach name $inputs level $given {
            if {$level eq "-"} {
                continue
            }
            if {![dict exists $vector $name] || [dict get $vector $name] != [Get {L 0 H 1} $level 2]} {
                set matches 0
            }
        }
        if {!$matches} {
            continue
        }
        foreach node $nodes level $next {
            if {$level in {L H} && ![dict exists $fixed $node]} {
                dict set fixed $node [dict get {L 0 H 1} $level]
            }
        }
    }
    return $fixed
}

# Every state of a cell: inputs, internal bits and the outputs they give
#
# Outputs hold 0, 1 or Z, where the three_state expression is true. States
# that differ only in internal bits that no output shows are merged.
proc roleak::rules::states {cell inputs outputs storage} {
    variable most_bits
    set bits [llength $inputs]
    foreach entry $storage {
        incr bits [llength [lindex $entry 1]]
    }
    if {$bits > $most_bits} {
        roleak::fail "$cell: $bits inputs and internal bits, more than the $most_bits that the rules list states for"
    }
    set count [llength $inputs]
    set states {}
    set seen [dict create]
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set vector [dict create]
        set bit [expr {$count - 1}]
        foreach input $inputs {
            dict set vector $input [expr {($index >> $bit) & 1}]
            incr bit -1
        }
        foreach internal [reachable $storage $vector] {
            set known [dict merge $vector $internal]
            set shown [dict create]
            dict for {name attributes} $outputs {
                if {[dict exists $attributes three_state] && [Value [dict get $attributes three_state] $known]} {
                    dict set shown $name Z
                } else {
                    dict set shown $name [Value [dict get $attributes function] $known]
                }
            }
            set key [list $vector $shown]
            if {[dict exists $seen $key]} {
                continue
            }
            dict set seen $key 1
            lappend states [dict create vector $vector outputs $shown internal [expr {[llength $storage] > 0}]]
        }
    }
    return $states
}

# The when of a state in the shipped style, with the outputs that internal bits set
proc roleak::rules::state_when {state storage} {
    set terms [roleak::logic::when [dict get $state vector]]
    if {[dict get $state internal]} {
        dict for {name value} [dict get $state outputs] {
            if {$value ne "Z"} {
                append terms & [expr {$value ? $name : "!$name"}]
            }
        }
    }
    return [string trimleft $terms &]
}

# Whether a when holds in a state; a when that names an output in Z never does
proc roleak::rules::holds {tree names state} {
    set values [dict get $state vector]
    foreach name $names {
        if {[dict exists $values $name]} {
            continue
        }
        set value [dict get $state outputs $name]
        if {$value eq "Z"} {
            return 0
        }
        dict set values $name $value
    }
    return [roleak::logic::eval $tree $values]
}

# Whether any values of its names make a when true
proc roleak::rules::satisfiable {tree names} {
    set count [llength $names]
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set values [dict create]
        set bit 0
        foreach name $names {
            dict set values $name [expr {($index >> $bit) & 1}]
            incr bit
        }
        if {[roleak::logic::eval $tree $values]} {
            return 1
        }
    }
    return 0
}

# Measured state of the one input vector that the states share, or empty
#
# A when may name outputs, so it is matched through the states that it holds
# in and never evaluated on a measured vector alone. Where a record lists the
# vector more than once, the state of greatest power is taken.
proc roleak::rules::MeasuredState {leak states} {
    if {$leak eq ""} {
        return ""
    }
    set vectors [lsort -unique [lmap state $states {Key [dict get $state vector]}]]
    if {[llength $vectors] != 1} {
        return ""
    }
    set found ""
    foreach state [dict get $leak states] {
        if {[Key [dict get $state vector]] ne [lindex $vectors 0]} {
            continue
        }
        if {$found eq "" || [dict get $state power] > [dict get $found power]} {
            set found $state
        }
    }
    return $found
}

# Measured power of the one input vector that the states share, or empty
proc roleak::rules::Measured {leak states} {
    set state [MeasuredState $leak $states]
    if {$state eq ""} {
        return ""
    }
    return [dict get $state power]
}

# A vector as text that does not depend on the order of its pins
proc roleak::rules::Key {vector} {
    return [lsort -stride 2 -index 0 $vector]
}

# Whether a value lies within a factor of a power of 1000 other than 1 from its measurement
proc roleak::rules::thousands {value measured factor} {
    if {$value <= 0 || $measured <= 0} {
        return 0
    }
    set decades [expr {log10($value / $measured)}]
    set power [expr {round($decades / 3.0)}]
    return [expr {$power != 0 && abs($decades - 3.0 * $power) <= log10($factor)}]
}

# Factor past which a shipped state disagrees with its measurement
proc roleak::rules::measurement_factor {} {
    set factor [roleak::setting measurement_factor]
    if {![string is double -strict $factor] || !($factor > 1.0 && $factor < Inf)} {
        roleak::fail "config/cells.tcl: measurement_factor must be a number above 1, not \"$factor\""
    }
    return $factor
}

# A ratio with the fewest digits, from 3, that still show it past the factor
proc roleak::rules::Ratio {ratio factor} {
    for {set digits 3} {$digits < 12} {incr digits} {
        set text [format %.${digits}g $ratio]
        if {$text > $factor} {
            break
        }
    }
    return $text
}

# Reason of a shipped value against its measured state, or empty within the factor
#
# Value and the state's power are in W. The reason gives the ratio and what
# carries the measured current: the dominant mechanism and device model, and
# the device with the largest current over the supplies that the split lists.
proc roleak::rules::against {value state factor source} {
    set mechanism_names $::roleak::mechanism::names
    set power [dict get $state power]
    set name [Get $state when [roleak::logic::when [dict get $state vector]]]
    if {![string is double -strict $power] || !($power > 0.0)} {
        roleak::fail "$source: state $name has power \"$power\", not a positive number"
    }
    if {$value <= 0.0} {
        set text "the shipped value is not above zero, unlike the measured one"
    } elseif {$value / $power > $factor} {
        set text "the shipped value is [Ratio [expr {$value / $power}] $factor] times the measured one"
    } elseif {$power / $value > $factor} {
        set text "the shipped value is a factor of [Ratio [expr {$power / $value}] $factor] below the measured one"
    } else {
        return ""
    }

    # Read the split
    set split [dict get $state mechanism]
    if {[catch {dict size $split}] || ![dict exists $split status]} {
        roleak::fail "$source: the mechanism split of state $name cannot be read"
    }
    switch -- [dict get $split status] {
        void {
            return "$text, whose split by mechanism is void because [Get $split reason {no reason is given}]"
        }
        ok {}
        default {
            roleak::fail "$source: the mechanism split of state $name has status \"[dict get $split status]\""
        }
    }
    foreach key {mechanism type share type_share} {
        if {![dict exists $split dominant $key]} {
            roleak::fail "$source: the mechanism split of state $name has no dominant $key"
        }
    }
    foreach key {share type_share} {
        if {![string is double -strict [dict get $split dominant $key]]} {
            roleak::fail "$source: the dominant $key of state $name is not a number"
        }
    }
    set mechanism [dict get $split dominant mechanism]
    if {![dict exists $mechanism_names $mechanism]} {
        roleak::fail "$source: the mechanism split of state $name names an unknown mechanism \"$mechanism\""
    }
    set share [format %.3g [expr {100.0 * [dict get $split dominant share]}]]
    set typeShare [format %.3g [expr {100.0 * [dict get $split dominant type_share]}]]
    set model [dict get $split dominant type]
    append text ", whose current is $share% [dict get $mechanism_names $mechanism], with\
        $typeShare% of the state in $model devices"

    # Name the device with the largest current over the supplies
    set best ""
    set top [Get $split top {}]
    if {[catch {dict size $top}]} {
        roleak::fail "$source: the top devices of state $name cannot be read"
    }
    dict for {supply device} $top {
        foreach key {device fingers model w current mechanism share} {
            if {![dict exists $device $key]} {
                roleak::fail "$source: the top device at $supply of state $name has no $key"
            }
        }
        if {![dict exists $mechanism_names [dict get $device mechanism]]} {
            roleak::fail "$source: the top device at $supply of state $name names an unknown mechanism\
                \"[dict get $device mechanism]\""
        }
        foreach key {fingers w current share} {
            if {![string is double -strict [dict get $device $key]]} {
                roleak::fail "$source: the top device at $supply of state $name has a $key that is not a number"
            }
        }
        if {$best eq "" || [dict get $device current] > [dict get $best current]} {
            set best [dict merge $device [dict create supply $supply]]
        }
    }
    if {$best ne ""} {
        set fingers [dict get $best fingers]
        append text ", and the device of greatest current is [dict get $best device]\
            [expr {$fingers > 1 ? "with [expr {$fingers - 1}] more fingers " : ""}]([dict get $best model],\
            W [format %g [dict get $best w]] um) at [dict get $best supply], with\
            [format %.3g [expr {100.0 * [dict get $best share]}]]% of the state, mostly\
            [dict get $mechanism_names [dict get $best mechanism]]"
    }
    return $text
}

# Findings of one cell group
#
# Scales are those of the file's header. Leak and cap are the cell's
# measurement records, or empty where none exists.
proc roleak::rules::cell {group scales leak cap} {
    set cell [lindex [dict get $group args] 0]
    set where [roleak::lib::where $group]
    set factor [roleak::setting units_factor]
    set measurementFactor [measurement_factor]

    # Sort the pins
    set pins [pins $group]
    set inputs {}
    set outputs [dict create]
    dict for {name attributes} $pins {
        set direction [Get $attributes direction ""]
        if {$direction in {input inout}} {
            lappend inputs $name
        }
        if {$direction in {output inout}} {
            if {[dict exists $attributes function]} {
                dict set outputs $name $attributes
            } elseif {[dict exists $attributes state_function]} {
                dict set outputs $name [dict merge $attributes [dict create function [dict get $attributes state_function]]]
            }
        }
    }
    set storage [storage $group]
    set internals {}
    foreach entry $storage {
        lassign $entry kind names
        lappend internals {*}[expr {$kind eq "statetable" ? [lindex $names 1] : $names}]
    }
    set supplies {}
    foreach pin [roleak::lib::groups $group pg_pin] {
        if {[roleak::lib::attribute $pin pg_type ""] eq "primary_power"} {
            lappend supplies [lindex [dict get $pin args] 0]
        }
    }
    set power [expr {[llength $supplies] == 1 ? [lindex $supplies 0] : ""}]

    # Read the leakage groups
    set groups {}
    foreach node [roleak::lib::groups $group leakage_power] {
        set nodeWhere "[dict get $node file]:[dict get $node line]"
        set value [roleak::lib::number $node value]
        set when [roleak::lib::attribute $node when ""]
        set tree ""
        set names {}
        if {$when ne ""} {
            if {[catch {roleak::logic::parse $when} tree]} {
                roleak::fail "$nodeWhere: cannot read when \"$when\" of $cell: $tree"
            }
            set names [roleak::logic::variables $when]
        }
        lappend groups [dict create when $when value $value tree $tree names $names \
                            pg [roleak::lib::attribute $node related_pg_pin ""]]
    }

    # List the states
    if {[catch {states $cell $inputs $outputs $storage} states]} {
        roleak::fail "$where: cannot list the states of $cell: $states"
    }

    # Give every leakage group its supply
    set found [supply_findings $cell $groups $supplies $scales]

    # Hold each when to the pins and the function
    lassign [when_findings $cell $groups $pins $inputs $outputs $states $scales] contradictions usable
    lappend found {*}$contradictions

    # Give every state exactly one when
    if {[llength $inputs] || [llength $internals] || [llength $usable]} {
        lappend found {*}[state_findings $cell $states $usable $storage $leak $power $scales]
    }

    # Hold cell_leakage_power within its states
    lappend found {*}[range_findings $cell $where $group $usable [llength $contradictions] $scales]

    # Hold each value and pin capacitance to its measurement
    lappend found {*}[measurement_findings $cell $usable $leak $factor $measurementFactor $scales]
    lappend found {*}[capacitance_findings $cell $where $pins $cap $factor $scales]

    # Give every three-state pin a capacitance
    lappend found {*}[three_state_findings $cell $pins $cap $scales]
    return $found
}

# Findings of leakage groups that name no supply
proc roleak::rules::supply_findings {cell groups supplies scales} {
    set found {}
    foreach entry $groups {
        if {[dict get $entry pg] ne ""} {
            continue
        }
        switch -- [llength $supplies] {
            0 { set edit "add a pg_pin of pg_type primary_power and set related_pg_pin to it" }
            1 { set edit "set related_pg_pin : \"[lindex $supplies 0]\";" }
            default {
                set edit "give one leakage_power group for each of [join [lmap name $supplies {string cat \" $name \"}] {, }],\
                    each with its related_pg_pin"
            }
        }
        lappend found [finding $cell [dict get $entry when] related-pg-pin-missing "" \
            [Shown [dict get $entry value] 1.0] [dict get $scales leakage_unit] "the leakage_power group has no related_pg_pin" $edit]
    }
    return $found
}

# Findings of whens that the pins or the function contradict
#
# The answer is the findings and the usable groups. Each usable group carries
# the states that its when holds in as matched.
proc roleak::rules::when_findings {cell groups pins inputs outputs states scales} {
    set leakageUnit [dict get $scales leakage_unit]
    set found {}
    set usable {}
    foreach entry $groups {
        set when [dict get $entry when]
        if {$when eq ""} {
            continue
        }

        # Name the pins that are neither inputs nor outputs with a function
        set strangers {}
        foreach name [dict get $entry names] {
            if {$name in $inputs || [dict exists $outputs $name]} {
                continue
            }
            if {[dict exists $pins $name] && [Get [dict get $pins $name] direction ""] in {output inout}} {
                lappend strangers "$name, an output without a function"
            } else {
                lappend strangers "$name, which is neither an input nor an output"
            }
        }
        set shipped [Shown [dict get $entry value] 1.0]
        if {[llength $strangers]} {
            lappend found [finding $cell $when when-contradicts-function "" $shipped $leakageUnit \
                "the when names [join $strangers {, and }]" "remove leakage_power { when : \"$when\"; }"]
            continue
        }

        # Match the when to the states
        if {![satisfiable [dict get $entry tree] [dict get $entry names]]} {
            lappend found [finding $cell $when when-contradicts-function "" $shipped $leakageUnit \
                "the when can never be true" "remove leakage_power { when : \"$when\"; }"]
            continue
        }
        set matched [lmap state $states {
            expr {[holds [dict get $entry tree] [dict get $entry names] $state] ? $state : [continue]}
        }]
        if {![llength $matched]} {
            lappend found [finding $cell $when when-contradicts-function "" $shipped $leakageUnit \
                "the when fixes an output to a value that the function cannot give with those inputs" \
                "remove leakage_power { when : \"$when\"; }"]
            continue
        }
        dict set entry matched $matched
        lappend usable $entry
    }
    return [list $found $usable]
}

# Findings of states that no when or more than one when holds in
#
# Power is the cell's only primary supply, or empty where it has none or several.
proc roleak::rules::state_findings {cell states usable storage leak power scales} {
    set leakageScale [dict get $scales leakage]
    set leakageUnit [dict get $scales leakage_unit]
    set found {}
    foreach state $states {
        set whens [lmap entry $usable {
            expr {$state in [dict get $entry matched] ? [dict get $entry when] : [continue]}
        }]
        set text [state_when $state $storage]
        if {![llength $whens]} {
            set measured ""
            if {![dict get $state internal]} {
                set measured [Measured $leak [list $state]]
            }
            set value [expr {$measured eq "" ? "" : " value : [Shown $measured $leakageScale];"}]
            set pg [expr {$power eq "" ? "" : " related_pg_pin : \"$power\";"}]
            lappend found [finding $cell $text state-missing [Shown $measured $leakageScale] "" $leakageUnit \
                "no when holds in this state[expr {$measured eq "" ? ", and no measurement of it exists" : ""}]" \
                "add leakage_power { when : \"$text\";$value$pg }"]
        } elseif {[llength $whens] > 1} {
            lappend found [finding $cell $text state-duplicated "" "" $leakageUnit \
                "[llength $whens] whens hold in this state: [join $whens {, }]" \
                [join [lmap extra [lrange $whens 1 end] {string cat "remove leakage_power { when : \"$extra\"; }"}] "; "]]
        }
    }
    return $found
}

# Finding of a cell_leakage_power outside the values of the usable whens
#
# Rejected counts the whens that contradict the function. They are left out of
# the range, and the reason says so where there are any.
proc roleak::rules::range_findings {cell where group usable rejected scales} {
    set values [lmap entry $usable {dict get $entry value}]
    set total [roleak::lib::attribute $group cell_leakage_power ""]
    if {$total eq "" || ![llength $values]} {
        return {}
    }
    if {![string is double -strict $total]} {
        roleak::fail "$where: cell_leakage_power of $cell is not a number: $total"
    }
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    if {$total < $least || $total > $greatest} {
        set mean [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$values]] / [llength $values]}]
        return [list [finding $cell "" leakage-range "" [Shown $total 1.0] [dict get $scales leakage_unit] \
            "cell_leakage_power lies outside its states, which range from [Shown $least 1.0] to [Shown $greatest 1.0][expr {$rejected ? " without the whens that contradict the function" : ""}]" \
            "set cell_leakage_power : [Shown $mean 1.0];"]]
    }
    return {}
}

# Findings of the units and state-against-measurement rules on leakage values
#
# A value that the units rule takes for a unit error is not reported again
# against the measurement, since the edit is the same.
proc roleak::rules::measurement_findings {cell usable leak factor measurementFactor scales} {
    if {$leak eq ""} {
        return {}
    }
    set leakageScale [dict get $scales leakage]
    set leakageUnit [dict get $scales leakage_unit]
    set source [Get $leak path "the leakage record of $cell"]
    set found {}
    foreach entry $usable {
        set state [MeasuredState $leak [dict get $entry matched]]
        if {$state eq ""} {
            continue
        }
        if {![dict exists $state mechanism]} {
            roleak::fail "$source: state [Get $state when [roleak::logic::when [dict get $state vector]]] has no mechanism split,\
                so the record predates it and the cell must be measured again"
        }
        set measured [dict get $state power]
        set value [expr {[dict get $entry value] * $leakageScale}]
        set shown [list [Shown $measured $leakageScale] [Shown [dict get $entry value] 1.0] $leakageUnit]
        set edit "set value : [Shown $measured $leakageScale];"
        if {[thousands $value $measured $factor]} {
            lappend found [finding $cell [dict get $entry when] units {*}$shown \
                "the value lies a power of 1000 from its measurement in the header's unit" $edit]
            continue
        }
        set reason [against $value $state $measurementFactor $source]
        if {$reason ne ""} {
            lappend found [finding $cell [dict get $entry when] state-against-measurement {*}$shown $reason $edit]
        }
    }
    return $found
}

# Findings of the units rule on pin capacitances
proc roleak::rules::capacitance_findings {cell where pins cap factor scales} {
    if {$cap eq ""} {
        return {}
    }
    set capacitanceScale [dict get $scales capacitance]
    set capacitanceUnit [dict get $scales capacitance_unit]
    set found {}
    dict for {name attributes} $pins {
        if {![dict exists $cap pins $name]} {
            continue
        }
        foreach {attribute key} {capacitance capacitance rise_capacitance rise fall_capacitance fall} {
            if {![dict exists $attributes $attribute] || ![dict exists $cap pins $name $key]} {
                continue
            }
            set given [dict get $attributes $attribute]
            if {![string is double -strict $given]} {
                roleak::fail "$where: $attribute of pin $name of $cell is not a number: $given"
            }
            set measured [dict get $cap pins $name $key]
            if {[thousands [expr {$given * $capacitanceScale}] $measured $factor]} {
                lappend found [finding $cell "" units [Shown $measured $capacitanceScale] [Shown $given 1.0] \
                    $capacitanceUnit "$attribute of pin $name lies a power of 1000 from its measurement in the header's unit" \
                    "pin ($name) { $attribute : [Shown $measured $capacitanceScale]; }"]
            }
        }
    }
    return $found
}

# Findings of three-state pins without a capacitance
proc roleak::rules::three_state_findings {cell pins cap scales} {
    set capacitanceScale [dict get $scales capacitance]
    set capacitanceUnit [dict get $scales capacitance_unit]
    set found {}
    dict for {name attributes} $pins {
        if {![dict exists $attributes three_state]} {
            continue
        }
        if {[dict exists $attributes capacitance] || [dict exists $attributes rise_capacitance]
            || [dict exists $attributes fall_capacitance]} {
            continue
        }
        set measured ""
        if {$cap ne "" && [dict exists $cap pins $name capacitance]} {
            set measured [Shown [dict get $cap pins $name capacitance] $capacitanceScale]
        }
        lappend found [finding $cell "" three-state-capacitance-missing $measured "" $capacitanceUnit \
            "three-state pin $name has no capacitance[expr {$measured eq "" ? ", and no measurement of it exists" : ""}]" \
            [expr {$measured eq "" ? "measure pin $name and add its capacitance" : "pin ($name) { capacitance : $measured; }"}]]
    }
    return $found
}

# Measurement records of a cell at a corner, each empty where none exists
proc roleak::rules::records {corner cell} {
    set found {}
    foreach {kind load keys} {
        leakage roleak::measure::leakage_record states
        capacitance roleak::report::load pins
    } {
        set path [roleak::record_path $kind $corner $cell]
        if {![file exists $path]} {
            lappend found ""
            continue
        }
        set record [$load $path cell corner $keys]
        if {[dict get $record cell] ne $cell || [dict get $record corner] ne $corner} {
            roleak::fail "$path: holds [dict get $record cell] at [dict get $record corner], not $cell at $corner"
        }
        lappend found [dict set record path $path]
    }
    return $found
}

# Findings of every cell of a Liberty file, its header held against the shipped units
#
# The whole file is parsed, so that a garbled line between cells fails too.
# The answer is the findings, the cells that had a measurement, and the
# counts of cells and leakage groups.
proc roleak::rules::findings {path corner shipped} {
    set library [roleak::lib::load $path]
    set units [units $library]
    set scales [scales $units "$path:[dict get $library line]"]
    set found [header_findings $units $shipped]
    set measured {}
    set cells [roleak::lib::cells $library]
    if {![llength $cells]} {
        roleak::fail "$path holds no cell"
    }
    set groups 0
    foreach group $cells {
        set name [lindex [dict get $group args] 0]
        lassign [records $corner $name] leak cap
        if {$leak ne "" || $cap ne ""} {
            lappend measured $name
        }
        incr groups [llength [roleak::lib::groups $group leakage_power]]
        lappend found {*}[cell $group $scales $leak $cap]
    }
    return [list $found $measured [llength $cells] $groups]
}

# Write findings as tab-separated lines under a header line
proc roleak::rules::write {path made findings} {
    variable columns
    set lines [list "# $made" [join [concat file $columns] \t]]
    foreach entry $findings {
        set fields [list [dict get $entry file]]
        foreach column $columns {
            set value [dict get $entry $column]
            if {[string first \t $value] >= 0 || [string first \n $value] >= 0} {
                roleak::fail "findings: a $column of [dict get $entry cell] holds a tab or a line break"
            }
            lappend fields $value
        }
        lappend lines [join $fields \t]
    }
    roleak::write_file $path [join $lines \n]\n
}

# Count the findings of each rule
proc roleak::rules::counts {findings} {
    variable rules
    set counts [dict create]
    foreach rule $rules {
        dict set counts $rule 0
    }
    foreach entry $findings {
        dict incr counts [dict get $entry rule]
    }
    return $counts
}

# Findings as one line each, in the order of the full list
proc roleak::rules::Line {entry} {
    set parts [list [dict get $entry cell]]
    if {[dict get $entry when] ne ""} {
        lappend parts "`[dict get $entry when]`"
    }
    lappend parts [dict get $entry rule]
    foreach {key label} {measured measured shipped shipped} {
        if {[dict get $entry $key] ne ""} {
            lappend parts "$label [dict get $entry $key] [dict get $entry unit]"
        }
    }
    lappend parts [dict get $entry reason] "edit: `[dict get $entry edit]`"
    return [join $parts ", "]
}

# Write the findings report of a corner
proc roleak::rules::report {path corner shippedPath shipped shippedCells groups measured written writtenFiles} {
    variable rules
    set shippedCounts [counts $shipped]
    set writtenCounts [counts $written]
    set lines [list "# Liberty findings at $corner" "" \
        "Made by `make` (`bin/roleak rules -corner $corner`) from [roleak::report::revision]." "" \
        "The rule engine read every one of the $shippedCells cells of the shipped `[file tail $shippedPath]` and\
        every written file of the corner ([llength $writtenFiles]: [join [lmap name $writtenFiles {string cat ` [file tail $name] `}] {, }]).\
        The rules that need a measurement ran on the [llength $measured] cells that have one\
        ([join [lmap name $measured {string map {sky130_fd_sc_hd__ {}} $name}] {, }]). The full lists are\
        `build/rules/$corner/shipped.tsv` and `build/rules/$corner/written.tsv`, one finding a line with the cell,\
        the state's when, the rule, the measured and shipped values in the header's unit, the reason and the edit." "" \
        "| Rule | Shipped | Written |" "| --- | ---: | ---: |"]
    foreach rule $rules {
        lappend lines "| `$rule` | [dict get $shippedCounts $rule] | [dict get $writtenCounts $rule] |"
    }
    set supplies [expr {[dict get $shippedCounts related-pg-pin-missing] == $groups
        ? "None of the $groups shipped leakage_power groups carries a related_pg_pin, so `related-pg-pin-missing` fires on every one of them."
        : "[dict get $shippedCounts related-pg-pin-missing] of the $groups shipped leakage_power groups carry no related_pg_pin."}]
    lappend lines "| all | [llength $shipped] | [llength $written] |" "" \
        "$supplies The factor of [measurement_factor] in `state-against-measurement` is the project's setting\
        `measurement_factor` in `config/cells.tcl`, not a limit of the specification. A finding in a written\
        file fails the stage."
    foreach rule $rules {
        set first [lrange [lmap entry $shipped {expr {[dict get $entry rule] eq $rule ? [Line $entry] : [continue]}}] 0 2]
        lappend lines "" "## `$rule`" ""
        if {![llength $first]} {
            lappend lines "No finding in the shipped file."
        } else {
            lappend lines "The first [llength $first] of [dict get $shippedCounts $rule] in the shipped file:" ""
            foreach line $first {
                lappend lines "- $line"
            }
        }
    }
    if {[llength $written]} {
        lappend lines "" "## Written files" ""
        foreach entry $written {
            lappend lines "- [dict get $entry file]: [Line $entry]"
        }
    }
    roleak::write_file $path [join $lines \n]\n
}

proc roleak::cmd::rules {corner cells} {
    set made "Written by bin/roleak rules -corner $corner from [roleak::report::revision]"
    set shippedPath [roleak::kit::path liberty $corner]
    set shippedUnits [roleak::rules::units [roleak::lib::header $shippedPath]]
    set folder [roleak::rules::folder $corner]

    # Run every rule on the shipped file
    lassign [roleak::rules::findings $shippedPath $corner $shippedUnits] found measured shippedCells groups
    set shipped [lmap entry $found {dict set entry file [file tail $shippedPath]}]
    roleak::rules::write [file join $folder shipped.tsv] $made $shipped
    puts "rules $corner: $shippedCells shipped cells, [llength $shipped] findings, [llength $measured] cells measured"
    dict for {rule count} [roleak::rules::counts $shipped] {
        puts "rules $corner: shipped $rule $count"
    }

    # Run every rule on the written files
    set files [concat [lsort [glob -nocomplain -directory [roleak::build cells $corner] *.lib]] \
                   [lsort [glob -nocomplain -directory [roleak::build lib $corner] *.lib]]]
    if {![llength $files]} {
        roleak::fail "rules $corner: no written Liberty file under [roleak::build cells $corner] or [roleak::build lib $corner]"
    }
    set written {}
    foreach path $files {
        lassign [roleak::rules::findings $path $corner $shippedUnits] found
        lappend written {*}[lmap entry $found {dict set entry file [file tail $path]}]
    }
    roleak::rules::write [file join $folder written.tsv] $made $written
    puts "rules $corner: [llength $files] written files, [llength $written] findings"

    set report [file join $::roleak::report::reports rules_$corner.md]
    roleak::rules::report $report $corner $shippedPath $shipped $shippedCells $groups $measured $written $files
    puts "rules $corner: wrote $report"
    if {[llength $written]} {
        roleak::fail "rules $corner: [llength $written] findings in the written files:\n[join [lmap entry $written {string cat [dict get $entry file] ": " [roleak::rules::Line $entry]}] \n]"
    }
}
