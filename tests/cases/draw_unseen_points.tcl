#!/usr/bin/env tclsh
# Fixed unseen points of earlier draws

# Usage: tclsh tests/cases/draw_unseen_points.tcl SEED ... (after make screening)
#
# Each seed's 24 points are drawn as the hybrid stage draws them with
# ROLEAK_SEED set to that seed, so the file holds exactly the points that
# those runs judged. The hybrid stage judges every state at each of them
# beside the draw of its own seed.
set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $home tcl]
package require roleak

set corner tt_025C_1v80
if {![llength $argv]} {
    puts stderr "usage: tclsh tests/cases/draw_unseen_points.tcl SEED ..."
    exit 1
}

# Read the factors that screening kept
lassign [roleak::rsm::setup $corner [roleak::setting cells]] record factors inert plan
set count [llength $factors]
set active [lmap position [roleak::rsm::indices $count] {expr {$position in $inert ? [continue] : $position}}]
set positions [lmap position $active {expr {$position - 1}}]
puts "unseen points: factors [join $factors {, }], active [join $active {, }]"

# Draw each seed as the hybrid stage does
set lines [list "# Fixed unseen points of the hybrid stage at $corner, written by\
                 tclsh tests/cases/draw_unseen_points.tcl [join $argv]" \
               "# label {factor coded ...}"]
foreach seed $argv {
    lassign [roleak::hybrid::draw $::roleak::hybrid::unseen_count $count [roleak::hybrid::seeded $seed] $positions] \
        unseen refused
    set index 0
    foreach run $unseen {
        set coded [dict create]
        foreach name $factors x $run {
            dict set coded $name $x
        }
        lappend lines [list seed${seed}_unseen_$index $coded]
        incr index
    }
    puts "unseen points: seed $seed, [llength $unseen] points ($refused refused)"
}

set path [roleak::write_file [file join $home tests cases unseen_points.tcl] [join $lines \n]\n]
puts "unseen points: wrote [expr {[llength $lines] - 2}] points to $path"
