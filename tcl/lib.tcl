# Liberty reader

namespace eval roleak::lib {
    variable index
    array set index {}

    # Comments, strings and continuations before words, and a catch-all last
    # so that every stray character turns up as a token of its own.
    variable pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|\\[ \t\r]*\n|[^\s"{}():;,\\/]+|[{}():;,]|\S}
}

# Parse Liberty text into a list of nodes
#
# A group is {kind group type T args {...} line N file F body {...}}, a simple
# attribute {kind simple name N value V quoted 0|1 line N} and a complex one
# {kind complex name N args {...} raw TEXT line N}.  With -open, groups still
# open at the end are closed there (the header of a library); with -first,
# parsing stops after the first whole statement.
proc roleak::lib::parse {text file args} {
    variable pattern
    set base 1
    set open 0
    set single 0
    foreach {option value} $args {
        switch -- $option {
            -line  { set base $value }
            -open  { set open $value }
            -first { set single $value }
            default { roleak::fail "unknown option $option" }
        }
    }

    # Tokenise and note where lines break
    set breaks {}
    foreach pair [regexp -all -indices -inline {\n} $text] {
        lappend breaks [lindex $pair 0]
    }
    set tokens {}
    set offsets {}
    foreach pair [regexp -all -indices -inline $pattern $text] {
        lassign $pair start end
        set token [string range $text $start $end]
        if {[string match {/[*]*} $token] || ([string index $token 0] eq "\\" && $end > $start)} {
            continue
        }
        lappend tokens $token
        lappend offsets $start
    }
    set count [llength $tokens]

    set stack {}
    set body {}
    set position 0
    while {$position < $count} {
        set token [lindex $tokens $position]
        set offset [lindex $offsets $position]

        # Close a group
        if {$token eq "\}"} {
            if {![llength $stack]} {
                Stop $file $base $breaks $offset "unmatched \"\}\""
            }
            set group [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            dict set group body $body
            set body [dict get $group parent]
            dict unset group parent
            lappend body $group
            incr position
            if {$single && ![llength $stack]} {
                break
            }
            continue
        }

        if {![Word $token]} {
            Stop $file $base $breaks $offset [Unexpected $token]
        }
        set name $token
        set line [Line $base $breaks $offset]
        set next [lindex $tokens [incr position]]

        # Read a simple attribute
        if {$next eq ":"} {
            set values {}
            set quoted 0
            incr position
            while {$position < $count && [Word [lindex $tokens $position]]} {
                if {[llength $values] && [Line $base $breaks [lindex $offsets $position]] != $line} {
                    break
                }
                lappend values [lindex $tokens $position]
                incr position
            }
            set ending [lindex $tokens $position]
            if {$ending in [list "\"" "\\" "/"]} {
                Stop $file $base $breaks [lindex $offsets $position] [Unexpected $ending]
            }
            if {![llength $values]} {
                Stop $file $base $breaks [At $offsets $position $offset] "attribute $name has no value"
            }
            if {[llength $values] == 1 && [string index [lindex $values 0] 0] eq "\""} {
                set quoted 1
            }
            set value [join [lmap item $values {Unquote $item}] " "]
            if {$ending eq ";"} {
                incr position
            } elseif {$ending ne "\}" && $position < $count
                      && [Line $base $breaks [lindex $offsets $position]] == $line} {
                Stop $file $base $breaks [lindex $offsets $position] "expected \";\" after attribute $name"
            }
            lappend body [dict create kind simple name $name value $value quoted $quoted line $line]
            if {$single && ![llength $stack]} {
                break
            }
            continue
        }

        if {$next ne "("} {
            Stop $file $base $breaks [At $offsets $position $offset] \
                "expected \":\" or \"(\" after $name"
        }

        # Read the arguments of a group or complex attribute
        set opening [lindex $offsets $position]
        set arguments {}
        set current {}
        incr position
        while 1 {
            if {$position >= $count} {
                Stop $file $base $breaks $opening "\"(\" after $name is not closed"
            }
            set token [lindex $tokens $position]
            if {$token eq ")"} {
                if {[llength $current] || [llength $arguments]} {
                    lappend arguments [join $current " "]
                }
                break
            }
            if {$token eq ","} {
                lappend arguments [join $current " "]
                set current {}
            } elseif {[Word $token]} {
                lappend current [Unquote $token]
            } else {
                Stop $file $base $breaks [lindex $offsets $position] [Unexpected $token]
            }
            incr position
        }
        set raw [string range $text [expr {$opening + 1}] [expr {[lindex $offsets $position] - 1}]]
        set next [lindex $tokens [incr position]]

        # Open a group
        if {$next eq "\{"} {
            incr position
            lappend stack [dict create kind group type $name args $arguments line $line \
                               file $file parent $body]
            set body {}
            continue
        }

        # Keep a complex attribute, whose semicolon may be left out at a line end
        if {$next eq ";"} {
            incr position
        } elseif {$next ne "\}" && $position < $count
                  && [Line $base $breaks [lindex $offsets $position]] == $line} {
            Stop $file $base $breaks [lindex $offsets $position] "expected \";\" or \"\{\" after $name (...)"
        }
        lappend body [dict create kind complex name $name args $arguments \
                          raw [regsub -all {\\[ \t\r]*\n} $raw " "] line $line]
        if {$single && ![llength $stack]} {
            break
        }
    }

    # Close what the text left open
    while {[llength $stack]} {
        set group [lindex $stack end]
        if {!$open} {
            roleak::fail "$file:[dict get $group line]: group [dict get $group type] is not closed"
        }
        set stack [lrange $stack 0 end-1]
        dict set group body $body
        set body [dict get $group parent]
        dict unset group parent
        lappend body $group
    }
    return $body
}

proc roleak::lib::Word {token} {
    return [expr {$token ne "" && $token ne "\"" && [string first [string index $token 0] "\{\}():;,/\\"] < 0}]
}

proc roleak::lib::At {offsets position fallback} {
    if {$position < [llength $offsets]} {
        return [lindex $offsets $position]
    }
    return $fallback
}

proc roleak::lib::Unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [regsub -all {\\[ \t\r]*\n} [string range $token 1 end-1] ""]
    }
    return $token
}

proc roleak::lib::Unexpected {token} {
    switch -- $token {
        "\"" { return "string is not closed" }
        "/"  { return "stray \"/\" or a comment that is not closed" }
        "\\" { return "backslash not at a line end" }
    }
    return "unexpected \"$token\""
}

proc roleak::lib::Line {base breaks offset} {
    return [expr {$base + [lsearch -sorted -integer -bisect $breaks [expr {$offset - 1}]] + 1}]
}

proc roleak::lib::Stop {file base breaks offset message} {
    roleak::fail "$file:[Line $base $breaks $offset]: $message"
}

# Parse a whole Liberty file, for files of a few thousand lines
proc roleak::lib::load {path} {
    set nodes [parse [roleak::read_file $path] $path]
    if {[llength $nodes] != 1 || [dict get [lindex $nodes 0] kind] ne "group"} {
        roleak::fail "$path: expected one library group"
    }
    return [lindex $nodes 0]
}

# Index a large Liberty file by the lines on which its cells start
proc roleak::lib::Index {path} {
    variable index
    if {![file readable $path]} {
        roleak::fail "cannot read $path"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {[info exists index($path)] && [dict get $index($path) stamp] eq $stamp} {
        return $index($path)
    }

    set lines [split [roleak::read_file $path] \n]
    set cells {}
    set starts {}
    foreach number [lsearch -all -glob $lines {*cell*(*}] {
        if {[regexp {^\s*cell\s*\(\s*"?([^"()\s]+)"?\s*\)} [lindex $lines $number] -> name]} {
            dict lappend cells $name $number
            lappend starts $number
        }
    }
    if {![llength $starts]} {
        roleak::fail "$path: no cell groups found"
    }
    set index($path) [dict create stamp $stamp lines $lines cells $cells starts $starts]
    return $index($path)
}

proc roleak::lib::cell_names {path} {
    return [dict keys [dict get [Index $path] cells]]
}

# Raw text from the first line up to the first cell
proc roleak::lib::header_text {path} {
    set record [Index $path]
    set first [lindex [dict get $record starts] 0]
    return [join [lrange [dict get $record lines] 0 [expr {$first - 1}]] \n]\n
}

# Parse the library group of a large file down to its first cell
proc roleak::lib::header {path} {
    set nodes [parse [header_text $path] $path -open 1]
    set library [lindex $nodes 0]
    if {[llength $nodes] != 1 || [dict get $library kind] ne "group" || [dict get $library type] ne "library"} {
        roleak::fail "$path:1: expected a library group before the first cell"
    }
    return $library
}

# Parse one cell group of a large file
proc roleak::lib::cell {path name} {
    set record [Index $path]
    set cells [dict get $record cells]
    if {![dict exists $cells $name]} {
        roleak::fail "$path has no cell $name"
    }
    set found [dict get $cells $name]
    if {[llength $found] > 1} {
        roleak::fail "$path:[expr {[lindex $found 1] + 1}]: cell $name is defined again"
    }
    set start [lindex $found 0]
    set starts [dict get $record starts]
    set next [lindex $starts [expr {[lsearch -sorted -integer $starts $start] + 1}]]
    if {$next eq ""} {
        set next [llength [dict get $record lines]]
    }
    set text [join [lrange [dict get $record lines] $start [expr {$next - 1}]] \n]
    set group [lindex [parse $text $path -line [expr {$start + 1}] -first 1] 0]
    if {[dict get $group kind] ne "group" || [dict get $group type] ne "cell"} {
        roleak::fail "$path:[expr {$start + 1}]: expected the group of cell $name"
    }
    return $group
}

# Child groups, optionally of one type
proc roleak::lib::groups {group {type ""}} {
    set found {}
    foreach node [dict get $group body] {
        if {[dict get $node kind] eq "group" && ($type eq "" || [dict get $node type] eq $type)} {
            lappend found $node
        }
    }
    return $found
}

# Child group of a type whose first argument is the given name
proc roleak::lib::group {group type name} {
    foreach node [groups $group $type] {
        if {[lindex [dict get $node args] 0] eq $name} {
            return $node
        }
    }
    roleak::fail "[where $group]: [label $group] has no $type ($name)"
}

proc roleak::lib::cells {library} {
    return [groups $library cell]
}

# Simple attributes of a group as a dict, in file order
proc roleak::lib::attributes {group} {
    set found {}
    foreach node [dict get $group body] {
        if {[dict get $node kind] eq "simple" && ![dict exists $found [dict get $node name]]} {
            dict set found [dict get $node name] [dict get $node value]
        }
    }
    return $found
}

# One simple attribute; without a default a missing one is an error
proc roleak::lib::attribute {group name args} {
    foreach node [dict get $group body] {
        if {[dict get $node kind] eq "simple" && [dict get $node name] eq $name} {
            return [dict get $node value]
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    roleak::fail "[where $group]: [label $group] has no attribute $name"
}

# A simple attribute that must be a number
proc roleak::lib::number {group name} {
    set value [attribute $group $name]
    if {![string is double -strict $value]} {
        roleak::fail "[where $group]: $name of [label $group] is not a number: $value"
    }
    return [expr {double($value)}]
}

# Argument lists of every complex attribute of a name
proc roleak::lib::complex {group name} {
    set found {}
    foreach node [dict get $group body] {
        if {[dict get $node kind] eq "complex" && [dict get $node name] eq $name} {
            lappend found [dict get $node args]
        }
    }
    return $found
}

proc roleak::lib::where {group} {
    return [dict get $group file]:[dict get $group line]
}

proc roleak::lib::label {group} {
    set label [dict get $group type]
    if {[llength [dict get $group args]]} {
        append label " ([join [dict get $group args] {, }])"
    }
    return $label
}
