# Process parameters and parameter points

namespace eval roleak::params {
    # Vth parameter value that sets the delvto ratio, and the drain bias that |Vth| is read at
    variable probe_value 0.01
    variable vth_drain 0.05

    # A reach must land within this share of its intended change
    variable reach_tolerance 1e-3
}
namespace eval roleak::cmd {}

proc roleak::params::global_path {} {
    return [file join [file dirname [roleak::models::library]] continuous models_global.spice]
}

# Read the process Monte Carlo block: each vary line with its distribution and sigma
#
# The kit writes the block as comments, "*    statistics{", "*       process{",
# then one "vary NAME dist=D std=S*process_mc_factor [percent=yes]" a line. The
# answer is an ordered dict of name and {dist D sigma S percent 0|1}.
proc roleak::params::vary {text label} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^\*\s*process\s*\{\s*$}]
    if {$start < 0} {
        roleak::fail "$label: no process statistics block"
    }
    set found [dict create]
    for {set number [expr {$start + 1}]} {$number < [llength $lines]} {incr number} {
        set line [string trimright [lindex $lines $number]]
        if {[regexp {^\*\s*\}$} $line]} {
            if {![dict size $found]} {
                roleak::fail "$label: the process statistics block holds no vary line"
            }
            return $found
        }
        if {![regexp {^\*\s*vary\s+(\S+)\s+dist=(gauss|lnorm)\s+std=([-+0-9.eE]+)\*process_mc_factor(\s+percent=yes)?$} \
                  $line -> name dist sigma percent] || ![string is double -strict $sigma]} {
            roleak::fail "$label:[expr {$number + 1}]: cannot read \"[string trim $line]\" in the process statistics block"
        }
        dict set found $name [dict create dist $dist sigma [expr {double($sigma)}] percent [expr {$percent ne ""}]]
    }
    roleak::fail "$label: the process statistics block has no end"
}

# Definitions of .param names: name and expression, from .param and "+" lines
proc roleak::params::definitions {text} {
    set found [dict create]
    set inside 0
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.param\s*(.*)$} $trimmed -> rest]} {
            set inside 1
        } elseif {$inside && [string index $trimmed 0] eq "+"} {
            set rest [string range $trimmed 1 end]
        } else {
            if {[string index $trimmed 0] ne "*"} {
                set inside 0
            }
            continue
        }
        set rest [lindex [split $rest ";"] 0]
        foreach {-> name expression} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}(?:\s*[-+*/]\s*[^=\s][^=]*?)?|[^\s=]+)(?=\s+[A-Za-z_][A-Za-z0-9_]*\s*=|\s*$)} $rest] {
            if {![dict exists $found $name]} {
                dict set found $name [string trim $expression]
            }
        }
    }
    return $found
}

# Names of the varied parameters that device text reaches, directly or through definitions
proc roleak::params::referenced {devices definitions varied} {
    set queue [lsort -unique [regexp -all -inline {\msw_[A-Za-z0-9_]+} $devices]]
    set seen {}
    while {[llength $queue]} {
        set queue [lassign $queue name]
        if {$name in $seen} {
            continue
        }
        lappend seen $name
        if {[dict exists $definitions $name]} {
            lappend queue {*}[regexp -all -inline {\msw_[A-Za-z0-9_]+} [dict get $definitions $name]]
        }
    }
    return [lmap name [dict keys $varied] {
        if {$name ni $seen} continue
        set name
    }]
}

# Text of each device model in the device part, keyed by device name
proc roleak::params::device_texts {devices} {
    set texts [dict create]
    set name ""
    foreach line [split $devices \n] {
        if {[regexp {^\* \S+/(\S+?)\.spice(?:: (\S+))?$} $line -> file device]} {
            if {$device eq ""} {
                regexp {^(sky130_fd_pr__[a-z0-9_]+?)__} $file -> device
            }
            set name $device
        }
        if {$name ne ""} {
            dict append texts $name $line\n
        }
    }
    return $texts
}

# Kinds of the parameters that the flow knows how to move
proc roleak::params::kind {name} {
    switch -glob -- $name {
        sw_polycd { return length }
        sw_activecd { return width }
        sw_tox_lv_mc { return oxide }
        sw_vth0_*_mc { return threshold }
        sw_*_cj { return junction }
    }
    return ""
}

# Device model that a Vth or junction parameter belongs to
proc roleak::params::device_of {name} {
    switch -glob -- $name {
        sw_vth0_*_mc { return [string range $name 8 end-3] }
        sw_nsd_pw_cj { return sky130_fd_pr__nfet_01v8 }
        sw_psd_nw_cj { return sky130_fd_pr__pfet_01v8_hvt }
    }
    return ""
}

# Read the nominal value of a parameter from its one defining line
#
# A defining line is ".param NAME = ..." or "+ NAME = ..." in the parameter
# part. Corner files write "{NOMINAL+corner_factor*C} + process_mc_factor*...",
# and the Monte Carlo term is off in a run-time model file.
proc roleak::params::nominal {params name} {
    set lines [roleak::models::defining $params $name]
    set value [lindex $lines 0 1]
    if {[string is double -strict $value]} {
        return [expr {double($value)}]
    }
    if {[regexp {^\{([-+0-9.eE]+)\+corner_factor\*[-+0-9.eE]+\}\s*\+\s*process_mc_factor\*MC_PR_SWITCH\*A?GAUSS\([^)]*\)$} \
             $value -> number] && [string is double -strict $number]} {
        return [expr {double($number)}]
    }
    roleak::fail "cannot read the nominal value of $name from \"$value\""
}

# Device sizes of the listed cells: a list of {model w l}, narrowest first
proc roleak::params::sizes {cells models} {
    set sizes {}
    foreach cell $cells {
        set text [roleak::netlists::text $cell]
        foreach device [roleak::netlists::devices $text $cell] {
            set model [dict get $device model]
            if {$model ni $models} {
                continue
            }
            set w [dict get $device parameters w]
            set l [dict get $device parameters l]
            lappend sizes [list $model [format %.6g $w] [format %.6g $l]]
        }
    }
    return [lsort -real -index 1 [lsort -unique $sizes]]
}

# The minimum device of a model: the narrowest at the shortest length
proc roleak::params::minimum {sizes model} {
    set own [lsearch -all -inline -index 0 $sizes $model]
    if {![llength $own]} {
        roleak::fail "the listed cells have no $model"
    }
    set shortest [tcl::mathfunc::min {*}[lmap size $own {lindex $size 2}]]
    set short [lsearch -all -inline -real -index 2 $own $shortest]
    return [lindex [lsort -real -index 1 $short] 0]
}

# Reference deck: one device of every size, biased at 50 mV across its channel
#
# Each device has a junction area of its own, so the junction capacitance
# (capbd) has a value to move. The overlap capacitance is read from the
# device's model card (showmod), because the instance's cgso adds the fringe
# capacitance cf, which the oxide parameter does not scale.
proc roleak::params::reference_deck {corner sizes point name} {
    variable vth_drain
    set vdd [dict get [roleak::corner $corner] vdd]
    set devices {}
    set prints {}
    set number 0
    foreach size $sizes {
        lassign $size model w l
        if {[string match *pfet* $model]} {
            set nodes "near 0 high high"
        } else {
            set nodes "far high 0 0"
        }
        lappend devices "X$number $nodes $model w=$w l=$l ad=[expr {$w * 0.29}] as=[expr {$w * 0.29}]\
            pd=[expr {2 * $w + 0.58}] ps=[expr {2 * $w + 0.58}]"
        set instance "@m.x$number.m$model"
        lappend prints "echo roleak-device $number" \
            "print ${instance}\[vth\] ${instance}\[delvto\] ${instance}\[leff\] ${instance}\[weff\]\
                ${instance}\[capbd\]" "showmod m.x$number.m$model : cgso"
        incr number
    }
    set text [roleak::deck::fill reference [list @CORNER@ $corner \
        @MODELS@ [roleak::deck::models_line $corner runtime $point] @POINT@ [roleak::deck::point $point] \
        @TEMPERATURE@ [dict get [roleak::corner $corner] temperature] \
        @VDD@ $vdd @NEAR@ [expr {$vdd - $vth_drain}] @FAR@ $vth_drain \
        @DEVICES@ [join $devices \n] @PRINTS@ [join $prints \n] @END@ $::roleak::end]]
    set folder [roleak::build decks $corner reference]
    set deck [roleak::write_file [file join $folder $name.sp] $text]
    if {[dict size $point]} {
        set files [roleak::models::point_files $corner $point]
    } else {
        set files [list models.spice [roleak::models::path $corner]]
    }
    return [dict create deck $deck files $files sizes $sizes]
}

# Read the printed instance parameters of every device of a reference run
proc roleak::params::parse_reference {session output} {
    set names {vth delvto leff weff capbd cgso}
    set sizes [dict get $session sizes]
    set found {}
    set number -1
    foreach line [split $output \n] {
        if {[regexp {^roleak-device (\d+)$} $line -> number]} {
            continue
        }
        if {$number >= 0 && [regexp {^@m\.x(\d+)\.m\S+\[(\w+)\] = (\S+)$} $line -> index name value]} {
            if {$index != $number || ![string is double -strict $value]} {
                roleak::fail "reference: cannot read \"$line\""
            }
            dict set found $number $name [expr {double($value)}]
        } elseif {$number >= 0 && [regexp {^\s*cgso\s+(\S+)\s*$} $line -> value]} {
            if {![string is double -strict $value]} {
                roleak::fail "reference: cannot read \"$line\""
            }
            dict set found $number cgso [expr {double($value)}]
        }
    }
    if {![regexp -line "^$::roleak::end\$" $output]} {
        roleak::fail "reference: the run did not reach its end marker"
    }
    set devices {}
    for {set number 0} {$number < [llength $sizes]} {incr number} {
        foreach name $names {
            if {![dict exists $found $number $name]} {
                roleak::fail "reference: device $number ([lindex $sizes $number]) has no $name"
            }
        }
        lappend devices [dict merge [dict create model [lindex $sizes $number 0] w [lindex $sizes $number 1] \
                                         l [lindex $sizes $number 2]] [dict get $found $number]]
    }
    return $devices
}

# Run reference decks at several points; the answer is one device list a point
proc roleak::params::references {corner sizes points} {
    set sessions {}
    set index 0
    foreach point $points {
        set session [reference_deck $corner $sizes $point reference_$index]
        dict set session check [list roleak::params::parse_reference $session]
        lappend sessions $session
        incr index
    }
    return [lmap session $sessions result [roleak::runner::run $sessions] {
        parse_reference $session [dict get $result output]
    }]
}

# Find the device of a reference run that has the given size
proc roleak::params::device {devices size} {
    lassign $size model w l
    foreach device $devices {
        if {[dict get $device model] eq $model && [dict get $device w] == $w && [dict get $device l] == $l} {
            return $device
        }
    }
    roleak::fail "reference: no device $model w=$w l=$l"
}

# Work out each kept parameter's nominal value and its step for a coded 1
#
# The answer holds params, an ordered list of dicts (name, kind, nominal,
# step, reference, quantity, kit_sigma, sigma), and the sizes with their delvto
# at a coded 1 of their model's Vth parameter.
proc roleak::params::plan {corner cells} {
    variable probe_value
    set span [expr {[roleak::limit process_span_pct] / 100.0}]
    set sigmas [roleak::limit process_span_sigmas]
    set path [roleak::models::path $corner]
    if {![file exists $path]} {
        roleak::fail "$path is missing: run roleak models first"
    }
    set parts [roleak::models::split_models [roleak::read_file $path] $path]
    set varied [vary [roleak::read_file [global_path]] [roleak::models::label [global_path]]]
    set definitions [definitions [dict get $parts params]]
    set texts [device_texts [dict get $parts devices]]
    set kept [referenced [dict get $parts devices] $definitions $varied]
    set owners [dict create]
    dict for {model text} $texts {
        dict set owners $model [referenced $text $definitions $varied]
    }
    foreach name $kept {
        if {[kind $name] eq ""} {
            roleak::fail "$name is varied by the kit and reached by the devices, but the flow cannot move it"
        }
    }

    # Measure the devices at nominal and with the Vth parameters at the probe value
    set models [lmap {model names} $owners {expr {[llength $names] ? $model : [continue]}}]
    set sizes [sizes $cells $models]
    set probe [dict create]
    foreach name $kept {
        if {[kind $name] eq "threshold"} {
            dict set probe $name $probe_value
        }
    }
    lassign [references $corner $sizes [list {} $probe]] nominal probed

    # Step each parameter by its share of the reference quantity
    set params {}
    foreach name $kept {
        set base [roleak::params::nominal [dict get $parts params] $name]
        switch -- [kind $name] {
            length {
                set size [minimum $sizes sky130_fd_pr__nfet_01v8]
                set leff [dict get [device $nominal $size] leff]
                set step [expr {$span * $leff / 2.0}]
                set value $leff
                set reference "Leff of [Size $size], [format %.4g [expr {$leff * 1e6}]] um, moved by twice the parameter"
                set quantity leff
            }
            width {
                set narrowest [tcl::mathfunc::min {*}[lmap size $sizes {lindex $size 1}]]
                set weffs [lmap size [lsearch -all -inline -real -index 1 $sizes $narrowest] {
                    dict get [device $nominal $size] weff
                }]
                set weff [tcl::mathfunc::min {*}$weffs]
                set step [expr {$span * $weff / 2.0}]
                set value $weff
                set reference "Weff of the narrowest device (w = $narrowest), [format %.4g [expr {$weff * 1e6}]] um,\
                    moved by twice the parameter"
                set quantity weff
            }
            oxide {
                if {![dict exists $definitions sw_tox_lv_nom] || ![string is double -strict [dict get $definitions sw_tox_lv_nom]]} {
                    roleak::fail "the parameter files give no number for sw_tox_lv_nom"
                }
                set nominalOxide [expr {double([dict get $definitions sw_tox_lv_nom])}]
                set step [expr {$span * $nominalOxide}]
                set value $nominalOxide
                set reference "sw_tox_lv_nom, [format %.4g $nominalOxide] m"
                set quantity cgso
            }
            junction {
                set step [expr {$span * $base}]
                set value $base
                set reference "its nominal value, [format %.6g $base]"
                set quantity capbd
            }
            threshold {
                set size [minimum $sizes [device_of $name]]
                set vth [expr {abs([dict get [device $nominal $size] vth])}]
                set ratio [Ratio $nominal $probed $size]
                if {$ratio == 0} {
                    roleak::fail "$name at $probe_value gives no delvto on [Size $size]"
                }
                set step [expr {$span * $vth / $ratio}]
                set value $vth
                set reference "|Vth| of [Size $size] at the corner, [format %.4g $vth] V, through a delvto ratio of [format %.4g $ratio]"
                set quantity delvto
            }
        }
        set kit [dict get $varied $name]
        set kitSigma [dict get $kit sigma]
        if {[dict get $kit percent]} {
            set kitSigma [expr {$kitSigma / 100.0 * $base}]
        }
        lappend params [dict create name $name kind [kind $name] nominal $base step $step reference $reference value $value \
            quantity $quantity kit_sigma $kitSigma sigma [expr {$step / $sigmas}] dist [dict get $kit dist] \
            devices [lmap {model names} $owners {expr {$name in $names ? $model : [continue]}}]]
    }

    # List the delvto that every size receives at a coded 1
    set shifts {}
    foreach size $sizes {
        set model [lindex $size 0]
        foreach param $params {
            if {[dict get $param kind] eq "threshold" && [device_of [dict get $param name]] eq $model} {
                set ratio [Ratio $nominal $probed $size]
                lappend shifts [list {*}$size [expr {$ratio * [dict get $param step]}] \
                    [expr {abs([dict get [device $nominal $size] vth])}]]
            }
        }
    }
    return [dict create corner $corner params $params sizes $sizes shifts $shifts nominal $nominal \
                unvaried [lmap {model names} $owners {expr {[llength $names] ? [continue] : $model}}]]
}

# Change of delvto a unit of the Vth parameter, on one size
#
# The corner files give the Vth parameters a base of their own, so delvto is
# not zero at nominal and only its change is the parameter's.
proc roleak::params::Ratio {nominal probed size} {
    variable probe_value
    return [expr {([dict get [device $probed $size] delvto] - [dict get [device $nominal $size] delvto]) / $probe_value}]
}

proc roleak::params::Size {size} {
    lassign $size model w l
    return "$model w = $w l = $l"
}

# Read a file of coded points: one label and its coded factor values a line,
# every active factor among them
proc roleak::params::read_points {path factors {active {}}} {
    set points [dict create]
    set number 0
    foreach line [split [roleak::read_file $path] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {lassign $line label coded; dict size $coded}] || [llength $line] != 2} {
            roleak::fail "$path:$number: not a label and a list of factors and coded values"
        }
        if {[dict exists $points $label]} {
            roleak::fail "$path:$number: point $label appears twice"
        }
        dict for {name x} $coded {
            if {$name ni $factors} {
                roleak::fail "$path:$number: $name is not one of the screened factors"
            }
            if {![string is double -strict $x]} {
                roleak::fail "$path:$number: $name has coded value \"$x\""
            }
        }
        foreach name $active {
            if {![dict exists $coded $name]} {
                roleak::fail "$path:$number: point $label leaves out the active factor $name"
            }
        }
        dict set points $label $coded
    }
    if {![dict size $points]} {
        roleak::fail "$path holds no point"
    }
    return $points
}

# Values of a point given in coded units; parameters left out sit at nominal
proc roleak::params::point {plan coded} {
    set point [dict create]
    foreach param [dict get $plan params] {
        set name [dict get $param name]
        set x [expr {[dict exists $coded $name] ? [dict get $coded $name] : 0.0}]
        if {![string is double -strict $x]} {
            roleak::fail "$name: coded value \"$x\" is not a number"
        }
        dict set point $name [expr {[dict get $param nominal] + $x * [dict get $param step]}]
    }
    return $point
}

# Intended change of a parameter's quantity at coded x, on one device at nominal
#
# The answer is {how value}: shift for an added amount, ratio for a factor.
# Every change follows from the reference quantity and the span alone, never
# from the step, so a wrong step misses it.
proc roleak::params::intended {param x device} {
    set span [expr {[roleak::limit process_span_pct] / 100.0}]
    switch -- [dict get $param kind] {
        length { return [list shift [expr {$x * $span * [dict get $param value]}]] }
        width { return [list shift [expr {-$x * $span * [dict get $param value]}]] }
        oxide { return [list ratio [expr {1.0 / (1.0 + $x * $span)}]] }
        junction { return [list ratio [expr {1.0 + $x * $span}]] }
        threshold { return [list shift [expr {$x * $span * abs([dict get $device vth])}]] }
    }
}

# Reach test: each parameter at a coded -1 and +1 moves its quantity on every device it reaches
#
# The answer is a list of rows: name, x, model, size, quantity, intended,
# found and error (the share of the intended change that is missed).
proc roleak::params::reach {plan} {
    variable reach_tolerance
    set corner [dict get $plan corner]
    set sizes [dict get $plan sizes]
    set params [dict get $plan params]
    set points {}
    foreach param $params {
        foreach x {-1 1} {
            lappend points [point $plan [dict create [dict get $param name] $x]]
        }
    }
    set runs [references $corner $sizes $points]
    set nominal [dict get $plan nominal]

    set rows {}
    set index 0
    foreach param $params {
        set name [dict get $param name]
        set quantity [dict get $param quantity]
        foreach x {-1 1} {
            set devices [lindex $runs $index]
            incr index
            foreach model [dict get $param devices] {
                set size [minimum $sizes $model]
                set before [device $nominal $size]
                set after [device $devices $size]
                lassign [intended $param $x $before] how want
                if {$how eq "shift"} {
                    set found [expr {[dict get $after $quantity] - [dict get $before $quantity]}]
                } else {
                    set found [expr {[dict get $after $quantity] / [dict get $before $quantity]}]
                }
                set reference [expr {$how eq "shift" ? abs($want) : abs($want - 1.0)}]
                set error [expr {$reference == 0 ? 1.0 : abs($found - $want) / $reference}]
                lappend rows [dict create name $name x $x model $model size [Size $size] quantity $quantity \
                                  how $how intended $want found $found error $error \
                                  reaches [expr {$error <= $reach_tolerance}]]
            }
        }
    }
    return $rows
}
