#!/usr/bin/env tclsh
# Moments benchmark
#
# Times the quadrature of every state of the default cells from the hybrid
# record that make statistics leaves in build/hybrid/CORNER/, the states left
# out of the annex too. Set CORNER for another corner. Nothing is written.

set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home tcl]
package require roleak

set corner [expr {[info exists ::env(CORNER)] && $::env(CORNER) ne "" ? $::env(CORNER) : "tt_025C_1v80"}]
set cells [lrange [roleak::setting cells] 0 5]
set path [roleak::hybrid_record_path $corner]
if {[catch {roleak::load_record $path} record]} {
    puts stderr "bench: $record; run make statistics first"
    exit 1
}
set sigma [expr {1.0 / [roleak::limit process_span_sigmas]}]

# Time each state
puts "bench: moments of the default cells at $corner from $path"
set seconds {}
set nodes {}
foreach cell $cells {
    if {![dict exists $record models $cell]} {
        puts stderr "bench: $cell is not in $path"
        exit 1
    }
    set states [dict get $record models $cell]
    if {[dict exists $record missed $cell]} {
        set states [dict merge $states [dict get $record missed $cell]]
    }
    dict for {index entry} $states {
        set start [clock microseconds]
        lassign [roleak::moments::moments [dict get $entry model] $sigma] mean sd count
        lappend seconds [expr {([clock microseconds] - $start) / 1e6}]
        lappend nodes $count
    }
    puts [format "bench: %s done, %d states" $cell [dict size $states]]
}
puts [format "bench: %d states, %.3f s a state on average, %.3f s at most, %.1f s in all, %s to %s nodes a half" \
          [llength $seconds] [expr {[::tcl::mathop::+ {*}$seconds] / [llength $seconds]}] \
          [tcl::mathfunc::max {*}$seconds] [::tcl::mathop::+ {*}$seconds] \
          [tcl::mathfunc::min {*}$nodes] [tcl::mathfunc::max {*}$nodes]]
