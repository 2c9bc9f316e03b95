#!/usr/bin/env tclsh
# Roleak test suites

set folder [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $folder $name.test}]
}
if {![llength $files]} {
    puts "no test files found in $folder"
    exit 1
}

set passed 0
set failed 0
set broken {}

# Run each suite in its own interpreter and add up its totals
foreach path $files {
    set name [file tail $path]
    puts "== $name"
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name printed no totals"
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        lappend broken "$name skipped $skip tests"
    }
    if {$status && $fail == 0} {
        lappend broken "$name exited with an error"
    }
}

foreach line $broken {
    puts "suite error: $line"
}
puts "$passed passed, $failed failed"
exit [expr {($failed > 0 || [llength $broken] > 0) ? 1 : 0}]
