# Shared test set-up

package require tcltest
namespace import ::tcltest::*
configure {*}$argv -verbose {pass error}

set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home tcl]
package require roleak

# Cases that the project writes
set cases [file join $home tests cases]

# Give each suite its own scratch folder under build/
proc scratch {name} {
    set folder [file join $::home build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Build views, run-time models and netlists of the real kit in a scratch build
proc kit_build {name cells {corner tt_025C_1v80}} {
    set folder [scratch $name]
    set ::env(ROLEAK_BUILD) $folder
    quietly {
        roleak::cmd::views $corner $cells
        roleak::cmd::models $corner $cells
        roleak::cmd::netlists $corner $cells
    }
    return $folder
}

# Run a script with what it prints kept in ::quiet_output
proc quietly {script} {
    set ::quiet_output ""
    rename ::puts ::quiet_real_puts
    proc ::puts {args} {
        set channel [expr {[llength $args] > 1 ? [lindex $args end-1] : "stdout"}]
        if {$channel ni {stdout stderr}} {
            return [::quiet_real_puts {*}$args]
        }
        append ::quiet_output [lindex $args end] \n
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::quiet_real_puts ::puts
    }
}
