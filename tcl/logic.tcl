# Cell functions and states

namespace eval roleak::logic {
    variable parsed
    array set parsed {}
}

# Split an expression into operator, name and constant tokens
proc roleak::logic::tokens {text} {
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set character [string index $text $position]
        if {[string is space $character]} {
            incr position
            continue
        }
        if {$character in {! ' & * | + ^ ( )}} {
            lappend tokens $character
            incr position
            continue
        }
        if {![regexp {^[A-Za-z0-9_\[\].]+} [string range $text $position end] word]} {
            roleak::fail "expression \"$text\": unexpected \"$character\" at character $position"
        }
        if {[string is digit -strict [string index $word 0]] && $word ni {0 1}} {
            roleak::fail "expression \"$text\": \"$word\" is neither a pin nor 0 or 1"
        }
        lappend tokens $word
        incr position [string length $word]
    }
    return $tokens
}

# Parse a Liberty function, three_state or when string into a tree
#
# Negation binds tightest, then XOR, then AND (& * or a space), then OR (| +),
# as the Liberty reference orders them.  Trees are {var NAME}, {const 0|1},
# {not X}, {and X Y}, {xor X Y} and {or X Y}.
proc roleak::logic::parse {text} {
    variable parsed
    if {[info exists parsed($text)]} {
        return $parsed($text)
    }
    set tokens [tokens $text]
    if {![llength $tokens]} {
        roleak::fail "expression \"$text\" is empty"
    }
    set position 0
    set tree [ParseOr $text $tokens position]
    if {$position < [llength $tokens]} {
        roleak::fail "expression \"$text\": unexpected \"[lindex $tokens $position]\""
    }
    set parsed($text) $tree
    return $tree
}

proc roleak::logic::ParseOr {text tokens positionName} {
    upvar 1 $positionName position
    set tree [ParseAnd $text $tokens position]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set tree [list or $tree [ParseAnd $text $tokens position]]
    }
    return $tree
}

# Take a term that starts right after another as an implicit AND
proc roleak::logic::ParseAnd {text tokens positionName} {
    upvar 1 $positionName position
    set tree [ParseXor $text $tokens position]
    while {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token in {' | + ^ )}} {
            break
        }
        set tree [list and $tree [ParseXor $text $tokens position]]
    }
    return $tree
}

proc roleak::logic::ParseXor {text tokens positionName} {
    upvar 1 $positionName position
    set tree [ParseUnary $text $tokens position]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set tree [list xor $tree [ParseUnary $text $tokens position]]
    }
    return $tree
}

proc roleak::logic::ParseUnary {text tokens positionName} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        return [list not [ParseUnary $text $tokens position]]
    }
    set tree [ParsePrimary $text $tokens position]
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

proc roleak::logic::ParsePrimary {text tokens positionName} {
    upvar 1 $positionName position
    if {$position >= [llength $tokens]} {
        roleak::fail "expression \"$text\" ends where an operand is expected"
    }
    set token [lindex $tokens $position]
    incr position
    if {$token eq "("} {
        set tree [ParseOr $text $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            roleak::fail "expression \"$text\": missing \")\""
        }
        incr position
        return $tree
    }
    if {$token in {0 1}} {
        return [list const $token]
    }
    if {$token in {! ' & * | + ^ )}} {
        roleak::fail "expression \"$text\": operand expected before \"$token\""
    }
    return [list var $token]
}

# Evaluate a tree for a dict of pin values
proc roleak::logic::eval {tree values} {
    switch -- [lindex $tree 0] {
        var {
            set name [lindex $tree 1]
            if {![dict exists $values $name]} {
                roleak::fail "no value given for $name"
            }
            return [expr {[dict get $values $name] ? 1 : 0}]
        }
        const {
            return [lindex $tree 1]
        }
        not {
            return [expr {![eval [lindex $tree 1] $values]}]
        }
        and {
            return [expr {[eval [lindex $tree 1] $values] && [eval [lindex $tree 2] $values]}]
        }
        or {
            return [expr {[eval [lindex $tree 1] $values] || [eval [lindex $tree 2] $values]}]
        }
        xor {
            return [expr {[eval [lindex $tree 1] $values] ^ [eval [lindex $tree 2] $values]}]
        }
    }
    roleak::fail "not an expression tree: $tree"
}

# List the pins of an expression in order of first use
proc roleak::logic::variables {text} {
    set names {}
    Collect [parse $text] names
    return $names
}

proc roleak::logic::Collect {tree namesName} {
    upvar 1 $namesName names
    switch -- [lindex $tree 0] {
        var {
            if {[lindex $tree 1] ni $names} {
                lappend names [lindex $tree 1]
            }
        }
        const {}
        default {
            foreach branch [lrange $tree 1 end] {
                Collect $branch names
            }
        }
    }
}

proc roleak::logic::satisfies {when vector} {
    return [eval [parse $when] $vector]
}

# Write a vector in the shipped when style (!A&TE_B)
proc roleak::logic::when {vector} {
    set terms {}
    dict for {name value} $vector {
        lappend terms [expr {$value ? $name : "!$name"}]
    }
    return [join $terms &]
}

# Enumerate a cell view's states, first input as the most significant bit
proc roleak::logic::states {view} {
    set inputs [dict get $view inputs]
    set outputs [dict get $view outputs]
    set pins [dict get $view pins]
    set count [llength $inputs]

    # Parse every output once
    set rules {}
    foreach output $outputs {
        set attributes [dict get $pins $output]
        if {![dict exists $attributes function]} {
            roleak::fail "[dict get $view name]: output $output has no function"
        }
        set function [parse [dict get $attributes function]]
        set enable {}
        if {[dict exists $attributes three_state]} {
            set enable [parse [dict get $attributes three_state]]
        }
        lappend rules $output $function $enable
    }
    set order [lsort $outputs]

    set states {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set vector {}
        set bit [expr {$count - 1}]
        foreach input $inputs {
            dict set vector $input [expr {($index >> $bit) & 1}]
            incr bit -1
        }

        # Three-state true means the output floats
        set expect {}
        foreach {output function enable} $rules {
            if {$enable ne "" && [eval $enable $vector]} {
                dict set expect $output off
            } else {
                dict set expect $output [eval $function $vector]
            }
        }
        set class [join [lmap output $order {string cat $output = [dict get $expect $output]}] " "]
        lappend states [dict create index $index vector $vector when [when $vector] \
                            expect $expect class $class]
    }
    return $states
}
