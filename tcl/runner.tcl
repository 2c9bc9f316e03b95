# Session runner and result cache

package require sha256

namespace eval roleak::runner {
    variable version ""
    variable timer ""
    variable launched 0
    variable running {}
    variable done
    variable digests
    array set digests {}
}

# Read the version line once per process
proc roleak::runner::version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice -v 2>@1} output]} {
            roleak::fail "ngspice -v failed: $output"
        }
        foreach line [split $output \n] {
            if {[regexp {ngspice-\d+} $line]} {
                set version [string trim $line "* \t"]
                break
            }
        }
        if {$version eq ""} {
            roleak::fail "ngspice -v printed no version line"
        }
    }
    return $version
}

# Find GNU time, which gives each session's CPU seconds
proc roleak::runner::timer {} {
    variable timer
    if {$timer eq ""} {
        set found [auto_execok time]
        if {$found eq "" || [catch {exec {*}$found -f %U -o /dev/null true} message]} {
            roleak::fail "GNU time is needed to count each session's CPU seconds and is not installed"
        }
        set timer [lindex $found 0]
    }
    return $timer
}

# Command prefix that runs a program under GNU time, its seconds written to path
proc roleak::runner::timed {path} {
    return [list [timer] -f "%U %S" -o $path]
}

# Hash the deck, every file it includes and the simulator version
#
# An included file enters the key through its own SHA-256, which is kept per
# path, size and time, because hashing the model file in Tcl takes a second.
proc roleak::runner::key {session} {
    set text "deck\n[roleak::read_file [dict get $session deck]]"
    foreach {name path} [dict get $session files] {
        append text "\nfile $name [digest $path]"
    }
    append text "\nversion [version]\n"
    return [sha2::sha256 -hex $text]
}

proc roleak::runner::digest {path} {
    variable digests
    set stamp [list [file normalize $path] [file size $path] [file mtime $path]]
    if {![info exists digests($stamp)]} {
        set digests($stamp) [sha2::sha256 -hex [roleak::read_file $path]]
    }
    return $digests($stamp)
}

# Worker count: ROLEAK_JOBS, else the processors this process may use.
# GNU nproc lowers its answer to OMP_NUM_THREADS, which the flow sets to 1 for
# every ngspice run, so it is asked without the OpenMP variables.
proc roleak::runner::jobs {} {
    if {[info exists ::env(ROLEAK_JOBS)] && $::env(ROLEAK_JOBS) ne ""} {
        set count $::env(ROLEAK_JOBS)
    } elseif {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]} {
        set count 1
    }
    if {![string is integer -strict $count] || $count < 1} {
        roleak::fail "ROLEAK_JOBS or nproc gave $count, not a worker count"
    }
    return $count
}

# Check a result with the session's own parser
proc roleak::runner::check {session output} {
    if {[catch {{*}[dict get $session check] $output} message]} {
        return -code error "[dict get $session deck]: $message"
    }
    return $message
}

# Run sessions and fail on the first session that failed
proc roleak::runner::run {sessions} {
    set results [run_each $sessions]
    set failures [lmap result $results {
        if {[dict get $result error] eq ""} { continue }
        dict get $result error
    }]
    if {[llength $failures]} {
        roleak::fail [join $failures \n]
    }
    return $results
}

# Run sessions, reusing cached results; return one result per session
#
# A session is a dict of deck (path), files (name and path of each file the
# deck includes) and check (a command that takes the output and fails when it
# is incomplete) and may name the setting (solve) that its cost is booked to.
# A result adds key, folder, output, seconds, cpu, cached, status
# (how ngspice ended, empty for exit 0) and error, which names the deck and the
# cause of a failed session and is empty otherwise. A failed session has no
# output.
proc roleak::runner::run_each {sessions} {
    variable running
    variable done

    # Serve cache hits and queue the rest
    set results {}
    set queue {}
    set changed {}
    set index 0
    foreach session $sessions {
        set key [key $session]
        set folder [roleak::build cache $key]
        set result [dict create key $key folder $folder cached 0 error "" status ""]
        set stored [Stored $folder]
        if {$stored eq ""} {
            lappend queue $index
        } elseif {[lindex $stored 0] eq "changed"} {
            lappend changed $folder
        } else {
            lassign $stored text seconds cpu
            if {![catch {check $session $text} message]} {
                dict set result output $text
                dict set result seconds $seconds
                dict set result cpu $cpu
                dict set result cached 1
            } elseif {[file exists [file join $folder failed]]} {
                dict set result error $message
                dict set result seconds $seconds
                dict set result cpu $cpu
                dict set result cached 1
            } else {
                # Run a result again that ngspice wrote as it stands but that
                # its check now refuses, because the check has changed since
                lappend queue $index
            }
        }
        lappend results $result
        incr index
    }
    if {[llength $changed]} {
        roleak::fail "[llength $changed] cached results were changed after ngspice wrote them;\
            delete these folders to run them again:\n[join $changed \n]"
    }

    # Keep every worker busy until the queue drains
    set workers [jobs]
    set running {}
    set total [llength $queue]
    set finished 0
    set untimed {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $workers} {
            set queue [lassign $queue index]
            Start [Idle $workers] $index [lindex $sessions $index]
        }
        vwait [namespace current]::done
        lassign $done index output seconds status cpu
        set session [lindex $sessions $index]
        set timed [expr {[llength $cpu] == 1}]
        if {!$timed} {
            lappend untimed "[dict get $session deck]: [lindex $cpu 1]"
            set cpu 0.0
        }
        set result [lindex $results $index]
        incr finished
        puts [format "ngspice: %s done in %.1f s, %.1f s CPU (%d of %d)" [Label [dict get $session deck]] \
                  $seconds $cpu $finished $total]
        if {$status eq "exit status 1" && [Finished $output]} {
            set status ""
        }
        dict set result status $status
        dict set result cpu $cpu
        if {$status ne ""} {
            dict set result error "[dict get $session deck]: ngspice failed ($status)[Cause $output]"
        } elseif {[catch {check $session $output} message]} {
            dict set result error $message

            # Keep the output of a session that ran to its end marker but failed
            # its check, because ngspice gives the same deck the same answer and
            # a later run can go straight to the next solve
            if {$timed && [regexp -line "^$::roleak::end\$" $output]} {
                Store [dict get $result folder] [dict get $session deck] $output $seconds $cpu 1
            }
        } else {
            if {$timed} {
                Store [dict get $result folder] [dict get $session deck] $output $seconds $cpu
            }
            dict set result output $output
        }
        dict set result seconds $seconds
        lset results $index $result
    }

    # Fail once every worker is done, so no ngspice is left running
    if {[llength $untimed]} {
        roleak::fail "[llength $untimed] sessions have no CPU seconds:\n[join $untimed \n]"
    }

    # Book every session, cached or run, to its setting
    foreach session $sessions result $results {
        roleak::cost::book [expr {[dict exists $session setting] ? [dict get $session setting] : "default"}] $result
    }
    return $results
}

# Whether an exit status of 1 only reports a failed last analysis
#
# In batch mode ngspice exits with 1 when the deck's last analysis failed and
# no plot is left. Such a deck printed its end marker and no error but the
# failed op and the missing plot, and its check decides, so that the next
# setting can solve it. Any other error, a model's among them, stays a crash.
proc roleak::runner::Finished {output} {
    if {![regexp -line "^$::roleak::end\$" $output] || ![regexp {no simulations run} $output]} {
        return 0
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {error} $line]
            && ![regexp {^Error: (The operating point could not be simulated successfully\.|incomplete or empty netlist)$} \
                     [string trim $line]]} {
            return 0
        }
    }
    return 1
}

# First line of a failed session's output that says what went wrong
proc roleak::runner::Cause {output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {error|undefined|unknown|cannot|can't|could not|not found} $line]} {
            return ": [string trim $line]"
        }
    }
    return ""
}

# Name a deck by its cell folder and file (sky130_fd_sc_hd__fa_1/leakage)
proc roleak::runner::Label {deck} {
    return [file tail [file dirname $deck]]/[file rootname [file tail $deck]]
}

# Pick the lowest worker number not in use
proc roleak::runner::Idle {workers} {
    variable running
    set busy [lmap {channel entry} $running {dict get $entry worker}]
    for {set worker 1} {$worker <= $workers} {incr worker} {
        if {$worker ni $busy} {
            return $worker
        }
    }
    roleak::fail "no idle worker"
}

# Lay out the worker folder and start one ngspice process
proc roleak::runner::Start {worker index session} {
    variable running
    variable launched
    set folder [roleak::build runs worker-$worker]
    file delete -force $folder
    file mkdir $folder
    file copy [dict get $session deck] [file join $folder deck.sp]
    foreach {name path} [dict get $session files] {
        file copy $path [file join $folder $name]
    }
    # Keep stderr in a file of its own and add it after stdout, because ngspice
    # writes notes such as "Starting dynamic gmin stepping" to stderr in the
    # middle of a printed line
    set errors [file join $folder stderr.txt]
    set command [list env -C $folder OMP_NUM_THREADS=1 {*}[timed cpu.txt] ngspice -b deck.sp 2> $errors]
    set channel [open |$command r]
    fconfigure $channel -blocking 0 -translation lf
    incr launched
    dict set running $channel [dict create worker $worker index $index output "" \
                                   errors $errors cpu [file join $folder cpu.txt] start [clock milliseconds]]
    fileevent $channel readable [list [namespace current]::Read $channel]
}

# Collect output; at the end report the session through done
proc roleak::runner::Read {channel} {
    variable running
    variable done
    dict with running $channel {
        append output [read $channel]
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status "exit status [lindex $code 2]"
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set status "killed by [lindex $code 2]"
        }
    }
    set entry [dict get $running $channel]
    dict unset running $channel
    set output [dict get $entry output]
    if {[file exists [dict get $entry errors]]} {
        set errors [roleak::read_file [dict get $entry errors]]
        if {$errors ne ""} {
            append output "\n" $errors
        }
    }
    set seconds [expr {([clock milliseconds] - [dict get $entry start]) / 1000.0}]
    if {[catch {cpu [dict get $entry cpu]} cpu]} {
        set cpu [list "" $cpu]
    } else {
        lassign $cpu cpu killed
        if {$killed ne ""} {
            set status $killed
        }
    }
    set done [list [dict get $entry index] $output $seconds $status $cpu]
}

# User and system seconds that GNU time wrote, and the signal that killed
# ngspice if one did, since time then exits with 128 plus the signal
proc roleak::runner::cpu {path} {
    if {[catch {roleak::read_file $path} text]} {
        roleak::fail "GNU time left no CPU seconds in $path"
    }
    set lines [split [string trim $text] \n]
    if {![regexp {^([0-9.]+) ([0-9.]+)$} [lindex $lines end] -> user system]} {
        roleak::fail "$path: \"[lindex $lines end]\" is not user and system seconds"
    }
    set killed ""
    if {[regexp -line {^Command terminated by signal (\d+)$} $text -> signal]} {
        set killed "killed by signal $signal"
    }
    return [list [expr {$user + $system}] $killed]
}

# Read a stored result: empty when there is none, "changed" when its
# output no longer has the checksum it was stored with or was stored under
# another key, else the output, its seconds and its CPU seconds
proc roleak::runner::Stored {folder} {
    set output [file join $folder output.txt]
    set checksum [file join $folder checksum]
    if {![file exists $output] || ![file exists $checksum]
        || [catch {roleak::read_file [file join $folder seconds]} seconds]
        || [catch {roleak::read_file [file join $folder cpu]} cpu]
        || ![string is double -strict [string trim $cpu]]} {
        return ""
    }
    if {[string trim [roleak::read_file $checksum]] ne "[file tail $folder] [checksum $output]"} {
        return changed
    }
    return [list [roleak::read_file $output] [string trim $seconds] [string trim $cpu]]
}

# CRC-32 of a file's bytes, because reading it as text folds the carriage
# returns that ngspice prints
proc roleak::runner::checksum {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return [zlib crc32 $bytes]
}

# Cache a result; the output's checksum goes last so its presence marks the folder whole
#
# A failed result is marked so, and a later run answers it with its check's
# message again rather than with a measurement. The checksum is a CRC-32,
# because SHA-256 in Tcl takes half a second on a large output.
proc roleak::runner::Store {folder deck output seconds cpu {failed 0}} {
    file mkdir $folder
    file delete [file join $folder checksum]
    file copy -force $deck [file join $folder deck.sp]
    roleak::write_file [file join $folder seconds] $seconds\n
    roleak::write_file [file join $folder cpu] $cpu\n
    if {$failed} {
        roleak::write_file [file join $folder failed] "the check failed\n"
    } else {
        file delete [file join $folder failed]
    }
    roleak::write_file [file join $folder output.txt] $output
    roleak::write_file [file join $folder checksum] "[file tail $folder] [checksum [file join $folder output.txt]]\n"
}

# Count ngspice processes started by this interpreter
proc roleak::runner::launched {} {
    variable launched
    return $launched
}
