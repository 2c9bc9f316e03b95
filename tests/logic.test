# Functions and states

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Evaluate an expression over every vector of its pins, first pin as MSB
proc table {text names} {
    set tree [roleak::logic::parse $text]
    set count [llength $names]
    set bits {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set values {}
        set bit [expr {$count - 1}]
        foreach name $names {
            dict set values $name [expr {($index >> $bit) & 1}]
            incr bit -1
        }
        append bits [roleak::logic::eval $tree $values]
    }
    return $bits
}

puts "== operators"

test operator-1 {prefix negation} {
    table !A {A}
} 10

test operator-2 {postfix negation} {
    table A' {A}
} 10

test operator-3 {AND written as &, * and a space} {
    list [table A&B {A B}] [table A*B {A B}] [table {A B} {A B}]
} {0001 0001 0001}

test operator-4 {OR written as | and +} {
    list [table A|B {A B}] [table A+B {A B}]
} {0111 0111}

test operator-5 {XOR} {
    table A^B {A B}
} 0110

test operator-6 {constants} {
    list [table 0 {}] [table 1 {}] [table !0 {}] [table {A&1} {A}] [table {A|0} {A}]
} {0 1 1 01 01}

test operator-7 {parentheses} {
    table {(A|B)&C} {A B C}
} 00010101

test operator-8 {a negated group, both ways} {
    list [table {!(A&B)} {A B}] [table {(A&B)'} {A B}]
} {1110 1110}

test operator-9 {a space beside a group or a negation is an AND} {
    list [table {A (B|C)} {A B C}] [table {A !B} {A B}]
} {00000111 0010}

puts "== precedence"

test precedence-1 {negation binds tighter than AND} {
    roleak::logic::parse {!A&B}
} {and {not {var A}} {var B}}

test precedence-2 {AND binds tighter than OR, on either side} {
    list [roleak::logic::parse {A|B&C}] [roleak::logic::parse {A&B|C}]
} {{or {var A} {and {var B} {var C}}} {or {and {var A} {var B}} {var C}}}

test precedence-3 {XOR binds tighter than AND, on either side} {
    list [roleak::logic::parse {A^B&C}] [roleak::logic::parse {A&B^C}]
} {{and {xor {var A} {var B}} {var C}} {and {var A} {xor {var B} {var C}}}}

test precedence-4 {XOR binds tighter than OR} {
    roleak::logic::parse {A+B^C}
} {or {var A} {xor {var B} {var C}}}

test precedence-5 {a space AND ranks with & and below XOR} {
    list [roleak::logic::parse {A B+C}] [roleak::logic::parse {A B^C}]
} {{or {and {var A} {var B}} {var C}} {and {var A} {xor {var B} {var C}}}}

test precedence-6 {postfix negation binds to the operand before it} {
    roleak::logic::parse {A'B}
} {and {not {var A}} {var B}}

test precedence-7 {operators of one rank group from the left} {
    roleak::logic::parse {A+B|C}
} {or {or {var A} {var B}} {var C}}

test precedence-8 {the shipped full adder sum is parsed whole} {
    table {(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)} {A B CIN}
} 01101001

puts "== variables, when and satisfies"

test variables-1 {pins in order of first use, once each, no constants} {
    roleak::logic::variables {(B&A) | (A&CIN) | 1 | !B}
} {B A CIN}

test when-1 {a vector is written in the shipped style} {
    roleak::logic::when {A 0 TE_B 1}
} {!A&TE_B}

test satisfies-1 {a when string holds and fails} {
    list [roleak::logic::satisfies {!A&TE_B} {A 0 TE_B 1}] \
         [roleak::logic::satisfies {!A&TE_B} {A 1 TE_B 1}]
} {1 0}

test satisfies-2 {a when string naming a pin without a value fails} -body {
    roleak::logic::satisfies {A&B} {A 1}
} -returnCodes error -result {no value given for B}

puts "== garbled expressions"

set number 0
foreach {text message} {
    {A&}    {*ends where an operand is expected}
    {(A&B}  {*missing ")"}
    {A)}    {*unexpected ")"}
    {&A}    {*operand expected before "&"}
    {A||B}  {*operand expected before "|"}
    {A $ B} {*unexpected "$"*}
    {2}     {*neither a pin nor 0 or 1}
    {}      {*is empty}
    {   }   {*is empty}
} {
    test garbled-[incr number] "\"$text\" fails" -body {
        roleak::logic::parse $text
    } -returnCodes error -match glob -result $message
}

puts "== states"

set buffer {
    name tristate_buffer
    pins {A {direction input} EN_B {direction input}
          Z {direction output function (A) three_state (EN_B)}}
    inputs {A EN_B} outputs {Z}
}

test states-1 {the first input is the most significant bit} {
    lmap state [roleak::logic::states $buffer] {dict get $state vector}
} {{A 0 EN_B 0} {A 0 EN_B 1} {A 1 EN_B 0} {A 1 EN_B 1}}

test states-2 {a true three_state floats the output} {
    lmap state [roleak::logic::states $buffer] {dict get $state expect}
} {{Z 0} {Z off} {Z 1} {Z off}}

test states-3 {classes list outputs by name, when strings follow the inputs} {
    set view {
        name two_outputs
        pins {B {direction input} A {direction input}
              Y {direction output function (A^B)} X {direction output function (A&B)}}
        inputs {B A} outputs {Y X}
    }
    lmap state [roleak::logic::states $view] {list [dict get $state when] [dict get $state class]}
} {{!B&!A {X=0 Y=0}} {!B&A {X=0 Y=1}} {B&!A {X=0 Y=1}} {B&A {X=1 Y=0}}}

test states-4 {an output without a function fails} -body {
    roleak::logic::states {name no_function pins {A {direction input} Y {direction output}}
        inputs {A} outputs {Y}}
} -returnCodes error -result {no_function: output Y has no function}

test states-5 {a garbled function fails} -body {
    roleak::logic::states {name bad pins {A {direction input} Y {direction output function (A&)}}
        inputs {A} outputs {Y}}
} -returnCodes error -match glob -result {*operand expected before ")"}

cleanupTests
