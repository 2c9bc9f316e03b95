# Roleak package

package require Tcl 8.6

namespace eval roleak {
    variable home [file dirname [file dirname [file normalize [info script]]]]
    variable cache
    array set cache {}

    # Last line of every deck's output, so a cut-off session shows
    variable end roleak-end
}

# Raise a flow error
proc roleak::fail {message} {
    return -code error -errorcode {ROLEAK} $message
}

proc roleak::home {} {
    variable home
    return $home
}

# Resolve a path under build/, which ROLEAK_BUILD may move
proc roleak::build {args} {
    if {[info exists ::env(ROLEAK_BUILD)] && $::env(ROLEAK_BUILD) ne ""} {
        set top $::env(ROLEAK_BUILD)
    } else {
        set top [file join [home] build]
    }
    return [file join $top {*}$args]
}

# Load a cell view and the header written by `roleak views`
proc roleak::view {corner cell} {
    set path [build views $corner $cell.dict]
    if {![file exists $path]} {
        fail "$path is missing: run roleak views first"
    }
    return [load_record $path]
}

proc roleak::header {corner} {
    set path [build views $corner header.dict]
    if {![file exists $path]} {
        fail "$path is missing: run roleak views first"
    }
    return [load_record $path]
}

# Record of a cell: the layout netlist's under meas/CORNER, the kit's under meas/CORNER/kit
proc roleak::record_path {kind corner cell {netlist layout}} {
    set extension [dict get {leakage leak capacitance cap} $kind]
    if {$netlist eq "kit"} {
        return [build meas $corner kit $cell.$extension]
    }
    return [build meas $corner $cell.$extension]
}

# Parameter files of the points at a corner
proc roleak::points_folder {corner} {
    return [build points $corner]
}

# Records of the statistical stages
proc roleak::screening_record_path {corner} {
    return [build points $corner screening.dict]
}

proc roleak::hybrid_record_path {corner} {
    return [build hybrid $corner models.dict]
}

proc roleak::montecarlo_record_path {corner} {
    return [build montecarlo $corner montecarlo.dict]
}

proc roleak::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write through a temporary file so a stage never leaves half a file
proc roleak::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
    return $path
}

# Read a key and value file whose comment lines are dropped
proc roleak::read_settings {path} {
    set kept {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*#} $line]} {
            continue
        }
        lappend kept $line
    }
    if {[catch {dict size [join $kept \n]} message]} {
        fail "$path: not a key and value list ($message)"
    }
    return [join $kept \n]
}

# Look up one of the specification's limits
proc roleak::limit {key} {
    variable cache
    if {![info exists cache(limits)]} {
        set cache(limits) [read_settings [file join [home] config limits.tcl]]
    }
    if {![dict exists $cache(limits) $key]} {
        fail "config/limits.tcl has no limit $key"
    }
    return [dict get $cache(limits) $key]
}

# Look up the default run settings
proc roleak::setting {key} {
    variable cache
    if {![info exists cache(settings)]} {
        set cache(settings) [read_settings [file join [home] config cells.tcl]]
    }
    if {![dict exists $cache(settings) $key]} {
        fail "config/cells.tcl has no setting $key"
    }
    return [dict get $cache(settings) $key]
}

# Split a corner name such as tt_025C_1v80 or ss_n40C_1v60
proc roleak::corner {name} {
    if {![regexp {^([a-z]{2})_(n?)([0-9]+)C_([0-9]+)v([0-9]+)$} $name -> process minus temperature volts decimals]} {
        fail "corner $name is not of the form tt_025C_1v80"
    }
    set temperature [scan $temperature %d]
    if {$minus eq "n"} {
        set temperature [expr {-$temperature}]
    }
    return [dict create name $name process $process temperature $temperature \
                vdd [expr {double("$volts.$decimals")}]]
}

# Save and load a stage's record as a Tcl dict
proc roleak::save_record {path record} {
    set lines [list "# Written by Roleak; do not edit"]
    dict for {key value} $record {
        lappend lines [list $key $value]
    }
    write_file $path [join $lines \n]\n
}

proc roleak::load_record {path} {
    set text [read_file $path]
    set kept {}
    foreach line [split $text \n] {
        if {[string match "#*" $line]} {
            continue
        }
        lappend kept $line
    }
    set record [join $kept \n]
    if {[catch {dict size $record}]} {
        fail "$path: garbled record"
    }
    return $record
}

# Value of largest magnitude, with its sign; of equal magnitudes the first
proc roleak::largest {values} {
    set largest 0.0
    foreach value $values {
        if {abs($value) > abs($largest)} {
            set largest $value
        }
    }
    return $largest
}

# Run a stage's work on one cell, keeping the reason if it cannot be done
#
# The reason lands in the named dict under the cell. A flow error gives its
# message, and any other error its message marked as internal, so that one odd
# cell never stops the others.
proc roleak::attempt {refusedName cell script} {
    upvar 1 $refusedName refused
    set code [catch {uplevel 1 $script} message options]
    if {$code == 1} {
        if {[dict get $options -errorcode] ne "ROLEAK"} {
            set message "internal error: $message"
        }
        dict set refused $cell $message
        return 0
    }
    if {$code != 0} {
        return -options $options $message
    }
    return 1
}

# Report a stage's refused cells and fail with the counts if there are any
proc roleak::settle {stage corner cells refused} {
    if {![dict size $refused]} {
        return
    }
    dict for {cell reason} $refused {
        puts "$stage $corner: refused $cell: [join [split $reason \n] "\n    "]"
    }
    fail [format "%s %s: %d of %d cells done, %d refused" $stage $corner \
              [expr {[llength $cells] - [dict size $refused]}] [llength $cells] [dict size $refused]]
}

# Load the stages
apply {{folder} {
    foreach part {logic lib kit views netlists models deck runner cost report pending measure mechanism leakage
                  capacitance compare histogram liberty merge readback units paths mapping params points screening
                  rsm hybrid table rules hard_points montecarlo moments library_qa cli} {
        set path [file join $folder $part.tcl]
        if {![file exists $path]} {
            roleak::fail "the roleak package has no $part.tcl in $folder"
        }
        uplevel #0 [list source $path]
    }
}} [file dirname [file normalize [info script]]]

package provide roleak 0.1
