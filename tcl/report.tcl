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
