# Package structure

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [scratch structure]
set arrow " \u2192 "

# Reading the package

proc structure_read {folder} {
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }
    set paths {}
    foreach path [lsort [glob -nocomplain -types f -directory $folder *.tcl]] {
        if {[file tail $path] ne "pkgIndex.tcl"} {
            lappend paths $path
        }
    }
    if {![llength $paths]} {
        error "$folder holds no .tcl file"
    }

    # Drop comment lines, which often name procs of other files
    set code [dict create]
    foreach path $paths {
        set kept {}
        foreach line [split [roleak::read_file $path] \n] {
            if {![regexp {^\s*#} $line]} {
                lappend kept $line
            }
        }
        dict set code [file tail $path] [join $kept \n]
    }

    # Refuse procs and namespaces that the reading cannot follow
    dict for {file text} $code {
        foreach line [split $text \n] {
            foreach {- name} [regexp -all -inline {(?:^|[;\[\{])\s*proc\s+(\S+)} $line] {
                if {![regexp {^(?:::)?roleak::} $name]} {
                    error "$file defines proc $name without its roleak:: namespace"
                }
            }
            if {[regexp {roleak::\$} $line]} {
                error "$file computes a namespace name: [string trim $line]"
            }
        }
    }

    # Find the procs, commands and namespace variables of each file
    set procs [dict create]
    set commands [dict create]
    set declared [dict create]
    set toplevel [dict create]
    dict for {file text} $code {
        foreach {- name} [regexp -all -inline -line {^\s*proc\s+(?:::)?roleak::(\S+)} $text] {
            set parts [split [string map {:: :} $name] :]
            if {[llength $parts] == 1} {
                dict lappend procs roleak $file
                dict set toplevel $name 1
            } elseif {[lindex $parts 0] eq "cmd"} {
                dict lappend commands [join [lrange $parts 1 end] ::] $file
            } else {
                dict lappend procs roleak::[lindex $parts 0] $file
            }
        }

        # Read the variables that each namespace eval declares
        set lines [split $text \n]
        for {set index 0} {$index < [llength $lines]} {incr index} {
            if {![regexp {^\s*namespace\s+eval\s+(?:::)?(roleak(?:::\w+)?)\s+(.*)$} [lindex $lines $index] -> space body]} {
                continue
            }
            while {![info complete $body] && $index + 1 < [llength $lines]} {
                incr index
                append body \n [lindex $lines $index]
            }
            set names [regexp -all -inline -line {(?:^|\{|;)\s*variable\s+([\w:]+)} $body]
            if {[llength $names]} {
                dict lappend declared $space $file
            }
            if {$space eq "roleak"} {
                foreach {- name} $names {
                    dict set toplevel $name 1
                }
            }
        }
    }

    # Give each namespace to the one file that defines procs in it
    set owners [dict create]
    dict for {space files} $procs {
        set files [lsort -unique $files]
        if {[llength $files] > 1} {
            error "$space has procs in [join $files {, }]"
        }
        dict set owners $space [lindex $files 0]
    }
    dict for {name files} $commands {
        set files [lsort -unique $files]
        if {[llength $files] > 1} {
            error "roleak::cmd::$name is defined in [join $files {, }]"
        }
        dict set commands $name [lindex $files 0]
    }

    # Give a namespace without procs to the one file that declares its variables
    dict for {space files} $declared {
        set files [lsort -unique $files]
        if {$space ne "roleak::cmd" && ![dict exists $owners $space] && [llength $files] == 1} {
            dict set owners $space [lindex $files 0]
        }
    }

    # Resolve every reference to the files it reaches
    set map [dict create]
    set references {}
    set pattern {(?:^|[^\w:])(?:::)?roleak::(\w+)(::([\w-]*))?}
    dict for {file text} $code {
        set callees {}
        foreach {- first tail name} [regexp -all -inline $pattern $text] {
            if {$tail eq ""} {
                set space roleak
                set name $first
                if {![dict exists $toplevel $name]} {
                    continue
                }
            } else {
                set space roleak::$first
            }
            if {$space eq "roleak::cmd"} {
                # A computed command name can reach any command, so count it as a call to every file that holds one.
                if {$name eq ""} {
                    set targets [lsort -unique [dict values $commands]]
                } elseif {[dict exists $commands $name]} {
                    set targets [list [dict get $commands $name]]
                } else {
                    continue
                }
            } elseif {[dict exists $owners $space]} {
                set targets [list [dict get $owners $space]]
            } else {
                continue
            }
            foreach target $targets {
                if {$target ne $file} {
                    lappend callees $target
                    lappend references [list $file ${space}::$name $target]
                }
            }
        }
        dict set map $file [lsort -unique $callees]
    }
    return [dict create map $map commands $commands references [lsort -unique $references]]
}

# Checks

proc structure_reach {map from} {
    set seen [dict create $from {}]
    set queue [list $from]
    while {[llength $queue]} {
        set queue [lassign $queue file]
        foreach callee [dict get $map $file] {
            if {![dict exists $seen $callee]} {
                dict set seen $callee $file
                lappend queue $callee
            }
        }
    }
    return $seen
}

proc structure_path {map from to} {
    set seen [structure_reach $map $from]
    if {![dict exists $seen $to]} {
        return {}
    }
    set path [list $to]
    while {[lindex $path 0] ne $from} {
        set path [linsert $path 0 [dict get $seen [lindex $path 0]]]
    }
    return $path
}

# Name each loop, then enough of its shortest cycles to cover every call inside it
proc structure_cycles {map} {
    set loops [dict create]
    dict for {file -} $map {
        set loop {}
        foreach other [dict keys [structure_reach $map $file]] {
            if {[dict exists [structure_reach $map $other] $file]} {
                lappend loop $other
            }
        }
        if {[llength $loop] > 1} {
            dict set loops [lsort $loop] {}
        }
    }

    set covered [dict create]
    set problems {}
    foreach loop [dict keys $loops] {
        lappend problems "loop through [join $loop {, }]"
        foreach caller $loop {
            foreach callee [dict get $map $caller] {
                if {$callee ni $loop || [dict exists $covered $caller $callee]} {
                    continue
                }
                set cycle [linsert [structure_path $map $callee $caller] 0 $caller]
                foreach from [lrange $cycle 0 end-1] to [lrange $cycle 1 end] {
                    dict set covered $from $to 1
                }
                lappend problems "cycle: [join $cycle $::arrow]"
            }
        }
    }
    return $problems
}

proc structure_private {reading} {
    set problems {}
    foreach reference [dict get $reading references] {
        lassign $reference file name target
        if {[string match {[A-Z]*} [namespace tail $name]]} {
            lappend problems "$file calls $name, private to $target"
        }
    }
    return [lsort -unique $problems]
}

proc structure_misplaced {reading} {
    set problems {}
    dict for {name file} [dict get $reading commands] {
        set expected [string map {- _} $name].tcl
        if {$file ne $expected} {
            lappend problems "roleak::cmd::$name stands in $file, not $expected"
        }
    }
    return [lsort $problems]
}

proc structure_check {folder} {
    set reading [structure_read $folder]
    set problems [concat [structure_cycles [dict get $reading map]] \
                      [structure_private $reading] [structure_misplaced $reading]]
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return [dict get $reading map]
}

# Hand-built trees

proc write_tree {name files} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    dict for {file text} $files {
        roleak::write_file [file join $folder $file] $text
    }
    return $folder
}

proc clean_tree {} {
    dict create pkgIndex.tcl {
package ifneeded roleak 0.1 [list source [file join $dir roleak.tcl]]
} roleak.tcl {
namespace eval roleak {
    variable home .
}

proc roleak::fail {message} {
    return -code error $message
}
} a.tcl {
namespace eval roleak::a {
    variable limit 4
}

proc roleak::a::clip {value} {
    if {$value < 0} {
        roleak::fail "negative value $value"
    }
    return [expr {min($value, [roleak::a::Scale $roleak::a::limit])}]
}

proc roleak::a::Scale {value} {
    return [expr {2 * $value}]
}
} b.tcl {
namespace eval roleak::b {}

proc roleak::b::sum {values} {
    set total 0
    foreach value $values {
        set total [expr {$total + [roleak::a::clip $value]}]
    }
    return $total
}
} run_all.tcl {
namespace eval roleak::cmd {}

proc roleak::cmd::run-all {corner cells} {
    puts "$corner: [roleak::b::sum $cells] of [roleak::a::clip [llength $cells]]"
}
}
}

set clean_map {a.tcl roleak.tcl b.tcl a.tcl roleak.tcl {} run_all.tcl {a.tcl b.tcl}}

# Small trees

test structure-clean {a clean tree passes with the calls it makes} -body {
    structure_check [write_tree clean [clean_tree]]
} -result $clean_map

test structure-call-back {a file that calls back into its caller fails} -body {
    set files [clean_tree]
    dict append files a.tcl {
proc roleak::a::total {values} {
    return [roleak::b::sum $values]
}
}
    structure_check [write_tree call-back $files]
} -returnCodes error -result "loop through a.tcl, b.tcl\ncycle: a.tcl${arrow}b.tcl${arrow}a.tcl"

test structure-three {a cycle of three files fails and names all three} -body {
    structure_check [write_tree three {
        p.tcl {proc roleak::p::first {} { roleak::q::second }}
        q.tcl {proc roleak::q::second {} { roleak::r::third }}
        r.tcl {proc roleak::r::third {} { roleak::p::first }}
    }]
} -returnCodes error -result "loop through p.tcl, q.tcl, r.tcl\ncycle: p.tcl${arrow}q.tcl${arrow}r.tcl${arrow}p.tcl"

test structure-private-other {a capitalised proc called from another file fails} -body {
    set files [clean_tree]
    dict append files b.tcl {
proc roleak::b::double {value} {
    return [roleak::a::Scale $value]
}
}
    structure_check [write_tree private-other $files]
} -returnCodes error -result {b.tcl calls roleak::a::Scale, private to a.tcl}

test structure-private-own {a capitalised proc called from its own file passes} -body {
    structure_private [structure_read [write_tree private-own [clean_tree]]]
} -result {}

test structure-comment {a reference in a comment does not count} -body {
    set files [clean_tree]
    dict append files a.tcl {
# Callers such as roleak::b::sum and roleak::cmd::run-all pass a list
proc roleak::a::head {values} {
        # Unlike roleak::b::sum this keeps the first value only
    return [lindex $values 0]
}
}
    structure_check [write_tree comment $files]
} -result $clean_map

test structure-variable {a namespace variable counts as a call to the file that declares it} -body {
    structure_check [write_tree variable {
        a.tcl {namespace eval roleak::a {
    variable limit 5
}
}
        b.tcl {proc roleak::b::within {value} {
    expr {$value < $::roleak::a::limit}
}
}
    }]
} -result {a.tcl {} b.tcl a.tcl}

test structure-dynamic {a computed proc name counts as a call to its namespace} -body {
    structure_check [write_tree dynamic {
        a.tcl {proc roleak::a::power {kind value} {
    return [roleak::b::$kind $value]
}
}
        b.tcl {proc roleak::b::square {value} { expr {$value ** 2} }
proc roleak::b::cube {value} { expr {$value ** 3} }
}
    }]
} -result {a.tcl b.tcl b.tcl {}}

test structure-split {a namespace whose procs stand in two files fails} -body {
    set files [clean_tree]
    dict set files c.tcl {
    proc ::roleak::a::extra {} {
    return 1
}
}
    structure_check [write_tree split $files]
} -returnCodes error -result {roleak::a has procs in a.tcl, c.tcl}

test structure-command {a command outside the file of its name fails} -body {
    set files [clean_tree]
    dict append files a.tcl {
proc roleak::cmd::clip {corner cells} {
    puts [roleak::a::clip [llength $cells]]
}
}
    structure_check [write_tree command $files]
} -returnCodes error -result {roleak::cmd::clip stands in a.tcl, not clip.tcl}

test structure-missing {a missing folder fails} -body {
    structure_check [file join $scratch missing]
} -returnCodes error -result "no folder [file join $scratch missing]"

test structure-empty {a folder without a .tcl file fails} -body {
    structure_check [write_tree empty {}]
} -returnCodes error -result "[file join $scratch empty] holds no .tcl file"

# The package itself

test structure-package-calls {the package's calls run one way} -body {
    set reading [structure_read [file join $home tcl]]
    puts "calls between the files of tcl/:"
    dict for {file callees} [dict get $reading map] {
        puts "  $file: [expr {[llength $callees] ? [join $callees {, }] : {none}}]"
    }

    # Print the cycles here, because tcltest escapes the arrow in a failed result
    set problems [structure_cycles [dict get $reading map]]
    foreach line [lsearch -all -inline $problems "cycle: *"] {
        puts "  $line"
    }
    join [lsearch -all -inline $problems "loop through *"] \n
} -result {}

test structure-package-private {no file calls a capitalised proc of another} -body {
    join [structure_private [structure_read [file join $home tcl]]] \n
} -result {}

test structure-package-commands {every command stands in the file of its name} -body {
    join [structure_misplaced [structure_read [file join $home tcl]]] \n
} -result {}

# The loader

test structure-loader {loading fails when a listed stage file is missing} -setup {
    set copy [file join $scratch loader tcl]
    file mkdir [file dirname $copy]
    file copy [file join $home tcl] $copy
    file delete [file join $copy logic.tcl]
    set child [interp create]
} -body {
    $child eval [list source [file join $copy roleak.tcl]]
} -cleanup {
    interp delete $child
} -returnCodes error -match glob -result {*logic.tcl*}

test structure-relative {a proc defined by a relative name inside namespace eval fails} -body {
    set files [clean_tree]
    dict append files b.tcl {
namespace eval roleak::b {
    proc twice {value} { return [roleak::a::clip [expr {2 * $value}]] }
}
}
    structure_check [write_tree relative $files]
} -returnCodes error -result {b.tcl defines proc twice without its roleak:: namespace}

test structure-one-line {a proc after a semicolon is read like any other} -body {
    set files [clean_tree]
    dict append files b.tcl {
namespace eval roleak::b {}; proc clip_all {values} { lmap value $values {roleak::a::clip $value} }
}
    structure_check [write_tree one-line $files]
} -returnCodes error -result {b.tcl defines proc clip_all without its roleak:: namespace}

test structure-computed-space {a computed namespace name fails} -body {
    set files [clean_tree]
    dict append files b.tcl {
proc roleak::b::any {kind value} {
    return [roleak::${kind}::clip $value]
}
}
    structure_check [write_tree computed-space $files]
} -returnCodes error -match glob -result {b.tcl computes a namespace name: return *}

# Every package name that the scripts outside tcl/ use
proc script_names {home} {
    set paths [concat [list [file join $home bin roleak]] [glob -nocomplain -directory [file join $home bench] *.tcl] \
                   [glob -nocomplain -directory [file join $home tests cases] *.tcl] \
                   [glob -nocomplain -directory [file join $home tests cases] */*.tcl]]
    set found {}
    foreach path $paths {
        foreach line [split [roleak::read_file $path] \n] {
            if {[regexp {^\s*#} $line]} {
                continue
            }
            foreach {name space tail} [regexp -all -inline {roleak::(\w+)::([\w-]+)} $line] {
                lappend found [list [file tail $path] $name $tail]
            }
        }
    }
    return [lsort -unique $found]
}

test structure-scripts {the scripts outside tcl/ call only public procs and variables that the package has} -body {
    set wrong {}
    foreach entry [script_names $home] {
        lassign $entry file name tail
        if {[string is upper [string index $tail 0]]} {
            lappend wrong "$file calls $name, which is private"
        } elseif {[info commands ::$name] eq "" && ![info exists ::$name]} {
            lappend wrong "$file calls $name, which the package does not have"
        }
    }
    set wrong
} -result {}

cleanupTests
