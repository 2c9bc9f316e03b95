# Measurement sessions

namespace eval roleak::measure {
    # Leakage solves in turn for a cell whose session ran but failed a check,
    # in the order of cell points rescued per CPU second in the flow's own cost
    # tables. fa_1, nor4b_4 and nand2_1 find no operating point at some
    # parameter points until reltol is eased to 1e-5. nand3_4 and o2111ai_4
    # leave 10 fA currents that cancel only at a tighter abstol. mux4_2 at two
    # Monte Carlo samples finds no operating point in one state until vntol is
    # eased to 100 uV, whose powers lie within 6.1e-7 of those at the tightest
    # vntol that converges there (30 or 50 uV). Every solve is held to every
    # check.
    variable solves {
        {}
        {reltol 1e-5 name leakage_reltol_1e-5}
        {abstol 1e-18 name leakage_abstol_1e-18}
        {vntol 1e-4 name leakage_vntol_1e-4}
    }

    # A leakage record read back must give its stored power again from its
    # currents to this share. It allows only for the record being written and
    # read, so it is kept here rather than among the specification's limits.
    variable readback_power 1e-9
}

# Read the records of a session's output
#
# Each record is a marker line (roleak-state 3) followed by one "name = value"
# line per expected name, where % in a name stands for the record's index.
# Other lines are ngspice's own and are passed over.
proc roleak::measure::records {output marker names} {
    foreach {pattern meaning} {
        {could not be simulated} {an operating point did not converge}
        {simulation\(s\) aborted} {an analysis was aborted}
        {Transient op} {ngspice fell back to its transient operating point}
    } {
        if {[regexp -line "^.*$pattern.*$" $output line]} {
            roleak::fail "$meaning (\"[string trim $line]\")"
        }
    }
    set lines [split $output \n]
    set end [lsearch -exact $lines $roleak::end]
    if {$end < 0} {
        roleak::fail "end marker $roleak::end missing, the session is incomplete"
    }
    set records {}
    for {set number 0} {$number < $end} {incr number} {
        if {![regexp "^$marker (\\d+)\\s*$" [lindex $lines $number] -> index]} {
            continue
        }
        if {[dict exists $records $index]} {
            roleak::fail "output line [expr {$number + 1}]: $marker $index appears twice"
        }
        set values {}
        foreach name [string map [list % $index] $names] {
            incr number
            set line [lindex $lines $number]
            if {$number >= $end || ![regexp {^(\S+) = (\S+)\s*$} $line -> found value]
                || $found ne $name || ![string is double -strict $value]} {
                roleak::fail "output line [expr {$number + 1}]: $marker $index wants $name, got \"$line\""
            }
            dict set values $name $value
        }
        dict set records $index $values
    }
    return $records
}

# Items of a stage: one a cell, each with the same deck options
proc roleak::measure::items {cells options} {
    return [lmap cell $cells {dict create key $cell cell $cell options $options}]
}

# Write the decks of every item with one solve, run them together and check every result
#
# Kind is what roleak::leakage::kind or roleak::capacitance::kind answers.
# An item is a dict of key, cell, options (for the deck writer) and, where
# several items share a cell, suffix, which names its decks apart. Each
# entry of the answer holds the key, the cell, its sessions and results (the
# first of each also as session and result), either the record or the reason
# that the item failed (failed 1), and retry, which is 1 for a failed item
# whose every session ran to its end. An item
# whose decks cannot be written or whose session fails is failed alone,
# unless the kind's deck_errors is raise, when the deck writer's error stops
# the run as it stands.
proc roleak::measure::run {kind corner items solve} {
    set sessions {}
    set owners {}
    set refused {}
    foreach item $items {
        set key [dict get $item key]
        set options [dict merge [dict get $item options] $solve]
        if {[dict exists $item suffix]} {
            set base [expr {[dict exists $solve name] ? [dict get $solve name] : [dict get $kind name]}]
            dict set options name ${base}_[dict get $item suffix]
        }
        if {[dict exists $kind deck_errors] && [dict get $kind deck_errors] eq "raise"} {
            set own [{*}[dict get $kind sessions] $corner [dict get $item cell] $options]
        } elseif {![roleak::attempt refused $key {set own [{*}[dict get $kind sessions] $corner [dict get $item cell] $options]}]} {
            continue
        }
        foreach session $own {
            dict set session check [list {*}[dict get $kind parse] $session]
            dict set session setting [solve_name $solve]
            lappend sessions $session
            lappend owners $key
        }
    }
    set results [roleak::runner::run_each $sessions]

    set grouped {}
    foreach key $owners session $sessions result $results {
        dict lappend grouped $key [list $session $result]
    }
    set outcome {}
    foreach item $items {
        set key [dict get $item key]
        set cell [dict get $item cell]
        if {[dict exists $refused $key]} {
            lappend outcome [dict create key $key cell $cell sessions {} results {} session {} result {} \
                                 failed 1 retry 0 record [dict get $refused $key]]
            continue
        }
        set pairs [expr {[dict exists $grouped $key] ? [dict get $grouped $key] : {}}]
        set own [lmap pair $pairs {lindex $pair 0}]
        set done [lmap pair $pairs {lindex $pair 1}]
        set errors [lmap result $done {
            if {[dict get $result error] eq ""} { continue }
            dict get $result error
        }]
        if {[llength $errors]} {
            set failed 1
            set record [join $errors \n]
        } else {
            set failed [catch {{*}[dict get $kind record] $corner $cell $own $done} record]
        }
        set crashed [lsearch -all -inline -not -exact [lmap result $done {dict get $result status}] ""]
        lappend outcome [dict create key $key cell $cell sessions $own results $done \
                             session [lindex $own 0] result [lindex $done 0] failed $failed \
                             retry [expr {$failed && ![llength $crashed]}] record $record]
    }
    return $outcome
}

# Solve items with each setting of the kind's ladder in turn
#
# An item whose sessions ran to their end but failed a check is solved again
# with the next setting, and every setting is held to every check. An item
# whose deck could not be written or whose ngspice exited with an error is
# not solved again, since another setting cannot mend it. The answer holds
# answers (key and the entry of run that answered it, with the solve),
# reasons (key and a list of solve and reason for each setting that failed
# it, for the keys left unanswered), broken (keys that no later setting was
# tried on) and unanswered (keys that every setting failed). After each
# setting, settled (a command prefix, if given) is called with a dict of the
# keys it answered and their entries and a dict of the keys it failed and
# their reasons, so that a stage keeps its records as it goes.
proc roleak::measure::ladder {kind corner items {settled {}}} {
    set pending $items
    set answers [dict create]
    set reasons [dict create]
    set broken {}
    foreach solve [dict get $kind solves] {
        if {![llength $pending]} {
            break
        }
        set again {}
        set answered 0
        set done [dict create]
        set failed [dict create]
        set entries [run $kind $corner $pending $solve]
        foreach item $pending entry $entries {
            set key [dict get $item key]
            if {[dict get $entry failed]} {
                dict lappend reasons $key [list $solve [dict get $entry record]]
                dict set failed $key [dict get $entry record]
                if {[dict get $entry retry]} {
                    lappend again $item
                } else {
                    lappend broken $key
                }
                continue
            }
            dict set answers $key [dict replace $entry solve $solve]
            dict set done $key [dict get $answers $key]
            dict unset reasons $key
            incr answered
        }
        roleak::cost::outcome [solve_name $solve] $answered [expr {[llength $entries] - $answered}]
        if {[llength $settled]} {
            {*}$settled $solve $done $failed
        }
        set pending $again
    }
    return [dict create answers $answers reasons $reasons broken $broken \
                unanswered [lmap item $pending {dict get $item key}]]
}

# Run a stage on both netlists, record the cells that pass and answer the refused ones
#
# A cell's record names the setting that passed. No record of a refused cell
# is left on either netlist.
proc roleak::measure::stage {kind corner cells} {
    set start [clock milliseconds]
    set name [dict get $kind name]
    set refused {}
    foreach netlist {layout kit} {
        set options [dict merge [list netlist $netlist] [dict get $kind $netlist]]
        set solved [ladder $kind $corner [items $cells $options] [list roleak::measure::Keep $kind $corner $netlist]]
        dict for {cell failures} [dict get $solved reasons] {
            set lines [lmap failure $failures {
                lassign $failure solve reason
                string cat "on the $netlist netlist[Setting $kind $solve]: " $reason
            }]
            if {[dict exists $refused $cell]} {
                dict set refused $cell [join [concat [list [dict get $refused $cell]] $lines] \n]
            } else {
                dict set refused $cell [join $lines \n]
            }
        }
    }

    # Leave no record of a refused cell on either netlist
    foreach cell [dict keys $refused] {
        foreach netlist {layout kit} {
            file delete [roleak::record_path $name $corner $cell $netlist]
        }
    }
    puts [format "%s %s: %d cells in %.1f s, %d ngspice sessions run" $name $corner [llength $cells] \
              [expr {([clock milliseconds] - $start) / 1000.0}] [roleak::runner::launched]]
    return $refused
}

# Save and print the cells that one setting answered, and drop the records of those it failed
proc roleak::measure::Keep {kind corner netlist solve answered failed} {
    set name [dict get $kind name]
    dict for {cell entry} $answered {
        set record [dict get $entry record]
        set results [dict get $entry results]
        dict set record netlist $netlist
        dict set record solve [dict remove $solve name]
        roleak::save_record [roleak::record_path $name $corner $cell $netlist] $record
        set cached [llength [lsearch -all -exact [lmap done $results {dict get $done cached}] 1]]
        puts [format "%s %s: %s on the %s netlist%s, %s, %.2f s in %d sessions%s" $name $corner $cell \
                  $netlist [Setting $kind $solve] [{*}[dict get $kind summary] $record] \
                  [tcl::mathop::+ {*}[lmap done $results {dict get $done seconds}]] [llength $results] \
                  [expr {$cached ? " ($cached cached)" : ""}]]
    }
    foreach cell [dict keys $failed] {
        file delete [roleak::record_path $name $corner $cell $netlist]
    }
}

# Name the setting that a solve's sessions are booked to (abstol_1e-18)
proc roleak::measure::solve_name {solve} {
    if {![dict exists $solve name]} {
        return default
    }
    return [regsub {^leakage_} [dict get $solve name] ""]
}

# The ladder's settings in the order named (default abstol_1e-18 ...)
#
# Every setting must be named once, with default first, so that a run in
# another order still tries every setting that the flow has.
proc roleak::measure::ordered {names} {
    variable solves
    set byName [dict create]
    foreach solve $solves {
        dict set byName [solve_name $solve] $solve
    }
    if {[lindex $names 0] ne "default"} {
        roleak::fail "a ladder order must begin with default, not \"[lindex $names 0]\""
    }
    if {[lsort $names] ne [lsort [dict keys $byName]]} {
        roleak::fail "a ladder order must name each of [join [dict keys $byName] {, }] once, not \"$names\""
    }
    return [lmap name $names {dict get $byName $name}]
}

# Name a solve's settings where the kind gives them
proc roleak::measure::Setting {kind solve} {
    if {![dict exists $kind setting]} {
        return ""
    }
    return [{*}[dict get $kind setting] $solve]
}

# Load the records of one cell at one corner, on the layout netlist and the kit's
#
# Parts names the measurements to load: leak and kit_leak, and cap and kit_cap.
proc roleak::measure::cell_records {corner cell {parts {leak kit_leak cap kit_cap}}} {
    set all [dict create \
        leak [roleak::record_path leakage $corner $cell] \
        cap  [roleak::record_path capacitance $corner $cell] \
        kit_leak [roleak::record_path leakage $corner $cell kit] \
        kit_cap  [roleak::record_path capacitance $corner $cell kit]]
    set files [dict create view [roleak::build views $corner $cell.dict]]
    foreach part $parts {
        dict set files $part [dict get $all $part]
    }
    set records [dict create view [roleak::report::load [dict get $files view] name inputs outputs shipped_leakage \
                                       shipped_cell_leakage shipped_capacitance]]
    foreach part $parts {
        if {$part in {leak kit_leak}} {
            dict set records $part [leakage_record [dict get $files $part] cell corner key states]
        } else {
            dict set records $part [roleak::report::load [dict get $files $part] cell corner pins]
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

# Load a leakage record and hold every state's power to its currents
#
# The power is summed again as roleak::leakage::state sums it, so a record
# that the stage wrote agrees to the last bit, while an edited current or
# power does not. The keys given are required beside supplies and states.
proc roleak::measure::leakage_record {path args} {
    variable readback_power
    set record [roleak::report::load $path supplies states {*}$args]

    # Check the supplies
    set supplies [dict get $record supplies]
    if {[catch {dict size $supplies}]} {
        roleak::fail "$path: garbled supplies"
    }
    dict for {supply volts} $supplies {
        if {![Number $volts]} {
            roleak::fail "$path: supply $supply is at \"$volts\" V, not a number"
        }
    }

    # Hold each state's power to its currents
    foreach state [dict get $record states] {
        if {[catch {dict size $state}]} {
            roleak::fail "$path: a state is garbled"
        }
        foreach key {index when currents power} {
            if {![dict exists $state $key]} {
                roleak::fail "$path: a state has no $key"
            }
        }
        set where "$path: state [dict get $state index] ([dict get $state when])"
        set currents [dict get $state currents]
        if {[catch {dict size $currents}]} {
            roleak::fail "$where has garbled currents"
        }
        set stored [dict get $state power]
        if {![Number $stored]} {
            roleak::fail "$where has power \"$stored\", not a number"
        }

        # Sum V times I over the supplies not at 0 V, as the stage did
        dict for {supply volts} $supplies {
            if {$volts == 0.0} {
                continue
            }
            if {![dict exists $currents $supply]} {
                roleak::fail "$where has no current for $supply, which is at $volts V"
            }
            if {![Number [dict get $currents $supply]]} {
                roleak::fail "$where has $supply current \"[dict get $currents $supply]\", not a number"
            }
        }
        set power [tcl::mathop::+ 0.0 {*}[dict values [supply_power $supplies $currents]]]

        if {abs($stored - $power) > $readback_power * abs($power)} {
            roleak::fail [format "%s has power %.12g W, but V times I over its supplies gives %.12g W" \
                              $where $stored $power]
        }
    }
    return $record
}

# V times I of each supply that is not at 0 V, from the currents it delivers
proc roleak::measure::supply_power {supplies currents} {
    set parts {}
    dict for {supply volts} $supplies {
        if {$volts != 0.0} {
            dict set parts $supply [expr {$volts * [dict get $currents $supply]}]
        }
    }
    return $parts
}

# Tell whether a value is a finite number, which NaN and Inf are not
proc roleak::measure::Number {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value - $value}}]}]
}
