#!/usr/bin/env tclsh
# Hard points of the leakage solver

# Usage: tclsh tests/cases/hard_points.tcl (after make screening)
#
# The case file holds the unseen point of seed 14 at which nor4b_4 found no
# operating point with any setting (unseen_13), the two Monte Carlo samples at
# which mux4_2 needed vntol 100 uV (mc_103 of seed 7 and mc_141 of seed 8),
# and the 16 corners of the cube at a coded 1.2 on the active factors, the
# inert ones at 0.
set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $home tcl]
package require roleak

set corner tt_025C_1v80
set seed 14
set index 13
set reach 1.2

# Read the factors that screening kept
lassign [roleak::rsm::setup $corner [roleak::setting cells]] record factors inert plan
set count [llength $factors]
set active [lmap position [roleak::rsm::indices $count] {expr {$position in $inert ? [continue] : $position}}]
puts "hard points: factors [join $factors {, }], active [join $active {, }]"

# Draw the unseen points as the hybrid stage does
set positions [lmap position $active {expr {$position - 1}}]
lassign [roleak::hybrid::draw $::roleak::hybrid::unseen_count $count [roleak::hybrid::seeded $seed] $positions] unseen
set lines [list "# Hard points of the leakage solver at $corner, written by tests/cases/hard_points.tcl" \
               "# label {factor coded ...}"]
set coded [dict create]
foreach name $factors x [lindex $unseen $index] {
    dict set coded $name $x
}
lappend lines [list seed${seed}_unseen_$index $coded]

# Add the Monte Carlo samples
foreach {sampleSeed sample} {7 103 8 141} {
    set run [lindex [roleak::montecarlo::samples [roleak::limit mc_samples] $count \
                         [expr {1.0 / [roleak::limit process_span_sigmas]}] $sampleSeed] $sample]
    set coded [dict create]
    foreach name $factors x $run {
        dict set coded $name $x
    }
    lappend lines [list seed${sampleSeed}_mc_$sample $coded]
}

# Add each corner of the active cube
for {set corner_index 0} {$corner_index < (1 << [llength $active])} {incr corner_index} {
    set coded [dict create]
    set signs ""
    set bit 0
    foreach position $active {
        set sign [expr {($corner_index >> $bit) & 1 ? 1 : -1}]
        dict set coded [lindex $factors [expr {$position - 1}]] [expr {$sign * $reach}]
        append signs [expr {$sign > 0 ? "p" : "m"}]
        incr bit
    }
    lappend lines [list corner_$signs $coded]
}

set path [roleak::write_file [file join $home tests cases hard_points.txt] [join $lines \n]\n]
puts "hard points: wrote [expr {[llength $lines] - 2}] points to $path"
