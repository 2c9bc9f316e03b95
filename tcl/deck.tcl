# Deck writer

namespace eval roleak::deck {
    # Capacitance ramps (s): rise, settle, fall, settle, with one window per edge
    variable ramp {
        rise_start 0.2e-9 fall_start 2.4e-9 slew 0.1e-9 stop 4.4e-9 step 2e-12
        rise_window {0.1e-9 2.3e-9} fall_window {2.3e-9 4.4e-9}
        rise_tail {1.9e-9 2.3e-9} fall_tail {4.0e-9 4.4e-9}
    }

    # AC cross-check: pin biases across the swing and the frequency (Hz)
    variable ac {biases 19 frequency 1e6}

    # First setting of every leakage solve
    variable solve {gmin 1e-18 abstol 1e-16 reltol 1e-6 vntol 1e-5 itl1 5000 gminsteps 1 srcsteps 1}
}
namespace eval roleak::cmd {}

# Bind every pg_pin of the cell to the header's voltage_map
#
# The leakage deck reads each supply's current in a frame where its rail is at
# 0 V, one frame at VGND and one at VPWR. Every shipped corner maps KAPWR,
# LOWLVPWR and VPWRIN to VPWR's voltage, so a supply at a third level is refused.
proc roleak::deck::supplies {header view} {
    set cell [dict get $view name]
    set map [dict get $header voltage_map]
    set bound {}

    # Keep the customary four first, so the source lines of a plain cell stay in one order
    set order {VPWR VPB VGND VNB}
    foreach port [dict get $view ports] {
        if {$port ni $order} {
            lappend order $port
        }
    }
    foreach port $order {
        if {$port ni [dict get $view ports] || ![dict exists $view pg_pins $port]} {
            continue
        }
        set name $port
        if {[dict exists $view pg_pins $port voltage_name]} {
            set name [dict get $view pg_pins $port voltage_name]
        }
        if {![dict exists $map $name]} {
            roleak::fail "$cell: pg_pin $port (voltage_name $name) has no voltage_map in the header of\
                [dict get $header library]"
        }
        dict set bound $port [expr {double([dict get $map $name])}]
    }
    foreach name {VPWR VGND} {
        if {![dict exists $bound $name]} {
            roleak::fail "$cell has no supply port $name"
        }
    }
    dict for {port volts} $bound {
        if {$volts != 0.0 && $volts != [dict get $bound VPWR]} {
            roleak::fail "$cell: pg_pin $port is at $volts V, neither 0 V nor VPWR's [dict get $bound VPWR] V"
        }
    }
    return $bound
}

# Load a cell's view and bind its supplies and ports
proc roleak::deck::bind {corner cell} {
    set view [roleak::view $corner $cell]
    set bound [supplies [roleak::header $corner] $view]
    return [list $view $bound [ports $view $bound]]
}

# Check that every port is a supply, an input or an output
proc roleak::deck::ports {view bound} {
    set known [concat [dict keys $bound] [dict get $view inputs] [dict get $view outputs]]
    foreach port [dict get $view ports] {
        if {$port ni $known} {
            roleak::fail "[dict get $view name]: port $port is neither a supply nor a pin of the view"
        }
    }
    return [dict get $view ports]
}

# Fill a template from decks/ and refuse one with a placeholder left
proc roleak::deck::fill {name mapping} {
    set path [file join [roleak::home] decks $name.sp]
    set text [string map $mapping [roleak::read_file $path]]
    if {[regexp {@[A-Z_]+@} $text left]} {
        roleak::fail "$path: placeholder $left is not filled"
    }
    return $text
}

# Name a parameter point in the deck; its values are in its parameter file
proc roleak::deck::point {point} {
    if {![dict size $point]} {
        return "* nominal"
    }
    return [join [lmap {name value} $point {format "* %s = %.12g" $name $value}] \n]
}

# Model lines of a deck: the run-time model file, or the kit's whole library
#
# The kit library is read in place, so only its path enters the cache key. It
# serves the identity test, which runs in a build folder of its own.
proc roleak::deck::models_line {corner models {point {}}} {
    if {[dict size $point]} {
        if {$models ne "runtime"} {
            roleak::fail "a parameter point needs the run-time models, not $models"
        }
        return ".include params.spice\n.include devices.spice"
    }
    switch -- $models {
        runtime {
            return ".include models.spice"
        }
        kit {
            set process [dict get [roleak::corner $corner] process]
            return ".lib \"[roleak::models::library]\" $process"
        }
    }
    roleak::fail "models must be runtime or kit, not $models"
}

# Write the deck folder of one cell: its deck and its subckt
#
# The subckt is the netlist with layout junction geometry, or the kit's own
# with netlist kit, whose decks are named kit_NAME.
#
# A parameter point's deck takes its parameter file and the shared device file
# in place of the run-time model file, because a point's values must stand in
# the defining lines of the kit's parameter files to reach the model cards.
proc roleak::deck::folder {corner cell name text {models runtime} {netlist layout} {point {}}} {
    set folder [roleak::build decks $corner $cell]
    set subckt [roleak::kit::subckt $cell]
    if {$netlist eq "kit"} {
        set name kit_$name
    }
    set cellFile [roleak::write_file [file join $folder $netlist.spice] [roleak::netlists::text $cell $netlist]]
    set deck [roleak::write_file [file join $folder $name.sp] $text]
    set files [list cell.spice $cellFile]
    if {$models eq "kit"} {
        return [dict create deck $deck files $files]
    }
    if {[dict size $point]} {
        return [dict create deck $deck files [concat [roleak::models::point_files $corner $point] $files]]
    }
    set path [roleak::models::path $corner]
    if {![file exists $path]} {
        roleak::fail "$path is missing: run roleak models first"
    }
    set defined [roleak::models::defined $path]
    foreach device [dict get $subckt devices] {
        if {$device ni $defined} {
            roleak::fail "$path lacks $device for $cell: run roleak models with $cell listed"
        }
    }
    return [dict create deck $deck files [concat [list models.spice $path] $files]]
}

# Supply source lines
proc roleak::deck::sources {bound {reference 0}} {
    set lines {}
    dict for {name volts} $bound {
        lappend lines "V$name $name $reference $volts"
    }
    return [join $lines \n]
}

# Operating-point values that the mechanism split prints for every device
#
# id is the channel current, igidl and igisl the gate-induced drain and source
# leakage, igs, igd and igb the gate tunnelling, ibd and ibs the junction
# currents and isub the impact ionisation current, all in BSIM4's own sense
# (see roleak::mechanism::split_state). vgs, vds and vth, with the signs turned for a
# pfet, tell an off device from an on one.
namespace eval roleak::deck {
    variable device_values {id igidl igisl igs igd igb ibd ibs isub vgs vds vth}
}

# Devices of a cell for the mechanism split, with the names that ngspice gives their values
#
# Each device is a dict of name, model, type (nfet, pfet or other), drain,
# gate, source, bulk, w (as the netlist writes it, in microns under the kit's
# scale) and prefix (@m.xcell.x0.msky130_fd_pr__nfet_01v8). A device that is
# neither an nfet nor a pfet (the poly resistor of conb_1, or a kit cell
# that a hierarchical cell instantiates) has type other and no prefix, and
# the split names it rather than reading it. Only the cell's own subckt block
# is read.
proc roleak::deck::devices {corner cell netlist} {
    return [device_list $cell $netlist [roleak::netlists::text $cell $netlist] [roleak::models::path $corner]]
}

# Devices of a cell's own subckt in a netlist text, named for the model file at path
proc roleak::deck::device_list {cell netlist text path} {
    set block [roleak::models::block $text $cell]
    if {$block eq ""} {
        roleak::fail "the $netlist netlist of $cell holds no subckt $cell"
    }

    # Set aside the instances of other subckts, whose lines the device reader refuses
    set others {}
    set kept {}
    foreach statement [roleak::models::statements $block] {
        set words [regexp -all -inline {\S+} [string map {+ " "} $statement]]
        set at [lsearch -regexp $words =]
        set model [lindex $words [expr {$at < 0 ? "end" : $at - 1}]]
        if {[string match -nocase x* [lindex $words 0]] && ![string match *fet* $model]} {
            lappend others [dict create name [lindex $words 0] model $model type other drain "" gate "" \
                                source "" bulk "" parameters {w 0.0} line 0]
            continue
        }
        lappend kept $statement
    }
    set found [concat [roleak::netlists::devices [join $kept \n] "$cell ($netlist netlist)"] $others]
    set fets [lmap device $found {
        if {![string match *fet* [dict get $device model]]} { continue }
        dict get $device model
    }]
    set instances [roleak::models::instances $path [lsort -unique $fets]]
    set devices {}
    foreach device $found {
        set model [dict get $device model]
        set type other
        set prefix ""
        if {[string match *pfet* $model]} {
            set type pfet
        } elseif {[string match *nfet* $model]} {
            set type nfet
        }
        if {$type ne "other"} {
            set prefix "@m.xcell.[string tolower [dict get $device name]].[dict get $instances $model]"
        }
        lappend devices [dict create name [dict get $device name] model $model type $type \
            drain [dict get $device drain] gate [dict get $device gate] source [dict get $device source] \
            bulk [dict get $device bulk] w [dict get $device parameters w] prefix $prefix]
    }
    return $devices
}

# Names that each frame prints for the devices: nfets with VGND at 0 V, pfets with VPWR at 0 V
#
# Each device is read in the frame where its own body rail is at 0 V, as
# each supply's current is.
proc roleak::deck::device_names {devices} {
    variable device_values
    set names {ground {} power {}}
    foreach device $devices {
        if {[dict get $device type] eq "other"} {
            continue
        }
        set frame [expr {[dict get $device type] eq "nfet" ? "ground" : "power"}]
        foreach value $device_values {
            dict lappend names $frame "[dict get $device prefix]\[$value\]"
        }
    }
    return $names
}

# Leakage deck: one operating point per state in a single session
#
# Options: gmin, abstol, reltol, name (deck file name), states (a subset of the cell's
# states), point (parameter values, empty for nominal), models (runtime or kit)
# and mechanism (1 to print every device's operating-point currents as well).
proc roleak::deck::leakage {corner cell args} {
    variable ::roleak::end
    variable solve
    set options [dict merge $solve {name leakage states {} point {} models runtime netlist layout mechanism 0} \
                     $args]
    lassign [bind $corner $cell] view bound ports
    set states [dict get $options states]
    if {![llength $states]} {
        set states [roleak::logic::states $view]
    }
    set inputs [dict get $view inputs]
    set outputs [dict get $view outputs]
    set level [list 0 [dict get $bound VGND] 1 [dict get $bound VPWR]]

    # Start every input at the first state's level
    set first [dict get [lindex $states 0] vector]
    set sourceLines [lmap input $inputs {
        string cat "VIN_$input $input REF " [dict get $level [dict get $first $input]]
    }]

    # List the values each state prints, in record order
    set names [concat [lmap input $inputs {string cat v( [string tolower $input] )}] \
                   [lmap supply [dict keys $bound] {string cat i(v [string tolower $supply] )}] \
                   [lmap output $outputs {string cat v( [string tolower $output] )}]]

    # Solve each state twice, first with VGND at 0 V and then with VPWR at 0 V,
    # and take every supply's current from the solution where its own rail is
    # at 0 V. Body currents cross 50 ohm body resistors, so next to a 1.8 V rail
    # they are lost to rounding at the 1e-3 level. Each plot is dropped after
    # printing, so a failed op leaves nothing behind to be read as its result.
    set shift [expr {-[dict get $bound VPWR]}]
    set devices {}
    set deviceNames {ground {} power {}}
    set gate {}
    if {[dict get $options mechanism]} {
        if {[dict get $options models] ne "runtime"} {
            roleak::fail "the mechanism split needs the run-time models, not [dict get $options models]"
        }
        set devices [devices $corner $cell [dict get $options netlist]]
        set deviceNames [device_names $devices]
        set gate [roleak::models::gate_current [roleak::models::path $corner]]
    }
    set control {}
    foreach state $states {
        dict for {input value} [dict get $state vector] {
            lappend control "alter VIN_$input dc=[dict get $level $value]"
        }
        foreach frame {ground power} reference [list 0 $shift] {
            lappend control "alter VREF dc=$reference" op \
                "echo roleak-$frame [dict get $state index]" "print [join $names]"

            # One print a device keeps each control line short
            set printed [dict get $deviceNames $frame]
            set count [llength $::roleak::deck::device_values]
            for {set at 0} {$at < [llength $printed]} {incr at $count} {
                lappend control "print [join [lrange $printed $at [expr {$at + $count - 1}]]]"
            }
            lappend control "destroy all"
        }
    }

    set text [fill leakage [list \
        @CELL@ $cell @CORNER@ $corner @GMIN@ [dict get $options gmin] @ABSTOL@ [dict get $options abstol] \
        @RELTOL@ [dict get $options reltol] @VNTOL@ [dict get $options vntol] @ITL1@ [dict get $options itl1] \
        @GMINSTEPS@ [dict get $options gminsteps] @SRCSTEPS@ [dict get $options srcsteps] \
        @MODELS@ [models_line $corner [dict get $options models] [dict get $options point]] \
        @TEMPERATURE@ [dict get [roleak::corner $corner] temperature] \
        @POINT@ [point [dict get $options point]] \
        @SUPPLIES@ [sources $bound REF] @INPUTS@ [join $sourceLines \n] \
        @INSTANCE@ "Xcell [join $ports] $cell" \
        @STATES@ [join $control \n] @END@ $end]]
    set session [folder $corner $cell [dict get $options name] $text [dict get $options models] \
                     [dict get $options netlist] [dict get $options point]]
    return [dict merge $session [dict create cell $cell corner $corner gmin [dict get $options gmin] \
        netlist [dict get $options netlist] supplies $bound shift $shift inputs $inputs outputs $outputs \
        names $names states $states point [dict get $options point] devices $devices \
        device_names $deviceNames gate $gate]]
}

# Pins to measure and the side states of each
#
# An input is held against every vector of the other inputs. A three-state
# output is driven only in the states where its own driver is off.
proc roleak::deck::samples {view} {
    set states [roleak::logic::states $view]
    set samples {}
    foreach pin [dict get $view inputs] {
        foreach state $states {
            set vector [dict get $state vector]
            if {[dict get $vector $pin] == 0} {
                lappend samples [dict create pin $pin side [dict remove $vector $pin]]
            }
        }
    }
    foreach output [dict get $view outputs] {
        if {![dict exists $view pins $output three_state]} {
            continue
        }
        foreach state $states {
            if {[dict get $state expect $output] eq "off"} {
                lappend samples [dict create pin $output side [dict get $state vector]]
            }
        }
    }
    return $samples
}

# Pins that the capacitance stage measures, in sample order
proc roleak::deck::pins {view} {
    set pins {}
    foreach sample [samples $view] {
        if {[dict get $sample pin] ni $pins} {
            lappend pins [dict get $sample pin]
        }
    }
    return $pins
}

# Capacitance deck: one copy of the cell per side state of one pin, in one transient
#
# A session holds one pin only, because a session of every pin of a wide cell
# (mux4_2, 192 copies) ran for minutes in gigabytes. A part (index and size)
# keeps that slice of the pin's side states, numbered from 0 in the deck.
proc roleak::deck::capacitance {corner cell args} {
    variable ::roleak::end
    variable ramp
    set options [dict merge {gmin 1e-18 pin {} point {} netlist layout part {}} $args]
    if {[dict size [dict get $options point]]} {
        roleak::fail "capacitance is measured at the nominal point only"
    }
    set pin [dict get $options pin]
    lassign [bind $corner $cell] view bound ports
    set low [dict get $bound VGND]
    set high [dict get $bound VPWR]
    set samples [lmap sample [samples $view] {
        if {[dict get $sample pin] ne $pin} continue
        set sample
    }]
    if {![llength $samples]} {
        roleak::fail "$cell has no pin $pin to measure"
    }

    # Keep one part of the side states, given as its index and size
    set suffix ""
    if {[llength [dict get $options part]]} {
        lassign [dict get $options part] part size
        if {![string is integer -strict $part] || ![string is integer -strict $size] || $part < 0 || $size < 1
            || $part * $size >= [llength $samples]} {
            roleak::fail "$cell pin $pin has no part \"[dict get $options part]\" of its [llength $samples] side states"
        }
        set samples [lrange $samples [expr {$part * $size}] [expr {($part + 1) * $size - 1}]]
        set suffix _part$part
    }
    if {![dict exists $options name]} {
        dict set options name capacitance_$pin$suffix
    }

    # Ramp up, settle, ramp down, settle
    dict with ramp {
        set wave [format "PWL(0 %s %g %s %g %s %g %s %g %s)" $low $rise_start $low \
                      [expr {$rise_start + $slew}] $high $fall_start $high \
                      [expr {$fall_start + $slew}] $low]
    }

    # Tie side inputs to the rails and leave undriven outputs open
    set ramps {}
    set instances {}
    set saves {}
    set measures {}
    set number 0
    foreach sample $samples {
        set side [dict get $sample side]
        set nodes {}
        foreach port $ports {
            if {$port eq $pin} {
                lappend nodes ramp$number
            } elseif {[dict exists $side $port]} {
                lappend nodes [expr {[dict get $side $port] ? "VPWR" : "VGND"}]
            } elseif {[dict exists $bound $port]} {
                lappend nodes $port
            } else {
                lappend nodes open${number}_$port
            }
        }
        lappend ramps "VRAMP$number ramp$number 0 $wave"
        lappend saves i(vramp$number)
        lappend instances "Xcell$number [join $nodes] $cell"
        set names {}
        foreach edge {rise fall} {
            foreach {part window} [list "" [dict get $ramp ${edge}_window] _tail [dict get $ramp ${edge}_tail]] {
                set name q_$edge${part}_$number
                lappend measures "meas tran $name integ i(vramp$number) from=[lindex $window 0] to=[lindex $window 1]"
                lappend names $name
            }
        }
        lappend measures "echo roleak-sample $number" "print [join $names]"
        incr number
    }

    set text [fill capacitance [list \
        @CELL@ $cell @CORNER@ $corner @GMIN@ [dict get $options gmin] \
        @TEMPERATURE@ [dict get [roleak::corner $corner] temperature] \
        @POINT@ [point [dict get $options point]] \
        @SUPPLIES@ [sources $bound] @RAMPS@ [join $ramps \n] \
        @INSTANCES@ [join $instances \n] @SAVES@ [join $saves] \
        @STEP@ [dict get $ramp step] @STOP@ [dict get $ramp stop] \
        @MEASURES@ [join $measures \n] @END@ $end]]
    set session [folder $corner $cell [dict get $options name] $text runtime [dict get $options netlist]]
    return [dict merge $session [dict create cell $cell corner $corner gmin [dict get $options gmin] \
        netlist [dict get $options netlist] pin $pin supplies $bound swing [expr {$high - $low}] \
        samples $samples]]
}

# AC capacitance deck: one pin of one copy of the cell, swept over its biases
#
# Each bias gives C = Im(-I) / (2 pi f) for a 1 V AC source on the pin, with the
# side inputs tied to the rails and the outputs left open, as in the transient.
proc roleak::deck::ac_capacitance {corner cell pin side args} {
    variable ::roleak::end
    variable ac
    set options [dict merge {gmin 1e-18 name ac_capacitance netlist layout} $args]
    lassign [bind $corner $cell] view bound ports
    set low [dict get $bound VGND]
    set high [dict get $bound VPWR]
    set count [dict get $ac biases]
    set frequency [dict get $ac frequency]
    if {$pin ni $ports} {
        roleak::fail "$cell has no pin $pin"
    }

    # Tie side inputs to the rails and leave other outputs open
    set nodes {}
    foreach port $ports {
        if {$port eq $pin} {
            lappend nodes pin
        } elseif {[dict exists $side $port]} {
            lappend nodes [expr {[dict get $side $port] ? "VPWR" : "VGND"}]
        } elseif {[dict exists $bound $port]} {
            lappend nodes $port
        } else {
            lappend nodes open_$port
        }
    }

    # Step the bias from rail to rail
    set biases {}
    set control {}
    for {set number 0} {$number < $count} {incr number} {
        set volts [format %.6g [expr {$low + ($high - $low) * $number / ($count - 1.0)}]]
        lappend biases $volts
        lappend control "alter VPIN dc=$volts" "ac lin 1 $frequency $frequency" \
            "let cpin = imag(-i(vpin)) / (2 * pi * $frequency)" \
            "echo roleak-bias $number" "print cpin" "destroy all"
    }

    set text [fill ac_capacitance [list \
        @CELL@ $cell @CORNER@ $corner @GMIN@ [dict get $options gmin] \
        @TEMPERATURE@ [dict get [roleak::corner $corner] temperature] \
        @SUPPLIES@ [sources $bound] @INSTANCE@ "Xcell [join $nodes] $cell" \
        @BIASES@ [join $control \n] @END@ $end]]
    set session [folder $corner $cell [dict get $options name] $text runtime [dict get $options netlist]]
    return [dict merge $session [dict create cell $cell corner $corner pin $pin side $side \
        gmin [dict get $options gmin] netlist [dict get $options netlist] biases $biases \
        swing [expr {$high - $low}]]]
}
