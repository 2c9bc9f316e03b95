# Yosys read-back and mapping

namespace eval roleak::mapping {
    # Small designs under tests/cases, by top module
    variable designs {adder4 mux4}

    # The pending list; tests point it at a scratch copy
    variable pending_list [file join [roleak::home] signoff pending]
}
namespace eval roleak::cmd {}

proc roleak::mapping::folder {corner} {
    return [roleak::build mapping $corner]
}

proc roleak::mapping::yosys {} {
    set yosys [auto_execok yosys]
    if {$yosys eq ""} {
        roleak::fail "yosys is not on PATH, so the mapping check cannot run"
    }
    return $yosys
}

# Return the lines of a Yosys log that warn or report an error
proc roleak::mapping::complaints {text} {
    return [lsearch -all -inline -regexp -nocase [split $text \n] {^\s*(warning|error)\M}]
}

# Read one Liberty file in Yosys, as a black box and with its functions
proc roleak::mapping::read_liberty {path log} {
    if {![file readable $path]} {
        roleak::fail "cannot read $path"
    }
    set status [catch {exec {*}[yosys] -p "read_liberty -lib $path; read_liberty -overwrite $path" >& $log}]
    set text [roleak::read_file $log]
    set complaints [complaints $text]
    if {[llength $complaints]} {
        roleak::fail "Yosys complains reading $path (log $log):\n[join [lrange $complaints 0 9] \n]"
    }
    if {$status || ![regexp {End of script} $text]} {
        roleak::fail "Yosys did not finish reading $path (log $log)"
    }
}

# Give the function of a cell that ABC can map to, as its input count and
# truth table, or nothing for a cell with more than one output or a
# three-state output, which ABC leaves out
proc roleak::mapping::function {view} {
    set outputs [dict get $view outputs]
    if {[llength $outputs] != 1 || [dict exists $view pins [lindex $outputs 0] three_state]} {
        return ""
    }
    set output [lindex $outputs 0]
    set table [lmap state [roleak::logic::states $view] {dict get $state expect $output}]
    return [llength [dict get $view inputs]]:[join $table ""]
}

# Say what a library lacks for ABC, from the functions of its cells
#
# ABC needs an inverter and a two-input NAND or NOR, and it refuses a library
# of fewer than three gate functions (inv_1 with nand2_1, or with clkinvlp_2
# and nand2_1, does not map). Cells of one function count once.
proc roleak::mapping::lacks {functions} {
    set distinct [lsort -unique [lsearch -all -inline -not -exact $functions ""]]
    set missing {}
    if {"1:10" ni $distinct} {
        lappend missing "an inverter"
    }
    if {"2:1110" ni $distinct && "2:1000" ni $distinct} {
        lappend missing "a two-input NAND or NOR"
    }
    if {[llength $distinct] < 3} {
        lappend missing "three distinct gate functions"
    }
    return $missing
}

# Require a row of signoff/pending under the given key
proc roleak::mapping::pending {key} {
    variable pending_list
    set path $pending_list
    foreach line [split [roleak::read_file $path] \n] {
        if {[lindex [regexp -inline {^\S+} $line] 0] eq $key} {
            return
        }
    }
    roleak::fail "the merged library is not mapped, and $path has no row $key that says so"
}

# Write one library of the candidate cell groups, with the kit's header
#
# It serves the mapping alone while the merged library lacks gates that ABC
# needs, and no sign-off reads it.
proc roleak::mapping::candidates {corner cells path} {
    set header [roleak::liberty::header $corner]
    set shipped [roleak::liberty::header_of [roleak::liberty::shipped_path $corner]]
    set groups {}
    foreach cell $cells {
        lassign [roleak::liberty::inputs $corner $cell] view leak cap
        lappend groups [roleak::liberty::cell_text $view $leak $cap $header]
    }
    roleak::liberty::write $path "bin/roleak mapping -corner $corner" $header $groups $shipped
    return $path
}

# Run a Yosys Tcl script with a job of variables
proc roleak::mapping::run {script job log marker} {
    set ::env(ROLEAK_MAPPING_JOB) [file normalize $job]
    set status [catch {exec {*}[yosys] -c [file join [roleak::home] yosys $script] >& $log}]
    unset ::env(ROLEAK_MAPPING_JOB)
    set text [roleak::read_file $log]
    if {$status || ![regexp -line "^$marker\$" $text]} {
        roleak::fail "Yosys did not finish $script (log $log)"
    }
    return $text
}

# Count the cells of a mapped netlist by type from Yosys's stat
#
# The type lines follow the "N cells" line and must add up to N.
proc roleak::mapping::counted {statistics library} {
    set lines [split $statistics \n]
    set start [lsearch -regexp $lines {^\s*\d+\s+cells\s*$}]
    if {$start < 0} {
        roleak::fail "Yosys's statistics have no cell count"
    }
    set total [lindex [lindex $lines $start] 0]
    set counts [dict create]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {![regexp {^\s*(\d+)\s+(\S+)\s*$} $line -> count type]} {
            break
        }
        dict incr counts $type $count
    }
    if {$total == 0 || [tcl::mathop::+ 0 {*}[dict values $counts]] != $total} {
        roleak::fail "Yosys's statistics count $total cells, and their types add up to\
            [tcl::mathop::+ 0 {*}[dict values $counts]]"
    }
    dict for {type count} $counts {
        if {$type ni $library} {
            roleak::fail "the mapped netlist keeps $count $type, which is not a cell of the library"
        }
    }
    return $counts
}

# Map one design and prove it equal to its source
proc roleak::mapping::design {folder top liberty library} {
    set source [file join [roleak::home] tests cases $top.v]
    if {![file readable $source]} {
        roleak::fail "cannot read the design $source"
    }
    set mapped [file join $folder ${top}_mapped.v]
    set statistics [file join $folder ${top}_stat.txt]
    set job [roleak::write_file [file join $folder $top.job.tcl] [join [list \
        [list set design [file normalize $source]] [list set top $top] \
        [list set liberty [file normalize $liberty]] [list set mapped [file normalize $mapped]] \
        [list set statistics [file normalize $statistics]]] \n]\n]
    run map.tcl $job [file join $folder ${top}_map.log] roleak-done
    set counts [counted [roleak::read_file $statistics] $library]
    set proof [run prove.tcl $job [file join $folder ${top}_prove.log] roleak-proved]
    if {![regexp {SAT proof finished - no model found: SUCCESS!} $proof]} {
        roleak::fail "the proof of $top against its mapping did not succeed (log $folder/${top}_prove.log)"
    }
    return $counts
}

proc roleak::mapping::total {counts} {
    return [tcl::mathop::+ 0 {*}[dict values $counts]]
}

# Write the short report of the mapping
proc roleak::mapping::report {path corner target results reason} {
    set lines [list "# Mapping at $corner" "" \
        "Made by `make mapping` (`bin/roleak mapping -corner $corner`) from [roleak::report::revision]." ""]
    if {$reason ne ""} {
        lappend lines "ABC cannot map to the merged library, because [string map {"the merged library" it} $reason].\
            Each design is mapped to the candidate library of the listed cells instead, and the\
            merged-library mapping stays on the pending list." ""
    } else {
        lappend lines "Each design is mapped to the merged library." ""
    }
    lappend lines "Library: `[file tail $target]`" "" \
        "Each design is mapped with `abc -liberty` and its netlist is proved equal to the source by a\
        SAT miter over every input." "" \
        "| Design | Cells | By type | Proof |" "| --- | ---: | --- | --- |"
    foreach {top counts} $results {
        set types [join [lmap {type count} $counts {string cat $count " " [string map {sky130_fd_sc_hd__ ""} $type]}] ", "]
        lappend lines "| $top | [total $counts] | $types | equal |"
    }
    roleak::write_file $path [join $lines \n]\n
}

proc roleak::cmd::mapping {corner cells} {
    set folder [roleak::mapping::folder $corner]
    file delete -force $folder
    file mkdir $folder

    # Read every written file in Yosys
    set files [roleak::readback::files $corner $cells]
    foreach {path held} $files {
        roleak::mapping::read_liberty $path [file join $folder read_[file rootname [file tail $path]].log]
    }
    puts "mapping $corner: Yosys reads [expr {[llength $files] / 2}] written files with no warning"

    # Map to the merged library if ABC can use it
    set merged [roleak::build lib $corner [roleak::setting kit]__$corner.lib]
    set held [expr {[file exists $merged] ? [roleak::readback::cells_in $merged] : {}}]
    set functions [lmap cell $held {roleak::mapping::function [roleak::view $corner $cell]}]
    set missing [roleak::mapping::lacks $functions]
    set reason "the merged library lacks [roleak::report::phrase $missing]"
    if {![llength $held]} {
        set reason "no cell passed the kit median, so no merged library is written"
    }
    if {![llength $missing]} {
        set target $merged
        set library $held
    } else {
        roleak::mapping::pending spec:part1:mapping-merged/$corner
        set target [roleak::mapping::candidates $corner $cells [file join $folder candidates.lib]]
        set library $cells
        puts "mapping $corner: $reason; mapping to the candidate library of [llength $cells] cells instead"
    }

    # Map and prove each design
    variable ::roleak::mapping::designs
    set results {}
    foreach top $designs {
        set counts [roleak::mapping::design $folder $top $target $library]
        puts "mapping $corner: $top mapped to [roleak::mapping::total $counts] cells of\
            [file tail $target] and proved equal to its source"
        lappend results $top $counts
    }
    set report [file join $::roleak::report::reports mapping_$corner.md]
    roleak::mapping::report $report $corner $target $results [expr {[llength $missing] ? $reason : ""}]
    puts "mapping $corner: wrote $report"
}
