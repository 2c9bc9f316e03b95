# Netlist with layout junction geometry

namespace eval roleak::netlists {
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable geometry {ad as pd ps}
}
namespace eval roleak::cmd {}

proc roleak::netlists::path {cell} {
    return [roleak::build netlists $cell.spice]
}

# Text of a cell's netlist for the decks; the layout one unless kit is asked for
proc roleak::netlists::text {cell {netlist layout}} {
    switch -- $netlist {
        kit {
            return [dict get [roleak::kit::subckt $cell] text]
        }
        layout {
            set path [path $cell]
            if {![file exists $path]} {
                roleak::fail "$path is missing: run roleak netlists first"
            }
            return [roleak::read_file $path]
        }
    }
    roleak::fail "netlist must be layout or kit, not $netlist"
}

# Read a SPICE number with its scale suffix (1e+06u, 0.65, 150n)
proc roleak::netlists::number {text} {
    variable suffixes
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])[a-z]*$} $text -> value suffix]} {
        return [expr {$value * [dict get $suffixes [string tolower $suffix]]}]
    }
    return ""
}

# Read the device lines of one subckt's text
#
# Each device is a dict of name, model, drain, gate, source, bulk, the
# numeric parameters and line (its line number in the text). A two-terminal
# device, the poly resistor of conb_1, has its ends as drain and source and
# no gate or bulk.
proc roleak::netlists::devices {text label} {
    set devices {}
    set resistors {}
    set lines [split $text \n]
    set count [llength $lines]
    set inside 0
    for {set number 0} {$number < $count} {incr number} {
        set first [expr {$number + 1}]
        set line [lindex $lines $number]
        while {$number + 1 < $count && [string index [lindex $lines [expr {$number + 1}]] 0] eq "+"} {
            incr number
            append line " " [string range [lindex $lines $number] 1 end]
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside 1
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || $head eq "" || [string index $head 0] in {* $ .}} {
            continue
        }
        if {[string index $head 0] eq "r" && [llength $words] >= 3} {
            lappend resistors [list [lindex $words 0] [lindex $words 1] [lindex $words 2] $first]
            continue
        }
        if {[string index $head 0] ne "x"} {
            roleak::fail "$label:$first: element [lindex $words 0] is not a device subckt instance"
        }
        set nodes {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> name value]} {
                set value [number $value]
                if {$value eq ""} {
                    roleak::fail "$label:$first: cannot read \"$word\" of [lindex $words 0]"
                }
                dict set parameters [string tolower $name] $value
            } elseif {[dict size $parameters]} {
                roleak::fail "$label:$first: \"$word\" follows the parameters of [lindex $words 0]"
            } else {
                lappend nodes $word
            }
        }
        if {[llength $nodes] ni {3 5} || ![dict exists $parameters w] || ![dict exists $parameters l]} {
            roleak::fail "$label:$first: cannot read device line \"[string trim $line]\""
        }
        if {[llength $nodes] == 3} {
            lassign $nodes drain source model
            set gate ""
            set bulk ""
        } else {
            lassign $nodes drain gate source bulk model
        }
        lappend devices [dict create name [lindex $words 0] model $model drain $drain gate $gate \
                             source $source bulk $bulk parameters $parameters line $first]
    }

    # Drop the metal resistors that magic writes for a probe pad (probe_p_8,
    # probec_p_8), which have both ends on one net or one end on nothing else,
    # so they carry no current
    set used {}
    foreach device $devices {
        foreach terminal {drain gate source bulk} {
            dict incr used [dict get $device $terminal]
        }
    }
    foreach resistor $resistors {
        lassign $resistor name one other line
        if {$one ne $other && [dict exists $used $one] && [dict exists $used $other]} {
            roleak::fail "$label:$line: element $name is not a device subckt instance"
        }
    }
    return $devices
}

# Pairing key: model, gate, bulk, unordered drain and source, W and L
proc roleak::netlists::key {device} {
    set ends [lsort [list [dict get $device drain] [dict get $device source]]]
    return [list [dict get $device model] [dict get $device gate] [dict get $device bulk] $ends \
                [format %.6g [dict get $device parameters w]] [format %.6g [dict get $device parameters l]]]
}

proc roleak::netlists::describe {device} {
    if {[dict get $device gate] eq ""} {
        return [format "%s (%s, ends %s and %s, w %.6g, l %.6g)" \
                    [dict get $device name] [dict get $device model] [dict get $device drain] \
                    [dict get $device source] [dict get $device parameters w] [dict get $device parameters l]]
    }
    return [format "%s (%s, drain %s, gate %s, source %s, bulk %s, w %.6g, l %.6g)" \
                [dict get $device name] [dict get $device model] [dict get $device drain] \
                [dict get $device gate] [dict get $device source] [dict get $device bulk] \
                [dict get $device parameters w] [dict get $device parameters l]]
}

# Nets of a device list, each with the devices and terminals that touch it
proc roleak::netlists::touches {devices} {
    set nets {}
    foreach device $devices {
        set size [format "%.6g %.6g" [dict get $device parameters w] [dict get $device parameters l]]
        foreach {terminal role} {drain end source end gate gate bulk bulk} {
            set net [dict get $device $terminal]
            if {$net ne ""} {
                dict lappend nets $net [list [dict get $device model] $role $size]
            }
        }
    }
    return [dict map {net uses} $nets {lsort $uses}]
}

# Give layout nets that the kit names otherwise the kit's names
#
# magic names an internal net after a layout label where one is drawn (nor4bb_4
# calls a_27_297# k). A net named on one side only is renamed when exactly one
# net of the other side touches the same devices in the same way. Ports are
# never renamed. A net that the kit splits and the layout joins finds no
# partner and stays as it is.
proc roleak::netlists::rename {kit extracted ports} {
    set kitNets [touches $kit]
    set layoutNets [touches $extracted]
    set kitOnly [lmap net [dict keys $kitNets] {
        if {[dict exists $layoutNets $net] || $net in $ports} { continue }
        set net
    }]
    set map {}
    foreach net [dict keys $layoutNets] {
        if {[dict exists $kitNets $net] || $net in $ports} {
            continue
        }
        set matches [lmap candidate $kitOnly {
            if {[dict get $kitNets $candidate] ne [dict get $layoutNets $net]} { continue }
            set candidate
        }]
        if {[llength $matches] == 1} {
            dict set map $net [lindex $matches 0]
        }
    }
    if {[llength [lsort -unique [dict values $map]]] != [dict size $map]} {
        return [list $extracted {}]
    }
    set renamed [lmap device $extracted {
        foreach terminal {drain gate source bulk} {
            set net [dict get $device $terminal]
            if {[dict exists $map $net]} {
                dict set device $terminal [dict get $map $net]
            }
        }
        set device
    }]
    return [list $renamed $map]
}

# Pair kit devices with extracted ones, one for one, and give each kit device its geometry
#
# Parallel fingers share a key, so the extracted devices of a key are taken in
# order. A pair whose drain and source are exchanged takes the geometry the
# other way round.
proc roleak::netlists::pair {cell kit extracted} {
    variable geometry
    set pool {}
    foreach device $extracted {
        if {[dict get $device gate] eq ""} {
            dict lappend pool [key $device] $device
            continue
        }
        foreach name $geometry {
            if {![dict exists $device parameters $name]} {
                roleak::fail "$cell: layout device [describe $device] has no $name"
            }
        }
        dict lappend pool [key $device] $device
    }

    set paired {}
    set problems {}
    foreach device $kit {
        set key [key $device]
        if {![dict exists $pool $key] || ![llength [dict get $pool $key]]} {
            lappend problems "$cell: kit device [describe $device] has no partner in the layout"
            continue
        }
        set partner [lindex [dict get $pool $key] 0]
        dict set pool $key [lrange [dict get $pool $key] 1 end]
        set values [dict get $partner parameters]
        if {[dict get $device gate] eq ""} {

            # A resistor pairs but takes no junction geometry
            dict set paired [dict get $device name] {}
            continue
        }
        if {[dict get $partner drain] ne [dict get $device drain]} {
            set values [dict replace $values ad [dict get $values as] as [dict get $values ad] \
                            pd [dict get $values ps] ps [dict get $values pd]]
        }
        dict set paired [dict get $device name] [dict filter $values script {name value} {
            expr {$name in $geometry}
        }]
    }
    dict for {key left} $pool {
        foreach device $left {
            lappend problems "$cell: layout device [describe $device] is left over"
        }
    }
    if {[llength $problems]} {

        # Name the nets that only one side has, which is where the two part
        set kitNets [touches $kit]
        set layoutNets [touches $extracted]
        foreach {side nets others} [list layout $layoutNets $kitNets kit $kitNets $layoutNets] {
            set only [lmap net [dict keys $nets] {
                if {[dict exists $others $net]} { continue }
                set net
            }]
            if {[llength $only]} {
                set problems [linsert $problems 0 "$cell: $side nets not in the [expr {$side eq "kit" ? "layout" : "kit"}]: [join $only {, }]"]
            }
        }
        roleak::fail [join $problems \n]
    }
    return $paired
}

# Add the paired geometry to every device line of the kit subckt
proc roleak::netlists::annotate {cell text paired} {
    variable geometry
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {[dict exists $paired $name] && [dict size [dict get $paired $name]]} {
            if {[regexp -nocase {\m(ad|as|pd|ps)=} $line]} {
                roleak::fail "$cell: kit device $name already carries junction geometry"
            }
            foreach parameter $geometry {
                append line " $parameter=[format %.6g [dict get $paired $name $parameter]]"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

# Extract a cell from its .mag view with magic in batch mode
proc roleak::netlists::extract {cell} {
    set mag [file join [roleak::kit::folder] mag $cell.mag]
    if {![file exists $mag]} {
        roleak::fail "kit layout missing: $mag"
    }
    set magic [auto_execok magic]
    if {$magic eq ""} {
        roleak::fail "magic is not on PATH, so $mag cannot be extracted"
    }
    set rcfile [file join [roleak::kit::pdk_root] libs.tech magic [roleak::setting pdk].magicrc]
    if {![file exists $rcfile]} {
        roleak::fail "magic set-up missing: $rcfile"
    }
    set folder [roleak::build netlists extract $cell]
    file delete -force $folder
    file mkdir $folder
    set output [file join $folder $cell.spice]
    set log [file join $folder magic.log]
    roleak::write_file [file join $folder extract.tcl] [join [list \
        "drc off" [list load $mag] "select top cell" [list extract path $folder] "extract all" \
        "ext2spice lvs" [list ext2spice -p $folder -o $output] "quit -noprompt"] \n]\n
    if {[catch {exec env -C $folder {*}$magic -dnull -noconsole -rcfile $rcfile extract.tcl >& $log}]
        || ![file exists $output]} {
        roleak::fail "magic did not extract $mag (log $log)"
    }
    return $output
}

# Extract, pair and write the netlist of one cell
#
# A cell built of other kit cells (macro_sparecell) keeps its own block as the
# kit has it and takes each child's netlist, which is paired with the child's
# own layout. Such a cell may hold no device of its own.
proc roleak::netlists::write {cell} {
    set netlists [roleak::kit::netlists]
    set subckt [roleak::kit::subckt $cell]
    set entry [dict get $netlists $cell]
    set children {}
    set own 0
    foreach instance [dict get $entry instances] {
        set model [lindex $instance 1]
        if {[dict exists $netlists $model]} {
            if {$model ni $children} {
                lappend children $model
            }
        } else {
            incr own
        }
    }
    if {![llength $children]} {
        set text [dict get $subckt text]
        set kit [devices $text "[roleak::kit::path spice] ($cell)"]
        set output [extract $cell]
        lassign [rename $kit [devices [roleak::read_file $output] $output] [dict get $subckt ports]] \
            extracted renamed
        set paired [pair $cell $kit $extracted]
        roleak::write_file [path $cell] [annotate $cell $text $paired]
        return [dict create path [path $cell] devices [llength $kit] renamed $renamed]
    }
    if {$own} {
        roleak::fail "$cell holds $own devices of its own beside the kit cells [join $children {, }],\
            which the netlist stage does not pair"
    }

    # Join the cell's block and its children's netlists, each subckt once
    #
    # Only the children are paired with their layouts; the wiring between them
    # is the kit's and is not checked against the cell's own layout.
    set blocks [dict create $cell [join [dict get $entry text] \n]]
    set sizes {}
    foreach child $children {
        set written [write $child]
        dict set sizes $child [dict get $written devices]
        set text [roleak::read_file [dict get $written path]]
        foreach name [roleak::models::defined [dict get $written path]] {
            if {![dict exists $blocks $name]} {
                dict set blocks $name [roleak::models::block $text $name]
            }
        }
    }
    set count 0
    foreach instance [dict get $entry instances] {
        incr count [dict get $sizes [lindex $instance 1]]
    }
    roleak::write_file [path $cell] [join [dict values $blocks] \n]\n
    return [dict create path [path $cell] devices $count renamed {} children $children]
}

# Write the netlist of every cell; answer the refused cells
proc roleak::netlists::write_all {corner cells} {
    set start [clock milliseconds]
    set refused {}
    foreach cell $cells {
        file delete [roleak::netlists::path $cell]
        roleak::attempt refused $cell {
            set written [roleak::netlists::write $cell]
            set renamed [lmap {layout kit} [dict get $written renamed] {string cat $layout " as " $kit}]
            set where [expr {[dict exists $written children]
                             ? "in its children's layouts ([join [dict get $written children] {, }])" : "with the layout"}]
            puts "netlists: $cell, [dict get $written devices] devices paired $where,\
                [expr {[llength $renamed] ? "layout nets [join $renamed {, }], " : ""}][dict get $written path]"
        }
    }
    puts [format "netlists: %d cells in %.1f s" [llength $cells] [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $refused
}

proc roleak::cmd::netlists {corner cells} {
    roleak::settle netlists $corner $cells [roleak::netlists::write_all $corner $cells]
}
