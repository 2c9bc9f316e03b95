# Read-back of written Liberty

namespace eval roleak::readback {
    variable relative 1e-4
    variable instance dut
}
namespace eval roleak::cmd {}

# List the written files of a corner with the cells that each holds
proc roleak::readback::files {corner cells} {
    set found {}
    foreach cell $cells {
        set path [roleak::build cells $corner $cell.lib]
        if {![file exists $path]} {
            roleak::fail "no candidate Liberty $path; run liberty first"
        }
        lappend found $path [list $cell]
    }

    # Add the merged library, which must exist exactly when a cell passed
    set kit [roleak::setting kit]
    set merged [roleak::build lib $corner ${kit}__$corner.lib]
    set passed {}
    foreach cell $cells {
        set comparison [roleak::report::load [roleak::build meas $corner $cell.cmp] median]
        if {[roleak::compare::passes [dict get $comparison median]]} {
            lappend passed $cell
        }
    }
    if {[file exists $merged]} {
        set held [cells_in $merged]
        if {![llength $held]} {
            roleak::fail "$merged holds no cell"
        }
        lappend found $merged $held
    } elseif {[llength $passed]} {
        roleak::fail "no merged library $merged although [join $passed {, }] passed; run merge first"
    } else {
        puts "$corner has no merged library because no cell passed the kit median"
    }
    return $found
}

proc roleak::readback::cells_in {path} {
    set names {}
    foreach line [split [roleak::read_file $path] \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^"()\s]+)"?\s*\)} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# Write a design of one instance whose ports carry the cell's signal pins
proc roleak::readback::design {path view} {
    variable instance
    set inputs [dict get $view inputs]
    set outputs [dict get $view outputs]
    set ports [concat $inputs $outputs]
    set lines [list "module top ([join $ports {, }]);"]
    foreach pin $inputs {
        lappend lines "  input $pin;"
    }
    foreach pin $outputs {
        lappend lines "  output $pin;"
    }
    set connections [lmap pin $ports {string cat .$pin ( $pin )}]
    lappend lines "  [dict get $view name] $instance ([join $connections {, }]);" "endmodule"
    roleak::write_file $path [join $lines \n]\n
}

# Run an sta script with its job file named in the environment
#
# Any warning or error that sta prints fails the run, as does a log without
# the script's closing marker. What says what the run is, for the messages.
proc roleak::readback::sta {script variable job log what} {
    set sta [auto_execok sta]
    if {$sta eq ""} {
        roleak::fail "sta is not on PATH, so $what cannot run"
    }
    set ::env($variable) [file normalize $job]
    set status [catch {exec {*}$sta -no_init -no_splash -exit [file join [roleak::home] sta $script] >& $log}]
    unset ::env($variable)
    set text [roleak::read_file $log]
    set complaints [lsearch -all -inline -regexp [split $text \n] {^\s*(Warning|Error)}]
    if {[llength $complaints]} {
        roleak::fail "sta complains $what (log $log):\n[join [lrange $complaints 0 9] \n]"
    }
    if {$status || ![regexp -line {^roleak-done$} $text]} {
        roleak::fail "sta did not finish $what (log $log)"
    }
    return $text
}

# Run sta on one Liberty file and one cell, returning the leakage of every state
proc roleak::readback::run {liberty view leak folder} {
    variable instance
    set cell [dict get $view name]
    file mkdir $folder
    set verilog [file join $folder $cell.v]
    set job [file join $folder $cell.job.tcl]
    set log [file join $folder $cell.log]
    design $verilog $view
    set states [lmap state [dict get $leak states] {
        list [dict get $state index] [dict get $state vector]
    }]
    roleak::write_file $job [join [list \
        [list set liberty [file normalize $liberty]] \
        [list set verilog [file normalize $verilog]] \
        [list set instance $instance] \
        [list set states [concat {*}$states]]] \n]\n
    set text [sta readback.tcl ROLEAK_READBACK_JOB $job $log "reading $liberty for $cell"]
    return [parse_log $text $log]
}

# Take the leakage column of the instance line after each state marker
proc roleak::readback::parse_log {text log} {
    variable instance
    set reported [dict create]
    set index ""
    foreach line [split $text \n] {
        if {[regexp {^roleak-state (\d+)$} $line -> index]} {
            continue
        }
        if {$index ne "" && [regexp "^\\s*(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+$instance\\s*\$" $line \
                -> internal switching leakage total]} {
            if {![string is double -strict $leakage]} {
                roleak::fail "$log: leakage \"$leakage\" of state $index is not a number"
            }
            dict set reported $index $leakage
            set index ""
        }
    }
    return $reported
}

# Hold every reported state against its measured leakage
proc roleak::readback::mismatches {label cell leak reported} {
    variable relative
    set found {}
    foreach state [dict get $leak states] {
        set index [dict get $state index]
        set measured [dict get $state power]
        if {![dict exists $reported $index]} {
            lappend found "$label: $cell state [dict get $state when]: report_power gave no leakage"
            continue
        }
        set value [dict get $reported $index]
        if {abs($value - $measured) > $relative * abs($measured)} {
            lappend found [format "%s: %s state %s: report_power gives %.6e W, measured %.6e W" \
                $label $cell [dict get $state when] $value $measured]
        }
    }
    return $found
}

proc roleak::readback::leakage {corner cell} {
    set leak [roleak::measure::leakage_record [roleak::build meas $corner $cell.leak] cell corner states]
    foreach state [dict get $leak states] {
        foreach key {index vector when power} {
            if {![dict exists $state $key]} {
                roleak::fail "[roleak::build meas $corner $cell.leak]: a state has no $key"
            }
        }
    }
    return $leak
}

proc roleak::readback::view {corner cell} {
    return [roleak::report::load [roleak::build views $corner $cell.dict] name inputs outputs]
}

# Join a list of problems, keeping the message short
proc roleak::readback::summary {problems} {
    set text [join [lrange $problems 0 7] \n]
    if {[llength $problems] > 8} {
        append text "\n... and [expr {[llength $problems] - 8}] more"
    }
    return $text
}

proc roleak::cmd::readback {corner cells} {
    set problems {}
    foreach {path held} [roleak::readback::files $corner $cells] {
        set kind [expr {[string match */lib/* $path] ? "lib" : "cells"}]
        foreach cell $held {
            set view [roleak::readback::view $corner $cell]
            set leak [roleak::readback::leakage $corner $cell]
            set reported [roleak::readback::run $path $view $leak [roleak::build readback $corner $kind]]
            set found [roleak::readback::mismatches $path $cell $leak $reported]
            puts "readback: [file tail $path] $cell [llength [dict get $leak states]] states,\
                [llength $found] off by more than $roleak::readback::relative"
            lappend problems {*}$found
        }
    }
    if {[llength $problems]} {
        roleak::fail "read-back failed at $corner:\n[roleak::readback::summary $problems]"
    }
    puts "readback: every state at $corner agrees within $roleak::readback::relative"
}
