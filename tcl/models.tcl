# Run-time model file

package require sha256

namespace eval roleak::models {}
namespace eval roleak::cmd {}

# Locate the kit's combined model library
proc roleak::models::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        roleak::fail "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) [roleak::setting pdk] libs.tech combined sky130.lib.spice]
}

proc roleak::models::path {corner} {
    return [roleak::build models $corner.spice]
}

# Name a kit file by its place under PDK_ROOT
proc roleak::models::label {path} {
    set root [file normalize $::env(PDK_ROOT)]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Join continuation lines so each statement is one element
proc roleak::models::statements {text} {
    set statements {}
    foreach line [split $text \n] {
        if {[string match +* [string trimleft $line]] && [llength $statements]} {
            lset statements end "[lindex $statements end]\n$line"
        } else {
            lappend statements $line
        }
    }
    return $statements
}

# Read one .lib section: its .param lines and include paths
proc roleak::models::section {library name} {
    set inside 0
    set found 0
    set params {}
    set includes {}
    set folder [file dirname $library]
    foreach line [split [roleak::read_file $library] \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name} {
                set inside 1
                set found 1
            }
            continue
        }
        switch -- $keyword {
            .endl {
                set inside 0
            }
            .param {
                lappend params $line
            }
            .include - .inc {
                lappend includes [file normalize [file join $folder [string trim [lindex $words 1] {"'}]]]
            }
        }
    }
    if {!$found} {
        roleak::fail "[label $library]: no .lib section $name"
    }
    return [dict create params $params includes $includes]
}

# List a file and everything it includes, depth first
proc roleak::models::walk {path {seen {}}} {
    if {$path in $seen} {
        return $seen
    }
    lappend seen $path
    set folder [file dirname $path]
    foreach line [split [roleak::read_file $path] \n] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+(\S+)} $line -> target]} {
            set seen [walk [file normalize [file join $folder [string trim $target {"'}]]] $seen]
        }
    }
    return $seen
}

# Cut the text of one .subckt block out of a file
proc roleak::models::block {text device} {
    set lines [split $text \n]
    set start -1
    set index 0
    foreach line $lines {
        if {$start < 0} {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && $name eq $device} {
                set start $index
            }
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            return [join [lrange $lines $start $index] \n]
        }
        incr index
    }
    return ""
}

# Top-level .param statements of a file, outside every .subckt block
proc roleak::models::globals {text} {
    set kept {}
    set inside 0
    foreach statement [statements $text] {
        set keyword [string tolower [lindex [regexp -all -inline {\S+} $statement] 0]]
        switch -- $keyword {
            .subckt { set inside 1 }
            .ends   { set inside 0 }
            .param {
                if {!$inside} {
                    lappend kept $statement
                }
            }
        }
    }
    return $kept
}

# Find where each device is defined among the files of a section
proc roleak::models::sources {files devices} {
    set found {}
    foreach path $files {
        set text [roleak::read_file $path]
        foreach {-> name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
            if {$name in $devices && ![dict exists $found $name]} {
                dict set found $name $path
            }
        }
    }
    return $found
}

# Write the run-time model file for a corner and the devices of its cells
#
# A cell whose view is missing or whose device the kit does not define is
# refused; the answer is the dict of refused cells and their reasons.
proc roleak::models::write {corner cells} {
    set process [dict get [roleak::corner $corner] process]
    set library [library]
    set section [section $library $process]

    # Collect the devices of the listed cells
    set refused {}
    set owned {}
    foreach cell $cells {
        roleak::attempt refused $cell {
            dict set owned $cell [dict get [roleak::view $corner $cell] devices]
        }
    }
    set devices [lsort -unique [concat {*}[dict values $owned]]]

    # Split the section into parameter files and model files
    set parameters {}
    set files {}
    foreach path [dict get $section includes] {
        set tail [file tail $path]
        if {[string match parameters_*.spice $tail] || $tail eq "models_global.spice"} {
            lappend parameters $path
        } else {
            set files [walk $path $files]
        }
    }

    # Refuse the cells of a device that the section's files do not define
    set found [sources $files $devices]
    dict for {cell own} $owned {
        set missing [lmap device $own {
            if {[dict exists $found $device]} { continue }
            set device
        }]
        if {[llength $missing]} {
            dict set refused $cell "the kit defines no device [join $missing {, }] in section $process"
        }
    }
    set devices [lsort [dict keys $found]]

    # Copy the section parameters and parameter files
    set parts [list "* Roleak run-time models for $corner" \
                   "* section $process of [label $library]" \
                   "* devices [join $devices { }]" "" \
                   {*}[dict get $section params] ""]
    foreach path $parameters {
        lappend parts "* [label $path]" [string trimright [roleak::read_file $path]] ""
    }

    # Copy each device, with its whole file when the file is its own
    set copied {}
    dict for {device source} $found {
        if {[string match ${device}__* [file tail $source]] || [string match $device.* [file tail $source]]} {
            foreach path $files {
                set tail [file tail $path]
                if {($path eq $source || [string match ${device}__* $tail]) && $path ni $copied} {
                    lappend copied $path
                    lappend parts "* [label $path]" [string trimright [roleak::read_file $path]] ""
                }
            }
        } else {

            # Take the file's own parameters along, which its blocks may use (tc1rsgpu)
            set text [roleak::read_file $source]
            if {$source ni $copied} {
                lappend copied $source
                set params [globals $text]
                if {[llength $params]} {
                    lappend parts "* [label $source]: parameters" {*}$params ""
                }
            }
            lappend parts "* [label $source]: $device" [block $text $device] ""
        }
    }

    roleak::write_file [path $corner] [join $parts \n]
    return $refused
}

# Name the subckts that a model file defines
proc roleak::models::defined {path} {
    set names {}
    foreach {-> name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} [roleak::read_file $path]] {
        lappend names $name
    }
    return [lsort -unique $names]
}

proc roleak::cmd::models {corner cells} {
    set refused [roleak::models::write $corner $cells]
    set path [roleak::models::path $corner]
    puts "models $corner: [file size $path] bytes, [llength [roleak::models::defined $path]] subckts in $path"
    roleak::settle models $corner $cells $refused
}

# Text of a model file, read again only when its size or time changes
proc roleak::models::Text {path} {
    variable texts
    if {![file exists $path]} {
        roleak::fail "$path is missing: run roleak models first"
    }
    set stamp [list $path [file size $path] [file mtime $path]]
    if {![info exists texts] || [lindex $texts 0] ne $stamp} {
        set texts [list $stamp [roleak::read_file $path]]
    }
    return [lindex $texts 1]
}

# Name the BSIM4 instance inside each device subckt of a model file
#
# The mechanism split reads a device's operating-point currents as
# @m.xcell.xN.INSTANCE[name], so each device subckt must hold exactly one M
# line. The answer maps each device to its instance name in lower case, as
# ngspice spells it.
proc roleak::models::instances {path devices} {
    set text [Text $path]
    set names {}
    foreach device $devices {
        set block [block $text $device]
        if {$block eq ""} {
            roleak::fail "$path defines no subckt $device"
        }
        set found {}
        foreach statement [statements $block] {
            set word [lindex [regexp -all -inline {\S+} $statement] 0]
            if {[string match -nocase m* $word]} {
                lappend found [string tolower $word]
            }
        }
        if {[llength $found] != 1} {
            roleak::fail "$path: subckt $device holds [llength $found] M lines, not the one whose currents\
                the mechanism split reads"
        }
        dict set names $device [lindex $found 0]
    }
    return $names
}

# Tell whether a model file's cards give gate current
#
# BSIM4 models gate tunnelling only with igcmod or igbmod set; both default
# to 0. The answer is a dict of cards (the number of .model cards read) and
# modelled (the cards that set either to anything but 0).
proc roleak::models::gate_current {path} {
    set cards 0
    set modelled {}
    foreach statement [statements [Text $path]] {
        set words [regexp -all -inline {\S+} [string map {= " = " + " "} $statement]]
        if {[string tolower [lindex $words 0]] ne ".model"} {
            continue
        }
        incr cards
        foreach key {igcmod igbmod} {
            set at [lsearch -exact [string tolower $words] $key]
            if {$at < 0} {
                continue
            }
            set value [lindex $words [expr {$at + 2}]]
            if {[lindex $words [expr {$at + 1}]] ne "=" || ![string is double -strict $value]} {
                roleak::fail "$path: cannot read $key of model card [lindex $words 1]"
            }
            if {$value != 0} {
                lappend modelled [lindex $words 1]
            }
        }
    }
    if {!$cards} {
        roleak::fail "$path holds no .model card"
    }
    return [dict create cards $cards modelled [lsort -unique $modelled]]
}

# Split a run-time model file into its parameter part and its device part
#
# Each copied file begins with a label line "* sky130A/...". The parameter
# files and models_global.spice form the parameter part, the rest the devices.
proc roleak::models::split_models {text label} {
    set parts [dict create head {} params {} devices {}]
    set where head
    foreach line [split $text \n] {
        if {[regexp {^\* (\S+/\S+\.spice)(:.*)?$} $line -> path]} {
            set tail [file tail $path]
            set where [expr {[string match parameters_*.spice $tail] || $tail eq "models_global.spice" ? "params" : "devices"}]
        }
        dict lappend parts $where $line
    }
    if {![llength [dict get $parts params]] || ![llength [dict get $parts devices]]} {
        roleak::fail "$label: cannot find both the parameter files and the devices"
    }
    return [dict create params [join [concat [dict get $parts head] [dict get $parts params]] \n]\n \
                devices [join [dict get $parts devices] \n]\n]
}

# Find the one defining line of a name: a list of {index value}
proc roleak::models::defining {params name} {
    set found {}
    set index 0
    foreach line [split $params \n] {
        if {[regexp "^\\s*(?:\\.param|\\+)\\s*$name\\s*=\\s*(.*?)\\s*$" $line -> value]} {
            lappend found [list $index $value]
        }
        incr index
    }
    if {[llength $found] != 1} {
        roleak::fail "$name has [llength $found] defining lines in the run-time parameter files, not one"
    }
    return $found
}

# Write a parameter part with the point's values in the defining lines
proc roleak::models::substitute {params point} {
    set lines [split $params \n]
    dict for {name value} $point {
        if {![string is double -strict $value]} {
            roleak::fail "$name: point value \"$value\" is not a number"
        }
        lassign [lindex [defining $params $name] 0] index
        set line [lindex $lines $index]
        regexp {^(\s*(?:\.param|\+)\s*)} $line -> lead
        lset lines $index "$lead$name = [format %.12g $value]"
    }
    return [join $lines \n]
}

# Write the files of one parameter point: its parameter part and the shared devices
#
# The point is a dict of name and value; the answer is the pair of files.
proc roleak::models::point_files {corner point} {
    variable ::roleak::cache
    set path [path $corner]
    if {![file exists $path]} {
        roleak::fail "$path is missing: run roleak models first"
    }

    # Split the model file again whenever it or the build folder changes
    set key points,[file normalize $path],[file size $path],[file mtime $path]
    set folder [roleak::points_folder $corner]
    set devices [file join $folder devices.spice]
    if {![info exists cache($key)]} {
        set cache($key) [split_models [roleak::read_file $path] $path]
        if {![file exists $devices] || [roleak::read_file $devices] ne [dict get $cache($key) devices]} {
            roleak::write_file $devices [dict get $cache($key) devices]
        }
    } elseif {![file exists $devices]} {
        roleak::write_file $devices [dict get $cache($key) devices]
    }
    set parts $cache($key)
    set text [substitute [dict get $parts params] $point]
    set name [string range [sha2::sha256 -hex [lsort -stride 2 $point]] 0 15]
    set params [file join $folder params_$name.spice]
    if {![file exists $params] || [roleak::read_file $params] ne $text} {
        roleak::write_file $params $text
    }
    return [list params.spice $params devices.spice $devices]
}
