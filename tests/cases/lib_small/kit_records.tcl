#!/usr/bin/env tclsh
# Kit netlist records of the hand-made case

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname [file dirname $here]]] tcl]
package require roleak

# Scale the layout netlist's made-up records so the two netlists differ
set folder [file join $here meas tt_025C_1v80]
file mkdir [file join $folder kit]
foreach path [lsort [glob [file join $folder *.leak] [file join $folder *.cap]]] {
    set record [roleak::load_record $path]
    if {[string match *.leak $path]} {
        set factor 0.8

        # Keep ten digits of each current, so that the power summed from them
        # stays within the read-back tolerance of the scaled power. The kit
        # netlist's sessions give no mechanism split.
        dict unset record gate
        dict set record states [lmap state [dict get $record states] {
            foreach key {power power_vpwr power_vpb} {
                dict set state $key [format %.6g [expr {$factor * [dict get $state $key]}]]
            }
            dict set state currents [dict map {supply current} [dict get $state currents] {
                format %.10g [expr {$factor * $current}]
            }]
            dict remove $state mechanism
        }]
    } else {
        set factor 0.9
        set pins {}
        dict for {pin values} [dict get $record pins] {
            foreach key {rise fall capacitance} {
                dict set values $key [format %.6g [expr {$factor * [dict get $values $key]}]]
            }
            dict set values samples [lmap sample [dict get $values samples] {
                foreach key {rise fall} {
                    dict set sample $key [format %.6g [expr {$factor * [dict get $sample $key]}]]
                }
                set sample
            }]
            dict set pins $pin $values
        }
        dict set record pins $pins
    }
    set lines [list "# Test data written by kit_records.tcl: $factor of the made-up layout netlist record, not from ngspice"]
    dict for {key value} $record {
        lappend lines [list $key $value]
    }
    roleak::write_file [file join $folder kit [file tail $path]] [join $lines \n]\n
    puts "kit_records: wrote kit/[file tail $path]"
}
