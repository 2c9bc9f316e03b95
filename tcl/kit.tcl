# Kit reader

namespace eval roleak::kit {
    variable cache
    array set cache {}
}

# Folder of the PDK named in the settings
proc roleak::kit::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        roleak::fail "PDK_ROOT is not set; it must name the folder that holds [roleak::setting pdk]"
    }
    set folder [file join $::env(PDK_ROOT) [roleak::setting pdk]]
    if {![file isdirectory $folder]} {
        roleak::fail "PDK [roleak::setting pdk] not found: $folder is not a folder"
    }
    return $folder
}

proc roleak::kit::folder {} {
    set kit [roleak::setting kit]
    set folder [file join [pdk_root] libs.ref $kit]
    if {![file isdirectory $folder]} {
        roleak::fail "kit $kit not found: $folder is not a folder"
    }
    return $folder
}

# Path of one kit file: liberty (needs a corner), spice, lef or models
proc roleak::kit::path {kind {corner ""}} {
    set kit [roleak::setting kit]
    switch -- $kind {
        liberty {
            if {$corner eq ""} {
                roleak::fail "the kit Liberty needs a corner"
            }
            set path [file join [folder] lib ${kit}__$corner.lib]
        }
        spice   { set path [file join [folder] spice $kit.spice] }
        lef     { set path [file join [folder] lef $kit.lef] }
        models  { set path [file join [pdk_root] libs.tech combined] }
        default { roleak::fail "unknown kit file kind $kind" }
    }
    if {![file exists $path]} {
        roleak::fail "kit file missing: $path"
    }
    return $path
}

# Read a number of the file as a clean double
proc roleak::kit::Number {value where} {
    if {![string is double -strict $value]} {
        roleak::fail "$where: $value is not a number"
    }
    return [expr {double($value)}]
}

proc roleak::kit::Plain {value} {
    if {[string is double -strict $value]} {
        return [expr {double($value)}]
    }
    return $value
}

# Convert a Liberty number to SI, dropping the rounding noise of the product
proc roleak::kit::Scale {value scale where} {
    set number [Number $value $where]
    return [expr {double([format %.12g [expr {$number * $scale}]])}]
}

# Header record of a corner
proc roleak::kit::header {corner} {
    variable cache
    set path [path liberty $corner]
    if {[info exists cache(header,$path)]} {
        return $cache(header,$path)
    }
    set library [roleak::lib::header $path]
    set where "$path:[dict get $library line]"
    set attributes [roleak::lib::attributes $library]

    # Units and their scales
    set units {}
    foreach name {time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit} {
        if {[dict exists $attributes $name]} {
            dict set units $name [dict get $attributes $name]
        }
    }
    if {![dict exists $units leakage_power_unit]} {
        roleak::fail "$where: library has no leakage_power_unit"
    }
    set load [roleak::lib::complex $library capacitive_load_unit]
    if {[llength $load] != 1 || [llength [lindex $load 0]] != 2} {
        roleak::fail "$where: library needs one capacitive_load_unit (number, unit)"
    }
    lassign [lindex $load 0] amount unit
    set amount [Number $amount "$where: capacitive_load_unit"]
    dict set units capacitive_load_unit [list $amount $unit]
    set leakage [unit_scale [dict get $units leakage_power_unit] W "$where: leakage_power_unit"]
    set capacitance [expr {$amount * [unit_scale 1$unit F "$where: capacitive_load_unit"]}]

    # Operating conditions
    set conditions {}
    foreach group [roleak::lib::groups $library operating_conditions] {
        set values {}
        dict for {name value} [roleak::lib::attributes $group] {
            dict set values $name [Plain $value]
        }
        dict set conditions [lindex [dict get $group args] 0] $values
    }

    # Supply voltages
    set voltages {}
    foreach arguments [roleak::lib::complex $library voltage_map] {
        if {[llength $arguments] != 2} {
            roleak::fail "$where: voltage_map needs a name and a voltage: $arguments"
        }
        lassign $arguments name voltage
        dict set voltages $name [Number $voltage "$where: voltage_map $name"]
    }

    # Thresholds and nominal values
    set thresholds {}
    set nominal {}
    dict for {name value} $attributes {
        if {[string match *_threshold_pct_* $name]} {
            dict set thresholds $name [Number $value "$where: $name"]
        } elseif {$name in {nom_process nom_temperature nom_voltage}} {
            dict set nominal $name [Number $value "$where: $name"]
        }
    }
    foreach name {nom_process nom_temperature nom_voltage} {
        if {![dict exists $nominal $name]} {
            roleak::fail "$where: library has no $name"
        }
    }

    # Check the file against the corner name
    set expected [roleak::corner $corner]
    if {abs([dict get $nominal nom_voltage] - [dict get $expected vdd]) > 1e-9
        || abs([dict get $nominal nom_temperature] - [dict get $expected temperature]) > 1e-9} {
        roleak::fail "$where: nom_voltage [dict get $nominal nom_voltage] and\
            nom_temperature [dict get $nominal nom_temperature] do not fit corner $corner"
    }

    set record [dict create \
        library [lindex [dict get $library args] 0] \
        text [roleak::lib::header_text $path] \
        units $units \
        leakage_scale $leakage \
        capacitance_scale $capacitance \
        operating_conditions $conditions \
        default_operating_conditions [roleak::lib::attribute $library default_operating_conditions] \
        voltage_map $voltages \
        thresholds $thresholds \
        nom $nominal]
    set cache(header,$path) $record
    return $record
}

# Scale of a unit such as 1nW or 1pf against its SI unit
proc roleak::kit::unit_scale {text base where} {
    set prefixes {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase "^\\s*(\[0-9.eE+-\]*)\\s*(\[munpf\]?)$base\\s*$" $text -> amount prefix]
        || ($amount ne "" && ![string is double -strict $amount])} {
        roleak::fail "$where: cannot read unit $text"
    }
    if {$amount eq ""} {
        set amount 1
    }
    return [expr {double($amount) * [dict get $prefixes [string tolower $prefix]]}]
}

# Index the subckts of the kit SPICE file
proc roleak::kit::netlists {} {
    variable cache
    set path [path spice]
    if {[info exists cache(spice,$path)]} {
        return $cache(spice,$path)
    }
    set netlists {}
    set current ""
    set number 0
    set lines [split [roleak::read_file $path] \n]
    set count [llength $lines]
    while {$number < $count} {
        set first [incr number]
        set line [lindex $lines [expr {$number - 1}]]
        set raw [list $line]

        # Join continuation lines
        while {$number < $count && [string index [lindex $lines $number] 0] eq "+"} {
            append line " " [string range [lindex $lines $number] 1 end]
            lappend raw [lindex $lines $number]
            incr number
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]

        if {$head eq ".subckt"} {
            if {$current ne ""} {
                roleak::fail "$path:$first: .subckt inside subckt $current"
            }
            set current [lindex $words 1]
            if {[dict exists $netlists $current]} {
                roleak::fail "$path:$first: subckt $current is defined again"
            }
            set ports [lmap word [lrange $words 2 end] {
                if {[string match *=* $word]} { break }
                set word
            }]
            set entry [dict create ports $ports line $first text $raw instances {} others {}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        dict lappend entry text {*}$raw
        if {$head eq ".ends"} {
            dict set netlists $current $entry
            set current ""
            continue
        }
        if {$head eq "" || [string index $head 0] in {* $ .}} {
            continue
        }

        # Take the last word without an equals sign as the model
        if {[string index $head 0] eq "x"} {
            set model ""
            foreach word [lreverse [lrange $words 1 end]] {
                if {![string match *=* $word]} {
                    set model $word
                    break
                }
            }
            if {$model eq ""} {
                roleak::fail "$path:$first: instance [lindex $words 0] names no model"
            }
            dict lappend entry instances [list [lindex $words 0] $model $first]
        } else {
            dict lappend entry others $first
        }
    }
    if {$current ne ""} {
        roleak::fail "$path: subckt $current has no .ends"
    }
    set cache(spice,$path) $netlists
    return $netlists
}

# Ports, text and device models of a cell subckt
#
# The text holds the cell's own .subckt block followed by those of any kit
# subckts that it instantiates, so that a deck can include it alone.
proc roleak::kit::subckt {cell} {
    set netlists [netlists]
    set path [path spice]
    if {![dict exists $netlists $cell]} {
        roleak::fail "$path has no subckt $cell"
    }
    set devices {}
    set blocks {}
    set pending [list $cell]
    set seen {}
    while {[llength $pending]} {
        set pending [lassign $pending name]
        if {$name in $seen} {
            continue
        }
        lappend seen $name
        set entry [dict get $netlists $name]
        if {[llength [dict get $entry others]]} {
            roleak::fail "$path:[lindex [dict get $entry others] 0]: subckt $name has an element\
                other than a subckt instance"
        }
        lappend blocks [join [dict get $entry text] \n]
        foreach instance [dict get $entry instances] {
            set model [lindex $instance 1]
            if {[dict exists $netlists $model]} {
                lappend pending $model
            } elseif {$model ni $devices} {
                lappend devices $model
            }
        }
    }
    return [dict create ports [dict get $netlists $cell ports] \
                text [join $blocks \n]\n devices [lsort $devices]]
}

# Cell area from the SIZE line of the kit LEF
proc roleak::kit::area {cell} {
    variable cache
    set path [path lef]
    if {![info exists cache(lef,$path)]} {
        set lines [split [roleak::read_file $path] \n]
        set macros {}
        foreach number [lsearch -all -regexp $lines {^\s*MACRO\s}] {
            dict set macros [lindex [regexp -all -inline {\S+} [lindex $lines $number]] 1] $number
        }
        set cache(lef,$path) [dict create lines $lines macros $macros]
    }
    set lines [dict get $cache(lef,$path) lines]
    set macros [dict get $cache(lef,$path) macros]
    if {![dict exists $macros $cell]} {
        roleak::fail "$path has no MACRO $cell"
    }
    set number [dict get $macros $cell]
    while {[incr number] < [llength $lines]} {
        set line [lindex $lines $number]
        if {[regexp {^\s*SIZE\s} $line]} {
            if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $line -> width height]
                || ![string is double -strict $width] || ![string is double -strict $height]} {
                roleak::fail "$path:[expr {$number + 1}]: cannot read SIZE of $cell"
            }
            return [expr {round($width * $height * 1e6) / 1e6}]
        }
        if {[regexp "^\\s*END\\s+[string map {. \\.} $cell]\\s*$" $line]} {
            break
        }
    }
    roleak::fail "$path:[expr {[dict get $macros $cell] + 1}]: MACRO $cell has no SIZE"
}

# Cell view of one cell at a corner
proc roleak::kit::view {corner cell} {
    set header [header $corner]
    set liberty [path liberty $corner]
    set group [roleak::lib::cell $liberty $cell]
    set netlist [subckt $cell]
    set area [area $cell]
    set where "$liberty:[dict get $group line]"
    set leakageScale [dict get $header leakage_scale]
    set capacitanceScale [dict get $header capacitance_scale]

    foreach kind {bus bundle} {
        if {[llength [roleak::lib::groups $group $kind]]} {
            roleak::fail "$where: cell $cell has $kind groups, which are not read"
        }
    }

    # Pins with their logic and supply attributes
    set kept {direction function three_state related_power_pin related_ground_pin power_down_function}
    set pins {}
    set capacitances {}
    set outputs {}
    set pinLines {}
    foreach pin [roleak::lib::groups $group pin] {
        set attributes [roleak::lib::attributes $pin]
        set pinWhere "$liberty:[dict get $pin line]"
        if {![dict exists $attributes direction]} {
            roleak::fail "$pinWhere: pin [dict get $pin args] has no direction"
        }
        set ordered {}
        foreach name $kept {
            if {[dict exists $attributes $name]} {
                dict set ordered $name [dict get $attributes $name]
            }
        }
        set loads {}
        foreach {name key} {capacitance capacitance rise_capacitance rise fall_capacitance fall} {
            if {[dict exists $attributes $name]} {
                dict set loads $key [Scale [dict get $attributes $name] $capacitanceScale "$pinWhere: $name"]
            }
        }
        foreach name [dict get $pin args] {
            dict set pinLines $name [dict get $pin line]
            dict set pins $name $ordered
            if {[dict size $loads]} {
                dict set capacitances $name $loads
            }
            if {[dict get $ordered direction] in {output inout}} {
                lappend outputs $name
            }
        }
    }
    if {![llength $outputs]} {
        roleak::fail "$where: cell $cell has no output pin"
    }

    # Inputs are the pins that the outputs' functions name
    set used {}
    foreach output $outputs {
        foreach name {function three_state} {
            if {![dict exists $pins $output $name]} {
                continue
            }
            set text [dict get $pins $output $name]
            set pinWhere "$liberty:[dict get $pinLines $output]"
            if {[catch {roleak::logic::variables $text} variables]} {
                roleak::fail "$pinWhere: $name of pin $output: $variables"
            }
            foreach variable $variables {
                if {![dict exists $pins $variable]
                    || [dict get $pins $variable direction] ni {input inout}} {
                    roleak::fail "$pinWhere: $name of pin $output names $variable, which is not an input pin"
                }
                lappend used $variable
            }
        }
    }
    set inputs [lmap name [dict keys $pins] {
        if {$name ni $used} { continue }
        set name
    }]

    # Power and ground pins
    set pgPins {}
    foreach pin [roleak::lib::groups $group pg_pin] {
        dict set pgPins [lindex [dict get $pin args] 0] [roleak::lib::attributes $pin]
    }

    # Shipped leakage, for comparison only
    set leakage {}
    foreach power [roleak::lib::groups $group leakage_power] {
        set powerWhere "$liberty:[dict get $power line]"
        set when [roleak::lib::attribute $power when ""]
        set value [Scale [roleak::lib::attribute $power value] $leakageScale "$powerWhere: value"]
        lappend leakage [dict create when $when value $value]
    }
    set cellLeakage [Scale [roleak::lib::attribute $group cell_leakage_power] $leakageScale \
                         "$where: cell_leakage_power"]

    # Check that the netlist and Liberty agree on the pins
    foreach name [concat [dict keys $pins] [dict keys $pgPins]] {
        if {$name ni [dict get $netlist ports]} {
            roleak::fail "$where: pin $name of $cell is not a port of its kit subckt"
        }
    }

    return [dict create \
        name $cell \
        corner $corner \
        area $area \
        ports [dict get $netlist ports] \
        devices [dict get $netlist devices] \
        pins $pins \
        pg_pins $pgPins \
        inputs $inputs \
        outputs $outputs \
        footprint [roleak::lib::attribute $group cell_footprint ""] \
        shipped_leakage $leakage \
        shipped_cell_leakage $cellLeakage \
        shipped_capacitance $capacitances]
}
