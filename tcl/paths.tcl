# Path cross-check

namespace eval roleak::paths {
    variable volts_tolerance 1e-6
}
namespace eval roleak::cmd {}

proc roleak::paths::folder {corner} {
    return [roleak::build paths $corner]
}

# Write a chain of one instance per cell, first input to first output
#
# Instance uN's chosen input is driven by the cell before it, and every other
# input is a primary input of its own, so write_path_spice can tie it to the
# level that sensitises the path. The other outputs end on wires.
proc roleak::paths::chain {views} {
    if {![llength $views]} {
        roleak::fail "a path needs at least one cell"
    }
    set ports [list path_in path_out]
    set declarations [list "  input path_in;" "  output path_out;"]
    set wires {}
    set instances {}
    set stages {}
    set driver path_in
    set number 0
    foreach view $views {
        incr number
        set name u$number
        set input [lindex [dict get $view inputs] 0]
        set output [lindex [dict get $view outputs] 0]
        set connections {}
        foreach pin [dict get $view inputs] {
            if {$pin eq $input} {
                lappend connections ".$pin\($driver\)"
            } else {
                lappend ports ${name}_$pin
                lappend declarations "  input ${name}_$pin;"
                lappend connections ".$pin\(${name}_$pin\)"
            }
        }
        foreach pin [dict get $view outputs] {
            if {$pin eq $output && $number == [llength $views]} {
                lappend connections ".$pin\(path_out\)"
                continue
            }
            lappend wires "  wire ${name}_$pin;"
            lappend connections ".$pin\(${name}_$pin\)"
        }
        lappend instances "  [dict get $view name] $name ([join $connections {, }]);"
        lappend stages [dict create instance $name cell [dict get $view name] input $input output $output]
        set driver ${name}_$output
    }
    set lines [concat [list "module path ([join $ports {, }]);"] $declarations $wires $instances [list endmodule]]
    return [dict create verilog [join $lines \n]\n stages $stages]
}

# Split a netlist into its top subckt's port line and the rest
#
# OpenSTA 3.1 reads a subckt file line by line. It takes the .subckt line's
# words for the ports, so the port list is kept on one line, and it takes the
# last word of every X line in a subckt that it copies for the name of a
# subckt to find, which for a kit device line is l=150000u. The runtime file
# that it is given therefore keeps each cell's devices in a body file that
# the subckt includes. OpenSTA copies the include line as it is, and ngspice
# reads the body when it loads the written path.
proc roleak::paths::split_netlist {cell text} {
    set header ""
    set body {}
    set others {}
    set where before
    set lines [split $text \n]
    for {set number 0} {$number < [llength $lines]} {incr number} {
        set line [lindex $lines $number]
        while {[string index [lindex $lines [expr {$number + 1}]] 0] eq "+"} {
            incr number
            append line " " [string range [lindex $lines $number] 1 end]
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- $where {
            before {
                if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
                    set header [join $words]
                    set where body
                } elseif {[llength $words]} {
                    lappend others $line
                }
            }
            body {
                if {[string match -nocase .ends* [lindex $words 0]]} {
                    set where after
                } else {
                    lappend body $line
                }
            }
            after {
                if {[llength $words]} {
                    lappend others $line
                }
            }
        }
    }
    if {$header eq ""} {
        roleak::fail "$cell: its netlist holds no .subckt $cell"
    }
    if {$where ne "after"} {
        roleak::fail "$cell: .subckt $cell has no .ends"
    }
    return [dict create header $header body [join [concat $body $others] \n]\n]
}

# Write the subckt file that sta reads, with one body file a cell
proc roleak::paths::subckt_file {folder cells} {
    set blocks {}
    foreach cell $cells {
        set parts [split_netlist $cell [roleak::netlists::text $cell]]
        set body [roleak::write_file [file join $folder bodies $cell.spice] [dict get $parts body]]
        lappend blocks [dict get $parts header] ".include \"[file normalize $body]\"" .ends ""
    }
    return [roleak::write_file [file join $folder cells.spice] [join $blocks \n]]
}

# Read the instance lines and sources that write_path_spice wrote
#
# An instance line is "xNAME NODE ... CELL" for a listed cell, and a source
# is "vN INSTANCE/PORT 0 VOLTS" inside the stage subckts.
proc roleak::paths::parse_spice {text cells label} {
    set instances [dict create]
    set sources [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words end] in $cells} {
            set name [string range [lindex $words 0] 1 end]
            if {[dict exists $instances $name]} {
                roleak::fail "$label: instance $name is written twice"
            }
            dict set instances $name [dict create cell [lindex $words end] nodes [lrange $words 1 end-1]]
        } elseif {[regexp -nocase {^v\d+\s+(\S+/\S+)\s+0\s+(\S+)\s*$} $line -> node volts]} {
            if {![string is double -strict $volts]} {
                roleak::fail "$label: source on $node has the value \"$volts\""
            }
            dict set sources $node $volts
        }
    }
    return [dict create instances $instances sources $sources]
}

# Hold each written instance against the deck writer's binding of its cell
#
# Bindings maps each cell to its port list and its supplies with their volts.
# Every problem is returned as a line; an empty list is a pass.
proc roleak::paths::compare {stages written bindings} {
    variable volts_tolerance
    set problems {}
    set instances [dict get $written instances]
    set sources [dict get $written sources]
    foreach stage $stages {
        set name [dict get $stage instance]
        set cell [dict get $stage cell]
        if {![dict exists $instances $name]} {
            lappend problems "$name ($cell): no instance line in the written path"
            continue
        }
        set instance [dict get $instances $name]
        if {[dict get $instance cell] ne $cell} {
            lappend problems "$name: written as [dict get $instance cell], not $cell"
            continue
        }
        set ports [dict get $bindings $cell ports]
        set supplies [dict get $bindings $cell supplies]
        set expected [lmap port $ports {string cat $name / $port}]
        set nodes [dict get $instance nodes]
        if {$nodes ne $expected} {
            lappend problems "$name ($cell): written port order [Ports $name $nodes],\
                deck writer's binding [join $ports]"
        }

        # Supplies by name and level
        dict for {port volts} $supplies {
            set node $name/$port
            if {![dict exists $sources $node]} {
                lappend problems "$name ($cell): no supply source on $port, bound at $volts V"
            } elseif {abs([dict get $sources $node] - $volts) > $volts_tolerance} {
                lappend problems "$name ($cell): $port written at [dict get $sources $node] V,\
                    bound at $volts V"
            }
        }
        foreach node [dict keys $sources $name/*] {
            set port [string range $node [string length $name/] end]
            if {$port ni $ports} {
                lappend problems "$name ($cell): source on $port, which the binding does not have"
            }
        }
    }
    return $problems
}

proc roleak::paths::Ports {name nodes} {
    set prefix $name/
    return [join [lmap node $nodes {
        expr {[string match $prefix* $node] ? [string range $node [string length $prefix] end] : $node}
    }]]
}

# Run write_path_spice in sta through the chain
proc roleak::paths::write_path {corner folder verilog subckts} {
    set models [roleak::models::path $corner]
    if {![file exists $models]} {
        roleak::fail "$models is missing: run roleak models first"
    }

    # Hold the written path's ngspice run to one thread and the corner's temperature, as every deck does
    set temperature [dict get [roleak::corner $corner] temperature]
    set modelFile [roleak::write_file [file join $folder models.spice] [join [list "* Models of the written path" \
        ".option num_threads=1" ".temp $temperature" ".include \"[file normalize $models]\""] \n]\n]

    set job [roleak::write_file [file join $folder job.tcl] [join [list \
        [list set liberty [roleak::kit::path liberty $corner]] \
        [list set verilog [file normalize $verilog]] \
        [list set subckts [file normalize $subckts]] \
        [list set models [file normalize $modelFile]] \
        [list set spice [file normalize [file join $folder path]]]] \n]\n]
    set log [file join $folder sta.log]
    roleak::readback::sta path_spice.tcl ROLEAK_PATH_JOB $job $log "writing the path"

    # Take the one path, which sta numbers after the name it was given
    set written [glob -nocomplain -directory $folder path_*.sp]
    if {[llength $written] != 1} {
        roleak::fail "sta wrote [llength $written] path decks, not one (log $log)"
    }
    return [lindex $written 0]
}

# Work out the level that the functions give at each stage output
#
# The path input starts at its source's first value and each side input sits
# at the level of its written source, so every stage's state is known.
proc roleak::paths::levels {stages views text vdd} {
    if {![regexp -nocase {\nv\d+\s+path_in\s+0\s+pwl\(\s*\+?\s*\S+\s+(\S+)} "\n$text" -> start]} {
        roleak::fail "the written path has no pwl source on path_in"
    }
    set sources [dict get [parse_spice $text {} path] sources]
    set level [expr {$start > $vdd / 2.0}]
    set expected {}
    foreach stage $stages view $views {
        set name [dict get $stage instance]
        set vector [dict create]
        foreach pin [dict get $view inputs] {
            if {$pin eq [dict get $stage input]} {
                dict set vector $pin $level
            } elseif {[dict exists $sources $name/$pin]} {
                dict set vector $pin [expr {[dict get $sources $name/$pin] > $vdd / 2.0}]
            } else {
                roleak::fail "$name: side input $pin has no written source"
            }
        }
        set level ""
        foreach state [roleak::logic::states $view] {
            if {[dict get $state vector] eq $vector} {
                set level [dict get $state expect [dict get $stage output]]
            }
        }
        if {$level ni {0 1}} {
            roleak::fail "$name: [dict get $stage output] is \"$level\" in state [roleak::logic::when $vector]"
        }
        dict set expected [string tolower $name/[dict get $stage output]] $level
    }
    return $expected
}

# Hold the operating point of the written path against the expected levels
proc roleak::paths::settled {expected output vdd} {
    set solved [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s+([-+0-9.eE]+)\s*$} $line -> node volts] && [dict exists $expected $node]} {
            dict set solved $node $volts
        }
    }
    set problems {}
    set band [expr {[roleak::limit state_rail_pct] / 100.0 * $vdd}]
    dict for {node level} $expected {
        if {![dict exists $solved $node]} {
            lappend problems "$node: ngspice printed no voltage"
            continue
        }
        set volts [dict get $solved $node]
        if {abs($volts - $level * $vdd) > $band} {
            lappend problems "$node: $volts V, not within $band V of logic $level"
        }
    }
    return $problems
}

# Solve the operating point of the written path in ngspice
#
# The written transient does not run: OpenSTA joins the stages with 1e-4 ohm
# resistors, and ngspice stops at the first step with its timestep too small.
# The copy that is run swaps the .tran line for .op.
proc roleak::paths::simulate {folder spice temperature} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        roleak::fail "ngspice is not on PATH"
    }
    set lines {}
    foreach line [split [roleak::read_file $spice] \n] {
        if {[string match -nocase .tran* $line]} {
            set line .op
        } elseif {[string match -nocase .print* $line]} {
            continue
        }
        lappend lines $line
    }
    set deck [roleak::write_file [file rootname $spice].op.sp [join $lines \n]]
    set log [file join $folder ngspice.log]
    set timing [file join $folder cpu.txt]
    set status [catch {exec {*}[roleak::runner::timed $timing] {*}$ngspice -b [file normalize $deck] >& $log}]
    set text [roleak::read_file $log]
    if {$status || [regexp -line -nocase {^\s*error} $text] || ![regexp {Node\s+Voltage} $text]} {
        roleak::fail "ngspice did not solve the written path (log $log)"
    }
    roleak::cost::book default [dict create cached 0 cpu [lindex [roleak::runner::cpu $timing] 0]]
    if {![regexp {analysis at TEMP = ([-0-9.]+)} $text -> solved] || abs($solved - $temperature) > 1e-6} {
        roleak::fail "ngspice solved the written path at [expr {[info exists solved] ? "$solved C" : "no stated temperature"}],\
            not $temperature C (log $log)"
    }
    return [dict create log $log text $text]
}

proc roleak::cmd::paths {corner cells} {
    set folder [roleak::paths::folder $corner]
    file delete -force $folder
    file mkdir $folder

    # Bind every cell as the decks do
    set views {}
    set bindings {}
    foreach cell $cells {
        lassign [roleak::deck::bind $corner $cell] view bound ports
        lappend views $view
        dict set bindings $cell [dict create ports $ports supplies $bound]
    }

    # Write the chain and the subckt file, then the path
    set chain [roleak::paths::chain $views]
    set verilog [roleak::write_file [file join $folder path.v] [dict get $chain verilog]]
    set subckts [roleak::paths::subckt_file $folder $cells]
    set spice [roleak::paths::write_path $corner $folder $verilog $subckts]
    puts "paths $corner: sta wrote $spice through [llength $cells] cells"

    # Compare the instance lines with the binding
    set written [roleak::paths::parse_spice [roleak::read_file $spice] $cells $spice]
    set problems [roleak::paths::compare [dict get $chain stages] $written $bindings]
    if {[llength $problems]} {
        roleak::fail "path cross-check failed at $corner:\n[join $problems \n]"
    }
    puts "paths $corner: [llength $cells] instance lines match the deck writer's port order and supplies"

    # Solve the written path, so the included bodies are known to load and work
    set vdd [dict get [roleak::corner $corner] vdd]
    set expected [roleak::paths::levels [dict get $chain stages] $views [roleak::read_file $spice] $vdd]
    set solved [roleak::paths::simulate $folder $spice [dict get [roleak::corner $corner] temperature]]
    set problems [roleak::paths::settled $expected [dict get $solved text] $vdd]
    if {[llength $problems]} {
        roleak::fail "the written path does not settle as the functions say (log [dict get $solved log]):\n[join $problems \n]"
    }
    puts "paths $corner: ngspice settles the written path's [dict size $expected] stage outputs\
        at the functions' levels (log [dict get $solved log])"
}
