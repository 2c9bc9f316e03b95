# Report helpers

package require math::statistics

namespace eval roleak::report {
    # Reports land here; tests point it at a scratch folder
    variable reports [file join [roleak::home] reports]
}

# Load a record and require its keys
proc roleak::report::load {path args} {
    set record [roleak::load_record $path]
    foreach key $args {
        if {![dict exists $record $key]} {
            roleak::fail "$path: no $key in the record"
        }
    }
    return $record
}

# Load the records of one cell at one corner, on the layout netlist and the kit's
#
# Parts names the measurements to load: leak and kit_leak, and cap and kit_cap.
proc roleak::report::records {corner cell {parts {leak kit_leak cap kit_cap}}} {
    set all [dict create \
        leak [roleak::measure::record_path leakage $corner $cell] \
        cap  [roleak::measure::record_path capacitance $corner $cell] \
        kit_leak [roleak::measure::record_path leakage $corner $cell kit] \
        kit_cap  [roleak::measure::record_path capacitance $corner $cell kit]]
    set files [dict create view [roleak::build views $corner $cell.dict]]
    foreach part $parts {
        dict set files $part [dict get $all $part]
    }
    set records [dict create view [load [dict get $files view] name inputs outputs shipped_leakage \
                                       shipped_cell_leakage shipped_capacitance]]
    foreach part $parts {
        if {$part in {leak kit_leak}} {
            dict set records $part [load [dict get $files $part] cell corner key states]
        } else {
            dict set records $part [load [dict get $files $part] cell corner pins]
        }
    }
    dict for {part record} $records {
        set name [expr {$part eq "view" ? "name" : "cell"}]
        if {[dict get $record $name] ne $cell} {
            roleak::fail "[dict get $files $part]: holds [dict get $record $name], not $cell"
        }
        if {$part ne "view" && [dict get $record corner] ne $corner} {
            roleak::fail "[dict get $files $part]: measured at [dict get $record corner], not $corner"
        }
    }
    foreach part [lsearch -all -inline -glob $parts *leak] {
        foreach state [dict get $records $part states] {
            foreach key {index vector when class power power_vpwr power_vpb} {
                if {![dict exists $state $key]} {
                    roleak::fail "[dict get $files $part]: a state has no $key"
                }
            }
        }
    }
    return [dict merge $records [dict create files $files]]
}

proc roleak::report::median {values} {
    if {![llength $values]} {
        roleak::fail "median of no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            roleak::fail "median: $value is not a number"
        }
    }
    return [math::statistics::median $values]
}

# Name the commit that made a report
#
# A tree counts as changed only outside reports/, because every run rewrites
# the committed reports and would otherwise mark the next one as changed.
proc roleak::report::revision {{home ""}} {
    if {$home eq ""} {
        set home [roleak::home]
    }
    if {[catch {exec git -C $home rev-parse --short HEAD 2>@1} commit]} {
        return "a tree outside git"
    }
    if {[catch {exec git -C $home status --porcelain -- . ":(exclude)reports" 2>@1} changes]} {
        return "a tree outside git"
    }
    if {[string trim $changes] ne ""} {
        return "commit $commit with uncommitted changes"
    }
    return "commit $commit"
}

proc roleak::report::percent {fraction} {
    return [format %.2f%% [expr {100.0 * $fraction}]]
}

proc roleak::report::scaled {value scale} {
    return [format %.4g [expr {$value / $scale}]]
}

# Join items into one phrase
proc roleak::report::phrase {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Rows of the pending list under one prefix: line number, key and reason of each
proc roleak::report::pending_rows {path prefix} {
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
proc roleak::report::listed_states {path prefix corner {needsReason 0}} {
    set found [dict create]
    foreach row [pending_rows $path $prefix] {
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
proc roleak::report::unjudged {listed verdicts} {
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
