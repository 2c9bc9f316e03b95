#!/usr/bin/env tclsh
# fa_1 in state !A&!B&!CIN with ngspice's transient fallback on

set here [file dirname [file normalize [info script]]]
set home [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $home tcl]
package require roleak

set cell sky130_fd_sc_hd__fa_1
set corner tt_025C_1v80
set ::env(ROLEAK_BUILD) [file join $home build cases fa_1_fallback]
file delete -force $::env(ROLEAK_BUILD)

# Build the inputs of the deck
roleak::cmd::views $corner [list $cell]
roleak::cmd::models $corner [list $cell]
roleak::cmd::netlists $corner [list $cell]

# Write the state's deck with vntol 1e-12, 500 iterations and the fallback on
set state [lindex [roleak::logic::states [roleak::view $corner $cell]] 0]
set session [roleak::deck::leakage $corner $cell states [list $state] name fallback]
set deck [dict get $session deck]
set text [roleak::read_file $deck]
foreach {from to} {
    "abstol=1e-16 reltol=1e-6 itl1=50000" "abstol=1e-16 vntol=1e-12 reltol=1e-6 itl1=500"
    "optran 1 1 1 0 0 0" "optran 1 1 1 100n 10u 0"
} {
    if {[string first $from $text] < 0} {
        error "$deck has no \"$from\""
    }
    set text [string map [list $from $to] $text]
}

# Run it and keep what ngspice prints on standard output
set folder [roleak::build runs fallback]
file mkdir $folder
roleak::write_file [file join $folder deck.sp] $text
foreach {name path} [dict get $session files] {
    file copy -force $path [file join $folder $name]
}
set output [exec env -C $folder ngspice -b deck.sp 2>/dev/null]
roleak::write_file [file join $here output.txt] \
    "* Written by record.tcl: ngspice's standard output for $cell state [dict get $state when]\n$output\n"
puts "record: wrote [file join $here output.txt]"
