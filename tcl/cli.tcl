# Command line dispatch

namespace eval roleak::cli {
    # Commands that take the whole library when no cell is named
    variable whole {library-qa cost}

    # Commands that take every corner at once
    variable once {cost}
}
namespace eval roleak::cmd {}

# Parse "COMMAND ?-corner NAME? ?CELL ...?" and run the stage
proc roleak::cli::main {argv} {
    if {[llength $argv] == 0 || [lindex $argv 0] in {help -h --help}} {
        puts [usage]
        return
    }
    set command [lindex $argv 0]
    set rest [lrange $argv 1 end]
    set corners [roleak::setting corners]
    set cells {}
    while {[llength $rest]} {
        set rest [lassign $rest word]
        switch -- $word {
            -corner {
                if {![llength $rest]} {
                    roleak::fail "-corner needs a name"
                }
                set rest [lassign $rest corner]
                set corners [list $corner]
            }
            default {
                if {[string match -* $word]} {
                    roleak::fail "unknown option $word"
                }
                lappend cells $word
            }
        }
    }
    variable whole
    if {![llength $cells] && $command ni $whole} {
        set cells [roleak::setting cells]
    }
    if {[info commands ::roleak::cmd::$command] eq ""} {
        roleak::fail "unknown command $command\n[usage]"
    }
    variable once
    if {$command in $once} {
        ::roleak::cmd::$command $corners $cells
        return
    }

    # Book each corner's sessions to the stage, also when it fails
    foreach corner $corners {
        roleak::corner $corner
        roleak::cost::begin $command $corner $cells
        set status complete
        try {
            ::roleak::cmd::$command $corner $cells
        } on error {message options} {
            set status failed
            return -options $options $message
        } finally {
            roleak::cost::finish $status
        }
    }
}

proc roleak::cli::usage {} {
    set commands [lsort [lmap name [info commands ::roleak::cmd::*] {namespace tail $name}]]
    return "usage: roleak COMMAND ?-corner NAME? ?CELL ...?\ncommands: [join $commands {, }]"
}
