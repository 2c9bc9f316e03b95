#!/usr/bin/env tclsh
# Mechanism splits of the hand-made case

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname [file dirname $here]]] tcl]
package require roleak

# Give every layout state a made-up split: GIDL in a pfet on even states, an nfet's channel on odd ones
set folder [file join $here meas tt_025C_1v80]
foreach path [lsort [glob [file join $folder *.leak]]] {
    set text [roleak::read_file $path]
    set head [lindex [split $text \n] 0]
    set record [roleak::load_record $path]
    dict set record gate {cards 98 modelled {}}
    dict set record states [lmap state [dict get $record states] {
        set delivered [expr {[dict get $state currents VPWR] + [dict get $state currents VPB]}]
        set pfet [expr {[dict get $state index] % 2 == 0}]
        set major [expr {0.9 * $delivered}]
        set minor [expr {0.1 * $delivered}]
        set parts [expr {$pfet ? [list channel $minor gidl $major junction 0.0 impact 0.0]
                                : [list channel $major gidl $minor junction 0.0 impact 0.0]}]
        set type [expr {$pfet ? "sky130_fd_pr__pfet_01v8_hvt" : "sky130_fd_pr__nfet_01v8"}]
        dict set state mechanism [dict create status ok reason "" parts $parts attributed $delivered \
            delivered $delivered off [expr {$pfet ? "X1" : "X0"}] types [list $type $delivered] \
            dominant [dict create mechanism [expr {$pfet ? "gidl" : "channel"}] type $type share 0.9 type_share 1.0] \
            top [dict create \
                VPWR [dict create device X0 fingers 1 model sky130_fd_pr__nfet_01v8 w 0.65 current $minor \
                          mechanism channel share 0.1] \
                VPB [dict create device X1 fingers 1 model sky130_fd_pr__pfet_01v8_hvt w 1.0 current $major \
                         mechanism gidl share 0.9]] \
            rails {}]
        set state
    }]
    set lines [list $head "# Mechanism splits added by mechanism_records.tcl, made up, not from ngspice"]
    dict for {key value} $record {
        lappend lines [list $key $value]
    }
    roleak::write_file $path [join $lines \n]\n
    puts "mechanism_records: wrote [file tail $path]"
}
