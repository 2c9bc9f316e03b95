# Common helpers

source [file join [file dirname [file normalize [info script]]] common.tcl]

test corner-name-1 {a corner name is split} {
    roleak::corner ff_n40C_1v95
} {name ff_n40C_1v95 process ff temperature -40 vdd 1.95}

test corner-name-2 {a garbled corner name fails} -body {
    roleak::corner tt_25_1v8
} -returnCodes error -match glob -result {corner tt_25_1v8 is not*}

test limits-1 {a limit is read from the locked file} {
    roleak::limit state_rail_pct
} 10

test limits-2 {an unknown limit fails} -body {
    roleak::limit no_such_limit
} -returnCodes error -match glob -result {*has no limit no_such_limit}

test settings-1 {a garbled settings file fails} -setup {
    set path [file join [scratch skeleton] garbled.tcl]
    roleak::write_file $path "# comment\nkit \x7bsky130_fd_sc_hd\n"
} -body {
    roleak::read_settings $path
} -returnCodes error -match glob -result {*not a key and value list*}

test record-1 {a record survives a save and load} -setup {
    set path [file join [scratch skeleton] record.dict]
} -body {
    roleak::save_record $path {cell inv_1 states {{when !A power 1e-12}}}
    dict get [roleak::load_record $path] states
} -result {{when !A power 1e-12}}

test record-2 {a garbled record fails} -setup {
    set path [file join [scratch skeleton] bad.dict]
    roleak::write_file $path "cell \x7binv_1\n"
} -body {
    roleak::load_record $path
} -returnCodes error -match glob -result {*garbled record}

# Reports cited by the pending list and the design review
proc cited_reports {path} {
    set found {}
    foreach name [regexp -all -inline {reports/[A-Za-z0-9_./-]*[A-Za-z0-9]} [roleak::read_file $path]] {
        lappend found $name
    }
    return [lsort -unique $found]
}

test cited-reports {every report that the pending list and the design review cite is committed} -body {
    set missing {}
    foreach path [list [file join $home signoff pending] [file join $home doc design_review.rst]] {
        foreach name [cited_reports $path] {
            if {![file exists [file join $home $name]]} {
                lappend missing "[file tail $path]: $name"
            }
        }
    }
    set missing
} -result {}

test cited-medians {each cell left out stands in its cited comparison with the same two medians} -body {
    set problems {}
    foreach line [split [roleak::read_file [file join $home signoff pending]] \n] {
        if {![regexp {^roleak:liberty:(\S+)/(\S+)/present\s+kit median ([0-9.]+%) on the layout netlist.*?\(([0-9.]+%) on the kit netlist; (reports/\S+\.md)} \
                $line -> cell corner layout kit report]} {
            continue
        }
        set text [roleak::read_file [file join $home $report]]
        if {![regexp "\\| $cell \\| \\d+ \\| $layout \\| $kit \\| no \\|" $text]} {
            lappend problems "$cell at $corner: $report has no row with $layout and $kit, left out"
        }
        if {![string match *_$corner.md $report]} {
            lappend problems "$cell at $corner: cites $report"
        }
    }
    set problems
} -result {}

test cited-hybrid {each state left out of the hybrid model stands in its cited report with the same error} -body {
    set problems {}
    foreach line [split [roleak::read_file [file join $home signoff pending]] \n] {
        if {![regexp {^spec:part3:hybrid:(\S+)/(\d+)/(\S+)\s+state `([^`]+)`: the hybrid model's error is (-?[0-9.]+%) \((-?[0-9.]+ pW)\) at point (\d+) of seed (\d+), past its bound there of ([0-9.]+ pW).*?\((reports/\S+\.md)} \
                $line -> cell index corner when error absolute point seed bound report]} {
            if {[string match spec:part3:hybrid:* $line]} {
                lappend problems "cannot read \"$line\""
            }
            continue
        }
        set text [roleak::read_file [file join $home $report]]
        set row "| $cell | $index | `$when` | $error | $absolute | seed $seed | $point | $bound |"
        if {[string first $row $text] < 0} {
            lappend problems "$cell state $index at $corner: $report has no row \"$row\""
        }
        if {![string match *_$corner.md $report]} {
            lappend problems "$cell state $index at $corner: cites $report"
        }
    }
    set problems
} -result {}

cleanupTests
