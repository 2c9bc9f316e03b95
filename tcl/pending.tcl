# Pending list

namespace eval roleak::pending {}

# Rows of the pending list under one prefix: line number, key and reason of each
proc roleak::pending::rows {path prefix} {
    set rows {}
    set number 0
    foreach line [split [roleak::read_file $path] \n] {
        incr number
        if {[string first $prefix $line] == 0 && [regexp {^(\S*)(.*)$} [string range $line [string length $prefix] end] \
                                                     -> key reason]} {
            lappend rows [list $number $key [string trim $reason]]
        }
    }
    return $rows
}

# States that the pending list leaves out at a corner under a prefix
#
# Each row's key is PREFIX CELL/STATE/CORNER. The answer is a dict of cell and
# state index and the row's reason. A garbled row or one given twice fails, and
# with needsReason so does a row without a reason.
proc roleak::pending::listed_states {path prefix corner {needsReason 0}} {
    set found [dict create]
    foreach row [rows $path $prefix] {
        lassign $row number key reason
        if {![regexp {^([^/\s]+)/(\d+)/([^/\s]+)$} $key -> cell index rowCorner]} {
            roleak::fail "$path:$number: $prefix$key is not ${prefix}CELL/STATE/CORNER with a decimal state index"
        }
        if {$rowCorner ne $corner} {
            continue
        }
        if {$needsReason && $reason eq ""} {
            roleak::fail "$path:$number: $prefix$key gives no reason"
        }
        if {[dict exists $found $cell $index]} {
            roleak::fail "$path:$number: $prefix$key is listed twice"
        }
        dict set found $cell $index $reason
    }
    return $found
}

# Listed states of the judged cells that the verdicts do not hold, as cell and index
#
# A cell outside the run is left for a run of that cell.
proc roleak::pending::unjudged {listed verdicts} {
    set found {}
    dict for {cell states} $listed {
        if {![dict exists $verdicts $cell]} {
            continue
        }
        foreach index [dict keys $states] {
            if {![dict exists $verdicts $cell $index]} {
                lappend found [list $cell $index]
            }
        }
    }
    return $found
}
