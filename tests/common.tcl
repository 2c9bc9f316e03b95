# Shared test set-up

package require tcltest
namespace import ::tcltest::*
configure {*}$argv -verbose {pass error}

set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home tcl]
package require roleak

# Cases and fixtures
set cases [file join $home tests cases]
set fixtures [file join $home tests fixtures]

# Give each suite its own scratch folder under build/
proc scratch {name} {
    set folder [file join $::home build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}
