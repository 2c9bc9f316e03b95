# Solver cost ledger

namespace eval roleak::cost {
    # Stage, corner and cell count that sessions are booked to, empty outside a stage
    variable stage ""
    variable corner ""
    variable cells all

    # Setting name and its counts, in the order the settings first ran
    variable rows {}

    # Columns of a stage's cost file
    variable columns {setting started cached cpu stored answered failed}

    # Stages that run ngspice, in flow order
    variable stages {leakage capacitance paths screening rsm hybrid table montecarlo hard-points library-qa}
}
namespace eval roleak::cmd {}

# Open the ledger of one stage at one corner and remove its earlier file,
# so that a table never shows a stage's sessions from another run
proc roleak::cost::begin {stage corner {cells {}}} {
    variable rows
    set [namespace current]::stage $stage
    set [namespace current]::corner $corner
    set [namespace current]::cells [expr {[llength $cells] ? [llength $cells] : "all"}]
    set rows {}
    file delete [roleak::build cost $corner $stage.tsv]
}

# Book one session's result to its setting
#
# A session started now adds its CPU seconds to cpu, a cached one the CPU
# seconds it took when it ran to stored.
proc roleak::cost::book {setting result} {
    set cpu [dict get $result cpu]
    if {[dict get $result cached]} {
        Add $setting cached 1
        Add $setting stored $cpu
    } else {
        Add $setting started 1
        Add $setting cpu $cpu
    }
}

# Count the cells or points that a setting answered and those it left failed
proc roleak::cost::outcome {setting answered failed} {
    Add $setting answered $answered
    Add $setting failed $failed
}

proc roleak::cost::Add {setting column amount} {
    variable rows
    variable columns
    if {![dict exists $rows $setting]} {
        foreach name [lrange $columns 1 end] {
            dict set rows $setting $name 0
        }
    }
    dict set rows $setting $column [expr {[dict get $rows $setting $column] + $amount}]
}

# Write the stage's ledger to build/cost/CORNER/STAGE.tsv and print its rows
#
# The title line names the revision, the cell count and whether the stage ran
# to its end. A stage that ran no session writes no file.
proc roleak::cost::finish {{status complete}} {
    variable stage
    variable corner
    variable cells
    variable rows
    variable columns
    if {$stage eq "" || ![dict size $rows]} {
        set stage ""
        return ""
    }
    set lines [list "# Roleak solver cost of $stage at $corner from [roleak::report::revision], $cells cells, $status" \
                   [join $columns \t]]
    dict for {setting counts} $rows {
        set fields [list $setting]
        foreach column [lrange $columns 1 end] {
            set value [dict get $counts $column]
            if {$column in {cpu stored}} {
                set value [format %.3f $value]
            }
            lappend fields $value
        }
        lappend lines [join $fields \t]
    }
    set path [roleak::write_file [roleak::build cost $corner $stage.tsv] [join $lines \n]\n]
    set stage ""
    foreach line [lrange [split [lindex [table [list $corner] [list [file rootname [file tail $path]]]] 0] \n] 1 end-2] {
        puts "cost: $line"
    }
    return $path
}

# Read one stage's cost file; a garbled one fails
proc roleak::cost::read {path} {
    variable columns
    set lines [split [string trimright [roleak::read_file $path] \n] \n]
    if {![regexp {^# Roleak solver cost of (\S+) at (\S+) from (.+), (\d+|all) cells, (complete|failed)$} [lindex $lines 0] \
              -> stage corner revision cells status]} {
        roleak::fail "$path: not a Roleak cost file"
    }
    if {[lindex $lines 1] ne [join $columns \t]} {
        roleak::fail "$path: columns are not [join $columns {, }]"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            roleak::fail "$path line $number: [llength $fields] fields, not [llength $columns]"
        }
        set counts {}
        foreach column [lrange $columns 1 end] value [lrange $fields 1 end] {
            set kind [expr {$column in {cpu stored} ? "double" : "integer"}]
            if {![string is $kind -strict $value] || [string is alpha [string index $value end]] || $value < 0} {
                roleak::fail "$path line $number: $column is \"$value\""
            }
            dict set counts $column $value
        }
        if {[dict exists $rows [lindex $fields 0]]} {
            roleak::fail "$path line $number: setting [lindex $fields 0] appears twice"
        }
        dict set rows [lindex $fields 0] $counts
    }
    if {![dict size $rows]} {
        roleak::fail "$path: no setting rows"
    }
    return [dict create stage $stage corner $corner revision $revision cells $cells status $status rows $rows]
}

# Cost table of the named stages, in their order, at each corner
#
# The first row of a stage is its first setting. The sessions of every later
# setting are solved again, and what they answered was rescued. A stage whose
# file is missing at every corner fails, so a table never leaves a stage out.
# The answer is the table's text and the share of further solves in the CPU
# seconds run now, or in those that the cached sessions took when nothing ran.
proc roleak::cost::table {corners stages} {
    set lines [list [format "%-12s %-13s %-14s %7s %6s %6s %9s %9s %7s %6s" \
                         stage corner setting started cached again "CPU s" "stored s" rescued failed]]
    set sums [dict create run 0.0 runAgain 0.0 stored 0.0 storedAgain 0.0]
    set runs [dict create]
    set seen {}
    foreach stage $stages {
        if {$stage in $seen} {
            continue
        }
        lappend seen $stage
        foreach corner $corners {
            set path [roleak::build cost $corner $stage.tsv]
            if {![file exists $path]} {
                continue
            }
            set found($stage) 1
            set first 1
            set file [read $path]
            dict lappend runs "[dict get $file revision], [dict get $file cells] cells, [dict get $file status]" \
                "$stage at $corner"
            dict for {setting counts} [dict get $file rows] {
                set sessions [expr {[dict get $counts started] + [dict get $counts cached]}]
                lappend lines [format "%-12s %-13s %-14s %7d %6d %6s %9.1f %9.1f %7s %6d" $stage $corner $setting \
                                   [dict get $counts started] [dict get $counts cached] \
                                   [expr {$first ? "-" : $sessions}] [dict get $counts cpu] [dict get $counts stored] \
                                   [expr {$first ? "-" : [dict get $counts answered]}] [dict get $counts failed]]
                foreach {sum column} {run cpu stored stored} {
                    dict set sums $sum [expr {[dict get $sums $sum] + [dict get $counts $column]}]
                    if {!$first} {
                        dict set sums ${sum}Again [expr {[dict get $sums ${sum}Again] + [dict get $counts $column]}]
                    }
                }
                set first 0
            }
        }
        if {![info exists found($stage)]} {
            roleak::fail "no cost file of stage $stage at [join $corners {, }] under [roleak::build cost]"
        }
    }
    dict for {run named} $runs {
        lappend lines "run $run: [join $named {, }]"
    }
    dict with sums {}
    lappend lines [format "ngspice CPU %.1f s run now, further solves %.1f s of it (%s); cached sessions took %.1f s\
                           when they ran, counted in every stage that shares them, further solves %.1f s of it (%s)" \
                       $run $runAgain [Share $runAgain $run] $stored $storedAgain [Share $storedAgain $stored]]
    if {$run > 0} {
        set share [expr {100.0 * $runAgain / $run}]
    } elseif {$stored > 0} {
        set share [expr {100.0 * $storedAgain / $stored}]
    } else {
        set share ""
    }
    return [list [join $lines \n] $share]
}

proc roleak::cost::Share {part whole} {
    if {$whole <= 0} {
        return "none"
    }
    return [format %.2f%% [expr {100.0 * $part / $whole}]]
}

# Print the cost table of the stages named, or of every stage with a cost file
# at the corners, and hold the further solves to their share of the CPU seconds
proc roleak::cmd::cost {corners stages} {
    if {![llength $stages]} {
        set found {}
        foreach corner $corners {
            foreach path [glob -nocomplain [roleak::build cost $corner *.tsv]] {
                lappend found [file rootname [file tail $path]]
            }
        }
        set found [lsort -unique $found]
        if {![llength $found]} {
            roleak::fail "no cost files under [roleak::build cost] at [join $corners {, }]"
        }
        set stages [lmap stage $roleak::cost::stages {
            if {$stage ni $found} { continue }
            set stage
        }]
        lappend stages {*}[lmap stage $found {
            if {$stage in $roleak::cost::stages} { continue }
            set stage
        }]
    }
    lassign [roleak::cost::table $corners $stages] text share
    puts $text
    set limit [roleak::setting further_solves_pct]
    if {$share eq ""} {
        roleak::fail "cost: no ngspice CPU seconds to hold the further solves to"
    }
    if {$share > $limit} {
        roleak::fail [format "cost: further solves took %.2f%% of the ngspice CPU seconds, more than %s%%" $share $limit]
    }
}
