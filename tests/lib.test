# Liberty reader

source [file join [file dirname [file normalize [info script]]] common.tcl]

set small [file join $cases kit_small.lib]
set garbled [file join $cases kit_garbled.lib]

# Parse a text and drop the line numbers, to compare trees
proc bare {nodes} {
    lmap node $nodes {
        dict unset node line
        dict unset node file
        if {[dict get $node kind] eq "group"} {
            dict set node body [bare [dict get $node body]]
        }
        set node
    }
}

puts "== statements"

test statement-1 {a simple attribute, quoted and bare} {
    bare [roleak::lib::parse "time_unit : \"1ns\" ;\nrevision : 1.0;" text]
} {{kind simple name time_unit value 1ns quoted 1} {kind simple name revision value 1.0 quoted 0}}

test statement-2 {a complex attribute keeps its arguments and raw text} {
    bare [roleak::lib::parse {capacitive_load_unit(1.0000000000, "pf");} text]
} {{kind complex name capacitive_load_unit args {1.0000000000 pf} raw {1.0000000000, "pf"}}}

test statement-3 {nested groups, an empty argument list and comments} {
    bare [roleak::lib::parse "/* first */ pin (\"A\") {\n  /* a\n  comment */\n  leakage_power () { value : 1; }\n}" text]
} {{kind group type pin args A body {{kind group type leakage_power args {} body {{kind simple name value value 1 quoted 0}}}}}}

test statement-4 {backslash continuations join the arguments} {
    dict get [lindex [roleak::lib::parse "values(\"1, 2\", \\\n    \"3, 4\");" text] 0] args
} {{1, 2} {3, 4}}

test statement-5 {a semicolon left out at a line end is taken} {
    bare [roleak::lib::parse "a : 1\nb(2)\n" text]
} {{kind simple name a value 1 quoted 0} {kind complex name b args 2 raw 2}}

test statement-6 {line numbers count from the given first line} {
    lmap node [roleak::lib::parse "a : 1;\n\n/* x */\nb : 2;" text -line 10] {dict get $node line}
} {10 13}

puts "== garbled text"

set number 0
foreach {text message} {
    "a : 1;\nb 2;"                 {text:2: expected ":" or "(" after b}
    "a : 1;\nb : ;"                {text:2: attribute b has no value}
    "a : 1 2 ;\nb : 1 c : 2;"      {text:2: expected ";" after attribute b}
    "g () {\n  a : 1;\n"           {text:1: group g is not closed}
    "a : 1;\n}\n"                  "text:2: unmatched \"\}\""
    "a : \"open;\nb : 1;"          {text:1: string is not closed}
    "a : 1;\n/* open\nb : 1;"      {text:2: stray "/" or a comment that is not closed}
    "a : 1 \\ ;"                   {text:1: backslash not at a line end}
    "a (1, :) ;"                   {text:1: unexpected ":"}
    "a (1, 2"                      {text:1: "(" after a is not closed}
} {
    test garbled-[incr number] "garbled text fails with its line ($message)" -body {
        roleak::lib::parse $text text
    } -returnCodes error -result $message
}

puts "== whole file"

test load-1 {a small file is read whole} {
    set library [roleak::lib::load $small]
    list [dict get $library type] [dict get $library args] \
        [lmap cell [roleak::lib::cells $library] {dict get $cell args}]
} {library sky130_fd_sc_hd__tt_025C_1v80 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__and2_1}}

test load-2 {accessors find groups, attributes and complex attributes} {
    set library [roleak::lib::load $small]
    set cell [roleak::lib::group $library cell sky130_fd_sc_hd__inv_1]
    set pin [roleak::lib::group $cell pin Y]
    list [roleak::lib::attribute $pin function] \
        [roleak::lib::number $cell area] \
        [llength [roleak::lib::groups $cell leakage_power]] \
        [llength [roleak::lib::groups $cell]] \
        [lindex [roleak::lib::complex $library voltage_map] end] \
        [dict get [roleak::lib::attributes $pin] direction] \
        [roleak::lib::attribute $pin three_state none]
} {(!A) 3.7536 2 8 {VPWR 1.8000000000} output none}

test load-3 {a missing attribute names the file and line of its group} -body {
    set library [roleak::lib::load $small]
    roleak::lib::attribute [roleak::lib::group $library cell sky130_fd_sc_hd__and2_1] cell_footprint
} -returnCodes error -match glob -result {*kit_small.lib:113: cell (sky130_fd_sc_hd__and2_1) has no attribute cell_footprint}

test load-4 {a missing group fails} -body {
    roleak::lib::group [roleak::lib::load $small] cell sky130_fd_sc_hd__nand2_1
} -returnCodes error -match glob -result {*kit_small.lib:1: library (*) has no cell (sky130_fd_sc_hd__nand2_1)}

test load-5 {an attribute that is not a number fails} -body {
    roleak::lib::number [roleak::lib::load $small] delay_model
} -returnCodes error -match glob -result {*kit_small.lib:1: delay_model of library * is not a number: table_lookup}

test load-6 {a garbled line fails with file and line} -body {
    roleak::lib::load $garbled
} -returnCodes error -match glob -result {*kit_garbled.lib:9: expected ":" or "(" after capacitance}

test load-7 {a missing file fails} -body {
    roleak::lib::load [file join $cases kit_absent.lib]
} -returnCodes error -match glob -result {cannot read *kit_absent.lib}

puts "== cells by scanning"

test scan-1 {cell names are found in file order} {
    roleak::lib::cell_names $small
} {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__and2_1}

test scan-2 {one cell is parsed with the line numbers of the file} {
    set cell [roleak::lib::cell $small sky130_fd_sc_hd__einvp_1]
    list [dict get $cell line] [dict get [roleak::lib::group $cell pin Z] line] \
        [roleak::lib::attribute [roleak::lib::group $cell pin Z] three_state]
} {93 106 (!TE)}

test scan-3 {the last cell ends before the library's closing brace} {
    dict get [roleak::lib::cell $small sky130_fd_sc_hd__and2_1] args
} sky130_fd_sc_hd__and2_1

test scan-4 {the header stops before the first cell} {
    set header [roleak::lib::header $small]
    list [dict get $header type] [llength [roleak::lib::cells $header]] \
        [roleak::lib::attribute $header nom_voltage] \
        [string match "*cell (*" [roleak::lib::header_text $small]] \
        [string match {library (*) ?} [lindex [split [roleak::lib::header_text $small] \n] 0]]
} {library 0 1.8000000000 0 1}

test scan-5 {a garbled line of a wanted cell fails with file and line} -body {
    roleak::lib::cell $garbled sky130_fd_sc_hd__inv_1
} -returnCodes error -match glob -result {*kit_garbled.lib:9: expected ":" or "(" after capacitance}

test scan-6 {a cell of the same file without the garbled line is read} {
    dict get [roleak::lib::cell $garbled sky130_fd_sc_hd__buf_1] line
} 12

test scan-7 {a cell that is not in the file fails} -body {
    roleak::lib::cell $small sky130_fd_sc_hd__nand2_1
} -returnCodes error -match glob -result {*kit_small.lib has no cell sky130_fd_sc_hd__nand2_1}

test scan-8 {a cell defined twice fails} -setup {
    set path [file join [scratch liberty] twice.lib]
    roleak::write_file $path "library (x) \{\n  cell (a) \{\n  \}\n  cell (a) \{\n  \}\n\}\n"
} -body {
    roleak::lib::cell $path a
} -returnCodes error -match glob -result {*twice.lib:4: cell a is defined again}

test scan-9 {a cell group that is not closed fails} -setup {
    set path [file join [scratch liberty] open.lib]
    roleak::write_file $path "library (x) \{\n  cell (a) \{\n    area : 1;\n  cell (b) \{\n  \}\n\}\n"
} -body {
    roleak::lib::cell $path a
} -returnCodes error -match glob -result {*open.lib:2: group cell is not closed}

test scan-10 {an edited file is scanned again} -setup {
    set path [file join [scratch liberty] edited.lib]
    roleak::write_file $path "library (x) \{\n  cell (a) \{\n  \}\n\}\n"
    roleak::lib::cell_names $path
    roleak::write_file $path "library (x) \{\n  cell (longer) \{\n  \}\n\}\n"
} -body {
    roleak::lib::cell_names $path
} -result longer

cleanupTests
