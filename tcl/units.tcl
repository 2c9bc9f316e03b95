# Units check of written Liberty

namespace eval roleak::units {
    variable units_relative 1e-6
    variable unit_names {time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit}
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
}
namespace eval roleak::cmd {}

# Turn a Liberty power unit (1nW, 10pW) into watts
proc roleak::units::power_scale {unit} {
    variable prefixes
    if {![regexp {^(1|10|100)([fpnum]?)W$} $unit -> multiplier prefix]} {
        roleak::fail "leakage_power_unit \"$unit\" is not a power unit"
    }
    return [expr {$multiplier * [dict get $prefixes $prefix]}]
}

# Name the unit that sits a number of factors of 1000 below the header's
proc roleak::units::shifted_unit {unit steps} {
    set ladder {f p n u m {}}
    regexp {^(1|10|100)([fpnum]?)W$} $unit -> multiplier prefix
    set position [expr {[lsearch -exact $ladder $prefix] - $steps}]
    if {$position < 0 || $position >= [llength $ladder]} {
        return "1e[expr {-3 * $steps}] of $unit"
    }
    return "$multiplier[lindex $ladder $position]W"
}

# Read the units of a header group
proc roleak::units::units_of {library} {
    variable unit_names
    set units [dict create]
    foreach name $unit_names {
        dict set units $name [roleak::lib::attribute $library $name ""]
    }
    set load [lindex [roleak::lib::complex $library capacitive_load_unit] 0]
    if {[llength $load] == 2 && [string is double -strict [lindex $load 0]]} {
        set load [list [expr {double([lindex $load 0])}] [lindex $load 1]]
    }
    dict set units capacitive_load_unit $load
    return $units
}

# Compare one written value with the measured one in the header's unit
proc roleak::units::judge {label value scale unit measured} {
    variable units_relative
    set written [expr {$value * $scale}]
    if {$measured == 0 || $written == 0} {
        if {$measured == $written} {
            return ""
        }
        return [format "%s is %s %s, measured %.6e W" $label $value $unit $measured]
    }
    set ratio [expr {$written / $measured}]
    if {abs($ratio - 1.0) <= $units_relative} {
        return ""
    }
    if {$ratio > 0} {
        set steps [expr {int(round(log10($ratio) / 3.0))}]
        if {$steps != 0 && abs($ratio / pow(1000.0, $steps) - 1.0) <= $units_relative} {
            return [format "%s is %s %s, %g times the measured %.6e W: units fault, written in %s under a %s header" \
                $label $value $unit [expr {pow(1000.0, $steps)}] $measured [shifted_unit $unit $steps] $unit]
        }
    }
    return [format "%s is %s %s, measured %.6e W (%.3g relative off)" \
        $label $value $unit $measured [expr {$ratio - 1.0}]]
}

# Check every leakage value of one written file
proc roleak::units::units_file {path corner shipped_units} {
    set library [roleak::lib::load $path]
    set problems {}

    # Require the header units of the kit
    set units [units_of $library]
    dict for {name value} $shipped_units {
        if {[dict get $units $name] ne $value} {
            lappend problems "$path: header $name is \"[dict get $units $name]\", the shipped header has \"$value\""
        }
    }
    set unit [dict get $units leakage_power_unit]
    set scale [power_scale $unit]

    set cells [roleak::lib::cells $library]
    if {![llength $cells]} {
        roleak::fail "$path holds no cell"
    }
    foreach group $cells {
        set cell [lindex [dict get $group args] 0]
        set leak [roleak::readback::leakage $corner $cell]
        set states [dict get $leak states]
        set seen [dict create]

        # Match each leakage_power group to its one state
        foreach power [roleak::lib::groups $group leakage_power] {
            set where "$path:[dict get $power line]"
            set when [roleak::lib::attribute $power when]
            set value [roleak::lib::number $power value]
            set hits [lmap state $states {
                if {![roleak::logic::satisfies $when [dict get $state vector]]} continue
                set state
            }]
            if {[llength $hits] != 1} {
                lappend problems "$where: $cell when \"$when\" matches [llength $hits] measured states"
                continue
            }
            set state [lindex $hits 0]
            if {[dict exists $seen [dict get $state index]]} {
                lappend problems "$where: $cell state [dict get $state when] has a second leakage_power"
                continue
            }
            dict set seen [dict get $state index] 1
            set problem [judge "$where: $cell leakage_power of $when" $value $scale $unit [dict get $state power]]
            if {$problem ne ""} {
                lappend problems $problem
            }
        }
        foreach state $states {
            if {![dict exists $seen [dict get $state index]]} {
                lappend problems "$path: $cell has no leakage_power for state [dict get $state when]"
            }
        }

        # Check the cell figure against the mean of the states
        set mean [expr {[tcl::mathop::+ {*}[lmap state $states {dict get $state power}]] / [llength $states]}]
        set problem [judge "$path: $cell cell_leakage_power" \
            [roleak::lib::number $group cell_leakage_power] $scale $unit $mean]
        if {$problem ne ""} {
            lappend problems $problem
        }
    }
    return $problems
}

proc roleak::cmd::units {corner cells} {
    set shipped_path [roleak::liberty::shipped_path $corner]
    set shipped [roleak::lib::parse [roleak::liberty::header_of $shipped_path] $shipped_path -open 1]
    set shipped_units [roleak::units::units_of [lindex $shipped 0]]
    set problems {}
    foreach {path held} [roleak::readback::files $corner $cells] {
        set found [roleak::units::units_file $path $corner $shipped_units]
        puts "units: [file tail $path] [llength $found] problems"
        lappend problems {*}$found
    }
    if {[llength $problems]} {
        roleak::fail "units check failed at $corner:\n[roleak::readback::summary $problems]"
    }
    puts "units: every written value at $corner is in the shipped header's units"
}
